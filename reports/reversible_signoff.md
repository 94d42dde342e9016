# Reversible cells: sign-off

Measured with `cargo run --release -p olrow-signoff --example signoff_reversible` (the checks of
`olrow signoff` restricted to the reversible cells and blocks, plus the abutment array of the whole
library; OLROW_JOBS=3), build/signoff_reversible/signoff.json. Each cell between taps: Magic
drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid) error counts, netgen LVS against the
hand-written CDL, and the reversible bench (bench/rpfal_tran.sp, RC-extracted, period 10 ns:
ramps 2.5 ns) at tt (25 C, 1.8 V) and ss (100 C, 1.6 V): forward levels at 90 % of the hold, every
output rail when VPC is back at 0 after each recovery (bound 0.1 V), the highest rail over the
idle quarter after it (reported, not bounded), energy from VPC per cycle; and the same samples
against the Verilog model.

Abutment array of all 32 cells (four rows N/FS/N/FS): Magic 0 errors, KLayout 0 errors.

| cell | DRC (Magic, KLayout) | LVS | tt energy (fJ/cycle) | tt rails after recovery (V) | tt idle max (V) | ss energy (fJ/cycle) | ss rails after recovery (V) | bench | model |
|---|---|---|---|---|---|---|---|---|---|
| olrow_pfal__pperes_1 | 0, 0 | unique match | 24.69 | 0.0179 | 0.220 | 27.05 | 0.0231 | pass | equal |
| olrow_pfal__pperes_1_pre | 0, 0 | unique match | 15.72 | 0.0769 | 0.077 | 19.49 | 0.1091 | FAIL | equal |
| olrow_pfal__prbuf_1 | 0, 0 | unique match | 3.19 | 0.0142 | 0.014 | 4.07 | 0.0184 | pass | equal |
| olrow_pfal__prmaj3_1 | 0, 0 | unique match | 10.89 | 0.0159 | 0.116 | 11.02 | 0.0210 | pass | equal |
| olrow_pfal__prmaj3_1_pre | 0, 0 | unique match | 4.79 | 0.0407 | 0.041 | 6.52 | 0.0554 | pass | equal |
| olrow_pfal__prmaj_1 | 0, 0 | unique match | 34.52 | 0.0163 | 0.167 | 34.81 | 0.0215 | pass | equal |
| olrow_pfal__prmaj_1_pre | 0, 0 | unique match | 15.93 | 0.0415 | 0.041 | 20.17 | 0.0579 | pass | equal |
| olrow_pfal__prmux2_1 | 0, 0 | unique match | 7.43 | 0.0152 | 0.094 | 8.11 | 0.0200 | pass | equal |
| olrow_pfal__prmux2_1_pre | 0, 0 | unique match | 6.52 | 0.0407 | 0.041 | 7.53 | 0.0564 | pass | equal |
| olrow_pfal__pruma_1 | 0, 0 | unique match | 28.43 | 0.0156 | 0.102 | 29.60 | 0.0206 | pass | equal |
| olrow_pfal__pruma_1_pre | 0, 0 | unique match | 12.05 | 0.0411 | 0.041 | 17.68 | 0.0563 | pass | equal |
| olrow_pfal__prxor2_1 | 0, 0 | unique match | 7.35 | 0.0150 | 0.153 | 8.14 | 0.0195 | pass | equal |
| olrow_pfal__prxor2_1_pre | 0, 0 | unique match | 5.01 | 0.0394 | 0.039 | 6.12 | 0.0513 | pass | equal |
| olrow_pfal__ptoffoli_1 | 0, 0 | unique match | 11.53 | 0.0177 | 0.213 | 12.76 | 0.0228 | pass | equal |
| olrow_pfal__ptoffoli_1_pre | 0, 0 | unique match | 9.29 | 0.0747 | 0.074 | 10.19 | 0.1052 | FAIL | equal |

The two failures were ptoffoli_1_pre and the block holding it, pperes_1_pre: at ss the three
0.84 um nfets in series of the inverse-Toffoli recovery tree left 0.105 V / 0.109 V on the rail at
the end of the ramp. The tree's nfets were widened to 1.26 um (commit "ptoffoli_1_pre: recovery
tree nfets 1.26 um wide"); re-measured on its extracted layout (`rpfal_on` example): tt 10.27 fJ,
rails after recovery <= 0.0610 V; ss 11.26 fJ, <= 0.0772 V; 32/32 model samples equal at tt and
ss; Magic/KLayout 0 errors, LVS unique match. pperes_1_pre rebuilt with it: Magic/KLayout 0
errors, LVS unique match; tt 16.28 fJ, rails after recovery <= 0.0625 V; ss 20.35 fJ, <= 0.0794 V;
model 32/32 equal at tt and ss.
