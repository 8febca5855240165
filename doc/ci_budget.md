# CI time budget

`.ci/run` builds the netlists, the logic and the five layouts with their extraction, runs the
Python tests, then `signoff run` on signoff/lugsca.toml and signoff/lugsca_ota.toml, fault
reruns included. The table gives each part's CPU time alone at tt on one machine (8 cores),
from `signoff sim signoff/lugsca.toml BENCH --corner tt` under `/usr/bin/time` on the extracted
cells, and what CI runs of it.

| part | runs in CI | CPU alone at tt | estimate in CI |
|---|---|---|---|
| gainerr | nominal and 30 samples at tt, and nominal with the upper tap near vdd at 5 corners | 31.7 s a run | 1142 s |
| stage | 5 corners | 77.5 s | 388 s |
| settle | 5 corners | 40.4 s | 202 s |
| loops | 5 corners | 19.8 s | 99 s |
| startup | 5 corners, 3 ramps each | 5.4 s | 27 s |
| noise | 5 corners at 125 C | 12.3 s | 62 s |
| offset | 30 samples at tt | 33.8 s for all 30 | 34 s |
| ota | 5 corners in each configuration | 8.1 s (1.4 s of it ngspice) | 15 s |
| fault startup_open | bias redrawn, startup at 5 corners | | 40 s |
| fault gain_tied_low | stage at tt | | 78 s |
| fault cascode_via_missing | ota_core drawn again, LVS | | 5 s |
| model | 5 corners | 58 s (four block runs, the short stage, two Icarus runs) | 290 s |
| model_params | 5 corners | 25 s | 125 s |
| fault booster_tail_open | model_params at 5 corners | | 125 s |
| flow | once | 79 s | 79 s |
| logic | once | 2 s | 2 s |
| fault sync_stage_dropped | make logic, then logic | | 5 s |
| signoff/lugsca_ota.toml | DRC, LVS, extraction, ota, coupling | 33.7 s | 34 s |
| layouts and extraction | five leaves | 19.7 s | 20 s |
| Python tests | measures, merge, coupling, offset benches, model, logic, flow, plots | 54 s | 54 s |
| netlists, logic, packages | | | about 10 s |
| total | | | 2839 s |

The whole CI run of commit 289c229, which has the model, the logic bench and the flow, took
2066 s of CPU alone, and commit 842afb0 6029 s alone, on this machine in one session (Whole
CI runs, below); the table's sum is an estimate from single runs, each measured alone, and the model and
model_params rows are from `signoff sim` runs of the five corners together. Before them, commit
644f77b took 1864 s and 1980 s. Stage, settle, startup and gainerr alone were measured at 11:40
UTC in the previous session, the rest at 09:38, and the machine's speed moved by about 15%
between such times, so the estimate is a guide to the split rather than a sum.

## Where the time went, and what was changed

Each change below was compared with the settings before it on the same cells, and the
comparisons are listed after it.

- The extraction writes one device a finger, which doubled the stage's time. Each device's
  fingers are merged back into one device of nf fingers (scripts/merge_fingers.py).
- gainerr runs x8 and x2 in one transient with one supply ramp and reset, at reltol 1e-4,
  abstol 1e-12, vntol 1e-6 and a 20 ns cap on the step, with reset released in the first
  period (0.37 us) instead of the third (1.37 us).
- stage caps the step at 10 ns instead of 0.2 ns and starts the clocks six periods before
  reset is released, since most of its 17 us are reset.
- settle runs at reltol 1e-4 with a 1 ns cap on the step and reset released at 0.37 us
  instead of 1.37 us.
- startup caps its step at 20 ns instead of 5 ns, which also shortens the rerun of the fault
  startup_open.
- stage, settle and gainerr use KLU as ngspice's linear solver.
- The fault gain_tied_low reruns function_typ (the stage at tt) instead of settling at five
  corners.
- The model's planted fault, booster_tail_open, fails model_gain on the bench model_params,
  which runs only the block runs, instead of a row of the model bench with its short stage.
- The model's slew run stops at 300 ns with a 0.5 ns step instead of 400 ns with 0.2 ns: the
  slew rate moved by 0.8% in 60% of the time (88.1 against 88.8 V/us at tt).

Comparisons behind the settings:

- stage: the late clock start and a 10 ns step moved no figure at tt by more than 1e-5 % FS or
  0.01 mV against a 2 ns step with clocks from the start (extracted), and on the schematic a
  2 ns step was within 3e-4 % FS of a 0.2 ns step.
- settle: reltol 1e-4 with a 1 ns step and a release at 0.87 us moved t_ns by under 1 ns at tt
  and ss_hot against 1e-5 with 0.5 ns and a release at 1.37 us. The release at 0.37 us moved
  t_ns by at most 0.4 ns at the five corners against one at 0.87 us. The startup bench's
  slowest start is 0.063 us (ss_cold, CI run of commit bd8ecce).
- gainerr: the release at 0.37 us moved no sample's figure by more than 8e-5 % of gain (30
  samples at tt) against one at 0.87 us. Its tolerances and 20 ns step, with a release at
  0.87 us, moved no sample's figure by more than 6e-4 % of gain (30 samples at tt, schematic)
  against abstol 1e-13, vntol 1e-7, a 1 ns step and a release at 1.37 us, whose figures were
  within 2e-5 % of reltol 1e-5.
- KLU gave the same time points and figures as Sparse 1.3 in gainerr, in a third less time.
- startup: a 20 ns cap on the step moved settle_us by 5 to 6 ns at tt and ss_hot against
  5 ns, and leak_pct by under 0.1%, in under half the time.

gainerr's 31 runs are about half of the whole. Each run spends about 7 s in ngspice's
expansion of the kit's subcircuits and parameters before its transient starts, and the
transient's time goes to the devices' evaluation (16 of 23 s at tt with KLU). A cheaper
gainerr sample is the lever left if the budget grows again.

Earlier states of this work: 3110 s with the layouts and the first cuts (commit 6a9883f), and
2313 s and 2097 s with KLU in the transient benches (commit 799971d and commit 3551e28, which
adds only documents to it).

## Tried and not kept

- reltol 1e-3 in gainerr: one sample's range register went wrong (doc/failures.md).
- KLU in every simulation: the offset bench's servoed operating point found another solution.
- A 2 ns step in settle: no faster, and t_ns moved by 1.3 ns.
- Clocks from three periods before the release in stage, instead of six: no faster.
- trtol 20 in gainerr and stage, and the trapezoidal method in stage, settle and gainerr: no
  faster within the spread of the machine's timings (gainerr's 30 samples under the
  trapezoidal method moved no figure by more than 5e-4 % of gain).
- Dropping the extraction's couplings under 1 fF: no faster.

## Whole CI runs

| run | commit | started (UTC) | wall time | CPU time (user and system) |
|---|---|---|---|---|
| model, logic and flow in | bd8ecce | 13:10 | 10.3 min | 2330 s, beside 842afb0's run |
| schematic | 842afb0 | 13:13 | 21.9 min | 6625 s, beside bd8ecce's run |
| model, logic and flow in | 289c229 | 13:51 | 6.4 min | 2066 s, alone |
| schematic | 842afb0 | 13:58 | 16.5 min | 6029 s, alone |
| last landed, no model, logic or flow | 357734f | 14:22 | 4.4 min | 1296 s, alone |

Each is `.ci/run` under `/usr/bin/time` in a clean clone with an empty HOME, on one machine (8
cores) in one session. Commit 289c229 differs from bd8ecce in the model's code layout and the
documents, and gave the same figures. Run alone, the design with its drawn cells extracted, the
model, the logic bench and the flow takes 0.34 of 842afb0's CPU time (0.35 for the pair that
ran side by side), against the 0.6 that LUGSCA architecture (Verification) allows once the model
and the flow are in. On a 2-core machine three times slower this is about 2066 s x 3 / 2, some
52 minutes of CI's 120. In the previous session on this machine 842afb0 took 4763, 8001 and
7750 s in three runs with the same figures, so its CPU time moves with the machine's state by
more than half; against its fastest run 289c229 takes 0.43. Against the last landed commit,
357734f, the model, model_params and its fault, the logic bench, the flow and their tests add
770 s (2066 s against 1296 s, both alone).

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

## The chopped mode

The chopped mode adds a bench (chop, five corners), the rerun of its planted fault
chop_twin_same_tap (chop at five corners), a crossed conversion in the model bench and about
35 s of Python tests. It also makes every whole-stage run dearer, because the stage has 64 more
transistors in the sampler's twins, about 80 more in clkgen's decode and its two extra driver
groups, and four more flops with their gates in gain_ctrl. Each transistor of the kit's
continuous models carries its own copy of the model, so a whole-stage ngspice run now holds
546 MB against 398 MB, and under load its time grows faster than the device count. On the
nominal gainerr run of the same 2-sample draw, on this machine in one session:

| gainerr nominal run, ngspice alone | before (c811cea) | after (f0adf37) |
|---|---|---|
| CPU time, one run alone | 18.1 s | 26.1 s |
| CPU time each, eight runs side by side | 22.3 s | 40.2 s |
| CPU time each, four runs side by side | | 31.0 s |
| Newton iterations | 13574 | 14610 |
| maximum resident set | 398 MB | 546 MB |

The stage bench at tt alone (`signoff sim`) took 48 s before and 68 s after. `signoff run` now
runs at most four jobs at a time (SIGNOFF_JOBS in the Makefile), which costs wall time and
saves about a fifth of the CPU time. The chop bench was cut from three x8 pairs to two before
it landed (its stop time from 6.65 to 5.65 us), since the crossed conversion of the +0.75 V pair
already swings the output to -0.75 V, and the model bench's last plain conversion serves as the
straight half of its chopped pair.

| run | commit | started (UTC) | wall time | CPU time (user and system) |
|---|---|---|---|---|
| schematic | 842afb0 | 16:03 | 16.9 min | 5895 s, while other simulations ran beside it |
| chopped mode, eight jobs | f0adf37 | 17:00 | 15.9 min | 4135 s, alone |
| before the chopped mode | c811cea | 17:39 | 5.9 min | 1836 s, alone |
| chopped mode, four jobs | 78198cc | 17:55 | 15.9 min | 2980 s, alone |
| chopped mode, four jobs, documents since | 47dce8d | 18:30 | 15.9 min | 2886 s, alone |
| chopped mode, four jobs, x8's flow load | 4153f28 | 18:50 | 17.3 min | 3147 s, alone |
| documents since | 15d00bc | 19:10 | 16.1 min | 2845 s, with settle and chop runs beside its first minutes |
| switch lines' wire loads | 3e52ecf | 19:28 | 15.8 min | 2836 s, alone |
| documents since | 1f1c156 | 19:45 | 18.3 min | 3357 s, alone |

These ran on one machine on 2026-12-25. With the chopped mode CI takes 0.48 to 0.57 of
842afb0's CPU time in six runs at four jobs, above the 0.45 set for it, against 0.31 for commit
c811cea. 3e52ecf and 1f1c156 differ only in documents and took 2836 and 3357 s, both alone, so
the machine's own spread is near a fifth. Four jobs at a time took the
same wall time as eight and 28% less CPU time (0.70 of 842afb0's with eight). Of the 1144 s
that the chopped mode adds against c811cea, an estimate from the per-run times above puts about
600 s in the chop bench and its fault's rerun and most of the rest in the dearer whole-stage
runs (gainerr's 31 runs alone 300 to 400 s). No
bench was shortened further: gainerr's 30 samples and the five corners of stage, settle, model
and chop are the rows' own, and a looser reltol lost a range register before (Tried and not
kept). On a 2-core machine three times slower the run is about 2980 s x 3 / 2, some 75 minutes
of CI's 120.

## The tap-side switches

The tap-side switches (tgate_tap) keep the device count of tgate, and the rows gain_error_top_x8
and gain_error_top_x2 add five nominal gainerr runs, one at each corner with the upper tap 20 mV
below vdd. Both whole runs below are `.ci/run` under `/usr/bin/time` in a clean clone with an
empty HOME, each alone, on one machine (8 cores) on 2026-12-26. That machine ran the design of
3e52ecf and 1f1c156 (commit 190e3b3, which adds only documents to them) in 6858 s against 2836
and 3357 s on the machine above, so it is about twice as slow, and its figures compare only with
each other.

| run | commit | started (UTC) | wall time | CPU time (user and system) |
|---|---|---|---|---|
| tgate_tap and the rows with the upper tap near vdd | 1da3487 | 04:21 | 34.1 min | 6233 s, alone |
| last landed, the design of 3e52ecf | 190e3b3 | 05:04 | 37.4 min | 6858 s, alone |
| documents and the model's typical parameters since | ce1c6f7 | 06:11 | 38.6 min | 7184 s, alone |

The settle bench alone at tt (`signoff sim`, `/usr/bin/time`, one run each on the same
machine) took 64 s before the change and 86 s after it, and a rerun of the two decks with
ngspice alone took 68 and 72 s for 5332 and 5334 time points, so a single run's time
moves by a fifth or more with the machine's state. The whole run with tgate_tap took 0.91 of the
run before it on the same machine, within that spread; ce1c6f7 gave the same figures as 1da3487
in 15% more time. On 2 cores of this machine the run would
take about 6233 to 7184 s over 2, some 52 to 60 minutes of CI's 120, and on a machine three
times slower than the machine above, about 1.5 times slower than this one, some 76 to 88
minutes.
