# Reversible cells: sign-off

Measured with `cargo run --release -p olrow-signoff --example signoff_reversible` (the checks of
`olrow signoff` restricted to the reversible cells and blocks, plus the abutment array of the whole
library; OLROW_JOBS=2), build/signoff_reversible/signoff.json. Each cell between taps: Magic
drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid) error counts, netgen LVS against the
hand-written CDL, and the reversible bench (bench/rpfal_tran.sp, RC-extracted, period 10 ns:
ramps 2.5 ns) at tt (25 C, 1.8 V) and ss (100 C, 1.6 V): forward levels at 90 % of the hold, every
output rail when VPC is back at 0 after each recovery (bound 0.1 V), the highest rail over the
idle quarter after it (reported, not bounded), energy from VPC per cycle; and the same samples
against the Verilog model (tt, ss and ff).

Abutment array of all 29 cells (four rows N/FS/N/FS, the blocks with their own tap cells at each
end): Magic 0 errors, KLayout 0 errors.

| cell | DRC (Magic, KLayout) | LVS | tt energy (fJ/cycle) | tt rails after recovery (V) | tt idle max (V) | ss energy (fJ/cycle) | ss rails after recovery (V) | bench | model |
|---|---|---|---|---|---|---|---|---|---|
| olrow_pfal__pperes_1 | 0, 0 | unique match | 21.05 | 0.0152 | 0.149 | 22.86 | 0.0199 | pass | equal |
| olrow_pfal__pperes_1_pre | 0, 0 | unique match | 15.27 | 0.0491 | 0.048 | 18.81 | 0.0630 | pass | equal |
| olrow_pfal__prbuf_1 | 0, 0 | unique match | 3.19 | 0.0142 | 0.014 | 4.07 | 0.0184 | pass | equal |
| olrow_pfal__prmaj3_1 | 0, 0 | unique match | 10.89 | 0.0159 | 0.116 | 11.02 | 0.0210 | pass | equal |
| olrow_pfal__prmaj3_1_pre | 0, 0 | unique match | 4.79 | 0.0407 | 0.041 | 6.52 | 0.0554 | pass | equal |
| olrow_pfal__prmaj_1 | 0, 0 | unique match | 34.01 | 0.0163 | 0.125 | 34.36 | 0.0215 | pass | equal |
| olrow_pfal__prmux2_1 | 0, 0 | unique match | 7.44 | 0.0152 | 0.094 | 8.11 | 0.0200 | pass | equal |
| olrow_pfal__prmux2_1_pre | 0, 0 | unique match | 6.52 | 0.0407 | 0.041 | 7.53 | 0.0564 | pass | equal |
| olrow_pfal__prxor2_1 | 0, 0 | unique match | 6.55 | 0.0149 | 0.085 | 7.44 | 0.0195 | pass | equal |
| olrow_pfal__prxor2_1_pre | 0, 0 | unique match | 4.90 | 0.0314 | 0.031 | 6.00 | 0.0428 | pass | equal |
| olrow_pfal__ptoffoli_1 | 0, 0 | unique match | 8.95 | 0.0151 | 0.146 | 9.47 | 0.0196 | pass | equal |
| olrow_pfal__ptoffoli_1_pre | 0, 0 | unique match | 8.85 | 0.0484 | 0.048 | 9.75 | 0.0620 | pass | equal |

ptoffoli_1 and ptoffoli_1_pre carry an 8-device OBDD of (A.B) xor C (ptoffoli_1_pre's nfets
1.26 um wide) instead of pandxor_1's 10-device tree; pperes_1, pperes_1_pre and prmaj_1 are blocks
with a tap cell at each end. prmaj_1_pre, pruma_1 and pruma_1_pre are not shipped on this branch
(cells_pending/README.md) and were not measured here.
