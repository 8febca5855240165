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

Every figure below is from the schematic, with junction areas and estimated wire loads, at
tt (1.8 V, 27 C) unless the row says otherwise. They come from the CI run of commit 19e8309
(`.ci/run` in a clean clone, which runs `signoff run signoff/lugsca.toml`), whose verdict was
SIGNOFF OPEN: every row with a figure is met, and the rows of the parts not built yet are
open in signoff/pending. The CPU time is the user time of `signoff sim signoff/lugsca.toml
BENCH --corner tt` under `/usr/bin/time` for the same design: ota, loops, startup, noise and
offset each alone on the machine, then stage, settle and gainerr (on 6 cores) side by side. At tt the benches take about 62 CPU
minutes, 51 of them in the 31 gainerr runs (nominal and 30 samples).

| row | limit | tt | worst corner | met | bench | CPU at tt |
|---|---|---|---|---|---|---|
| ota_gain | at least 85 dB | 106.6 dB | 102.5 dB (ff_hot) | yes | ota | 2.0 s |
| x8_pm | at least 60 deg | 89.6 deg | 87.4 deg (ff_hot) | yes | loops | 8.7 s |
| x2_pm | at least 60 deg | 91.5 deg | 89.0 deg (ff_hot) | yes | loops | (same run) |
| cm_pm | at least 45 deg | 83.0 deg | 82.3 deg (ss_cold) | yes | loops | (same run) |
| boost_n_pm | at least 45 deg | 72.8 deg | 71.9 deg (ss_cold) | yes | loops | (same run) |
| boost_p_pm | at least 45 deg | 66.7 deg | 65.9 deg (ff_cold) | yes | loops | (same run) |
| boost_n_cm_pm | at least 45 deg | 60.6 deg | 57.7 deg (ff_hot) | yes | loops | (same run) |
| boost_p_cm_pm | at least 45 deg | 65.8 deg | 64.5 deg (ff_hot) | yes | loops | (same run) |
| startup | at most 10 us | 0.037 us | 0.053 us (ss_hot, ramp_us 0) | yes | startup | 9.7 s, three ramps |
| startup_off | at most 1% | 6.4e-6 % | 7.8e-5 % (ss_hot) | yes | startup | (same runs) |
| settling | at most 200 ns | 70.6 ns | 94.4 ns (ss_hot) | yes | settle | 82 s |
| noise, 125 C | at most 120 uV | 102.5 uV | 106.9 uV (ff_cold and ff_hot) | yes | noise | 4.6 s |
| gain_error_x8 | within 0.5%, 3 sigma of 30 samples | -0.105 % | tt only | yes | gainerr | 99 s a run, 31 runs |
| gain_error_x2 | within 0.5%, 3 sigma of 30 samples | -0.115 % | tt only | yes | gainerr | (same runs) |
| output_cm | within 30 mV | 4.0 mV | 10.2 mV (ss_cold) | yes | stage | 488 s |
| power | at most 5 mW | 1.37 mW | tt only | yes | stage | (same run) |
| function_typ | at most 0.5% FS | 0.0045 % FS | tt only | yes | stage | (same run) |
| function | at most 0.5% FS | 0.0045 % FS | 0.0110 % FS (ss_hot) | yes | stage | (same run) |
| model_agreement | at most 0.1% FS | none | none | no, the model is not built | model | not built |
| sfdr (stretch) | at least 72 dB | none | none | not measured, gates nothing | model | not built |
| logic_bench | no failures | none | none | no, not built | logic | not built |
| logic_reset | no unknown outputs | none | none | no, not built | logic | not built |
| logic_slack | no negative slack | none | none | no, not built | flow | not built |
| logic_route | no violations | none | none | no, not built | flow | not built |
| ota_offset (the project's own row) | at most 1.5 mV, sigma of 30 samples | 1.13 mV | tt only in CI; 1.17 mV (ss_cold) in a recorded run | yes | offset | 51 s, 30 samples |

The gain errors are mean plus or minus 3 sigma of 30 mismatch samples at tt, from -0.105% to
+0.088% in x8 and from -0.115% to +0.100% in x2; the samples themselves run from -0.068% to
+0.079% in x8 and from -0.076% to +0.057% in x2. Noise is estimated from .noise of both phases
at 125 C and includes kT/C of the sampling and amplifying phases, because ngspice has no
periodic noise analysis. The settle bench with half its maximum step (`make settle-halved`, on
the same design) gives 70.59 ns at tt against 70.60 ns.

ota_offset is the OTA's input-referred DC offset from the offset bench, the budget for which
the output headroom was sized (doc/design_review.rst, finding 1). signoff judges it at tt only,
as it does every mismatch row. Its figures away from tt (1.14 to 1.17 mV, schematic) are from
`signoff sim signoff/lugsca.toml offset --corner ss_cold,ss_hot,ff_cold,ff_hot --samples 30` on
this design, run after the CI run above and not part of CI. Its split over the 30
samples at tt of the CI run is 1.06 mV from the input pair, 0.56 mV from the PMOS sources,
0.26 mV from the sinks and 0.39 mV from the boosters, CMFB, bias and replica. The same bench
prints the gap between cmc and the replica's reference under mismatch (cmc_offset_mv), which
the CMFB leaves at the output common mode: 3.2 mV sigma at tt.

## Offset and mismatch at ss_cold

The stage is not autozeroed and its offset is not trimmed. In the gainerr samples of the CI
run, the x8 output offset is 15.3 mV rms over 30 samples at tt (-31.5 to +28.3 mV), about
1.5 mV at the input with the switches' charge injection included; the gain errors above
exclude it, as the plus and minus conversions cancel it. It must be removed above this IP,
for example by the SAR's offset calibration.

`make stage-mismatch` runs the stage bench with five mismatch seeds at ss_cold, outside CI
(schematic, commit 19e8309):

| seed | output offset, x8 | output offset, x2 | error beyond the offset | output common mode, worst | power |
|---|---|---|---|---|---|
| nominal | +0.0 mV | -0.0 mV | 0.0053 % FS | +10.2 mV | 0.94 mW |
| 1 | -3.8 mV | -3.8 mV | 0.0140 % FS | +7.3 mV | 1.07 mW |
| 2 | +21.5 mV | +21.6 mV | 0.0200 % FS | +8.0 mV | 1.05 mW |
| 3 | +5.1 mV | +5.2 mV | 0.0185 % FS | +4.7 mV | 0.68 mW |
| 4 | +23.9 mV | +23.9 mV | 0.0136 % FS | +6.0 mV | 0.89 mW |
| 5 | -16.5 mV | -16.5 mV | 0.0237 % FS | -3.9 mV | 0.75 mW |

The error beyond each range's own offset (swing_error_pct_fs) stays under 0.024% FS in every
seed, so the full-scale conversions show no sign of a cascode entering triode at ss_cold under
mismatch, which would cost several percent (design review, finding 1). The whole error, offset included, reaches 1.50% FS in the
seed with 23.9 mV of offset. The output common mode, at its worst conversion of each run, stays within 10.2 mV of 0.9 V,
the nominal run's figure; the design before the fix recorded in doc/failures.md reached
-31.7 mV in one of the same five seeds. The supply
power moves with the beta multiplier's own mismatch, from 0.68 to 1.07 mW against 0.94 mW
nominal.

The whole CI run above (`.ci/run` in a clean clone, 8 cores, empty HOME) took 16 minutes of
wall time and 94 CPU minutes.

## Operating point

The ota bench holds the output common mode at 0.9 V through cmc and prints the drops across the
PMOS sources and the NMOS sinks, which the boosters set, the gap between cmc and the CMFB
reference, the input pair's gm and the dominant pole's gain-bandwidth (the gain at 1 MHz times
1 MHz, with only the outputs' own parasitics and the CMFB capacitors as load). Figures are from
the schematic, in the CI run above.

| corner | source drop | sink drop | cmc - vcmref | gm of each input device | gain-bandwidth, unloaded |
|---|---|---|---|---|---|
| tt | 236 mV | 258 mV | 2.5 mV | 2.30 mS | 791 MHz |
| ss_cold | 169 mV | 202 mV | 3.9 mV | 2.04 mS | 626 MHz |
| ss_hot | 270 mV | 303 mV | 1.9 mV | 1.96 mS | 596 MHz |
| ff_cold | 223 mV | 236 mV | 2.7 mV | 2.69 mS | 1052 MHz |
| ff_hot | 350 mV | 359 mV | 1.9 mV | 2.73 mS | 1050 MHz |

The drops were planned at 0.20 V. They come out near it only at ss_cold, the corner that sets
the output headroom, and grow to about 0.35 V at ff_hot, where the thresholds are lowest and the
headroom is widest. The gap between cmc and vcmref is what the preset leaves for the CMFB to
correct when it opens; the first cut's larger gap missed output_cm at the fast corners, and
under mismatch the quarter-size replica's gap missed it in one of five seeds at ss_cold
(doc/failures.md). The input pair's gm was planned at 1.6 mS at tt; the pair, widened for the
offset budget, gives 2.3 mS. The ota bench's 0 dB crossing without load (ugf_mhz, 464 MHz at
tt) lies past the non-dominant poles, and follows them rather than gm.

![stage bench at tt](doc/plots/stage_tt.png)

The plot is the stage bench at tt from the schematic, in the CI run above (`make plot` draws
it again, with scripts/plot_stage.py reading the bench's own table). Circles are the gain times the sampled
input of each judged conversion, at the instant the output is read.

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
While rst_n is low, clkgen holds p1 on and p2 off and the CMFB is preset. In the stage run at
tt of the CI run above (schematic), the output common mode sits at 0.905 V from 0.5 us after
the end of the supply ramp until release. The stage bench releases reset at exactly the minimum time at every corner, so the
function rows cover it.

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
differ. The netlists are written by xschem in the build. gain_ctrl is synthesised by scripts/synth_logic.tcl and written as calls
of the kit's standard cells by scripts/logic_spice.py, so ngspice simulates the cells'
transistors.

## Use

The project needs these tools on PATH: ngspice 45, xschem, Yosys, Python 3 with pip, GNU make,
patch, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that every item that failed stands in
signoff/pending, and is not a sign-off. The kit is read from PDK_ROOT (default /opt/pdk).

Run the whole stage at typical and draw its waveform (doc/plots/stage_tt.png):

    make plot

Pass the tests, which build everything, run the measurement tests and then `signoff run` on
every configuration in signoff/:

    make test

Both commands install the Python packages in requirements.txt first. `make sim BENCH=loops
CORNER=ss_cold` runs one bench at one corner. Two longer runs stay outside CI and their
results are recorded above: `make settle-halved` (settle with half its maximum step) and
`make stage-mismatch` (the stage with five mismatch seeds at ss_cold). CI runs `.ci/run`, which calls `make test`.

## Open items

signoff/pending lists every row not met and every part of the specification not built yet,
each with its reason, and CI prints it. The ota layout, the real-number model, the logic's
bench, reset test and flow, and the crossings outside CI are not built yet.

## Documents

- doc/design_review.rst, the review of the plan and what covers each finding.
- doc/failures.md, the design failures met so far with their causes and fixes.
