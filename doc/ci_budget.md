# CI time budget

`.ci/run` builds the netlists, the logic and the five layouts with their extraction, runs the
Python tests, then `signoff run` on signoff/lugsca.toml and signoff/lugsca_ota.toml, fault
reruns included. The table gives each part's CPU time alone at tt on one machine (8 cores),
from `signoff sim signoff/lugsca.toml BENCH --corner tt` under `/usr/bin/time` on the extracted
cells of commit 799971d, and what CI runs of it.

| part | runs in CI | CPU alone at tt | estimate in CI |
|---|---|---|---|
| gainerr | nominal and 30 samples at tt | 36.6 s a run | 1135 s |
| stage | 5 corners | 66.4 s | 332 s |
| settle | 5 corners | 37.5 s | 188 s |
| loops | 5 corners | 19.8 s | 99 s |
| startup | 5 corners, 3 ramps each | 17.1 s | 85 s |
| noise | 5 corners at 125 C | 12.3 s | 62 s |
| offset | 30 samples at tt | 33.8 s for all 30 | 34 s |
| ota | 5 corners in each configuration | 8.1 s (1.4 s of it ngspice) | 15 s |
| fault startup_open | layouts rebuilt, startup at 5 corners | | 105 s |
| fault gain_tied_low | stage at tt | | 66 s |
| fault cascode_via_missing | ota_core drawn again, LVS | | 5 s |
| signoff/lugsca_ota.toml | DRC, LVS, extraction, ota, coupling | 33.7 s | 34 s |
| layouts and extraction | five leaves | 19.7 s | 20 s |
| Python tests | measures, merge, coupling, offset benches | 26.9 s | 27 s |
| netlists, logic, packages | | | about 10 s |
| total | | | 2217 s |

The CI run of commit 799971d took 2313 s of CPU in all, against 4763 s for commit 842afb0 on
the same machine in the same session (0.49). The estimate falls short of the whole by the
runs' contention for the cores.

## Where the time went, and what was changed

Each change below was compared with the settings before it on the same cells, and the
comparison is in the deck's comment.

- The extraction writes one device a finger, which doubled the stage's time. Each device's
  fingers are merged back into one device of nf fingers (scripts/merge_fingers.py).
- gainerr runs x8 and x2 in one transient with one supply ramp and reset, at reltol 1e-4,
  abstol 1e-12, vntol 1e-6 and a 20 ns cap on the step, with reset released 0.5 us earlier.
- stage caps the step at 10 ns instead of 0.2 ns and starts the clocks six periods before
  reset is released, since most of its 17 us are reset.
- settle runs at reltol 1e-4 with a 1 ns cap on the step and reset released 0.5 us earlier.
- stage, settle and gainerr use KLU as ngspice's linear solver.
- The fault gain_tied_low reruns function_typ (the stage at tt) instead of settling at five
  corners.

gainerr's 31 runs are about half of the whole. Each run spends about 7 s in ngspice's
expansion of the kit's subcircuits and parameters before its transient starts, and the
transient's time goes to the devices' evaluation (16 of 23 s at tt with KLU). The limit of
0.4 of 842afb0's time is not met yet; a cheaper gainerr sample is the lever left.

## Tried and not kept

- reltol 1e-3 in gainerr: one sample's range register went wrong (doc/failures.md).
- KLU in every simulation: the offset bench's servoed operating point found another solution.
- A 2 ns step in settle: no faster, and t_ns moved by 1.3 ns.
- trtol 20 in gainerr and stage, and the trapezoidal method in stage, settle and gainerr: no
  faster within the spread of the machine's timings (gainerr's 30 samples under the
  trapezoidal method moved no figure by more than 5e-4 % of gain).
- Dropping the extraction's couplings under 1 fF: no faster.
