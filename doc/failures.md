# Design failures

Each failure met while building the stage, with its cause and its fix. Figures are from the
schematic.

## loops found no common-mode crossover at ff_cold

The common-mode loop measure (`cm_fc`) found no 0 dB crossing in the ff_cold run of the loops
bench, so cm_pm had no figure there. The deck carried its own `.param vdd=1.8`, which the
sign-off header's corner supply does not override, so the ff_cold run biased the OTA at 1.8 V
instead of 1.9 V. The ota bench had the same line. Both lines were removed, and every bench now
takes its supply from the corner alone. The ff_cold run of loops after the change
(`signoff sim signoff/lugsca.toml loops --corner ff_cold`) gives cm_pm of 92.8 deg at
13.2 MHz, with the output common mode at 899.7 mV.

## Stage released reset before the bias could have started

The first stage bench released rst_n 3.37 us after the start of the supply ramp. Ready rises on
the third phi1 edge after release, so a bias at the startup row's limit of 10 us would still
have been starting while conversions were marked valid. The Ports table now states a minimum
reset time of 11.4 us after vdd passes 1.7 V, and the stage bench releases reset at exactly that
time at every corner, from the corner's own supply.

## Output common mode after the preset at the fast corners

The first stage bench missed output_cm at ff_hot (58.2 mV) and ff_cold (31.8 mV), at the first
conversion while ready is high, in run `signoff run signoff/lugsca.toml`. During reset the
outputs sat within 17 mV of 0.9 V. When the preset opened, the output common mode stepped to
70 mV at ff_hot (13 mV at tt, -7 mV at ss_cold) and then fell by about 17% a cycle.

Two causes added up. The preset holds cmc at vcmref, but the sinks needed cmc up to 10.7 mV
above vcmref (the ota bench's cmc_offset_mv at ff_hot; 2.4 mV at tt). The replica half-branch
was an eighth of the main one drawn with wider fingers: its tail had one 6 um finger where the
main tail has 4 um fingers, so the narrow-width effect gave the replica about 4% more input
current than its share, and the gap grew with the fast, hot corner. Then, once the preset
opens, cmc can only move through the 100 fF sense capacitors while the CMFB sinks' gates load
it with about 1.2 pF, so the outputs moved several times the offset: 5.6 to 8.5 times across
the corners.

The fix takes both. The replica is now a quarter of the half-branch, made of the main devices'
own fingers (3 of the tail's 24, 2 of the input device's 8, 4 of the source's 16, and cascodes
and sinks of one finger each; the offset fix below keeps this with 5 of 20 and 6 of 24, and the
mismatch entry at the end makes the replica a full copy), and
the sense capacitors are 200 fF with 50 fF refresh
capacitors, which halves the jump factor and keeps the refresh share at a fifth. The ota bench
then gives cmc_offset_mv of 2.9 mV at tt and at most 4.9 mV (ff_cold), and the stage bench,
run alone at each corner on the design of commit 2132508 (`signoff sim signoff/lugsca.toml
stage --corner CORNER`), gives output_cm of 9.4 mV at tt, 12.2 mV at ss_cold, 3.1 mV at ss_hot, 16.1 mV at ff_cold and
13.2 mV at ff_hot, all within the 30 mV limit, and the CI run of commit 2132508 gives the
same figures. In that run the OTA's gain is unchanged (105.0 dB at tt), cm_pm at tt went from
92.5 to 89.6 deg, the x8 phase margin from 88.0 to 88.3 deg, and settling, with the larger
load that the sense capacitors put on the outputs, from 63.1 to 69.1 ns at tt and from 82.4
to 90.5 ns at ss_hot.

## Offset above the headroom budget

The outputs' swing limits of 0.32 to 1.38 V at ss_cold, against full scale's 0.50 to 1.30 V,
were budgeted for an OTA input-referred offset of 1.5 mV rms (design review, finding 1). The gainerr bench prints the x8 output offset
of each mismatch sample (x8_offset_mv, the part that the plus and minus conversions share).
Over the 30 samples at tt of the CI run of commit 2132508 it was 21.6 mV rms, from -39.3 to
+45.3 mV, about 2.2 mV rms at the input through a noise gain of about 10.

The offset bench (benches/offset.sp) was written to find the share of each device group. It
servoes the OTA's differential output to zero and removes the threshold mismatch of one
group at a time. On the design of commit 2132508, `signoff sim signoff/lugsca.toml offset --corner tt
--samples 30` gave 1.84 mV sigma for the OTA alone: 1.68 mV from the input pair, 0.96 mV
from the PMOS sources, 0.19 mV from the sinks, under 0.01 mV from the cascodes and 0.45 mV
from the rest (boosters, CMFB, bias and replica). The pair alone was over the budget: at
24 um2 a device, the kit's lvt threshold mismatch of 5.456 mV um gives 1.11 mV a device and
1.57 mV across the pair. The sources run at a low overdrive to keep the 0.20 V drop, so their
gm is close to the pair's and their threshold mismatch reaches the input almost one to one.

The fix widens the input pair from 48 to 120 um (20 fingers of 6 um, 60 um2 a device) and
lengthens the PMOS sources from 0.5 to 0.75 um at 240 um (the same W/L, 180 um2), with their
diode and the replica scaled to match. The offset bench now gives 1.14 mV sigma (pair 1.06,
sources 0.56, sinks 0.17, rest 0.39 mV), and the project's row ota_offset (at most 1.5 mV,
sigma of 30 samples, judged at tt) holds it; the same bench gives 1.13 to 1.18 mV at the
other corners in `signoff sim signoff/lugsca.toml offset --corner ss_cold,ss_hot,ff_cold,ff_hot
--samples 30`, which CI does not run. In the CI run of commit bc1dee8 the stage's x8 output
offset is 14.9 mV rms over 30 samples (-29.6 to +29.5 mV), about 1.5 mV at the input, the
switches' charge injection and the capacitors included. The larger pair raised gm from 1.91
to 2.30 mS at tt and the OTA gain from 105.0 to 106.7 dB. The ota bench's open-loop
unity-gain frequency fell from 562 to 456 MHz at tt while settling improved, from 69.1 to
61.1 ns at tt and from 90.5 to 79.8 ns at ss_hot. The ota bench loads the outputs with their
own parasitics only, so its 0 dB crossing lies past the non-dominant poles: the ota bench at tt
(`signoff sim signoff/lugsca.toml ota --corner tt`), which now also prints gbw_mhz, the gain at
1 MHz times 1 MHz, and the unwrapped phase at the crossing, gives a dominant-pole
gain-bandwidth that rose with gm, from 982 to 1184 MHz, and a phase at the crossing that moved
from -172 to -196 deg, on the designs of commits 2132508 and bc1dee8 (the design of commit
19e8309, whose larger refresh capacitors load the outputs in that bench, gives 791 MHz in its
CI run). The non-dominant poles
moved lower; the wider pair's drains and the longer sources load the folding nodes, which is
the likely cause, not separated by a run. With 1 pF on each output, in a copy of the same deck
run by hand, the crossing is 216 MHz before and 218 MHz after. The stage's loops run with a
feedback factor near 0.1, where loops gives x8_pm of 87.5 deg at tt. The worst phase margin of the PMOS booster fell from 70.4 to
65.7 deg (ff_cold), against a limit of 45. The mismatch run of the stage's full-scale
conversions at ss_cold, which shows the headroom under mismatch, is the next entry.

## Output common mode after reset under mismatch at ss_cold

The five-seed mismatch run of the stage at ss_cold (`signoff sim signoff/lugsca.toml stage
--corner ss_cold --samples 5`, now `make stage-mismatch`), on the design of commit b24dcc3,
missed output_cm's 30 mV in one seed of five: -31.7 mV at the first conversion while ready is
high, falling to -8.7 mV over the next eight. The nominal run gives 13.9 mV there. The same
run showed that the headroom of the design review's finding 1 holds: the stage's tables, read
again by the measure of commit 19e8309, give a worst error beyond each range's own offset
(swing_error_pct_fs) of 0.014 to 0.023% FS over the seeds, so no full-scale output reached the
cascodes' triode edge. The whole error reached 1.44% FS, nearly all of it the stage's output
offset, which is the same in both ranges (22.6 mV in x8 and 22.7 mV in x2 in the worst seed).
The supply power ran from 0.56 to 0.87 mW over the seeds, against 0.77 mW nominal: the beta
multiplier's reference moves with its own devices' mismatch.

The cause is the gap between the control voltage that the main branch's sinks need and the
replica's reference vcmref, to which the preset holds cmc. It is 2.2 mV at tt without
mismatch, but the offset bench, which now prints it as cmc_offset_mv, gives it 4.6 mV sigma
at tt and 6.3 mV at ss_cold over 30 samples. In a copy of the offset deck run by hand at tt,
removing the threshold mismatch of the main branch's input pair, sources, sinks and cascodes
left that sigma at 4.6 mV, so it came from the quarter-size replica, the boosters and the bias. When the preset opens, cmc moves only
through the 200 fF sense capacitors against about 1.2 pF of CMFB sink gates, so the outputs
move several times the gap, and the 50 fF refresh capacitors took the error back by about 15%
a cycle.

The fix has three parts, each tried with the same five seeds at ss_cold:

- Refresh capacitors of 200 fF, equal to the sense capacitors, so that each refresh takes back
  about half the error: worst seed -16.5 mV, nominal 6.8 mV.
- The replica is a full copy of one half-branch, device for device, where it was a quarter:
  the offset bench's gap falls to 3.1 mV sigma at tt and 4.6 mV at ss_cold. The seeds then
  gave -6.2 to +10.2 mV and nominal 10.6 mV; one seed's table could not be read (next entry).
- The CMFB halves of the sinks, and the replica's, keep their W/L on a quarter of the gate
  area (W = 20 um, L = 1 um, from 40 and 2 um), so cmc carries about 0.3 pF of gates and the
  jump is smaller: the seeds give -3.9 to +8.0 mV and nominal 10.2 mV.

These runs are the schematic, outside CI, on the working tree before commit 19e8309 and, for
the last, on that commit's design. Against the CI run of commit bc1dee8, the CI run of commit 19e8309 gives settling of
70.6 ns at tt and 94.4 ns at ss_hot, from 61.1 and 79.8 ns, as the refresh capacitors load the
outputs in phase 2; power of 1.37 mW at tt, from 1.11 mW, the replica's added 150 uA; cm_pm of
82.3 deg at its worst, from 87.2 deg; and output_cm of 4.0 mV at tt and 10.2 mV at ss_cold,
from 8.1 and 13.9 mV. The
offset bench gives the gap 3.2 mV sigma at tt and 5.1 mV at ss_cold, and ota_offset 1.13 mV
at tt; the CMFB halves at L = 1 um leave the noise bench at 102.5 uV at tt (125 C), from 102.6
uV before the sinks changed (`signoff sim signoff/lugsca.toml noise --corner tt`, schematic, on
the working tree of the second step). The sinks' fixed halves stay at L = 2 um (design review, finding 11).

## A stage table with a repeated time point

In the second step above, seed 2's stage run ended normally but benches/measure.py stopped
on its table: "time does not increase". The deck wrote the table at 9 significant digits, and
two time points within 10 fs of each other at a clock edge both printed as
1.486000000e-05. The measure rejects such a table rather than guess, so the seed had no
figure. The stage, settle and gainerr decks now write their tables at 15 digits. CI had not
met the case; the measure still fails on a time that does not increase.

## A label left floating when the wire loads were removed

When the estimated wire loads left the five drawn schematics, each capacitor went with the
stub wire that reached it. In ota_core one such stub was the only wire under the rep_tail
label, and xschem then netlisted the cell with exit code 10 although netgen still matched the
netlist, since the label kept its name. The stub went back. Each schematic was then netlisted
with exit code 0 and compared with netgen against its old netlist less its capacitors.

## Vias off the 5 nm grid wrote no cut

Two cascode vias of boost_p were missing from its GDS and LVS found the opens. A via whose
centre is not on the 5 nm grid is rounded by Magic to a cut of 0.255 um, under the 0.26 um of
the cut rule, and no cut is written. layout/draw.tcl now centres every cut on a 10 nm grid,
and the five layouts were rebuilt and passed DRC and LVS.

## One device a finger doubled the stage's simulation time

The first extracted run of the stage, with only ota_core drawn, took 203 s of CPU at tt against
112 s on the schematic, for the same figures (error 0.0045 against 0.0041 % FS). Magic writes
one device a finger, and ota_core went from 23 devices to 236. The fingers of each device,
whose gate, bulk, length, finger width and pair of diffusion nets agree, are now merged into
one device of nf fingers with their summed junctions (scripts/merge_fingers.py), every
capacitor kept: 106 s and an error of 0.0044 % FS. Both runs are `signoff sim stage --corner
tt` with a 2 ns step, on the working tree before the layouts were committed.

## reltol 1e-3 lost a sample's range register

To shorten gainerr, 30 samples at tt on the schematic (`signoff sim` with a copy of the deck,
outside CI) ran with reltol 1e-3, abstol 1e-12, vntol 1e-6 and a 5 ns
step. Sample 5 reported range x2 on a conversion that the gain pin put in x8, and its figures
became the measure's failure values, while the same sample at reltol 1e-4 was normal. The
same happened with the release of reset at 0.47 us and at 0.87 us, so the tolerance and not the
release was the cause. gainerr keeps reltol 1e-4 (bench comment).

## Noise above its limit at ss with low resistors and capacitors

`make crossings` on the extracted cells gave noise of 123.7 uV at ss transistors with low
resistors and capacitors, 125 C and 1.7 V, against 120 uV: 79.1 uV of the sampling phase, as
the units are smaller, and 95.0 uV of the amplifying phase. The other crossings met every row
that their benches print. The sampling and feedback units were raised from 250 to 300 fF
(spice/sampler.spice), which keeps the gain and the feedback factor. With a copy of the
working tree of commit 005a187, `signoff sim diag/lugsca_extra.toml noise --corner ss_lowrc`
gave 119.1 uV with 280 fF units and 116.4 uV with 300 fF units, and at the five corners the
worst noise fell from 113.0 to 106.6 uV (ff_cold) while settling at ss_hot moved from 94.5 to
94.8 ns.

## KLU found another operating point in the offset bench

With KLU as the linear solver in every simulation of both configurations (commit 5a8920a), the
offset bench's own test with a planted -3 mV source read 169.3 mV in that commit's CI run, on
the extracted cells: the servoed operating point settled on
another solution, where Sparse 1.3 finds the right one. In gainerr at tt, KLU had given the
same time points and figures as Sparse 1.3 in a third less CPU time. KLU is now set in the
transient benches alone (stage, settle, gainerr), which start from a supply ramp, and the
operating-point and small-signal benches keep Sparse 1.3.

## make crossings stopped at its first miss

The first `make crossings` ran its benches under `set -e`, so the noise miss at ss_lowrc
ended the target before settle had run at any crossing. The target now runs every bench at
every crossing, prints each miss and fails at the end if any row missed.

## The gain sweep's servo read 36 dB of AC gain

The first swing deck of the model's block runs held the differential output with a servo
through a 1e12 H inductor into a node tied to ground by 1e12 ohm. At 10 Hz the inductor's
6e13 ohm against that resistor still fed 1.6% of the output back, so the AC gain read 62.8
(36 dB) at every point of the sweep instead of 108.7 dB (`signoff sim` of the deck at tt,
extracted). The node is now tied to ground by 1 ohm, which the inductor's DC short drives
and which grounds the servo at the AC frequency.

## The slew run lost its output common mode

The first slewing conversion of the model's block runs started from the operating point with
the CMFB not preset. Its capacitors took the charge that gmin gave them, the outputs' common
mode fell to 0.46 V in phase 2 with voutn at 0.06 V, and the differential output settled 1.2%
low (0.790 V for 0.8 V) at tt. The deck now holds preset high through the operating point and
releases it before phi1 falls, as the stage does after reset, and the output settles to
0.79994 V.

## The booster fault first stopped the gain sweep

With the NMOS booster's tail bias mistyped, the first swing deck (reltol 1e-6, vntol 1e-12,
the sweep before the gain) found no operating point and the model's block runs stopped, so the
fault would have been caught by a crash rather than by the gain. The deck now takes the OTA's
small-signal gain first and sweeps at the default tolerances, which gave the same swing data to
1e-13 V on the clean design, and under the fault it prints 52.4 dB against the row's 85 dB.

## The logic bench's swing limits were not the OTA's

The logic bench first judged conversions past full scale against each output staying within
0.30 to 1.50 V, and the model clipped only at the supplies, so 28 checks failed (x8 of 0.2 V
gave 1.70 and 0.10 V). The OTA's swing sweep at tt shows its incremental gain above 40 dB out to
1.54 V of differential output (0.13 and 1.67 V a side). The model now clips at that swing,
swing_v, which its block runs measure at each corner, and the bench's limits are 0.05 and 1.75 V.

## The booster fault went uncaught where the swing sweep stopped

The first run of the planted fault booster_tail_open (`signoff run signoff/lugsca.toml --only
faults` on the working tree of commit 005a187) reported it not caught: the model's block runs
stopped at four corners, once because the swing measure refused an OTA with less than 40 dB of
gain and once because the sweep found no operating point, and a run that gives no value is an
error rather than a row going from pass to fail. The swing measure now reports a swing of zero
for such an OTA, the sweep's differential servo is off for the gain at zero input, and the sweep
runs from -1.7 to +1.7 V in 0.2 V steps, which leaves out the zero-output point where the
broken OTA's operating point was not found at ss_hot. Under the fault the gain reads 73.3, 73.5,
36.9, 73.2 and 36.2 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot.

## The planted synchroniser fault stopped building with the chopped mode

In the CI run of commit f0adf37 the fault sync_stage_dropped was not caught, because its build
failed. The swap register reads the second gain synchroniser flop, so that flop now stays in
the netlist, and under the fault (the range register loaded from the first flop) it holds the
same value as the range register. Yosys merges the two, and scripts/logic_spice.py refused a
port whose net also carried a register's name. The writer now names such a net after the port,
and only two ports on one net are refused (tests/test_logic_spice.py).

## The model cut a long parameter path

rtl/lugsca_model.sv held the +model_params path in 64 characters, so a longer path kept only its
last 64 and failed to open, or could have opened another file. The path now has 256 characters,
as the testbenches' own paths do.

## The model's flicker density read low at 1 kHz

The first typical value of flicker_nv_1k (130.4 nV per root hertz) was the noise bench's
density at 1 kHz as it stood. That holds the white floor, and it lies below the 1/f trend,
because the bench's 1 Gohm dc path across the 300 fF feedback unit puts a pole at 530 Hz and
lowers the noise gain by about 12% at 1 kHz (by hand). In the noise bench at tt and 125 C of the
CI run of commit 4153f28 (extracted), the density at 1 kHz is 143 nV against 168 nV of the fitted
trend, and at 3.2 kHz 95.8 against 96.5 nV. The noise bench now fits K/f plus a white floor from
2 kHz to 31.6 kHz, which gives 152.2 nV at tt and 27 C (model bench, CI run of commit 78198cc,
extracted), and the model's typical value is that fit. A run with 100 Gohm paths does not serve
as a check, because the bench's operating point does not hold with them.

## The flow's load on x8 missed the decode's gates

With the straight and crossed decode, clkgen's x8 input drives two more gates (the NAND4 gates
of p1dx_s and p1dx_c), 15.96 um of gate width in all against 9.24 um, but the flow's constraint
kept the 27 fF set for the plain clkgen. It is now 35 fF. The phi1 setup slack at the slow
library fell from 97.87 to 97.79 ns and the hold slacks did not move (CI runs of commits
78198cc and 4153f28).

## Most switch lines had no wire load

The top level carried an estimated 30 fF only on p1 and p2, although every line from clkgen to
the sampler (p1_b, p2_b, p2x, hold, the four input enables and their complements) runs the
length of the sampling array. Each of them now carries 30 fF until the sampler and clkgen are
drawn. At ss_hot settling moved from 94.79 to 95.07 ns and the twins' gap from 0.265 to 0.310
ns (CI runs of commits 4153f28 and 3e52ecf, drawn leaves extracted, the rest schematic).

## The off switches leaked with a tap near vdd when hot

Every switch on a tap or a floating bottom plate was a tgate whose pfet_01v8_lvt is off with
its gate at vdd: the crossed twins, group B's input and hold switches, the bottom-plate shorts,
and the input switches in phase 2. With a tap within tens of millivolts of vdd such a device
sits near Vgs = 0, and at 125 C it leaks microamps. The current drops across the tap's 1 kohm
while the plates sample, and charges the floating plates in phase 2. The stage, gainerr and
settle benches held the taps' common mode between 0.6 and 1.2 V, so none of them saw it. With
the upper tap 20 mV below vdd (`signoff sim signoff/lugsca.toml gainerr --at tap_top=1
--samples 0` on commit 69ace3d, drawn leaves extracted, the rest schematic) the x8 gain error
was -19.06% at ff_hot and -0.69% at ss_hot, and the x2 error -5.81% at ff_hot.

A trial copy with every tgate's PMOS standard-threshold pfet_01v8 at the same size gave -0.019%
in x8 at ff_hot with the upper tap 20 mV below vdd, so the leak was the cause, but it left a gap
near 1 V at ss_cold, where neither the lvt NMOS nor the standard PMOS conducts well at 1.7 V
and -40 C: the settle bench at ss_cold with the taps' common mode moved from 0.7 to 0.99 V gave
281.7 ns and a step of 0.27 V where 0.5 V was due (the same copy, signoff sim, drawn leaves
extracted, the rest schematic). That copy was not kept.

The fix is a second switch leaf, tgate_tap, for every switch on a tap, on vcm for the plates or
on a bottom plate: the lvt NMOS of tgate, a standard-threshold PMOS of tgate's size, and a
native nfet_03v3_nvt in series with an lvt PMOS for the middle of the range. Off, the native
device blocks the lvt PMOS's leak near vdd and the lvt PMOS blocks the native device near
ground. The summing-node and output-short switches keep tgate. The settle bench at ss_cold with
the taps' common mode at 0.99 V now gives 94.76 ns, against 94.90 ns before the change (a copy
of the bench on the working trees of both, signoff sim, drawn leaves extracted). The rows
gain_error_top_x8 and gain_error_top_x2 judge the upper tap 20 mV below vdd at every corner.
