# Characterization benchmark

Written by `olrow char` (the full run that writes lib/); a measurement, not a check. Jobs: Magic RC extraction of each cell, then per cell and corner one ngspice run of the grid and, for PFAL cells, one ngspice session of the setup/hold searches, all on one pool of `workers` threads (`OLROW_JOBS`, default nproc), costliest cells first.

| item | value |
|---|---|
| machine | Intel(R) Xeon(R) Processor |
| nproc | 8 |
| workers | 3 |
| load average (1 min) at start | 15.73 |
| wall time of the full run | 1427 s |
| sum of the jobs' wall times | 4133 s (2.9 x the run's wall time) |
| jobs | 11 extractions, 33 grid runs, 27 setup/hold runs, 9 energy sweeps |

Slowest jobs (wall time inside the pool, so including contention with the other workers):

| job | s |
|---|---|
| sweep olrow_pfal__pmaj3_1 | 428.1 |
| sweep olrow_pfal__pxor3_1 | 363.5 |
| sweep olrow_pfal__pandxor_1 | 348.6 |
| sweep olrow_pfal__pbuf_4 | 294.7 |
| grid olrow_pfal__pbuf_4 ff | 158.1 |
| sweep olrow_pfal__pand2_1 | 146.0 |
| grid olrow_pfal__pandxor_1 ss | 140.2 |
| grid olrow_pfal__pandxor_1 tt | 133.2 |
