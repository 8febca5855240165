Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete
cases by hand. A second reading added cases 13 and 14, a review of the layout, CI-time and
model plan added cases 15 to 19 and the first minor points at the end, and a review of the
chopped mode and the drawn stage added cases 20 to 24 and the last minor points. Each row gives the failing
case, its severity, the fix taken and the bench, row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Output headroom at ss_cold and 1.7 V: a 4 mV rms OTA offset, ten times larger at the
       output, drives a PMOS cascode into triode on a +0.8 V conversion.
     - serious
     - Drops of 0.20 V at the PMOS sources and NMOS sinks, cascode saturation voltages of
       0.12 V or less, input pair sized for under 1.5 mV rms offset: 60 um2 a device, with
       PMOS sources of 180 um2 so that their share stays under the pair's.
     - stage (function rows) with plus and minus 0.8 V outputs at every corner, and the drops
       printed by ota (source_drop_mv, sink_drop_mv) at every corner. The project's row
       ota_offset holds the OTA's input-referred offset to 1.5 mV, sigma of 30 samples; signoff
       judges it at tt, and the other corners are a recorded run of the same bench. It comes
       from the offset bench, which also prints each device group's share. gainerr prints the
       stage's x8 output offset of each sample. The first cut missed the budget (failures
       record). The five mismatch seeds of stage at ss_cold (``make stage-mismatch``, outside
       CI) print the error that each conversion adds beyond its range's offset
       (swing_error_pct_fs); their figures are recorded in the README.
   * - 2
     - A switched CMFB leaves the output common mode off by the gap between the sinks' gate
       voltage and the refresh reference, 12 to 25 mV at ss_cold.
     - serious
     - The reference comes from a replica half-branch with the same drops and the same fixed
       and CMFB split. The replica sits in ota_core beside the branch it copies and is a full
       copy of one half-branch, device for device, so that its narrow-width effect is the main
       branch's and its mismatch that of one half-branch. The sense capacitors are large beside the CMFB
       sinks' gate load on cmc, and the refresh capacitors equal them.
     - output_cm at every corner, and the gap between cmc and vcmref printed by ota
       (cmc_offset_mv) at every corner and by the offset bench under mismatch. The output
       common mode of the five mismatch seeds of stage at ss_cold (``make stage-mismatch``,
       outside CI) is recorded in the README. The first cut missed output_cm at the fast
       corners, and the quarter-size replica missed it in one of the five seeds; the failures
       record gives the causes and the fixes.
   * - 3
     - A supply ramp alone starts a beta multiplier, so a start-up row on ramps passes with the
       start-up device removed, and a start-up branch that stays on is not seen.
     - serious
     - The startup bench adds ramp_us = 0 (zero-current state at full supply) and prints the
       start-up branch current once started.
     - startup and startup_off at every corner, and the planted fault startup_open, which must
       fail startup.
   * - 4
     - A range change applies from the third phi1 edge, so x2 inputs judged at once would be
       amplified by 8, and settle could time a step taken in x2.
     - serious
     - The range output reports each conversion's range, ready rises on the third phi1 edge
       after reset, and the benches judge each conversion against the range.
     - stage (range change inside the run), settle and gainerr, each checking the range output.
   * - 5
     - pfet_01v8 is near 1 V threshold at ss_cold, so the PMOS-cascode gates and the
       booster_n pair's tail leave no headroom.
     - serious
     - pfet_01v8_lvt for the PMOS cascodes, for the boost_n input pair and for every switch.
     - ota_gain and the booster rows at ss_cold.
   * - 6
     - The CMFB sense capacitors start with the charge the supply ramp leaves, and 80 to 120 mV
       remain at the first conversions.
     - serious
     - While rst_n is low clkgen holds p1 on and the CMFB is preset, and only conversions while
       ready is high are judged.
     - stage from a 1 us supply ramp, output_cm at every corner.
   * - 7
     - The CMFB control node touches only capacitors and gates, so .op and .ac find no output
       common mode.
     - serious
     - ota brings out cmc, and the DC and AC benches hold the outputs at 0.9 V through it with
       a servo that acts at DC only.
     - ota and loops, which print the operating output common mode (vocm_mv) beside their
       figures.
   * - 8
     - CI time came to about 210 CPU minutes.
     - serious
     - Only stage starts from a slow ramp, gainerr runs one transient for each range, tight
       tolerances only where 0.02% must be resolved, CPU time measured for every bench.
     - The CPU time of each bench in the results table of the README.
   * - 9
     - The default reltol of 1e-3 allows about 1 mV on a 0.9 V node, ten times the settling
       band.
     - minor
     - reltol of 1e-5 in settle and gainerr, and a step-halving run of settle.
     - ``make settle-halved``, whose figure is recorded in the README results.
   * - 10
     - At ss_hot with high capacitance and a resistor 21% high, the 1.4 mS target left about 5%
       speed margin.
     - minor
     - Budget at ss_hot with 1.65 pF, typical target of 1.6 mS, lvt reference device at the
       pair's inversion level.
     - settling at ss_hot; the input pair's gm (gm_ms) is printed by ``make ota-gm`` on the
       schematic, outside CI, since an extracted netlist has no device to probe.
   * - 11
     - At the fast corners, smaller units, flicker noise of the sinks and the bottom-plate short
       bring the noise to about 110 uV.
     - minor
     - Budget at ff_hot, fixed sink halves of L = 2 um, bottom-plate short under 700 ohm. The
       CMFB halves are L = 1 um to lighten cmc (failures record), which left the noise bench
       at 125 C within 0.1 uV of its figure before.
     - noise at every corner, with the two phases' contributions printed.
   * - 12
     - Capacitance from a summing node to its own output adds to Cf at 0.4% of gain per fF.
     - minor
     - At most 0.3 fF in the drawn ota_core, inputs on the left edge and outputs on the right.
     - The project's row summing_coupling in signoff/lugsca_ota.toml (benches/coupling.py on
       ota_core's extracted netlist, at tt). The sampler's wiring stays schematic and is not
       covered.
   * - 13
     - Ready depends only on phi1 edges, so with rst_n released as soon as vdd reaches 1.7 V,
       ready can mark conversions valid before the bias has started.
     - serious
     - The minimum reset time after vdd reaches 1.7 V is stated in the datasheet (Ports), and
       stage releases reset at exactly that time at every corner.
     - stage at every corner (function rows).
   * - 14
     - Judging by the reported range lets a stage that never enters x8 pass its x8 rows, and
       hides a range change that comes a conversion late.
     - serious
     - The benches take the expected range from the gain pin as it stood two phi1 edges before
       each conversion, and fail when the range output differs or when a planned conversion
       of either range is missing.
     - stage, settle and gainerr through benches/measure.py, whose tests cover a range output
       stuck at x2 and a missing conversion, and the planted fault gain_tied_low (gain_ctrl's
       gain input tied low in the top level), which must fail function_typ (the stage bench at
       tt).
   * - 15
     - Device probes on an extracted netlist: the flat extraction renumbers devices, so
       ``@m...[gm]`` in ota and ``alter @m...[delvto]`` in offset void their runs, and ota_gain
       and ota_offset fail everywhere.
     - serious
     - Benches that CI runs probe nets and their own sources only. The pair's gm and the
       offset's split by device group move to benches/ota_gm.sp and benches/offset_split.sp,
       run with --schematic by ``make ota-gm`` and ``make offset-split``.
     - ota_gain and ota_offset met on the extracted cells in CI; tests/test_offset_bench.py runs
       both offset benches against a planted offset.
   * - 16
     - The ota bench holds bias, which the plan left undrawn, and kind analog fails a row whose
       bench holds an undrawn cell, so ota_gain in signoff/lugsca_ota.toml could never pass.
     - serious
     - bias is drawn as a fifth leaf and listed with its layout in both configurations.
     - signoff/lugsca_ota.toml: zero DRC errors, LVS match and ota_gain at every corner.
   * - 17
     - CPU budget: one transient per gainerr sample alone cannot bring CI to a third of its
       time once the extraction grows ota_core from 23 devices to 236 fingers.
     - serious
     - The extracted fingers of each device are merged back into one device of nf fingers
       (scripts/merge_fingers.py), every capacitor kept. gainerr runs both ranges in one
       transient; stage starts its clocks six periods before reset is released; the steps and
       tolerances of stage, settle and gainerr were chosen by recorded comparisons (CI time
       budget, Where the time went); gain_tied_low reruns the stage at tt alone. The model bench runs
       six x8 conversions from an early release, about 55 s a corner at tt, and its planted
       fault booster_tail_open fails model_gain, a row on the bench model_params, which runs
       only the model's block runs (about 25 s a corner).
     - The CI runs of commits bd8ecce and 289c229 against 842afb0's in the same session
       (CI time budget), and booster_tail_open
       caught in both CI runs, failing model_gain at all five corners.
   * - 18
     - Giving msource_diode 10 um fingers would make the 20:1 mirror 24:1 and cost 27 mV of
       the top headroom at ss_cold.
     - serious
     - The sources and the replica source are 20 fingers of 12 um, W, L and area unchanged,
       so the finger count sets the ratio.
     - ota's source_drop_mv and the stage's full-scale conversions at every corner.
   * - 19
     - LVS refuses the schematics' wire loads, so the drawn cells lose them, and a later
       --schematic run would give schematic figures without wire loads.
     - minor
     - The schematic column of the README is the CI run of commit 842afb0, the last before the
       layout keys.
     - The README's results table, which names that run.
   * - 20
     - A range change splits chopped pairs: with swap toggling on every phi2 whatever the
       range, a straight x8 and a crossed x2 conversion average to v - 3O/16, 2.9 mV rms
       input-referred with 15.5 mV of output offset.
     - serious
     - swap is cleared on the phi2 edge at which a range change is pending, so every run of
       one range starts straight, and the back end averages a straight and a crossed
       conversion of one range (datasheet, Chopped mode).
     - The logic bench's first sign of every range run, in both directions (logic_bench), and
       the chop bench, whose x8 pairs sit before a range change and whose x2 pair after it,
       at every corner (chop_function).
       In the CI run of commit 3e52ecf the logic bench passed its 2212 checks and
       chop_function was at most 0.0083% FS (ff_hot), with the drawn leaves extracted and the
       sampler, clkgen and gain_ctrl schematic.
   * - 21
     - Chopped, the output offset takes its share at both ends of full scale: with -36.3 mV
       of offset a crossed conversion at 0.78 V of output clips at the SAR's end code and the
       pair reads 1.0 mV low input-referred.
     - serious
     - The chopped mode's full scale is 0.75 V a side of differential output, and the back
       end discards a pair that holds an end code (datasheet, Chopped mode).
     - The chop bench's x8 and x2 pairs at 0.75 V, whose crossed conversions swing the output
       to -0.75 V (chop_function), and the model's record at 0.75 V with the offset at 3 sigma
       (``make chop-record``, datasheet, Chopped mode).
   * - 22
     - The assembled stage cannot pass LVS: the routed gain_ctrl holds clock buffers and port
       buffers that the Yosys netlist lacks, and lugsca.spice keeps ideal wire loads.
     - serious
     - Open. It is taken up with the drawn sampler and clkgen, when the whole-stage benches
       move to the flow's final netlist of gain_ctrl and the top level loses its wire loads.
     - Not yet covered. signoff/lugsca_drawn.limits.toml holds the drawn stage's corners and
       no rows so far.
   * - 23
     - A residual-offset row under mismatch shows nothing, because the twins act before p1
       opens or on plates that the phase 2 short redefines. The decode lines' coupling into
       the floating summing nodes does not cancel (0.05 fF of difference gives about 19 uV).
     - minor
     - chop_offset is a nominal row at every corner from the chop bench, judging the
       schematic's decode lines now and the drawn wiring later.
     - chop_offset at every corner. In the CI run of commit 3e52ecf (drawn leaves extracted,
       sampler and clkgen schematic) the residual lies within 0.015 uV at every corner, the
       bench's numerical floor, as the schematic holds no coupling from the decode lines to the
       summing nodes. The 19 uV for 0.05 fF is a hand estimate.
   * - 24
     - Reset clears swap asynchronously and can do so in phase 1 while p1d is high, so the
       straight and crossed twins could conduct together and short the taps.
     - serious
     - clkgen's decode is break before make: each twin's enable is gated by the other twin's
       final complement, so it rises only after the other has fallen.
     - chop_overlap at every corner, from the chop bench, which ends with reset asserted in
       phase 1 of a crossed conversion. The gap between the twins is at least 0.177 ns
       (ff_cold) in the CI run of commit 3e52ecf (clkgen schematic), and clkgen's decode bench
       (outside CI, schematic) shows
       at least 0.154 ns at every corner with reset clearing swap in phase 1.
   * - 25
     - A tap near vdd at 125 C: the off switches' lvt PMOS devices leak, and the gain collapses.
     - serious
     - tgate_tap on every tap-side switch: standard PMOS, native NMOS in series with lvt PMOS.
     - gain_error_top_x8 and gain_error_top_x2, every corner.
   * - minor
     - The layout fault's build must rerun the patched script; ``make check`` must compare
       only the leaves that still have a device list; a shorter minimum reset needs a startup
       bench with the bias outputs' real loads; the summing-node coupling is one figure at
       tt and the sampler's wiring stays schematic; at 2 MHz hold at the fast corner is the
       flow's telling slack.
     - minor
     - The fault cascode_via_missing builds with ``make -B build/layout/ota_core.gds``;
       tgate and clkgen are drawn now, so no leaf has a device list and ``make check`` runs
       the tests alone; the minimum reset time stays at 11.4 us (datasheet, Timing), so no
       startup bench with loads was needed; summing_coupling is judged at tt; the flow prints
       setup and hold slack at both corners, and its slack_ns is their worst, hold at the
       fast corner.
     - cascode_via_missing failing LVS in CI; the datasheet's notes; logic_slack in the CI run
       of commit bd8ecce, 0.144 ns of hold slack at the fast corner with setup at 97.9 ns and
       more (datasheet, Timing).
   * - minor
     - The two feedback units are single and cannot have their centroid at the array's
       centre. The model's per-conversion noise draw held the flicker noise, since the noise
       bench integrates from 1 kHz, so a flicker process added beside it would count it twice.
     - minor
     - The feedback units are to sit point-symmetric about the array's centre when the sampler
       is drawn. The model draws the flicker noise as a seeded process from the amplifying
       phase's density at 1 kHz, and its white draw keeps only what lies above it
       (datasheet, Real-number model).
     - The sampler's layout, not drawn yet; the model bench's flicker_nv_1k at every corner
       and the model's record (datasheet, Chopped mode).
