# Characterization benchmark

Written by `olrow char` (the full run that writes lib/); a measurement, not a check. Jobs: Magic RC extraction of each cell, then per cell and corner one ngspice run of the grid and, for PFAL and reversible PFAL cells, one ngspice session of the setup/hold searches and (tt) one energy-vs-ramp sweep, all on one pool of `workers` threads (`OLROW_JOBS`, default nproc), costliest cells first.

| item | value |
|---|---|
| machine | AMD EPYC |
| nproc | 8 |
| workers | 6 |
| load average (1 min) at start | 4.03 |
| wall time of the full run | 6998 s |
| sum of the jobs' wall times | 32411 s (4.6 x the run's wall time) |
| jobs | 32 extractions, 96 grid runs, 78 setup/hold runs, 26 energy sweeps |

Slowest jobs (wall time inside the pool, so including contention with the other workers):

| job | s |
|---|---|
| setup/hold olrow_pfal__pperes_1_pre tt | 6546.3 |
| setup/hold olrow_pfal__pperes_1_pre ff | 5872.8 |
| setup/hold olrow_pfal__pperes_1_pre ss | 4052.9 |
| sweep olrow_pfal__prmaj_1 | 1415.7 |
| sweep olrow_pfal__pperes_1 | 1206.3 |
| setup/hold olrow_pfal__pandxor_1 ff | 1073.6 |
| sweep olrow_pfal__pperes_1_pre | 1070.4 |
| setup/hold olrow_pfal__prxor2_1_pre ff | 776.1 |
