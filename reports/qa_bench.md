# QA kit benchmark

Written by `cargo run --release -p olrow-qa --example bench_qa -- 16` (one run: every check on each library, then batched against per-pair tool runs on the same sample). Machine: 8 cores, 3 workers (`OLROW_JOBS`), load average at the start 23.21 22.90 21.24.

## olrow_pfal (ours, 17 cells)

| check | cells | findings | time (s) |
|---|---|---|---|
| yield | 17 | 0 | 0.01 |
| drc | 17 | 0 | 12.72 |
| abut | 17 | 0 | 137.44 |
| grid | 17 | 0 | 0.01 |
| well | 17 | 0 | 0.00 |
| lefgds | 17 | 0 | 0.00 |
| pins | 17 | 0 | 0.00 |
| vpc | 17 | 0 | 0.00 |
| access | 17 | 0 | 0.00 |
| all | | | 150.2 |

Load average after these checks: 28.89 25.91 22.66.

## sky130_fd_sc_hd (hd, 437 cells)

| check | cells | findings | time (s) |
|---|---|---|---|
| yield | 437 | 10857 | 0.41 |
| drc | 437 | 64 | 52.94 |
| abut | 48 | 16 | 1121.95 |
| grid | 437 | 1260 | 0.10 |
| well | 437 | 27 | 0.07 |
| lefgds | 437 | 6181 | 0.13 |
| pins | 437 | 192 | 0.01 |
| vpc | 437 | 0 | 0.00 |
| access | 437 | 825 | 0.14 |
| all | | | 1175.8 |

Load average after these checks: 16.53 19.76 21.42.

## Abutment: batched against one process per pair, same pairs, same run

| library | sample pairs (4 placements each) | batched: 1 Magic + 1 KLayout run | per pair: 1 Magic + 1 KLayout run each | ratio per-pair / batched | DRC errors batched / per pair |
|---|---|---|---|---|---|
| olrow_pfal | 16 | 18.3 s | 116.1 s (7.26 s per pair) | 6.3 | 0 / 0 |
| sky130_fd_sc_hd | 16 | 15.5 s | 144.2 s (9.01 s per pair) | 9.3 | 0 / 0 |

Load average at the end: 24.88 22.20 22.09.

Batched: the sample's placements in one array, one Magic and one KLayout run (so at most 2 workers busy). Per pair: each pair's four placements its own array, one Magic and one KLayout process each, all on the same worker pool.
