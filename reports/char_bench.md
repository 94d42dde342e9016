# Characterization benchmark

Written by `olrow char` (the full run that writes lib/); a measurement, not a check. Jobs: Magic RC extraction of each cell, then per cell and corner one ngspice run of the grid and, for PFAL cells, one ngspice session of the setup/hold searches, all on one pool of `workers` threads (`OLROW_JOBS`, default nproc), costliest cells first.

| item | value |
|---|---|
| machine | Intel(R) Xeon(R) Processor |
| nproc | 8 |
| workers | 8 |
| load average (1 min) at start | 9.81 |
| wall time of the full run | 124 s |
| sum of the jobs' wall times | 886 s (7.1 x the run's wall time) |
| jobs | 11 extractions, 22 grid runs, 18 setup/hold runs |

Slowest jobs (wall time inside the pool, so including contention with the other workers):

| job | s |
|---|---|
| grid olrow_pfal__pbuf_4 ss | 56.3 |
| grid olrow_pfal__pbuf_4 tt | 55.1 |
| grid olrow_pfal__pmaj3_1 tt | 48.2 |
| setup/hold olrow_pfal__pxor3_1 ss | 39.2 |
| grid olrow_pfal__pandxor_1 tt | 36.7 |
| grid olrow_pfal__pbuf_2 tt | 35.8 |
| setup/hold olrow_pfal__pmaj3_1 ss | 35.0 |
| setup/hold olrow_pfal__pxor3_1 tt | 32.7 |
