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
 vinp --[TG p1d_s]--+--+-- A: 2 x Cs --+                  +--- Cf ---+
 vinn --[TG p1d_c]--+  +-- B: 6 x Cs --+ sum_p -----------|-        +|--- voutp --- 1 pF
               [TG p2] bottom-plate short                 |   ota    |
 vinp --[TG p1d_c]--+  +-- B: 6 x Cs --+ sum_n -----------|+        -|--- voutn --- 1 pF
 vinn --[TG p1d_s]--+--+-- A: 2 x Cs --+                  +--- Cf ---+
 vcm ---[TG p1] summing nodes, output short, CMFB refresh            bias --- every bias current
 phi1, phi2, gain, chop, rst_n --- gain_ctrl --- clkgen --- switch gates
                                   range, ready, sign --- SAR
```

Each side samples the tap on eight 300 fF units (2.4 pF) in phase 1. In phase 2 the bottom
plates of the two sides are shorted and the charge moves onto one 300 fF feedback unit, so
the differential gain is Cs/Cf and the tap's common mode is rejected. In x2 only group A
samples the tap, and group B holds its bottom plates at vcm, so the feedback factor and the
settling are the same in both ranges. The switches on the taps, on vcm for the plates and on
the bottom plates are tgate_tap cells, whose paths do not leak when they are off with a side at
vdd, so each tap may lie anywhere from 0 V to vdd (datasheet, Function).

With chop high the stage alternates the polarity of its sampling. Each input switch has a
crossed twin on the same bottom plate, tied to the other tap, and on every second conversion
the twins sample in its place. The sign output reports which conversions were crossed, so the
back end cancels the OTA's offset and flicker noise by averaging a straight and a crossed
conversion of one range (datasheet, Chopped mode). With chop low the twins stay off and the
stage works as before.

## Results

The five leaves of the amplifier and its bias (ota_core, boost_n, boost_p, cmfb, bias) are
drawn, and every row below is judged on their extraction: Magic's capacitance-only extraction
(`signoff extract`), with the fingers of each device merged back into one device of nf fingers
by scripts/merge_fingers.py, every capacitor kept. tgate, tgate_tap, clkgen, the sampler and the
mapped gain_ctrl are schematic. The extracted columns come from the CI run of commit 1da3487 at
04:21 UTC on 2026-12-26 (`.ci/run` in a clean clone with an empty HOME, 8 cores), whose verdicts
were SIGNOFF PASS for signoff/lugsca.toml, with all 30 rows met and the five planted faults caught,
and SIGNOFF PASS for signoff/lugsca_ota.toml. Every row but the chopped mode's three is judged
with chop tied low. The schematic columns are the CI runs of commit 842afb0, the last commit
before the layouts, with junction areas and estimated wire loads, sampling units of 250 fF
where the design now has 300 fF, and no chopped mode. tt is 1.8 V and 27 C, and the worst corner
is named beside each figure.

| row | limit | schematic, tt | schematic, worst | extracted, tt | extracted, worst | met |
|---|---|---|---|---|---|---|
| ota_gain | at least 85 dB | 106.6 | 102.53 (ff_hot) | 108.68 | 103.24 (ff_hot) | yes |
| x8_pm | at least 60 deg | 89.58 | 87.433 (ff_hot) | 89.888 | 87.339 (ff_hot) | yes |
| x2_pm | at least 60 deg | 91.53 | 89.011 (ff_hot) | 92.087 | 89.247 (ff_hot) | yes |
| cm_pm | at least 45 deg | 83 | 82.327 (ss_cold) | 82.779 | 82.217 (ss_cold) | yes |
| boost_n_pm | at least 45 deg | 72.8 | 71.853 (ss_cold) | 66.214 | 64.676 (ss_cold) | yes |
| boost_p_pm | at least 45 deg | 66.66 | 65.876 (ff_cold) | 53.44 | 51.57 (ff_hot) | yes |
| boost_n_cm_pm | at least 45 deg | 60.65 | 57.677 (ff_hot) | 51.059 | 49.39 (ff_hot) | yes |
| boost_p_cm_pm | at least 45 deg | 65.78 | 64.464 (ff_hot) | 60.801 | 58.57 (ff_hot) | yes |
| startup | at most 10 us | 0.03652 | 0.052992 (ss_hot, ramp 0) | 0.046371 | 0.063097 (ss_cold, ramp 0) | yes |
| startup_off | at most 1 % | 6.424e-06 | 7.7672e-05 (ss_hot, ramp 1) | 6.1624e-06 | 7.5095e-05 (ss_hot, ramp 100) | yes |
| settling | at most 200 ns | 70.6 | 94.35 (ss_hot) | 71.25 | 94.154 (ss_hot) | yes |
| noise, 125 C | at most 120 uV | 102.5 | 106.87 (ff_cold) | 102.42 | 106.85 (ff_cold) | yes |
| gain_error_x8 | within 0.5%, 3 sigma of 30 samples | -0.1048 / +0.08789 | tt only | -0.08732 / +0.06427 | tt only | yes |
| gain_error_x2 | within 0.5%, 3 sigma of 30 samples | -0.1149 / +0.1002 | tt only | -0.09141 / +0.0724 | tt only | yes |
| gain_error_top_x8 (own row) | within 0.5%, upper tap 20 mV below vdd, nominal | none | none | -0.020255 | -0.052029 (ss_hot) | yes |
| gain_error_top_x2 (own row) | within 0.5%, upper tap 20 mV below vdd, nominal | none | none | -0.0068 | -0.018496 (ff_hot) | yes |
| output_cm | within 30 mV | 4.024 | 10.154 (ss_cold) | -7.175 | -14.218 (ff_hot) | yes |
| power | at most 5 mW | 1.368 | tt only | 1.3788 | tt only | yes |
| function_typ | at most 0.5 % FS | 0.004462 | tt only | 0.0090991 | tt only | yes |
| function | at most 0.5 % FS | 0.004462 | 0.011002 (ss_hot) | 0.0090991 | 0.016302 (ss_hot) | yes |
| ota_offset (own row) | at most 1.5 mV, sigma of 30 samples | 1.134 | tt only | 1.3846 | tt only | yes |
| model_agreement | at most 0.1% FS | none | none | 0.0064582 | 0.012946 (ff_hot) | yes |
| sfdr (stretch) | at least 72 dB | none | none | 79.53 | 78.68 (ss_hot) | yes, gates nothing |
| model_gain (own row) | at least 85 dB | none | none | 108.68 | 103.24 (ff_hot) | yes |
| logic_bench | no failures | none | none | 0 of 2212 checks | tt only | yes |
| logic_reset | no unknown outputs | none | none | 0 of 256 outputs | tt only | yes |
| logic_slack | no negative slack | none | none | 0.1456 ns (hold, fast) | tt only | yes |
| logic_route | no violations | none | none | 0 | tt only | yes |
| chop_function (own row) | at most 0.5 % FS | none | none | 0.0082893 | 0.016104 (ff_hot) | yes |
| chop_offset (own row) | within 20 uV | none | none | -1.1083 | -1.765 (ss_cold) | yes |
| chop_overlap (own row) | at most 0 ns | none | none | -0.24021 | -0.18529 (ff_cold) | yes |

The model rows compare the real-number model with the transistors, with the five drawn leaves
extracted, and sfdr is the model's alone. The logic rows judge RTL and the mapped gain_ctrl in
Icarus and gain_ctrl routed by the stock OpenROAD flow, and signoff lists them at tt because
their benches run once. In signoff/lugsca_ota.toml the drawn amplifier meets ota_gain at every
corner with the same figures as above, and the project's row summing_coupling gives 0 fF from
either summing node to its own output (at most 0.3 fF): the extraction holds no capacitor
between vinn and voutp or between vinp and voutn in ota_core. The sampler's wiring stays
schematic and is not covered. The gain errors are mean plus or minus 3 sigma of 30 mismatch
samples at tt. The tap-side switches (tgate_tap) carry other devices with their own mismatch, so
the samples are another set than those of the CI run of commit 3e52ecf, the last before them
(x8 -0.080% to +0.064%, x2 -0.087% to +0.074%). Against that run, settling at ss_hot moved from
95.07 to 94.15 ns, function from 0.0098 to 0.0163% FS (ss_hot) and function_typ from 0.0035 to
0.0091% FS, model_agreement from 0.0038 to 0.0129% FS (ff_hot), output_cm from -11.9 to
-14.2 mV (ff_hot), chop_function from 0.0083 to 0.0161% FS (ff_hot) and chop_offset from
-0.014 to -1.77 uV (ss_cold), and every other row's worst figure, the gain errors' aside, by
under 1%. Most of the
stage's error is now a nominal x8 output offset: -0.101 mV at tt against -0.009 mV before
(offset_x8_mv of the stage bench, CI runs of commits 1da3487 and 190e3b3, extracted), while x2
stays within 0.004 mV. With the OTA's schematic in
place of its extraction the same two designs give -0.007 and +0.0006 mV, with the output common
mode 7.7 mV lower than before (`signoff sim signoff/lugsca.toml stage --corner tt --schematic`
on the designs of commits 1da3487 and 190e3b3), so the new switches move the stage's common
mode and the drawn OTA's own asymmetry turns part of that into offset; the path was not traced
further. The model leaves this offset out: it is 0.0058% FS in x8 at ff_hot (stage bench, CI
run of commit 1da3487, extracted),
against model_agreement's rise of 0.0091% FS there, and the rest of that rise was not traced.
The chopped mode's rows are the project's own (datasheet, Chopped mode). Noise is
estimated from .noise of both phases at 125 C, because ngspice has no periodic noise analysis,
and the sampling phase is taken through a 1 kohm tap whose own noise is left out, which counts
less than the sampling capacitors' whole kT/C.

The extraction costs the booster loops most of their margin: boost_p_pm falls from 65.9 to
51.5 degrees and boost_n_cm_pm from 57.7 to 49.4 degrees at their worst corners, as the
boosters' outputs and the cascode gates carry their wiring. Both stay above 45 degrees. The
extracted cells raised noise by about 6 uV at every corner (113.0 uV at ff_cold in the CI run of
commit 644f77b), and the sampling units of 300 fF brought it back to 106.6 uV (106.9 uV with the
crossed twins' junctions on the bottom plates). The output common mode's worst is at ff_hot
(-14.2 mV).

## Mismatch

| run | view | figure |
|---|---|---|
| gainerr, 30 samples at tt (CI of 1da3487, tgate_tap on the taps) | extracted | x8 -0.087% to +0.064%, x2 -0.091% to +0.072% |
| gainerr, 30 samples at tt (CI of 3e52ecf, chopped mode in) | extracted | x8 -0.080% to +0.064%, x2 -0.087% to +0.074% |
| gainerr, 30 samples at tt (CI of bd8ecce) | extracted | x8 -0.095% to +0.084%, x2 -0.105% to +0.096% |
| gainerr, 30 samples at ss_cold (`make gainerr-corners`, tgate_tap) | extracted | x8 -0.087% to +0.069%, x2 -0.091% to +0.077% |
| gainerr, 30 samples at ff_hot (`make gainerr-corners`, tgate_tap) | extracted | x8 -0.113% to +0.049%, x2 -0.108% to +0.066% |
| gainerr, 30 samples at ss_cold (`make gainerr-corners`, bd8ecce) | extracted | x8 -0.097% to +0.094%, x2 -0.106% to +0.106% |
| gainerr, 30 samples at ff_hot (`make gainerr-corners`, bd8ecce) | extracted | x8 -0.101% to +0.068%, x2 -0.111% to +0.082% |
| gainerr, 30 samples at tt (CI of 842afb0, 250 fF units) | schematic | x8 -0.105% to +0.088%, x2 -0.115% to +0.100% |
| ota_offset, 30 samples at tt (CI of bd8ecce) | extracted | 1.38 mV sigma |
| ota_offset, 30 samples at ss_cold, ss_hot, ff_cold, ff_hot | extracted | 1.39 to 1.40 mV sigma (worst ff_cold) |
| ota_offset, 30 samples at tt (CI of 842afb0) | schematic | 1.13 mV sigma |

The gain error ranges are mean plus or minus 3 sigma. `make gainerr-corners` ran on the working
tree of commit bd8ecce at 13:37 UTC on 2026-12-25 (marked bd8ecce), and on that of commit
1da3487, with tgate_tap, at 05:50 UTC on 2026-12-26. The corner offset runs are `signoff sim
signoff/lugsca.toml offset --corner ss_cold,ss_hot,ff_cold,ff_hot --samples 30` on the working
tree of commit 7b3b629, whose OTA, bias and offset deck are those of bd8ecce (the offset bench
holds no sampler). With the same seeds the extracted netlist draws each device's mismatch in
another order than the schematic, so the 30 samples are another set: the offset's 1.38 mV
against 1.13 mV lies within the spread that two sets of 30 give (about 13% of sigma each), and
the nominal offset of the extracted OTA is 1.5 nV. The offset's split by device group (`make
offset-split`) runs on the schematic alone.

The stage is not autozeroed and its offset is not trimmed. In the gainerr samples of the CI run
of commit bd8ecce, the x8 output offset is 15.5 mV rms over 30 samples at tt (-36.3 to +17.2
mV); the gain errors exclude it, as the plus and minus conversions cancel it. With chop low it
must be removed above this IP, for example by the SAR's offset calibration, and with chop high
the back end cancels it by averaging straight and crossed pairs (datasheet, Chopped mode).

`make stage-mismatch` runs the stage bench with five mismatch seeds at ss_cold, outside CI
(extracted, working tree of commit bd8ecce):

| seed | output offset, x8 | output offset, x2 | error beyond the offset | output common mode, worst | power |
|---|---|---|---|---|---|
| nominal | -0.0 mV | +0.0 mV | 0.0033 % FS | -1.5 mV | 0.96 mW |
| 1 | -10.4 mV | -10.4 mV | 0.0364 % FS | -12.6 mV | 0.92 mW |
| 2 | -0.4 mV | -0.3 mV | 0.0316 % FS | +4.8 mV | 0.87 mW |
| 3 | +11.7 mV | +11.7 mV | 0.0152 % FS | -9.5 mV | 0.92 mW |
| 4 | +17.1 mV | +17.1 mV | 0.0158 % FS | -2.2 mV | 0.95 mW |
| 5 | -19.3 mV | -19.3 mV | 0.0205 % FS | -1.3 mV | 1.02 mW |

The error beyond each range's own offset (swing_error_pct_fs) stays under 0.04% FS in every
seed, so the full-scale conversions show no sign of a cascode entering triode at ss_cold under
mismatch, which would cost several percent (design review, finding 1). The whole error, offset
included, reaches 1.22% FS in the seed with 19.3 mV of offset. The schematic's five seeds
(commit 19e8309, 250 fF units) gave under 0.024% FS beyond the offset and a worst common mode
of 10.2 mV; the extracted netlist draws other samples, as above.

## Crossings

`make crossings` runs each block's shortest bench once beyond the five corners, on the
extracted cells (working tree of commit 1da3487, at 06:03 UTC on 2026-12-26): ff at 125 C on
1.7 V, and two corners of the project's own in diag/lugsca_extra.toml, which CI does not run,
where the passives' corner crosses the transistors'. The gain error row is gainerr with the
upper tap 20 mV below vdd, nominal (`signoff sim diag/lugsca_extra.toml gainerr --at tap_top=1
--samples 0` at each of the three, on the same design), which `make crossings` does not run.

| figure | limit | ff_hot at 1.7 V | ss, low R and C, 125 C (noise) or -40 C, 1.7 V | ff, high R and C, 125 C, 1.9 V |
|---|---|---|---|---|
| ota_gain | at least 85 dB | 98.0 dB | 105.4 dB | 105.6 dB |
| worst phase margin (loop) | at least 45 deg | 53.8 deg (boost_p) | 55.4 deg (boost_n_cm) | 50.5 deg (boost_n_cm) |
| x8_pm | at least 60 deg | 87.6 deg | 91.9 deg | 88.9 deg |
| startup, ramp_us 0 | at most 10 us | 0.060 us | 0.062 us | 0.047 us |
| startup_off | at most 1% | 5.2e-5 % | 3.3e-6 % | 7.5e-5 % |
| noise at 125 C | at most 120 uV | 109.1 uV | 116.5 uV | 91.2 uV |
| settling | at most 200 ns | 54.9 ns | 59.8 ns | 84.0 ns |
| gain error, upper tap 20 mV below vdd, x8 / x2 | within 0.5% | -0.061% / -0.061% | -0.0076% / -0.0092% | -0.012% / -0.012% |

With sampling units of 250 fF, noise missed its limit with slow transistors and low resistors
and capacitors (123.7 uV: 79.1 uV of the sampling phase and 95.0 uV of the amplifying phase,
working tree of commit 7b3b629). The units are now 300 fF (2.4 pF of sampling capacitance a
side), which brought the case to 116.4 uV (71.7 and 91.7 uV; 116.5 uV with tgate_tap, 71.9 and
91.6 uV) and leaves the gain and the
feedback factor as they were (doc/failures.md). CI does not run this corner, since a sixth
corner would run every row again; `make crossings` keeps it as a recorded run.

## Model and logic

rtl/lugsca_model.sv is a real-number SystemVerilog model of the whole stage with the top
level's ports and the real gain_ctrl inside, for the chip's simulations. The command bench
model (benches/model.py) takes its parameters from block runs at each corner through the
configured cells, so the drawn leaves are their extraction, then runs one stimulus on the
transistors and on the model and prints model_agreement, the worst difference of the settled
outputs, and the model's SFDR. model_params runs the block runs alone, for the project's row
model_gain, which the planted fault booster_tail_open (the NMOS booster's tail bias mistyped)
fails. The datasheet (Real-number model) gives the equations, the parameters at every corner
and what the model leaves out.

benches/logic_tb.sv checks the model and gain_ctrl in Icarus, and benches/logic_reset_tb.sv
starts every input and register unknown and counts unknown outputs after reset, on the RTL and
on the gate-level netlist. flow/run.sh takes gain_ctrl through the stock OpenROAD flow
(sky130hd) and times it at the kit's slow and fast libraries with 5% derates (datasheet,
Timing). The planted fault sync_stage_dropped loads the range register from the first
synchroniser stage and fails logic_bench.

## Layout

![ota_core layout](doc/plots/ota_core_layout.png)

Each leaf is drawn by its own Magic Tcl script (layout/NAME.tcl, with the shared helpers of
layout/draw.tcl), which places the kit's generated devices, wires them and labels every port
on metal; `make layout` draws them into build/layout/ and extracts them. The plot is
ota_core's GDS as that script draws it (`make layout-plot`, KLayout). The areas are the
figures of signoff/lugsca_ota.toml in the CI run of commit bd8ecce.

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
reading the bench's own table), on commit bd8ecce's design. Circles are the gain times the
sampled input of each judged conversion, at the instant the output is read. The stage bench
starts the clocks six periods before reset is released.

## Ports

The ports, the operating conditions, the timing of reset, ready and range, and the application
notes are in the datasheet, doc/datasheet.md, with the electrical characteristics over the five
corners and the main curves.

## Blocks

| block | view | contents |
|---|---|---|
| ota_core | xschem/ota_core.sch | folded cascode with an nfet_01v8_lvt input pair, PMOS sources, pfet_01v8_lvt cascodes, NMOS cascodes, long NMOS sinks split into a fixed and a CMFB half, and the replica half-branch that sets the CMFB reference |
| boost_n | xschem/boost_n.sch | folded-cascode booster with a pfet_01v8_lvt pair on the NMOS-cascode sources (0.20 V), continuous-time CMFB to vcasn |
| boost_p | xschem/boost_p.sch | folded-cascode booster with an NMOS pair on the PMOS-cascode sources (vdd - 0.20 V), continuous-time CMFB to vcasp |
| cmfb | xschem/cmfb.sch | switched-capacitor CMFB on cap_mim_m3_1, its switches and the reset preset |
| bias | xschem/bias.sch | beta multiplier on res_high_po with start-up, cascoded mirrors for every bias current, vcasn and vcasp |
| tgate | xschem/tgate.sch | lvt transmission gate with half-size dummies, for the summing nodes and the output short |
| tgate_tap | xschem/tgate_tap.sch | transmission gate for every switch on a tap, vcm or a bottom plate: an lvt NMOS, a standard-threshold PMOS, and a native NMOS in series with an lvt PMOS for the middle of the range, so that no off path leaks with a tap near vdd when hot |
| clkgen | xschem/clkgen.sch | phase buffers, the delayed-fall input phase, x8 gating, the break-before-make straight and crossed decode, complementary outputs, reset state |
| ota | spice/ota.spice | ota_core, both boosters and cmfb, with cmc brought out |
| sampler | spice/sampler.spice | groups A and B of eight units a side, feedback units and their switches, and a crossed twin of every input switch |
| lugsca | spice/lugsca.spice | top level: ota, sampler, bias, clkgen and gain_ctrl |
| gain_ctrl | rtl/gain_ctrl.sv | gain and chop synchronisers, range register, ready, the preset request, and the swap and sign registers on phi2, mapped by Yosys onto sky130_fd_sc_hd |

All eight leaves are drawn xschem schematics, each the file that is edited, with the reason for
each size beside its device. ota_core, boost_n, boost_p, cmfb and bias have their supplies at
the top and bottom and their two halves mirrored about a centre line. clkgen is drawn at
transistor level in gate groups, the phase logic on the left and the nine driver groups on the
right, and keeps its estimated wire loads on their nets. Its decode of the straight and crossed
input enables is checked alone by benches/clkgen_decode.sp (`signoff sim diag/lugsca_extra.toml
clkgen_decode`), outside CI. tgate and clkgen were first typed out from device lists, and netgen
matched each drawing against its device list ('Circuits match uniquely.', 4 and 206 devices)
before the decode was added. The netlists are
written by xschem in the build. gain_ctrl is synthesised by scripts/synth_logic.tcl and written
as calls of the kit's standard cells by scripts/logic_spice.py, so ngspice simulates the cells'
transistors. ota_core, boost_n, boost_p, cmfb and bias have a layout each (layout/NAME.tcl), and
the stage's benches simulate their extraction.

## Use

The project needs these tools on PATH: ngspice 45, xschem, Magic, Netgen, Yosys, Icarus Verilog,
OpenROAD with KLayout, Python 3 with pip, GNU make, patch, and `signoff`, the project's sign-off
command, as well as OpenROAD-flow-scripts in FLOW_HOME (default /opt/orfs/flow). Only a last line of SIGNOFF PASS from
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
| `make settle-halved` | settle with half its maximum step (71.56 ns at tt against 71.28 ns, extracted, commit bd8ecce) |
| `make ota-gm`, `make offset-split` | the input pair's gm and the offset's split by device group, on the schematic (device probes) |
| `make layout-plot` | the PNG of ota_core's layout |
| `make flow` | gain_ctrl through the stock OpenROAD flow into build/flow, as the flow bench runs it |
| `make datasheet-plots` | settle, model_params, model and noise runs, and the datasheet's curves from them |
| `make chop-record` | 4096 conversions on the model, plain and chopped, with the offset at 3 sigma, and the datasheet's curve of the mean of N against N |

CI runs `.ci/run`, which calls `make test`.

## Open items

signoff/pending lists every row not met and every part of the specification not built yet,
each with its reason, and CI prints it. Every part of the specification is built, every row
is met, and the list is empty.

## Documents

- doc/datasheet.md, the stage's reference manual.
- doc/design_review.rst, the review of the plan and what covers each finding.
- doc/failures.md, the design failures met so far with their causes and fixes.
- doc/ci_budget.md, CI's CPU time by bench and the settings that set it.
