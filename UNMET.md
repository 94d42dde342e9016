# Figures not yet met

Every figure the library does not meet yet, one row each. `olrow unmet` prints this list (CI
prints it before the tests); `make release` refuses while it holds a row. Each row's command
measures the figure now: it prints `measured: ...` last and exits 0 when the figure is met,
1 when not. The test `crates/cli/tests/unmet.rs` runs every command and fails when a figure is
met (remove its row) or its measured value differs from the row (update the row, or fix the
regression), so a row leaves the list only when a test shows the figure met.

| figure | target | measured | command | issue |
|---|---|---|---|---|
| phase-2 reversible cells with every view | 6 of 6 named cells shipped (CDL, LEF, Verilog, datasheet, library LEF, Liberty at every corner) | 1 of 6 lack views: pruma_1 | `olrow probe cells prbuf_1,prxor2_1,ptoffoli_1,pperes_1,prmaj_1,pruma_1` | #11 (pperes_1, pperes_1_pre and prmaj_1 characterized by the full `olrow char` of issue 22, 6998 s on 6 workers, their setup/hold decks up to 98 min each; pruma_1: cells_pending/README.md, its met2 join does not route with every pin's access crossings kept) |
| reversible 4-bit adder on extracted layout, every input pair | 256 of 256 pairs correct at tt and ss | olrow_radder4: 4 of 5 pairs correct at tt | `olrow probe spice olrow_radder4 256` | #11 (on the RC netlist of the flattened block, issue 22, the CI run's five pairs: S0 of (A=5, B=10) reads a clean 0 where it is 1; `make block` also runs `olrow block --design radder --every-pair`, about 13 CPU-hours on the RC netlist (1.8 h on 8 free cores), not run again for issue 22; on the old C netlist of the hierarchical GDS it gave 202 of 256 pairs at tt and 125 of 256 at ss, every wrong pair but 3 being S0 read as a clean 0, history-dependent at tt; not diagnosed) |
| PFAL pull-ups on sky130_fd_pr__pfet_01v8 in the shipped library | olrow_pfal ships pfal_pullup = "pfet" (lvt as the olrow_pfal_lvt option) | olrow_pfal ships pfal_pullup = "pfet_lvt" | `olrow probe pullup pfet` | #15 (under pfet_01v8, on the extraction that counts each capacitance once (issue 22), pandxor_1 fails at ss (vector 111, 14/16: a wrong full-rail output) and pxor3_1 fails at ss (vector 011, 14/16), with the variant's discharge diodes (wider diodes did not fix them: 2 x W 0.84 on pandxor_1, 4 x W 0.84 on pxor3_1, same vectors fail; latch nfets NH/NL W 0.42 make pxor3_1 pass at tt/ss/ff, build/try with `pfal_try`, but pandxor_1 with them does not route); every other PFAL cell passes at tt/ss/ff: `crates/char/tests/pullup.rs`, reports/pullup.md; not built: the two libraries with their own views, Liberty and sign-off) |
| x2 PFAL drives, CMOS drives, static/PFAL interface cells | 14 of 14 cells with every view | 3 of 14 lack views: pandxor_2, pmaj3_2, pxor3_2 | `olrow probe cells pand2_2,por2_2,pxor2_2,pandxor_2,pmaj3_2,pxor3_2,inv_2,inv_4,buf_2,buf_4,decap_8,fill_4,s2p_1,p2s_1` | #16 (cells_pending/README.md: pandxor_2, pmaj3_2, pxor3_2 draw and sign off, but at 16.1-17.0 um two of them side by side pass the 27.6 um tap spacing, QA abut LU.3 240 findings, and their characterization did not finish) |
