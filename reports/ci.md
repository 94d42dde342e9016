# CI time on 2 cores (measured)

`.ci/run` (= `make test`) on a clean clone of main at ec857b9, with `../shared` beside it, pinned to two cores
(`taskset -c 4,5`, so `nproc` = 2 inside) on a machine of this kind, 2026-12-16. Other work ran
on the remaining cores meanwhile. Result: 88 passed, 0 failed; **589 s wall** (limit 3600 s).

| stage | wall (s) |
|---|---|
| cargo build of the workspace and its crates.io dependencies (release) | 146 |
| crates/signoff tests/signoff.rs: library sign-off (DRC both tools, LVS, RC-extracted simulations at tt/ss vs the Verilog models) and damaged copies | 127 |
| crates/qa tests/qa.rs: QA kit on our library and on sky130_fd_sc_hd, damaged cases | 67 |
| crates/block tests/block.rs: routed block (OpenROAD, merged GDS, phase check, DRC, LVS, STA, gate-level and extracted simulation, damaged copies) | 62 |
| crates/cli tests/char.rs: Liberty current, one arc per cell re-simulated, delay-halved copy | 48 |
| crates/bench tests/functional.rs: Toffoli bench and its damaged copy | 46 |
| crates/signoff tests/pfal_schematic.rs | 40 |
| crates/cli tests/views.rs: committed LEF/Verilog/datasheets current | 17 |
| crates/flow tests/flow.rs | 16 |
| crates/char tests/energy.rs | 14 |
| all other test binaries (each under 4 s) | 5 |

The first test binary to need the library draws every cell from source; the others reuse the
drawn cells from `build/cache/gen`. `make test` prints this
split (time per test binary over 1 s) before its closing `N passed, N failed` line.

Re-run at 7ba60e7 (block ngspice check with its damaged copy, one more extraction and
simulation), same pinning, other work on the remaining cores: 88 passed, 0 failed, **803 s**;
the block test took 114 s and the sign-off test 186 s.

## 8 cores, main after the third session's merges (measured, not a 2-core run)

`make test` on this machine (8 cores, 8 test threads, OpenROAD block runs beside it), 2026-12-16:
112 passed and 3 failed before the last fixes (the libcheck cell count, the reversible model count
and the reversible cells' body pins in their CDL; each re-run alone then passed: libcheck 3/3,
rpfal_model 2/2, signoff 2/2). Test binaries over 1 s: signoff 249 s, block 238 s, char 211 s,
qa 126 s, views 114 s, functional 104 s, pfal_schematic 51 s, energy 44 s, flow 15 s, geometry_io
9 s, xor 4 s, libcheck 2 s. The 2-core figure above predates the ff corner, the body pins and the
new checks; it has not been measured again.
The full `make test` at the final commit of the session: 115 passed, 0 failed.

## Fourth session (8 cores, measured)

- `.ci/run` on a clean clone of main at d2ca93d (the landing before this session), 8 test threads,
  with four helper sessions' tool runs on the same machine (load average near 20): 124 passed,
  0 failed, 2327 s wall. Over 1 s: block 758 s, signoff 584 s, qa 285 s, pfal_schematic 201 s,
  char 149 s, functional 60 s, views 40 s, energy 29 s, geometry_io 27 s, flow 25 s.
- The same on the merged work at 5bd6d98 (four branches merged, views and Liberty regenerated),
  load near 8: three test binaries failed, each on a merge seam, and each was fixed and re-run
  alone: `char` (the re-measurement tried the uncharacterized blocks: 415 s, pass), `block` (the
  reversible damaged copy named an instance the tap_2 part renumbered: the reversible test 497 s,
  pass), `pullup` (reports/pullup.md lacked the rows of the five cells the merge added). With
  KLU the CI block test took 562 s (was 758 s) and the new pull-up test 524 s.
