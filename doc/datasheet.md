# LUGSCA x2/x8 switched-capacitor gain stage

LUGSCA is a fully differential switched-capacitor gain stage on SKY130 for a power-management
chip. It amplifies a divided battery-voltage or shunt-current sense tap by 2 or 8, selected by a
pin, and drives the 1 pF sampling array of the chip's SAR ADC at a 0.9 V common mode. In x8 a
0.5 V output step settles to 0.02% within 95 ns at the slowest corner (ss_hot, extracted, CI
run of commit 1da3487), at a 2 MHz conversion rate, from 1.7 to 1.9 V and from -40 to 125 C.

The amplifier is a folded-cascode OTA whose NMOS and PMOS cascodes are each held by a booster
amplifier (gain boosting, as in the thesis Design of Operational Amplifier for Pipelined Analog
to Digital Converter, sections 4.4 to 4.6), with a switched-capacitor CMFB. A self-biased beta
multiplier with start-up biases every block. The sampling network uses bottom-plate sampling
on cap_mim_m3_1 units and transmission-gate switches.

## Function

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

In phase 1 (phi1 high) each side samples the tap on eight 300 fF units (2.4 pF) while the summing
nodes and the outputs are held at vcm. The input switches open 2.5 ns after the summing-node
switches, so the charge that the input switches release does not enter the sampled charge. In phase 2 the bottom
plates of the two sides are shorted and the charge moves onto one 300 fF feedback unit a side,
so the differential gain is Cs/Cf and the tap's common mode is rejected. Every switch on a tap,
on vcm for the plates or on a bottom plate is a tgate_tap, whose paths do not leak when they are
off with a side at vdd (a standard-threshold PMOS, and an lvt PMOS behind a native NMOS that
blocks it), so each tap may lie anywhere from 0 V to vdd. With the upper tap
20 mV below vdd the nominal gain error stays within -0.052% in x8 and -0.019% in x2 at the five
corners (rows gain_error_top_x8 and gain_error_top_x2, CI run of commit 1da3487), and with the
lower tap 20 mV above ground within -0.044% and -0.026% (`signoff sim signoff/lugsca.toml
gainerr --at tap_bottom=1 --samples 0` on commit 486cc03), in both with the drawn leaves
extracted and the rest schematic. In x2 only group A (two
units) samples the tap and group B holds its bottom plates at vcm, so the feedback factor, the
settling and the output noise are the same in both ranges. The output is valid at the end of
phase 2. The crossed input switches (p1d_c) act only in the chopped mode (Chopped mode,
below).

## Ports

| port | direction | description |
|---|---|---|
| vinp, vinn | input | sense tap, from 0 V to vdd, driven through at most 1 kohm |
| voutp, voutn | output | 1.6 V differential full scale (plus and minus 0.8 V), common mode 0.9 V, 1 pF each |
| vcm | input | 0.9 V reference, at most 500 ohm behind 20 pF |
| phi1, phi2 | input | two-phase non-overlapping clocks, 2 MHz, CMOS levels, at least 8 ns non-overlap |
| gain | input | 1 selects x8, 0 selects x2; asynchronous, synchronised on phi1 |
| chop | input | 1 selects the chopped mode; asynchronous, synchronised on phi1 |
| rst_n | input | asynchronous reset, active low |
| range | output | 1 while the conversion in progress is taken in x8 |
| sign | output | 1 while the conversion in phase 2 sampled the tap crossed; 0 with chop low |
| ready | output | high from the third rising edge of phi1 after reset is released |
| vdd, vss | supply | 1.7 to 1.9 V |

## Operating conditions

| condition | minimum | typical | maximum |
|---|---|---|---|
| supply vdd | 1.7 V | 1.8 V | 1.9 V |
| temperature | -40 C | 27 C | 125 C |
| conversion rate (phi1 period) | | 2 MHz | 2 MHz |
| phase 1 and phase 2 high time | 229 ns | | |
| tap source impedance | | | 1 kohm |
| load on each output | | 1 pF | 1 pF |
| vcm | | 0.9 V | |

The five corners are tt (1.8 V, 27 C), ss_cold and ss_hot (slow transistors, high resistors and
capacitors, 1.7 V, -40 and 125 C) and ff_cold and ff_hot (fast transistors, low resistors and
capacitors, 1.9 V, -40 and 125 C).

## Electrical characteristics

Each cell gives the least value, the value at tt and the greatest value over the five corners
(for start-up, over the three supply ramps as well). The schematic column is the CI run of
commit 842afb0, the last before the layouts, with estimated wire loads. The extracted column is
the CI run of commit 1da3487, in which ota_core, boost_n, boost_p, cmfb and bias are
simulated from Magic's capacitance-only extraction of their layouts and the sampler, tgate,
tgate_tap, clkgen and gain_ctrl from their schematics. Every row but the chopped mode's is judged with chop
tied low. The model column is the real-number model in the
same run, whose OTA gain is its block run's (the project's row model_gain). The schematic column
predates the sampling units' change from 250 to 300 fF, which moved noise, settling and the gain
errors, and the chopped mode. The tap-side switches (tgate_tap) carry other devices with their
own mismatch, so the gain errors of commit 1da3487 come from another set of 30 samples than
those of the commit before them (x8 -0.080% to +0.064% in the CI run of commit 3e52ecf). Gain errors are mean minus and plus 3 sigma of 30 mismatch samples at tt, and noise is
estimated from .noise of both phases, because ngspice has no periodic noise analysis. The
sampling phase is taken through a 1 kohm tap whose own noise is left out, which counts less than
the sampling capacitors' whole kT/C. The table is written by scripts/datasheet_table.py from the two runs' values.csv.

| characteristic | conditions | limit | schematic | extracted | model |
|---|---|---|---|---|---|
| OTA DC gain | 0.9 V output common mode | 85 dB min | 102.5 / 106.6 / 109.3 | 103.2 / 108.7 / 110.8 | 103.2 / 108.7 / 110.8 |
| x8 loop phase margin | amplifying phase | 60 deg min | 87.43 / 89.58 / 93.13 | 87.34 / 89.89 / 93.42 | - |
| x2 loop phase margin | amplifying phase | 60 deg min | 89.01 / 91.53 / 100.3 | 89.25 / 92.09 / 102.8 | - |
| OTA common-mode loop phase margin | amplifying phase | 45 deg min | 82.33 / 83 / 83.29 | 82.22 / 82.78 / 83.15 | - |
| NMOS booster loop phase margin |  | 45 deg min | 71.85 / 72.8 / 74.66 | 64.68 / 66.21 / 68.9 | - |
| PMOS booster loop phase margin |  | 45 deg min | 65.88 / 66.66 / 68.24 | 51.57 / 53.44 / 56.88 | - |
| NMOS booster common-mode phase margin |  | 45 deg min | 57.68 / 60.65 / 66.35 | 49.39 / 51.06 / 55.06 | - |
| PMOS booster common-mode phase margin |  | 45 deg min | 64.46 / 65.78 / 66.52 | 58.57 / 60.8 / 62.57 | - |
| bias start-up time | ramps of 0, 1 and 100 us | 10 us max | 0 / 0.03652 / 0.05299 | 0 / 0.04637 / 0.0631 | - |
| start-up branch current | of the reference current | 1 % max | 5.312e-06 / 6.424e-06 / 7.767e-05 | 4.997e-06 / 6.162e-06 / 7.51e-05 | - |
| x8 settling, 0.5 V step to 0.02% | 1 pF load a side | 200 ns max | 52.46 / 70.6 / 94.35 | 51.77 / 71.25 / 94.15 | - |
| input-referred noise, x8 | 125 C, both phases, 1 kohm tap whose own noise is left out | 120 uV max | 99.84 / 102.5 / 106.9 | 99.47 / 102.4 / 106.9 | - |
| x8 gain error | tt, mean and 3 sigma of 30 | +-0.5 % max | -0.1048 to +0.08789 | -0.08732 to +0.06427 | - |
| x2 gain error | tt, mean and 3 sigma of 30 | +-0.5 % max | -0.1149 to +0.1002 | -0.09141 to +0.0724 | - |
| x8 gain error, upper tap near vdd | 20 mV below vdd, nominal | +-0.5 % max | - | -0.05203 / -0.02025 / -0.002446 | - |
| x2 gain error, upper tap near vdd | 20 mV below vdd, nominal | +-0.5 % max | - | -0.0185 / -0.0068 / -0.003985 | - |
| output common mode less 0.9 V | end of each phase 2 | +-30 mV max | -9.392 / 4.024 / 10.15 | -14.22 / -7.175 / -3.632 | - |
| supply power | 2 MHz, tt | 5 mW max | 1.368 | 1.379 | - |
| worst settled output error | x8 and x2, from power-up | 0.5 % FS max | 0.003833 / 0.004462 / 0.011 | 0.007412 / 0.009099 / 0.0163 | - |
| OTA input offset, sigma | tt, 30 samples | 1.5 mV max | 1.134 | 1.385 | - |
| model against transistors, x8 | settled outputs, one chopped pair | 0.1 % FS max | - | - | 0.005956 / 0.006458 / 0.01295 |
| SFDR at 1.6 Vpp differential | model, coherent sine | 72 dB min (stretch) | - | - | 78.68 / 79.53 / 80.01 |
| chopped mode, output times its sign | x8 and x2 pairs, range change | 0.5 % FS max | - | 0.007029 / 0.008289 / 0.0161 | - |
| chopped mode, residual offset of a pair | x8, 0 V, input-referred | +-20 uV max | - | -1.765 / -1.108 / 0.196 | - |
| straight and crossed switches on together | reset included | 0 ns max | - | -0.3176 / -0.2402 / -0.1853 | - |

With chop low the output offset is not cancelled: over the 30 mismatch samples of the extracted
CI run of commit bd8ecce the x8 output offset is 15.5 mV rms (-36.3 to +17.2 mV) at tt. The gain
errors above exclude it. The chopped mode cancels it (Chopped mode).

## Timing

| parameter | value |
|---|---|
| reset pulse after vdd passes 1.7 V | 11.4 us minimum (10 us bias start-up limit and 1.4 us preset) |
| ready after reset release | third rising edge of phi1 |
| range after a change of the gain pin | third rising edge of phi1 (fourth if the pin moves within the synchroniser's setup) |
| first crossed conversion after chop rises | on the third rising edge of phi1 (fourth if the pin moves within the synchroniser's setup), paired with the straight conversion before it |
| sign | changes on the rising edge of phi2, valid through phase 2 |
| output valid | end of phase 2, while ready is high |
| input sampled | falling edge of phi1, plus 2.5 ns |

While rst_n is low, clkgen holds p1 on and p2 off and the CMFB is preset, so the outputs sit at
vcm and no conversion is reported. gain_ctrl clocks its two synchroniser flops and the range
register on the rising edge of phi1, and range tells the SAR which range each conversion used.
The chop synchroniser also runs on phi1, and the swap and sign registers on the rising edge of
phi2. After routing by the stock OpenROAD flow (flow/run.sh), gain_ctrl meets timing at the
kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with 5% derates, with phi1
and phi2 as two clocks, in the CI run of commit 4153f28:

| figure | slow | fast |
|---|---|---|
| setup slack, phi1 | 97.79 ns | 99.10 ns |
| setup slack, phi2 | 98.00 ns | 99.19 ns |
| hold slack, phi1 | 0.599 ns | 0.146 ns |
| hold slack, phi2 | 0.717 ns | 0.190 ns |
| routing, antenna and DRC violations | 0 | 0 |

x8, preset and ready are constrained to settle within 100 ns of the rising edge of phi1 (an
output delay of 400 ns), which leaves 130 ns before phi1 falls, so setup shows 98 ns of slack
rather than the period's 499 ns. The loads are clkgen's gate capacitance on x8 (35 fF with
wiring) and preset (19 fF), and 15 fF on ready. swap and sign are constrained the same way
against phi2, with 13 fF on swap (clkgen's two inverters and wiring) and 15 fF on sign. The
paths from the phi1 registers into the phi2 registers are timed. The gain, chop and rst_n pins
are asynchronous and have false paths into their first flops.

## Chopped mode

With chop high the stage alternates the polarity with which it samples the tap, one conversion
to the next. On a straight conversion side p's bottom plates sample vinp and side n's sample
vinn, as in the plain mode. On a crossed conversion each input switch's crossed twin, on the
same bottom plate, samples the other tap instead. No switch is added in series with the
signal, so the feedback factor, the settling and the load on the taps are those of the plain
mode. The output of conversion k is

    vout(k) = s(k) G (vinp - vinn) + Vos / beta,   s(k) = +1 straight, -1 crossed

The OTA's offset, the summing-node switches' charge injection, the CMFB's residue and the OTA's
flicker noise keep their sign while the signal follows s. The back end multiplies each result
by s, which the sign pin reports (s = 1 - 2 sign), and averages a straight and a crossed
conversion of one range, so these terms cancel and the signal adds.

| signal | made from | changes |
|---|---|---|
| chop synchronised | two flops on the rising edge of phi1 | a change of chop applies from a whole conversion, like a change of gain |
| swap | toggles on the rising edge of phi2 while the synchronised chop is high | cleared with chop low, in reset, and on the phi2 edge at which a range change is pending |
| sign | loaded from swap on the same rising edge of phi2, before swap toggles | valid through phase 2 and when the SAR samples at its end |
| p1d_s, p1d_c, p1dx_s, p1dx_c | clkgen's input phase gated by swap, each enable gated by its twin's complement | never high together (break before make), reset included |

swap moves only on the rising edge of phi2, after the input switches have opened, so the
decode never changes while the tap is sampled. Reset clears swap and sign at once and can do so
in phase 1 while an input phase is high, which the break-before-make decode absorbs.

Pairing rule. Only a straight and a crossed conversion of one range cancel the offset, because
the output offset is the same in both ranges while the gain is not. Every run of one range
therefore starts straight, and the back end averages pairs within one range, using the range
and sign outputs. A pair that straddles a range change, or one whose first conversion is
crossed, is discarded. Note that with chop high through the release of reset the conversions
before ready already alternate, so the first conversion reported in x2 can be crossed. The back
end must pair by the sign output and not assume that the first reported conversion is
straight.

Full scale. The output offset shifts both polarities of one input, so it takes its share at
both ends of the range. The chopped mode's full scale is 0.75 V a side of differential output
(x8: plus and minus 93.75 mV at the input, x2: plus and minus 375 mV), and the back end must
discard a pair that holds an end code of the SAR.

The chop bench converts, with chop high from before reset is released, a straight and a crossed
x8 conversion at 0 V and at +0.75 V of output, a straight x8 conversion at +0.4 V on the
phi2 edge at which a change to x2 is pending, a straight and a crossed x2 conversion at +0.75 V
and a straight x2 conversion at -0.4 V, then asserts reset 100 ns into phase 1 of the next,
crossed conversion. Figures of the CI run of commit 1da3487, with the drawn leaves extracted and
the sampler, clkgen and gain_ctrl schematic:

| corner | output times its sign, worst | residual offset, x8 pair at 0 V | twins' overlap (negative is a gap) |
|---|---|---|---|
| tt | 0.0083 % FS | -1.108 uV | -0.240 ns |
| ss_cold | 0.0070 % FS | -1.765 uV | -0.308 ns |
| ss_hot | 0.0113 % FS | -0.233 uV | -0.318 ns |
| ff_cold | 0.0083 % FS | -1.712 uV | -0.185 ns |
| ff_hot | 0.0161 % FS | 0.196 uV | -0.206 ns |
| limit | 0.5 % FS max | +-20 uV max | 0 ns max |

Residual offset. With bottom-plate sampling the charge on each summing node is fixed when p1
opens, and the twins act before that instant (tracking, settled) or on plates that the phase 2
short redefines, so mismatch between the twins leaves no residual to first order. What does not
cancel is the coupling of the decode lines p1d_s and p1d_c into the floating summing nodes,
since they fall 2.5 ns after p1 opens: 0.05 fF of difference between a straight and a crossed
line gives about 19 uV input-referred (0.05 fF x 1.8 V / 300 fF / 2 / 8, by hand). The schematic
holds no such coupling. The residual of up to 1.8 uV above is not the bench's numerical floor
(the ss_cold run with half the maximum step gives -1.769 uV, `signoff sim signoff/lugsca.toml
chop --corner ss_cold --at maxstep=2e-9` on commit 1da3487) and came with the tap-side
switches (under 0.015 uV at every corner in the CI run of commit 3e52ecf); its path through
the sampler was not traced. The row is judged again on the drawn wiring, in which the decode
lines are kept off the summing nodes. An incomplete reset of Cf leaves a
fraction of the previous output, whose sign alternates, so it shows as a gain error of the
averaged result and not as offset.

clkgen's decode alone (benches/clkgen_decode.sp, `signoff sim diag/lugsca_extra.toml
clkgen_decode`, schematic, on commit 1da3487) drives its outputs into the gate loads of the
sampler's tgate and tgate_tap switches, estimated from their gate charge, without the 30 fF of
wire that each line has in the whole stage, toggles swap on every phi2 edge, and clears swap in
phase 1 of a crossed and of a straight conversion:

| corner | overlap, group A | overlap, group B | p1 falling to p1d_s and p1d_c falling | last input enable falling to p2 rising |
|---|---|---|---|---|
| tt | -0.217 ns | -0.293 ns | 2.55 to 2.59 ns | 7.14 ns |
| ss_cold | -0.277 ns | -0.385 ns | 3.25 to 3.27 ns | 6.32 ns |
| ss_hot | -0.291 ns | -0.387 ns | 3.67 to 3.74 ns | 6.00 ns |
| ff_cold | -0.166 ns | -0.227 ns | 1.91 to 1.92 ns | 7.81 ns |
| ff_hot | -0.183 ns | -0.245 ns | 2.16 to 2.22 ns | 7.64 ns |

The decode adds 0.1 to 0.15 ns to the input phase's fall against the plain mode's single
enable, and the input switches still open at least 6.0 ns before the bottom plates are shorted.

Averaged noise. Chopping does not lower the noise of one conversion, and the mean of N
de-chopped conversions lowers the white noise by the root of N. The OTA's flicker noise, which
is correlated from one conversion to the next in the plain mode and sets a floor under its
mean, moves to half the conversion rate and averages away with the white noise. `make
chop-record` runs 4096 x8 conversions at a constant input of 0.75 V of output on the model
(typical parameters, seed 1) with the OTA's offset at 3 sigma (4.155 mV, three times the 1.385
mV sigma of the offset bench's tt run in the CI run of commit bd8ecce), once plain and once
chopped, and gives the rms of the mean of N consecutive de-chopped results, input-referred at
x8. The residual offset is the mean of all 4096 against the model's own output without offset
or noise.

| N | plain | chopped |
|---|---|---|
| 1 | 87.0 uV | |
| 2 | 62.1 uV | 60.9 uV |
| 16 | 24.8 uV | 21.3 uV |
| 128 | 12.6 uV | 6.1 uV |
| 1024 | 7.9 uV | 2.3 uV |
| residual offset | 5193.7 uV | 1.05 uV |

![mean of N conversions against N](plots/chop_average.png)

The rms of the mean of 1024 rests on four blocks of the record, so it is known to about a third
of its value. The plain mode's residual is the whole offset (41.6 mV at the output), and its
mean of 1024 stays at about three times the white noise's share because of the flicker noise.
The chopped residual of 1.05 uV is the record's own noise (the mean of 4096 conversions has
about 1.4 uV rms). These are figures of `make chop-record` at 06:01 UTC on 2026-12-26 on the
model with the typical parameters of commit 1da3487's block runs, the same to the last digit as
the model of commit f0adf37 gave at 17:40 UTC on 2026-12-25. Its typical flicker density is the
noise bench's fit for the amplifying phase (152.2 nV per root hertz at 1 kHz, input-referred, tt,
in the model bench of the CI run of commit 1da3487 with the drawn leaves extracted).

## Typical characteristics

![x8 settling](plots/settling_x8.png)

![OTA gain against output swing](plots/ota_gain_swing.png)

![x8 loop gain](plots/loop_gain_x8.png)

![input-referred noise density](plots/noise_density.png)

![model against transistors](plots/model_vs_transistors.png)

![model spectrum](plots/model_spectrum.png)

The curves are drawn by `make datasheet-plots` (scripts/plot_datasheet.py) from the settle
bench at tt and ss_hot, the model_params bench at the five corners, the model bench at tt and
the noise bench at tt and 125 C, each a `signoff sim` run of commit 1da3487's design with the
five drawn leaves extracted (settling at ss_hot 94.2 ns, as in its CI run), and the model
bench's last conversion is the crossed half of its chopped pair. The layout is ota_core's GDS as layout/ota_core.tcl draws it.

![ota_core layout](plots/ota_core_layout.png)

## Real-number model

rtl/lugsca_model.sv models the whole stage for the chip's simulations, with the top level's
ports (the analog pins as real) and the real gain_ctrl inside. At the falling edge of phi1 it
samples G (vinp - vinn), with G of 8 or 2 by the range register, and adds the sampling phase's
noise. At the rising edge of phi2 it adds the amplifying phase's noise and solves charge
conservation at the summing nodes for the settled output v,

    G (vinp - vinn) + noise = v + vid(v) / beta,   vid(v) = v / A0 (1 + a2 v^2 + a4 v^4)

where vid is the OTA's static input for an output v and beta = Cf / (Cs + Cf + Cp) with Cs of
2.4 pF, Cf of 300 fF and Cp of 300 fF, the design's values rather than block-run figures (beta
enters only the finite-gain term). The settled value is limited to the OTA's swing. Through
phase 2 the output slews at SR until it lies within
SR tau1 of the settled value, then follows the dominant closed-loop pole tau1 and the second pole
tau2, in steps of 0.5 ns. Both phases' white noise is a seeded Gaussian draw, referred to the
output with the x8 gain in either range. The OTA's flicker noise is a second seeded process,
the sum of ten first-order processes with corners a half decade apart from 10 Hz to 1 MHz,
stepped once a conversion, whose density is K/f with K = Sf(1 kHz) x 1 kHz. The noise bench
integrates the amplifying phase from 1 kHz, so its total already holds the flicker from 1 kHz
up as if it were white, and the white draw keeps only the rest,

    white^2 = noise_amplifying^2 - K ln(1 MHz / 1 kHz)

The OTA's input offset Vos is added in phase 2 as Vos / beta, with the same sign in straight and
crossed conversions. In the chopped mode the model samples G (vinn - vinp) on a crossed
conversion, as swap and sign of the real gain_ctrl select. The outputs are reset to vcm in
phase 1 and held at vcm while preset is high. Plusargs: +model_params=FILE (a parameter file),
+model_noise=0, +model_seed=N (the flicker process takes N + 7919), +model_offset_uv=V (the
OTA's input offset, 0 by default).

The model bench (benches/model.py, a command bench) takes every parameter from block runs at
each corner: A0 from the OTA's small-signal gain at 0.9 V output common mode, a2 and a4 fitted
to the OTA's static input over a DC sweep of its differential output (to 1.0 V), the swing where
the incremental gain of the same sweep (to 1.7 V) falls to 40 dB, tau1 and tau2
from the x8 loop's crossover and phase margin (a margin above 89.5 degrees is taken as 89.5),
SR from the steepest output slope of one full-scale conversion (0.8 V), and the noise of both phases from
the noise bench's deck at the corner's temperature, with the flicker density at 1 kHz from a
fit of K/f and a white floor to the amplifying phase's density from 2 to 31.6 kHz. It then runs
six x8 conversions (0, +0.8, -0.8, +0.4, -0.25, +0.6 V) and, with chop raised so that the last
of them is the straight half of a pair, a crossed conversion at +0.6 V, on the transistors with
the five drawn leaves extracted and on the model, and compares the settled outputs and the
signs.

| corner | A0 | gain at 0.8 V | a2 (1/V2) | a4 (1/V4) | swing | tau1 | tau2 | SR | noise, phase 1 | noise, phase 2 | flicker at 1 kHz | agreement | SFDR |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 108.7 dB | 103.0 dB | -0.0245 | 0.451 | 1.55 V | 7.87 ns | 0.070 ns | 90.4 V/us | 52.7 uV | 68.7 uV | 152.2 nV/rtHz | 0.0065 % FS | 79.5 dB |
| ss_cold | 107.7 dB | 102.7 dB | -0.025 | 0.382 | 1.47 V | 9.22 ns | 0.082 ns | 70.1 V/us | 48.5 uV | 57.6 uV | 151.8 nV/rtHz | 0.0060 % FS | 79.4 dB |
| ss_hot | 105.1 dB | 84.9 dB | -0.728 | 4.93 | 1.37 V | 9.85 ns | 0.087 ns | 76.8 V/us | 62.6 uV | 77.3 uV | 167.1 nV/rtHz | 0.0065 % FS | 78.7 dB |
| ff_cold | 110.8 dB | 108.8 dB | 0.0237 | 0.101 | 1.70 V | 6.14 ns | 0.152 ns | 106.7 V/us | 44.1 uV | 63.1 uV | 145.0 nV/rtHz | 0.0076 % FS | 80.0 dB |
| ff_hot | 103.2 dB | 88.4 dB | -0.251 | 2.33 | 1.42 V | 5.61 ns | 0.288 ns | 125.3 V/us | 61.9 uV | 87.1 uV | 167.6 nV/rtHz | 0.0129 % FS | 78.8 dB |

The parameters come from the model bench in the CI run of commit 1da3487, with the drawn leaves
extracted. The gain at 0.8 V is the lower of the incremental gains
at plus and minus 0.8 V, and the swing at ff_cold is the sweep's own reach, since the gain stays
above 40 dB out to 1.7 V there. Noise here is at each corner's own temperature; the noise row is
held at 125 C. Phase 1 is taken through the same 1 kohm tap whose own noise is left out, so the
model's sampled noise is low for a stiffer tap. The model's
SFDR is set by its own noise floor (4096 conversions of a coherent sine of 127 cycles, noise on,
chop low). It is 1.6 to 4.1 dB lower than in the CI run of commit c811cea (80.4 to 83.5 dB),
whose model drew white noise alone; the block figures moved by under 0.5% between the two, so
the flicker process is taken to be the cause (no model run without it was made):
the gain's fall with swing puts the third harmonic about 89 dB below the signal at ss_hot and
further below at the other corners, estimated from a2 and a4. The model leaves out: every
mismatch but the OTA's offset, charge injection and clock feedthrough, the CMFB's dynamics
and the output common mode (it holds vcm exactly), the boosters' pole-zero doublet as a separate
slow term, the input tracking through the tap's source impedance, the supply's effect beyond the
corner's parameters, and the shape of the output's approach to its swing.

## Application notes

- The output offset of the OTA (1.38 mV rms input-referred at tt, extracted, CI run of commit
  1da3487) reaches the output multiplied by about ten. With chop low it is not cancelled in this
  IP and must be removed above it, for example by the SAR's offset calibration. With chop high
  the back end cancels it by averaging a straight and a crossed conversion of one range, within
  the chopped mode's full scale of 0.75 V a side.
- In the chopped mode, multiply each result by the sign it was reported with before averaging,
  and discard a pair that straddles a range change or holds an end code of the SAR.
- A range change applies from the third phi1 edge after the gain pin moves. Judge each
  conversion by the range output, not by the pin.
- The output is valid only at the end of phase 2; in phase 1 both outputs are shorted to vcm.
- vcm must be held within 500 ohm and 20 pF of decoupling, because the summing-node and output
  switches return the sampled charge to it every period.
- Noise figures are estimates from .noise of each phase held static, not a periodic noise
  analysis, and the sampling phase is taken through a 1 kohm tap whose own noise is left out. A
  tap of lower impedance than 1 kohm raises the sampling phase's noise above these figures.
