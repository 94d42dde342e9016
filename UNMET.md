# Figures not yet met

Every figure the library does not meet yet, one row each. `olrow unmet` prints this list (CI
prints it before the tests); `make release` refuses while it holds a row. Each row's command
measures the figure now: it prints `measured: ...` last and exits 0 when the figure is met,
1 when not. The test `crates/cli/tests/unmet.rs` runs every command and fails when a figure is
met (remove its row) or its measured value differs from the row (update the row, or fix the
regression), so a row leaves the list only when a test shows the figure met.

| figure | target | measured | command | issue |
|---|---|---|---|---|
| phase-2 reversible cells with every view | 6 of 6 cells with CDL, LEF, Verilog, datasheet, library LEF, Liberty at every corner | 6 of 6 lack views: prbuf_1, prxor2_1, ptoffoli_1, pperes_1, prmaj_1, pruma_1 | `olrow probe cells prbuf_1,prxor2_1,ptoffoli_1,pperes_1,prmaj_1,pruma_1` | #11 |
| ff corner characterized | lib/olrow_pfal__ff_n40C_1v95.lib with every cell | no Liberty lib/olrow_pfal__ff_n40C_1v95.lib | `olrow probe corner ff_n40C_1v95` | #12 |
| x2 PFAL drives, CMOS drives, static/PFAL interface cells | 14 of 14 cells with every view | 14 of 14 lack views: pand2_2, por2_2, pxor2_2, pandxor_2, pmaj3_2, pxor3_2, inv_2, inv_4, buf_2, buf_4, decap_8, fill_4, s2p_1, p2s_1 | `olrow probe cells pand2_2,por2_2,pxor2_2,pandxor_2,pmaj3_2,pxor3_2,inv_2,inv_4,buf_2,buf_4,decap_8,fill_4,s2p_1,p2s_1` | #16 |
