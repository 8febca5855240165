# LUGSCA

LUGSCA is a fully differential switched-capacitor gain stage for the SKY130 power-management
chip. It amplifies the battery-voltage and shunt-current sense taps by 2 or 8, selected by a
pin, and drives the SAR ADC's sampling array. In x8 it settles to 0.02% within 200 ns at a
2 MHz clock, from 1.7 to 1.9 V and from -40 to 125 C. The amplifier is a folded-cascode OTA
whose NMOS and PMOS cascodes are each regulated by a booster amplifier (gain boosting, as in
the thesis Design of Operational Amplifier for Pipelined Analog to Digital Converter,
sections 4.4 to 4.6). A switched-capacitor CMFB, a self-biased beta-multiplier bias generator
with start-up, bottom-plate sampling on cap_mim_m3_1 units and transmission-gate switches
complete the stage.

```
 vinp --[TG p1d]--+-- A: 2 x Cs --+                  +--- Cf ---+
                  +-- B: 6 x Cs --+ sum_p -----------|-        +|--- voutp --- 1 pF
          [TG p2] bottom-plate short                 |   ota    |
                  +-- B: 6 x Cs --+ sum_n -----------|+        -|--- voutn --- 1 pF
 vinn --[TG p1d]--+-- A: 2 x Cs --+                  +--- Cf ---+
 vcm ---[TG p1] summing nodes, output short, CMFB refresh       bias --- every bias current
 phi1, phi2, gain, rst_n --- gain_ctrl --- clkgen --- switch gates;   range, ready --- SAR
```

Each side samples the tap on eight 250 fF units (2 pF) in phase 1. In phase 2 the bottom
plates of the two sides are shorted and the charge moves onto one 250 fF feedback unit, so
the differential gain is Cs/Cf and the tap's common mode is rejected. In x2 only group A
samples the tap, and group B holds its bottom plates at vcm, so the feedback factor and the
settling are the same in both ranges.

## Results

The five leaves of the amplifier and its bias (ota_core, boost_n, boost_p, cmfb, bias) are
drawn, and every row below is judged on their extraction: Magic's capacitance-only extraction
(`signoff extract`), with the fingers of each device merged back into one device of nf fingers
by scripts/merge_fingers.py, every capacitor kept. tgate, clkgen, the sampler and the mapped
gain_ctrl are still schematic. The extracted columns come from the CI run of commit 644f77b at 10:35 UTC
(`.ci/run` in a clean clone with an empty HOME, 8 cores; its run at 11:07 gave the same
figures), whose verdicts were SIGNOFF OPEN for
signoff/lugsca.toml, with every row that has a figure met and the parts not built yet open in
signoff/pending, and SIGNOFF PASS for signoff/lugsca_ota.toml. The schematic columns are the CI
runs of commit 842afb0 on the same machine in the same session (three, with the same figures),
the last commit before the layouts,
with junction areas and estimated wire loads. tt is 1.8 V and 27 C, and the worst corner is
named beside each figure.

| row | limit | schematic, tt | schematic, worst | extracted, tt | extracted, worst | met |
|---|---|---|---|---|---|---|
| ota_gain | at least 85 dB | 106.6 | 102.53 (ff_hot) | 108.7 | 103.24 (ff_hot) | yes |
| x8_pm | at least 60 deg | 89.58 | 87.433 (ff_hot) | 89.26 | 86.879 (ff_hot) | yes |
| x2_pm | at least 60 deg | 91.53 | 89.011 (ff_hot) | 91.17 | 88.459 (ff_hot) | yes |
| cm_pm | at least 45 deg | 83 | 82.327 (ss_cold) | 82.57 | 82.133 (ss_cold) | yes |
| boost_n_pm | at least 45 deg | 72.8 | 71.853 (ss_cold) | 66.23 | 64.694 (ss_cold) | yes |
| boost_p_pm | at least 45 deg | 66.66 | 65.876 (ff_cold) | 53.7 | 52.056 (ff_hot) | yes |
| boost_n_cm_pm | at least 45 deg | 60.65 | 57.677 (ff_hot) | 51.04 | 49.361 (ff_hot) | yes |
| boost_p_cm_pm | at least 45 deg | 65.78 | 64.464 (ff_hot) | 60.81 | 58.577 (ff_hot) | yes |
| startup | at most 10 us | 0.03652 | 0.052992 (ss_hot, ramp 0) | 0.04637 | 0.063097 (ss_cold, ramp 0) | yes |
| startup_off | at most 1 % | 6.424e-06 | 7.7672e-05 (ss_hot, ramp 1) | 6.162e-06 | 7.5095e-05 (ss_hot, ramp 100) | yes |
| settling | at most 200 ns | 70.6 | 94.35 (ss_hot) | 71.44 | 94.51 (ss_hot) | yes |
| noise, 125 C | at most 120 uV | 102.5 | 106.87 (ff_cold) | 108.5 | 112.98 (ff_cold) | yes |
| gain_error_x8 | within 0.5%, 3 sigma of 30 samples | -0.1048 / +0.08789 | tt only | -0.1043 / +0.0915 | tt only | yes |
| gain_error_x2 | within 0.5%, 3 sigma of 30 samples | -0.1149 / +0.1002 | tt only | -0.1143 / +0.1048 | tt only | yes |
| output_cm | within 30 mV | 4.024 | 10.154 (ss_cold) | -5.622 | -11.853 (ff_hot) | yes |
| power | at most 5 mW | 1.368 | tt only | 1.376 | tt only | yes |
| function_typ | at most 0.5 % FS | 0.004462 | tt only | 0.003748 | tt only | yes |
| function | at most 0.5 % FS | 0.004462 | 0.011002 (ss_hot) | 0.003748 | 0.010537 (ss_hot) | yes |
| ota_offset (own row) | at most 1.5 mV, sigma of 30 samples | 1.134 | tt only | 1.385 | tt only | yes |
| model_agreement | at most 0.1% FS | none | none | none | none | no, the model is not built |
| sfdr (stretch) | at least 72 dB | none | none | none | none | not measured, gates nothing |
| logic_bench | no failures | none | none | none | none | no, not built |
| logic_reset | no unknown outputs | none | none | none | none | no, not built |
| logic_slack | no negative slack | none | none | none | none | no, not built |
| logic_route | no violations | none | none | none | none | no, not built |

In signoff/lugsca_ota.toml the drawn amplifier meets ota_gain at every corner with the same
figures as above, and the project's row summing_coupling gives 0 fF from either summing node
to its own output (at most 0.3 fF): the extraction holds no capacitor between vinn and voutp or
between vinp and voutn in ota_core. The sampler's wiring stays schematic and is not covered.
The gain errors are mean plus or minus 3 sigma of 30 mismatch samples at tt. Noise is
estimated from .noise of both phases at 125 C and includes kT/C of the sampling and amplifying
phases, because ngspice has no periodic noise analysis.

The extraction costs the booster loops most of their margin: boost_p_pm falls from 65.9 to
52.1 degrees and boost_n_cm_pm from 57.7 to 49.4 degrees at their worst corners, as the
boosters' outputs and the cascode gates carry their wiring. Both stay above 45 degrees. Noise
rises by about 6 uV at every corner, to 113.0 uV at ff_cold, and the output common mode's worst
moves to ff_hot (-11.9 mV).

## Mismatch

| run | view | figure |
|---|---|---|
| gainerr, 30 samples at tt (CI) | extracted | x8 -0.104% to +0.091%, x2 -0.114% to +0.105% |
| gainerr, 30 samples at ss_cold (`make gainerr-corners`) | extracted | x8 -0.108% to +0.101%, x2 -0.118% to +0.112% |
| gainerr, 30 samples at ff_hot (`make gainerr-corners`) | extracted | x8 -0.111% to +0.075%, x2 -0.121% to +0.090% |
| gainerr, 30 samples at tt (CI of 842afb0) | schematic | x8 -0.105% to +0.088%, x2 -0.115% to +0.100% |
| ota_offset, 30 samples at tt (CI) | extracted | 1.38 mV sigma |
| ota_offset, 30 samples at ss_cold, ss_hot, ff_cold, ff_hot | extracted | 1.39 to 1.40 mV sigma (worst ff_cold) |
| ota_offset, 30 samples at tt (CI of 842afb0) | schematic | 1.13 mV sigma |

The gain error ranges are mean plus or minus 3 sigma. The ss_cold, ff_hot and corner offset
runs are `make gainerr-corners` and `signoff sim signoff/lugsca.toml offset --corner
ss_cold,ss_hot,ff_cold,ff_hot --samples 30`, run once outside CI on the working tree of commit
7b3b629, whose cells and decks these two benches share with the CI run. With the same seeds
the extracted netlist draws each device's mismatch in another order than the schematic, so the
30 samples are another set: the offset's 1.38 mV against 1.13 mV lies within the spread that
two sets of 30 give (about 13% of sigma each), and the nominal offset of the extracted OTA is
1.5 nV. The offset's split by device group (`make offset-split`) runs on the schematic alone.

The stage is not autozeroed and its offset is not trimmed. In the gainerr samples of the CI
run, the x8 output offset is 15.9 mV rms over 30 samples at tt (-37.3 to +17.6 mV); the gain
errors exclude it, as the plus and minus conversions cancel it. It must be removed above this
IP, for example by the SAR's offset calibration.

`make stage-mismatch` runs the stage bench with five mismatch seeds at ss_cold, outside CI
(extracted, working tree of commit 7b3b629):

| seed | output offset, x8 | output offset, x2 | error beyond the offset | output common mode, worst | power |
|---|---|---|---|---|---|
| nominal | -0.0 mV | +0.0 mV | 0.0033 % FS | -1.5 mV | 0.96 mW |
| 1 | -10.6 mV | -10.6 mV | 0.0387 % FS | -12.6 mV | 0.92 mW |
| 2 | -0.4 mV | -0.3 mV | 0.0337 % FS | +4.9 mV | 0.87 mW |
| 3 | +12.0 mV | +12.0 mV | 0.0130 % FS | -9.5 mV | 0.92 mW |
| 4 | +17.5 mV | +17.5 mV | 0.0171 % FS | -2.2 mV | 0.95 mW |
| 5 | -19.7 mV | -19.7 mV | 0.0229 % FS | -1.3 mV | 1.02 mW |

The error beyond each range's own offset (swing_error_pct_fs) stays under 0.04% FS in every
seed, so the full-scale conversions show no sign of a cascode entering triode at ss_cold under
mismatch, which would cost several percent (design review, finding 1). The whole error, offset
included, reaches 1.24% FS in the seed with 19.7 mV of offset. The schematic's five seeds
(commit 19e8309) gave under 0.024% FS beyond the offset and a worst common mode of 10.2 mV;
the extracted netlist draws other samples, as above.

## Crossings

`make crossings` runs each block's shortest bench once beyond the five corners, on the
extracted cells (working tree of commit 7b3b629; settle again with its final deck): ff at
125 C on 1.7 V, and two corners of the project's own in diag/lugsca_extra.toml, which CI does
not run, where the passives' corner crosses the transistors'.

| figure | limit | ff_hot at 1.7 V | ss, low R and C, -40 C, 1.7 V | ff, high R and C, 125 C, 1.9 V |
|---|---|---|---|---|
| ota_gain | at least 85 dB | 98.0 dB | 105.4 dB | 105.6 dB |
| worst phase margin (loop) | at least 45 deg | 54.3 deg (boost_p) | 55.4 deg (boost_n_cm) | 50.5 deg (boost_n_cm) |
| x8_pm | at least 60 deg | 87.1 deg | 91.4 deg | 88.5 deg |
| startup, ramp_us 0 | at most 10 us | 0.061 us | 0.062 us | 0.054 us |
| startup_off | at most 1% | 5.2e-5 % | 3.3e-6 % | 7.5e-5 % |
| noise at 125 C | at most 120 uV | 115.6 uV | **123.7 uV, missed** | 96.5 uV |
| settling | at most 200 ns | 55.4 ns | 60.9 ns | 84.7 ns |

Noise misses its limit with slow transistors and low resistors and capacitors, at 125 C and
1.7 V: the smaller units raise the sampling phase's kT/C to 79.1 uV and the amplifying phase
gives 95.0 uV. The design is not changed yet, and the case stands in signoff/pending with its
figure (doc/failures.md).

## Layout

![ota_core layout](doc/plots/ota_core_layout.png)

Each leaf is drawn by its own Magic Tcl script (layout/NAME.tcl, with the shared helpers of
layout/draw.tcl), which places the kit's generated devices, wires them and labels every port
on metal; `make layout` draws them into build/layout/ and extracts them. The plot is
ota_core's GDS as that script draws it (`make layout-plot`, KLayout).

| cell | area | contents and matching |
|---|---|---|
| ota_core | 4658 um2 | input pair cross-coupled over two rows (B A A B B A A B B A over A B B A A B B A A B) with end dummies, the replica's pair in a row between them; PMOS sources, replica source and the diode interdigitated in one row of 20-finger devices; sinks, CMFB sinks and replica sinks interdigitated; inputs on the left edge, outputs on the right |
| boost_n | 698 um2 | pair A B B A with dummies on a shared tail, CMFB quad symmetric, each half mirrored about the centre line, res_high_po in its own ring |
| boost_p | 616 um2 | the same plan as boost_n with the device types swapped |
| cmfb | 1982 um2 | four MIM capacitors in one row, refresh and sense of the p side mirrored against the n side, the sense capacitors inside so that cmc is short, switches mirrored above and below |
| bias | 1645 um2 | unit row m2a m2b m1 m2c m2d with dummies, the PMOS mirror row crossed (mp3 and mp4 in the middle, the outputs placed symmetrically about them), cascodes beside, rref in its own ring |

The five cells take 9600 um2 before they are placed together. Guard rings surround each row,
n-well rings tied to vdd and substrate rings to vss. The input pair's two rows put each device
on both sides of the array's centre in x and y, so a linear gradient in either direction
cancels. Three placements fall short of full symmetry: in bias the NMOS output row holds four
equal mirrors and mnc, so its diode mnr is third of five rather than central, and mps sits at
the end of the PMOS mirror row beside a dummy; in cmfb the reset switch mpre_cmc, a single
device, sits on the centre line. signoff/lugsca_ota.toml checks all five with zero DRC errors (KLayout and Magic) and
an LVS match, and its planted fault cascode_via_missing (the PMOS cascodes' drain vias left
out) fails LVS.

## CI time

| run | commit | started (UTC) | wall time | CPU time (user and system) |
|---|---|---|---|---|
| schematic | 842afb0 | 08:30 | 13.3 min | 4763 s |
| schematic | 842afb0 | 10:42 | 22.8 min | 8001 s |
| schematic | 842afb0 | 11:15 | 21.7 min | 7750 s |
| extracted | 644f77b | 10:35 | 6.5 min | 1864 s |
| extracted | 644f77b | 11:07 | 6.5 min | 1980 s |

Each is `.ci/run` under `/usr/bin/time` in a clean clone with an empty HOME, on this machine (8
cores) in one session, run alone. The machine's speed moved over the session: 842afb0's three
runs give the same figures and spread by 68%, and the stage bench alone at tt took 66 s at
10:15 and 77 s at 11:40. Against 842afb0's fastest run, commit 644f77b takes 0.39 and 0.42 of
its CPU time; against the two runs beside it in time, 0.23 to 0.26. LUGSCA architecture
(Verification) holds CI to 0.4 of 842afb0's CPU time once the layout is in.

Each bench alone at tt on the extracted cells, one `signoff sim signoff/lugsca.toml BENCH
--corner tt` under `/usr/bin/time` with nothing else running: stage, settle, startup and
gainerr on commit 644f77b at 11:40, the others on the working tree of commit 7b3b629 at 09:38,
whose decks for them are the same.

| bench | CPU time alone at tt |
|---|---|
| ota | 8.1 s, 1.4 s of it in ngspice |
| loops | 19.8 s |
| startup | 5.4 s, three ramps |
| noise | 12.3 s |
| offset | 33.8 s, 30 samples |
| settle | 40.4 s |
| stage | 77.5 s |
| gainerr | 31.7 s a run, 31 runs in CI |

The budget of the whole run, fault reruns included, is in doc/ci_budget.md.

## Operating point

The ota bench holds the output common mode at 0.9 V through cmc and prints the drops across the
PMOS sources and the NMOS sinks, which the boosters set, the gap between cmc and the CMFB
reference and the dominant pole's gain-bandwidth (the gain at 1 MHz times 1 MHz, with only the
outputs' own parasitics and the CMFB capacitors as load). These figures are from the extracted
cells in the CI run of commit 644f77b. The input pair's gm needs a device probe, so it comes from
`make ota-gm` on the schematic, without wire loads, run once outside CI.

| corner | source drop | sink drop | cmc - vcmref | gm of each input device (schematic) | gain-bandwidth, unloaded |
|---|---|---|---|---|---|
| tt | 243 mV | 250 mV | -0.2 mV | 2.30 mS | 745 MHz |
| ss_cold | 178 mV | 198 mV | -0.5 mV | 2.04 mS | 599 MHz |
| ss_hot | 285 mV | 306 mV | -0.8 mV | 1.96 mS | 575 MHz |
| ff_cold | 225 mV | 218 mV | 0.2 mV | 2.69 mS | 963 MHz |
| ff_hot | 370 mV | 364 mV | -0.3 mV | 2.73 mS | 1004 MHz |

The drops were planned at 0.20 V. They come out near it only at ss_cold, the corner that sets
the output headroom, and grow to about 0.37 V at ff_hot, where the thresholds are lowest and the
headroom is widest. The sources are now 20 fingers of 12 um, so the 20:1 mirror from
msource_diode is set by the finger count (design review, finding 18); on the schematic this
moved the source drop at tt from 236 to 238 mV. The gap between cmc and vcmref is what the
preset leaves for the CMFB to correct when it opens (doc/failures.md). The input pair's gm was
planned at 1.6 mS at tt; the pair, widened for the offset budget, gives 2.3 mS. The ota bench's
0 dB crossing without load (ugf_mhz, 349 MHz at tt) lies past the non-dominant poles, and
follows them rather than gm.

![stage bench at tt](doc/plots/stage_tt.png)

The plot is the stage bench at tt on the extracted cells (`make plot`, with scripts/plot_stage.py
reading the bench's own table), on commit 644f77b's design. Circles are the gain times the
sampled input of each judged conversion, at the instant the output is read. The stage bench
starts the clocks six periods before reset is released.

## Ports

| port | direction | description |
|---|---|---|
| vinp, vinn | input | sense tap, from 0 V to vdd, driven through at most 1 kohm |
| voutp, voutn | output | 1.6 V differential full scale, common mode 0.9 V, 1 pF each |
| vcm | input | 0.9 V reference, at most 500 ohm behind 20 pF |
| phi1, phi2 | input | two-phase non-overlapping clocks, 2 MHz, CMOS levels, at least 8 ns non-overlap |
| gain | input | 1 selects x8, 0 selects x2 |
| rst_n | input | asynchronous reset, active low, held low for at least 11.4 us after vdd passes 1.7 V |
| range | output | 1 while the conversion in phase 2 was taken in x8 |
| ready | output | high from the third rising edge of phi1 after reset is released |
| vdd, vss | supply | 1.7 to 1.9 V |

The output is valid at the end of phase 2 while ready is high, and the SAR samples it there.
The gain pin passes a two-flop synchroniser and the range register, all clocked on the rising
edge of phi1, so a range change applies from the third phi1 edge after the pin moves, and the
range output tells which range each conversion used.

The minimum reset time is 10 us for the bias to start, which is the startup row's limit, and
1.4 us for the preset to bring the outputs and the CMFB capacitors to their nominal charge.
While rst_n is low, clkgen holds p1 on and p2 off and the CMFB is preset. The stage bench
releases reset at exactly the minimum time at every corner, so the function rows cover it.

## Blocks

| block | view | contents |
|---|---|---|
| ota_core | xschem/ota_core.sch | folded cascode with an nfet_01v8_lvt input pair, PMOS sources, pfet_01v8_lvt cascodes, NMOS cascodes, long NMOS sinks split into a fixed and a CMFB half, and the replica half-branch that sets the CMFB reference |
| boost_n | xschem/boost_n.sch | folded-cascode booster with a pfet_01v8_lvt pair on the NMOS-cascode sources (0.20 V), continuous-time CMFB to vcasn |
| boost_p | xschem/boost_p.sch | folded-cascode booster with an NMOS pair on the PMOS-cascode sources (vdd - 0.20 V), continuous-time CMFB to vcasp |
| cmfb | xschem/cmfb.sch | switched-capacitor CMFB on cap_mim_m3_1, its switches and the reset preset |
| bias | xschem/bias.sch | beta multiplier on res_high_po with start-up, cascoded mirrors for every bias current, vcasn and vcasp |
| tgate | xschem/tgate.sch | lvt transmission gate with half-size dummies |
| clkgen | xschem/clkgen.sch | phase buffers, the delayed-fall input phase, x8 gating, complementary outputs, reset state |
| ota | spice/ota.spice | ota_core, both boosters and cmfb, with cmc brought out |
| sampler | spice/sampler.spice | groups A and B of eight units a side, feedback units and their switches |
| lugsca | spice/lugsca.spice | top level: ota, sampler, bias, clkgen and gain_ctrl |
| gain_ctrl | rtl/gain_ctrl.sv | synchroniser, range register, ready and the preset request, mapped by Yosys onto sky130_fd_sc_hd |

ota_core, boost_n, boost_p, cmfb and bias are drawn xschem schematics, each the file that is
edited: supplies at the top and bottom, the two halves mirrored about a centre line, and the
reason for each size beside its device. tgate and clkgen are still typed out from the device
list beside them (xschem/NAME.cell) by xschem/typeout.py, and `make check` fails when the two
differ. The netlists are written by xschem in the build. gain_ctrl is synthesised by
scripts/synth_logic.tcl and written as calls of the kit's standard cells by
scripts/logic_spice.py, so ngspice simulates the cells' transistors. The five drawn leaves have
a layout each (layout/NAME.tcl), and the stage's benches simulate their extraction.

## Use

The project needs these tools on PATH: ngspice 45, xschem, Magic, Yosys, Python 3 with pip, GNU
make, patch, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that every item that failed stands in
signoff/pending, and is not a sign-off. The kit is read from PDK_ROOT (default /opt/pdk).

Run the whole stage at typical and draw its waveform (doc/plots/stage_tt.png):

    make plot

Pass the tests, which build everything, run the measurement tests and then `signoff run` on
every configuration in signoff/:

    make test

Both commands install the Python packages in requirements.txt first. `make sim BENCH=loops
CORNER=ss_cold` runs one bench at one corner, and `make layout` draws and extracts the five
leaves. These runs stay outside CI, and their results are recorded above:

| target | what it runs |
|---|---|
| `make crossings` | ota, loops, startup, noise and settle at ff_hot on 1.7 V and at the two crossing corners of diag/lugsca_extra.toml |
| `make gainerr-corners` | gainerr with 30 mismatch samples at ss_cold and ff_hot |
| `make stage-mismatch` | the stage with five mismatch seeds at ss_cold |
| `make settle-halved` | settle with half its maximum step (71.62 ns at tt against 71.44 ns, extracted, commit 644f77b) |
| `make ota-gm`, `make offset-split` | the input pair's gm and the offset's split by device group, on the schematic (device probes) |
| `make layout-plot` | the PNG of ota_core's layout |

CI runs `.ci/run`, which calls `make test`.

## Open items

signoff/pending lists every row not met and every part of the specification not built yet,
each with its reason, and CI prints it. The real-number model, the logic's bench, reset test
and flow, their planted faults, the drawn schematics of tgate and clkgen and the datasheet are
not built yet, and noise misses its limit at one
crossing outside the five corners (above).

## Documents

- doc/design_review.rst, the review of the plan and what covers each finding.
- doc/failures.md, the design failures met so far with their causes and fixes.
- doc/ci_budget.md, CI's CPU time by bench and the settings that set it.
