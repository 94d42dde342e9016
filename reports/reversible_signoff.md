# Reversible cells: sign-off

Measured with `olrow signoff` (the whole library, OLROW_JOBS=2, on the extraction that counts
each capacitance once: the reversible cells' outcomes of build/signoff.json; `cargo run --release
-p olrow-signoff --example signoff_reversible` runs just these checks). Each cell between taps: Magic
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
| olrow_pfal__pperes_1 | 0, 0 | unique match | 18.46 | 0.0133 | 0.126 | 19.66 | 0.0173 | pass | equal |
| olrow_pfal__pperes_1_pre | 0, 0 | unique match | 10.19 | 0.0430 | 0.043 | 13.67 | 0.0550 | pass | equal |
| olrow_pfal__prbuf_1 | 0, 0 | unique match | 2.63 | 0.0123 | 0.012 | 3.35 | 0.0160 | pass | equal |
| olrow_pfal__prmaj3_1 | 0, 0 | unique match | 10.01 | 0.0140 | 0.109 | 9.91 | 0.0184 | pass | equal |
| olrow_pfal__prmaj3_1_pre | 0, 0 | unique match | 2.96 | 0.0366 | 0.037 | 4.66 | 0.0496 | pass | equal |
| olrow_pfal__prmaj_1 | 0, 0 | unique match | 31.41 | 0.0140 | 0.117 | 31.07 | 0.0185 | pass | equal |
| olrow_pfal__prmux2_1 | 0, 0 | unique match | 6.57 | 0.0133 | 0.092 | 7.03 | 0.0174 | pass | equal |
| olrow_pfal__prmux2_1_pre | 0, 0 | unique match | 5.02 | 0.0358 | 0.036 | 5.94 | 0.0493 | pass | equal |
| olrow_pfal__prxor2_1 | 0, 0 | unique match | 5.86 | 0.0132 | 0.086 | 6.54 | 0.0172 | pass | equal |
| olrow_pfal__prxor2_1_pre | 0, 0 | unique match | 3.57 | 0.0279 | 0.028 | 4.58 | 0.0380 | pass | equal |
| olrow_pfal__ptoffoli_1 | 0, 0 | unique match | 7.81 | 0.0133 | 0.122 | 8.13 | 0.0173 | pass | equal |
| olrow_pfal__ptoffoli_1_pre | 0, 0 | unique match | 5.94 | 0.0432 | 0.043 | 7.05 | 0.0551 | pass | equal |

ptoffoli_1 and ptoffoli_1_pre carry an 8-device OBDD of (A.B) xor C (ptoffoli_1_pre's nfets
1.26 um wide) instead of pandxor_1's 10-device tree; pperes_1, pperes_1_pre and prmaj_1 are blocks
with a tap cell at each end. prmaj_1_pre, pruma_1 and pruma_1_pre are not shipped on this branch
(cells_pending/README.md) and were not measured here.
