# QA kit benchmark

Written by `cargo run --release -p olrow-qa --example bench_qa -- 16` (one run: every check on each library, then batched against per-pair tool runs on the same sample). Machine: 8 cores, 3 workers (`OLROW_JOBS`), load average at the start 11.34 10.58 10.68.

## olrow_pfal (ours, 17 cells)

| check | cells | findings | time (s) |
|---|---|---|---|
| yield | 17 | 0 | 0.00 |
| drc | 17 | 0 | 2.40 |
| abut | 17 | 0 | 38.00 |
| grid | 17 | 0 | 0.00 |
| well | 17 | 0 | 0.00 |
| lefgds | 17 | 0 | 0.00 |
| pins | 17 | 0 | 0.00 |
| vpc | 17 | 0 | 0.00 |
| access | 17 | 0 | 0.00 |
| all | | | 40.4 |

## sky130_fd_sc_hd (hd, 437 cells)

| check | cells | findings | time (s) |
|---|---|---|---|
| yield | 437 | 10857 | 0.33 |
| drc | 437 | 64 | 34.69 |
| abut | 48 | 16 | 1157.43 |
| grid | 437 | 1260 | 0.12 |
| well | 437 | 27 | 0.09 |
| lefgds | 437 | 6181 | 0.15 |
| pins | 437 | 192 | 0.01 |
| vpc | 437 | 0 | 0.00 |
| access | 437 | 825 | 0.13 |
| all | | | 1192.9 |

## Abutment: batched against one process per pair, same pairs, same run

| library | sample pairs (4 placements each) | batched: 1 Magic + 1 KLayout run | per pair: 1 Magic + 1 KLayout run each | ratio per-pair / batched | DRC errors batched / per pair |
|---|---|---|---|---|---|
| olrow_pfal | 16 | 4.3 s | 67.7 s (4.23 s per pair) | 15.9 | 0 / 0 |
| sky130_fd_sc_hd | 16 | 16.5 s | 139.7 s (8.73 s per pair) | 8.5 | 0 / 0 |

Batched: the sample's placements in one array, one Magic and one KLayout run (so at most 2 workers busy). Per pair: each pair's four placements its own array, one Magic and one KLayout process each, all on the same worker pool.
