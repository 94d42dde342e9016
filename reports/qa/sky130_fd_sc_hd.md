# QA findings: sky130_fd_sc_hd

Inputs: GDS `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, LEF `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`, template `tech/sky130_fd_sc_hd.toml`. Written by `olrow qa all --md`; the full JSON reports are under `build/qa/sky130_fd_sc_hd/` (not committed).

- The kit's cells are drawn to the kit's minimum rules; the yield check measures against this project's relaxed table, so its spacing findings are warnings (under the margin, none under a kit minimum) and single contacts are yield findings, not DRC errors.
- grid.pin_track and lefgds.pin_shape: the kit's GDS pin-purpose shapes are 0.17 um squares at the label points, not whole pins, so they seldom hold a via on a track crossing and never contain the LEF pin; grid.pin_track_lef (the LEF pins a router uses) and lefgds.pin_metal (LEF pin inside the drawn metal of its net) are the findings that matter there.
- well.nwell_gap: the n-well does not cover the template's n-well band (y 1.305 .. 2.91 um) everywhere: the isolation-well level shifters (lpflow_*isowell*, separate wells by design) and notches at the band's lower edge in some flip-flops and clock gates.
- abut: npc.2 (KLayout) where conb_1 meets and3_1 or o21ai_0; Magic drc(full) finds nothing in the 9264 placements.
- drc: every one of the 437 cells alone between tapvpwrvgnd_1 cells (a row in N and its flipped row in FS; the seven double-height cells once beside two taps a side). The VGND-only taps tapvgnd_1 and tapvgnd2_1 break met1.6 (met1 area) in both tools; probe_p_8 and probec_p_8 break met5 spacing (met5.2 / m5.2) and KLayout via4.1_b.
- pins: labels of the cells themselves against their pins. Most label_outside findings are VPWR/VGND labels drawn on li1 while the LEF pins are met1 only, and RESET_B / SET_B / CLK / A / B labels on li1 of pins whose LEF shape is met1 (the label is on a layer the pin does not have); label_outside_gds: a label outside every GDS pin-purpose shape of its layer; unlabelled: a LEF pin with no label of its name inside any of its shapes (the pwell of VNB is not read).
- access: signal pins with fewer than two distinct access points (vias placeable together, mcon >= 0.19 um apart) on the placement-independent tracks: li1 x (0.23 + k 0.46 um) across the met1 y tracks; the platform's 0.34 um met1 x tracks fall on other cell coordinates in every placement (0.46 um site) and are not used, so pins between two li1 x tracks have none. Router at the kit's minimum rules, met1 only (the rule table has no met2 rows).
- yield: single cuts on licon, mcon and via (single_mcon / single_via where the li1-met1 or met1-met2 overlap holds two).

| check | status | cells | findings |
|---|---|---|---|
| yield | findings | 437 | 10857 |
| drc | findings | 437 | 64 |
| abut | findings | 48 | 16 |
| grid | findings | 437 | 1260 |
| well | findings | 437 | 27 |
| lefgds | findings | 437 | 6181 |
| pins | findings | 437 | 192 |
| vpc | not applicable | 0 | 0 |
| access | findings | 437 | 825 |

## yield — findings

- single cuts checked on: licon, mcon, via (the template's list)
- diff: difftap.3 kit minimum 0.270 um, relaxed 0.310 um
- poly: poly.2 kit minimum 0.210 um, relaxed 0.250 um
- li1: li.3 kit minimum 0.170 um, relaxed 0.200 um
- met1: m1.2 kit minimum 0.140 um, relaxed 0.170 um
- spacing between separate pieces of one layer in each cell (notches inside one piece are left to DRC)

| rule | findings | cells | severity |
|---|---|---|---|
| `yield.single_contact` | 335 | 177 | warning |
| `yield.space.diff` | 771 | 269 | warning |
| `yield.space.li1` | 7787 | 432 | warning |
| `yield.space.met1` | 200 | 102 | warning |
| `yield.space.poly` | 1764 | 348 | warning |

Examples:

- `yield.single_contact` sky130_fd_sc_hd__a21bo_1: diffusion connection with one licon (1.020, 0.275)-(1.190, 0.445) um where the diff holds two (room (1.020, 0.275)-(1.270, 0.845) um)
- `yield.single_contact` sky130_fd_sc_hd__a21boi_1: diffusion connection with one licon (1.465, 0.475)-(1.635, 0.645) um where the diff holds two (room (1.400, 0.275)-(1.700, 0.845) um)
- `yield.single_contact` sky130_fd_sc_hd__a21boi_2: diffusion connection with one licon (1.020, 0.295)-(1.190, 0.465) um where the diff holds two (room (0.870, 0.275)-(1.275, 0.845) um)
- `yield.space.diff` sky130_fd_sc_hd__a2bb2o_2: diff spacing 0.270 um between (2.460, 1.845)-(4.005, 2.485) um and (0.145, 1.485)-(2.190, 2.125) um is under the relaxed 0.310 um (difftap.3 kit minimum 0.270 um)
- `yield.space.diff` sky130_fd_sc_hd__a2bb2o_4: diff spacing 0.270 um between (0.135, 1.485)-(2.905, 2.485) um and (3.175, 1.485)-(6.785, 2.485) um is under the relaxed 0.310 um (difftap.3 kit minimum 0.270 um)
- `yield.space.diff` sky130_fd_sc_hd__a2bb2oi_2: diff spacing 0.270 um between (3.310, 1.485)-(5.260, 2.485) um and (0.270, 1.485)-(3.040, 2.485) um is under the relaxed 0.310 um (difftap.3 kit minimum 0.270 um)
- `yield.space.li1` sky130_fd_sc_hd__a2bb2o_1: li1 spacing 0.170 um between (2.230, 0.700)-(2.580, 0.870) um and (1.180, 0.655)-(2.060, 0.825) um is under the relaxed 0.200 um (li.3 kit minimum 0.170 um)
- `yield.space.li1` sky130_fd_sc_hd__a2bb2o_1: li1 spacing 0.170 um between (1.105, 2.200)-(2.245, 2.370) um and (2.415, 2.255)-(2.745, 2.425) um is under the relaxed 0.200 um (li.3 kit minimum 0.170 um)
- `yield.space.li1` sky130_fd_sc_hd__a2bb2o_1: li1 spacing 0.190 um between (0.515, 1.805)-(1.275, 1.975) um and (0.910, 0.995)-(1.240, 1.615) um is under the relaxed 0.200 um (li.3 kit minimum 0.170 um)
- `yield.space.met1` sky130_fd_sc_hd__dfbbn_1: met1 spacing 0.155 um between (1.005, 1.800)-(6.355, 1.940) um and (5.605, 1.600)-(5.895, 1.645) um is under the relaxed 0.170 um (m1.2 kit minimum 0.140 um)
- `yield.space.met1` sky130_fd_sc_hd__dfbbn_1: met1 spacing 0.155 um between (2.920, 1.120)-(6.355, 1.260) um and (3.765, 0.920)-(4.055, 0.965) um is under the relaxed 0.170 um (m1.2 kit minimum 0.140 um)
- `yield.space.met1` sky130_fd_sc_hd__dfbbn_1: met1 spacing 0.155 um between (2.920, 1.120)-(6.355, 1.260) um and (5.605, 1.415)-(5.895, 1.460) um is under the relaxed 0.170 um (m1.2 kit minimum 0.140 um)
- `yield.space.poly` sky130_fd_sc_hd__a2bb2o_1: poly spacing 0.210 um between (0.380, 0.995)-(0.650, 1.325) um and (0.860, 0.995)-(1.130, 1.325) um is under the relaxed 0.250 um (poly.2 kit minimum 0.210 um)
- `yield.space.poly` sky130_fd_sc_hd__a2bb2o_1: poly spacing 0.210 um between (0.860, 0.995)-(1.130, 1.325) um and (1.340, 1.210)-(1.630, 1.325) um is under the relaxed 0.250 um (poly.2 kit minimum 0.210 um)
- `yield.space.poly` sky130_fd_sc_hd__a2bb2o_1: poly spacing 0.210 um between (1.340, 1.210)-(1.630, 1.325) um and (1.840, 0.765)-(2.360, 1.435) um is under the relaxed 0.250 um (poly.2 kit minimum 0.210 um)

## drc — findings

- 437 cells, each alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells in a row (N) and its flipped row above (FS), 7 multi-row cell(s) once in N beside a column of taps; 437 placements, gap 3 um, in 2 Magic drc(full) array run(s) and 1 KLayout sky130A_mr.drc (feol, beol, offgrid) array run(s)
- box_um: in the cell's coordinates (the row's orientation undone); placement_box_um: in the placement's (origin at the lower left of its left tap cell); array_box_um: in the array's

| rule | findings | cells | severity |
|---|---|---|---|
| `drc.klayout.m1.6` | 4 | 2 | error |
| `drc.klayout.m5.2` | 4 | 2 | error |
| `drc.klayout.via4.1_b` | 2 | 1 | error |
| `drc.magic.met1.6` | 12 | 2 | error |
| `drc.magic.met5.2` | 42 | 2 | error |

Every cell failing DRC alone between taps:

| cell | findings per rule |
|---|---|
| sky130_fd_sc_hd__probe_p_8 | `drc.klayout.m5.2` 1, `drc.magic.met5.2` 16 |
| sky130_fd_sc_hd__probec_p_8 | `drc.klayout.m5.2` 3, `drc.klayout.via4.1_b` 2, `drc.magic.met5.2` 26 |
| sky130_fd_sc_hd__tapvgnd2_1 | `drc.klayout.m1.6` 2, `drc.magic.met1.6` 6 |
| sky130_fd_sc_hd__tapvgnd_1 | `drc.klayout.m1.6` 2, `drc.magic.met1.6` 6 |

Examples:

- `drc.klayout.m1.6` sky130_fd_sc_hd__tapvgnd_1: klayout: m1.6 — sky130_fd_sc_hd__tapvgnd_1 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (0.085, 2.095)-(0.375, 2.325) um in the cell: row 1 (N), in the cell, near its left edge (a tap beside it)
- `drc.klayout.m1.6` sky130_fd_sc_hd__tapvgnd2_1: klayout: m1.6 — sky130_fd_sc_hd__tapvgnd2_1 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (0.085, 1.755)-(0.375, 1.985) um in the cell: row 1 (N), in the cell, near its left edge (a tap beside it)
- `drc.klayout.m1.6` sky130_fd_sc_hd__tapvgnd2_1: klayout: m1.6 — sky130_fd_sc_hd__tapvgnd2_1 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (0.085, 1.755)-(0.375, 1.985) um in the cell: row 2 (FS), in the cell, near its left edge (a tap beside it)
- `drc.klayout.m5.2` sky130_fd_sc_hd__probec_p_8: klayout: m5.2 — sky130_fd_sc_hd__probec_p_8 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (4.360, 0.560)-(6.675, 1.550) um in the cell: row 2 (FS), in the cell, near its right edge (a tap beside it)
- `drc.klayout.m5.2` sky130_fd_sc_hd__probec_p_8: klayout: m5.2 — sky130_fd_sc_hd__probec_p_8 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (-1.260, 2.160)-(1.160, 3.280) um in the cell: row 1 (N) to row 2 (FS), in the cell, near its left edge (a tap beside it)
- `drc.klayout.m5.2` sky130_fd_sc_hd__probe_p_8: klayout: m5.2 — sky130_fd_sc_hd__probe_p_8 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (1.250, 2.160)-(4.270, 3.280) um in the cell: row 1 (N) to row 2 (FS), in the cell
- `drc.klayout.via4.1_b` sky130_fd_sc_hd__probec_p_8: klayout: via4.1_b — sky130_fd_sc_hd__probec_p_8 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (5.120, 2.015)-(5.120, 3.425) um in the cell: row 1 (N) to row 2 (FS), in the cell, near its right edge (a tap beside it)
- `drc.klayout.via4.1_b` sky130_fd_sc_hd__probec_p_8: klayout: via4.1_b — sky130_fd_sc_hd__probec_p_8 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (5.920, 2.015)-(5.920, 3.425) um in the cell: row 1 (N) to row 2 (FS), in a tap cell
- `drc.magic.met1.6` sky130_fd_sc_hd__tapvgnd2_1: magic: Metal1 minimum area < 0.083 (met1.6) — sky130_fd_sc_hd__tapvgnd2_1 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (0.085, 1.755)-(0.375, 1.785) um in the cell: row 2 (FS), in the cell, near its left edge (a tap beside it)
- `drc.magic.met1.6` sky130_fd_sc_hd__tapvgnd2_1: magic: Metal1 minimum area < 0.083 (met1.6) — sky130_fd_sc_hd__tapvgnd2_1 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (0.085, 1.785)-(0.145, 1.955) um in the cell: row 2 (FS), in the cell, near its left edge (a tap beside it)
- `drc.magic.met1.6` sky130_fd_sc_hd__tapvgnd2_1: magic: Metal1 minimum area < 0.083 (met1.6) — sky130_fd_sc_hd__tapvgnd2_1 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (0.085, 1.955)-(0.375, 1.985) um in the cell: row 2 (FS), in the cell, near its left edge (a tap beside it)
- `drc.magic.met5.2` sky130_fd_sc_hd__probe_p_8: magic: Metal5 spacing < 1.6 (met5.2) — sky130_fd_sc_hd__probe_p_8 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (1.250, 1.950)-(4.270, 2.160) um in the cell: row 1 (N), in the cell
- `drc.magic.met5.2` sky130_fd_sc_hd__probe_p_8: magic: Metal5 spacing < 1.6 (met5.2) — sky130_fd_sc_hd__probe_p_8 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (1.250, 1.945)-(4.270, 1.950) um in the cell: row 1 (N), in the cell
- `drc.magic.met5.2` sky130_fd_sc_hd__probe_p_8: magic: Metal5 spacing < 1.6 (met5.2) — sky130_fd_sc_hd__probe_p_8 alone between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, box (1.250, 1.860)-(4.270, 1.945) um in the cell: row 1 (N), in the cell

## abut — findings

- 48 cells, 2304 ordered pairs x 4 blocks (bottom row N/FN x N/FN, top row flipped FS/S x FS/S) + 48 single-cell blocks = 9264 placements between sky130_fd_sc_hd__tapvpwrvgnd_1 cells, gap 3 um, in 3 Magic drc(full) array run(s) and 1 KLayout sky130A_mr.drc (feol, beol, offgrid) array run(s)
- box_um: in the placement's coordinates (origin at the lower left of its left tap cell); array_box_um: in the array's
- abut subset: 48 cells of sky130_fd_sc_hd (inverters, buffers, NAND/NOR/AND/OR 2-4, XOR/XNOR 2-3, MAJ3, FA, HA, MUX2, AOI/OAI, a flip-flop, a latch, an enable inverter, taps, fills, decaps, conb); every ordered pair in the four row orientation pairs

| rule | findings | cells | severity |
|---|---|---|---|
| `abut.klayout.npc.2` | 16 | 3 | error |

Findings:

- `abut.klayout.npc.2` sky130_fd_sc_hd__o21ai_0 | sky130_fd_sc_hd__conb_1: klayout: npc.2 — sky130_fd_sc_hd__o21ai_0 (FN) | sky130_fd_sc_hd__conb_1 (FN), rows FN+FN / S+S: top (flipped) row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__o21ai_0 | sky130_fd_sc_hd__conb_1: klayout: npc.2 — sky130_fd_sc_hd__o21ai_0 (FN) | sky130_fd_sc_hd__conb_1 (FN), rows FN+FN / S+S: bottom row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__and3_1 | sky130_fd_sc_hd__conb_1: klayout: npc.2 — sky130_fd_sc_hd__and3_1 (FN) | sky130_fd_sc_hd__conb_1 (N), rows FN+N / S+FS: bottom row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__and3_1 | sky130_fd_sc_hd__conb_1: klayout: npc.2 — sky130_fd_sc_hd__and3_1 (FN) | sky130_fd_sc_hd__conb_1 (FN), rows FN+FN / S+S: bottom row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__and3_1 | sky130_fd_sc_hd__conb_1: klayout: npc.2 — sky130_fd_sc_hd__and3_1 (FN) | sky130_fd_sc_hd__conb_1 (FN), rows FN+FN / S+S: top (flipped) row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__conb_1 | sky130_fd_sc_hd__o21ai_0: klayout: npc.2 — sky130_fd_sc_hd__conb_1 (N) | sky130_fd_sc_hd__o21ai_0 (N), rows N+N / FS+FS: bottom row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__o21ai_0 | sky130_fd_sc_hd__conb_1: klayout: npc.2 — sky130_fd_sc_hd__o21ai_0 (FN) | sky130_fd_sc_hd__conb_1 (N), rows FN+N / S+FS: top (flipped) row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__and3_1 | sky130_fd_sc_hd__conb_1: klayout: npc.2 — sky130_fd_sc_hd__and3_1 (FN) | sky130_fd_sc_hd__conb_1 (N), rows FN+N / S+FS: top (flipped) row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__conb_1 | sky130_fd_sc_hd__o21ai_0: klayout: npc.2 — sky130_fd_sc_hd__conb_1 (N) | sky130_fd_sc_hd__o21ai_0 (N), rows N+N / FS+FS: top (flipped) row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__conb_1 | sky130_fd_sc_hd__and3_1: klayout: npc.2 — sky130_fd_sc_hd__conb_1 (N) | sky130_fd_sc_hd__and3_1 (N), rows N+N / FS+FS: bottom row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__conb_1 | sky130_fd_sc_hd__and3_1: klayout: npc.2 — sky130_fd_sc_hd__conb_1 (N) | sky130_fd_sc_hd__and3_1 (N), rows N+N / FS+FS: top (flipped) row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__conb_1 | sky130_fd_sc_hd__and3_1: klayout: npc.2 — sky130_fd_sc_hd__conb_1 (FN) | sky130_fd_sc_hd__and3_1 (N), rows FN+N / S+FS: top (flipped) row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__conb_1 | sky130_fd_sc_hd__and3_1: klayout: npc.2 — sky130_fd_sc_hd__conb_1 (FN) | sky130_fd_sc_hd__and3_1 (N), rows FN+N / S+FS: bottom row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__conb_1 | sky130_fd_sc_hd__o21ai_0: klayout: npc.2 — sky130_fd_sc_hd__conb_1 (FN) | sky130_fd_sc_hd__o21ai_0 (N), rows FN+N / S+FS: bottom row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__conb_1 | sky130_fd_sc_hd__o21ai_0: klayout: npc.2 — sky130_fd_sc_hd__conb_1 (FN) | sky130_fd_sc_hd__o21ai_0 (N), rows FN+N / S+FS: top (flipped) row, at the A|B abutment
- `abut.klayout.npc.2` sky130_fd_sc_hd__o21ai_0 | sky130_fd_sc_hd__conb_1: klayout: npc.2 — sky130_fd_sc_hd__o21ai_0 (FN) | sky130_fd_sc_hd__conb_1 (N), rows FN+N / S+FS: bottom row, at the A|B abutment

## grid — findings

- site unithd 0.46 x 2.72 um; pins on tracks: some li1 x / met1 x track crossing a met1 y track holds a whole 0.17 um via cut inside the pin (GDS pin shapes and LEF pin rects); rails centred at y = 0 (VGND) and 2.72 (VPWR), 0.48 um wide, across the cell
- access stubs: not tested, the template /work/wt/i13/tech/sky130_fd_sc_hd.toml defines no [qa] stub
- signal pin shapes on layers other than li1 not track-checked: met1 (pin A of sky130_fd_sc_hd__clkinv_16), met1 (pin A of sky130_fd_sc_hd__fa_1), met1 (pin A of sky130_fd_sc_hd__fa_2), met1 (pin A of sky130_fd_sc_hd__fa_4), met1 (pin A of sky130_fd_sc_hd__lpflow_clkinvkapwr_16), met1 (pin A1 of sky130_fd_sc_hd__mux2_8), met1 (pin B of sky130_fd_sc_hd__fa_1), met1 (pin B of sky130_fd_sc_hd__fa_2), met1 (pin B of sky130_fd_sc_hd__fa_4), met1 (pin B of sky130_fd_sc_hd__fah_1), met1 (pin B of sky130_fd_sc_hd__fahcin_1), met1 (pin B of sky130_fd_sc_hd__fahcon_1), met1 (pin B of sky130_fd_sc_hd__xor2_2), met1 (pin B1 of sky130_fd_sc_hd__a211oi_4), met1 (pin CLK of sky130_fd_sc_hd__dlclkp_1), met1 (pin CLK of sky130_fd_sc_hd__dlclkp_2), met1 (pin CLK of sky130_fd_sc_hd__dlclkp_4), met1 (pin CLK of sky130_fd_sc_hd__sdlclkp_4), met1 (pin LO of sky130_fd_sc_hd__macro_sparecell), met1 (pin RESET_B of sky130_fd_sc_hd__dfrbp_1), met1 (pin RESET_B of sky130_fd_sc_hd__dfrbp_2), met1 (pin RESET_B of sky130_fd_sc_hd__dfrtn_1), met1 (pin RESET_B of sky130_fd_sc_hd__dfrtp_1), met1 (pin RESET_B of sky130_fd_sc_hd__dfrtp_2), met1 (pin RESET_B of sky130_fd_sc_hd__dfrtp_4), met1 (pin RESET_B of sky130_fd_sc_hd__sdfrbp_1), met1 (pin RESET_B of sky130_fd_sc_hd__sdfrbp_2), met1 (pin RESET_B of sky130_fd_sc_hd__sdfrtn_1), met1 (pin RESET_B of sky130_fd_sc_hd__sdfrtp_1), met1 (pin RESET_B of sky130_fd_sc_hd__sdfrtp_2), met1 (pin RESET_B of sky130_fd_sc_hd__sdfrtp_4), met1 (pin S of sky130_fd_sc_hd__mux2_8), met1 (pin S0 of sky130_fd_sc_hd__mux4_2), met1 (pin S0 of sky130_fd_sc_hd__mux4_4), met1 (pin SCE of sky130_fd_sc_hd__sdfsbp_1), met1 (pin SCE of sky130_fd_sc_hd__sdfsbp_2), met1 (pin SCE of sky130_fd_sc_hd__sdfstp_1), met1 (pin SCE of sky130_fd_sc_hd__sdfstp_2), met1 (pin SCE of sky130_fd_sc_hd__sdfstp_4), met1 (pin SET_B of sky130_fd_sc_hd__dfbbn_1), met1 (pin SET_B of sky130_fd_sc_hd__dfbbn_2), met1 (pin SET_B of sky130_fd_sc_hd__dfbbp_1), met1 (pin SET_B of sky130_fd_sc_hd__dfsbp_1), met1 (pin SET_B of sky130_fd_sc_hd__dfsbp_2), met1 (pin SET_B of sky130_fd_sc_hd__dfstp_1), met1 (pin SET_B of sky130_fd_sc_hd__dfstp_2), met1 (pin SET_B of sky130_fd_sc_hd__dfstp_4), met1 (pin SET_B of sky130_fd_sc_hd__sdfbbn_1), met1 (pin SET_B of sky130_fd_sc_hd__sdfbbn_2), met1 (pin SET_B of sky130_fd_sc_hd__sdfbbp_1), met1 (pin SET_B of sky130_fd_sc_hd__sdfsbp_1), met1 (pin SET_B of sky130_fd_sc_hd__sdfsbp_2), met1 (pin SET_B of sky130_fd_sc_hd__sdfstp_1), met1 (pin SET_B of sky130_fd_sc_hd__sdfstp_2), met1 (pin SET_B of sky130_fd_sc_hd__sdfstp_4), met1 (pin X of sky130_fd_sc_hd__xor2_4), met2 (pin X of sky130_fd_sc_hd__probec_p_8), met3 (pin X of sky130_fd_sc_hd__probe_p_8), met3 (pin X of sky130_fd_sc_hd__probec_p_8), met4 (pin X of sky130_fd_sc_hd__probe_p_8), met4 (pin X of sky130_fd_sc_hd__probec_p_8), met5 (pin X of sky130_fd_sc_hd__probe_p_8), met5 (pin X of sky130_fd_sc_hd__probec_p_8)

| rule | findings | cells | severity |
|---|---|---|---|
| `grid.height` | 7 | 7 | error |
| `grid.offgrid` | 10 | 8 | error |
| `grid.pin_track` | 1079 | 306 | error |
| `grid.pin_track_lef` | 160 | 95 | error |
| `grid.site` | 4 | 4 | error |

Examples:

- `grid.height` sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1: height 5.44 um is not the row height 2.72 um
- `grid.height` sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2: height 5.44 um is not the row height 2.72 um
- `grid.height` sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4: height 5.44 um is not the row height 2.72 um
- `grid.offgrid` sky130_fd_sc_hd__a222oi_1: vertex (1.96, 2.598) um is off the 0.005 um grid
- `grid.offgrid` sky130_fd_sc_hd__a222oi_1: vertex (1.93, 2.598) um is off the 0.005 um grid
- `grid.offgrid` sky130_fd_sc_hd__a222oi_1: vertex (2.16, 0.123) um is off the 0.005 um grid
- `grid.pin_track` sky130_fd_sc_hd__a2bb2o_1: GDS pin A1_N (1.070, 1.105)-(1.240, 1.615) um: no track crossing holds a via inside it
- `grid.pin_track` sky130_fd_sc_hd__a2bb2o_1: GDS pin A2_N (1.530, 1.105)-(1.700, 1.275) um: no track crossing holds a via inside it
- `grid.pin_track` sky130_fd_sc_hd__a2bb2o_1: GDS pin B1 (3.370, 0.765)-(3.540, 1.615) um: no track crossing holds a via inside it
- `grid.pin_track_lef` sky130_fd_sc_hd__a2bb2o_2: LEF pin A1_N: no track crossing holds a via inside it
- `grid.pin_track_lef` sky130_fd_sc_hd__a2bb2o_2: LEF pin A2_N: no track crossing holds a via inside it
- `grid.pin_track_lef` sky130_fd_sc_hd__a2bb2o_2: LEF pin B1: no track crossing holds a via inside it
- `grid.site` sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1: LEF SITE is Some("unithddbl"), not the template's unithd
- `grid.site` sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2: LEF SITE is Some("unithddbl"), not the template's unithd
- `grid.site` sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1: LEF SITE is Some("unithddbl"), not the template's unithd

## well — findings

- n-well band y 1.305 .. 2.91 um over the full cell width
- implants: 20 distinct edge profiles, 210 edge pairs, minimum gap 0.38 um
- tap reach: rows of sky130_fd_sc_hd__tapvpwrvgnd_1 | cell x k | sky130_fd_sc_hd__tapvpwrvgnd_1, tap cells' facing edges 27.54 um apart, limit 15 um (LU.2 n-diff to p-tap, LU.3 p-diff to n-tap)

| rule | findings | cells | severity |
|---|---|---|---|
| `well.nwell_gap` | 27 | 20 | error |

Findings:

- `well.nwell_gap` sky130_fd_sc_hd__dlclkp_1: n-well band y 1.305 .. 2.91 um not covered at (0.995, 1.305)-(2.620, 1.355) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__dlclkp_2: n-well band y 1.305 .. 2.91 um not covered at (0.995, 1.305)-(2.625, 1.355) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1: n-well band y 1.305 .. 2.91 um not covered at (0.650, 1.305)-(1.920, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1: n-well band y 1.305 .. 2.91 um not covered at (2.980, 1.305)-(4.250, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2: n-well band y 1.305 .. 2.91 um not covered at (0.650, 1.305)-(1.920, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2: n-well band y 1.305 .. 2.91 um not covered at (2.980, 1.305)-(4.250, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4: n-well band y 1.305 .. 2.91 um not covered at (0.650, 1.305)-(1.920, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4: n-well band y 1.305 .. 2.91 um not covered at (2.980, 1.305)-(4.250, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4: n-well band y 1.305 .. 2.91 um not covered at (0.650, 1.305)-(1.920, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4: n-well band y 1.305 .. 2.91 um not covered at (2.980, 1.305)-(4.250, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1: n-well band y 1.305 .. 2.91 um not covered at (0.650, 1.305)-(1.920, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1: n-well band y 1.305 .. 2.91 um not covered at (2.980, 1.305)-(4.250, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2: n-well band y 1.305 .. 2.91 um not covered at (0.650, 1.305)-(1.920, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2: n-well band y 1.305 .. 2.91 um not covered at (2.980, 1.305)-(4.250, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4: n-well band y 1.305 .. 2.91 um not covered at (0.650, 1.305)-(1.920, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4: n-well band y 1.305 .. 2.91 um not covered at (2.980, 1.305)-(4.250, 2.910) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__sdfrbp_1: n-well band y 1.305 .. 2.91 um not covered at (1.970, 1.305)-(4.405, 1.425) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__sdfrbp_2: n-well band y 1.305 .. 2.91 um not covered at (1.970, 1.305)-(4.405, 1.425) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__sdfrtn_1: n-well band y 1.305 .. 2.91 um not covered at (1.970, 1.305)-(4.405, 1.425) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__sdfrtp_1: n-well band y 1.305 .. 2.91 um not covered at (1.970, 1.305)-(4.405, 1.425) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__sdfrtp_2: n-well band y 1.305 .. 2.91 um not covered at (1.970, 1.305)-(4.405, 1.425) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__sdfrtp_4: n-well band y 1.305 .. 2.91 um not covered at (1.970, 1.305)-(4.405, 1.425) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__sedfxbp_1: n-well band y 1.305 .. 2.91 um not covered at (4.885, 1.305)-(7.200, 1.435) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__sedfxbp_2: n-well band y 1.305 .. 2.91 um not covered at (4.885, 1.305)-(7.200, 1.435) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__sedfxtp_1: n-well band y 1.305 .. 2.91 um not covered at (4.885, 1.305)-(7.200, 1.435) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__sedfxtp_2: n-well band y 1.305 .. 2.91 um not covered at (4.885, 1.305)-(7.200, 1.435) um, inside the cell: the row's n-well is cut
- `well.nwell_gap` sky130_fd_sc_hd__sedfxtp_4: n-well band y 1.305 .. 2.91 um not covered at (4.885, 1.305)-(7.200, 1.435) um, inside the cell: the row's n-well is cut

## lefgds — findings

- pin shapes: GDS pin-purpose shapes named by the labels inside them; drawn metal: the net of that label on li1/met1/met2 (joined by mcon/via)
- LEF pin shapes on layers the GDS reader does not map were not compared: met3, met4, met5, pwell

| rule | findings | cells | severity |
|---|---|---|---|
| `lefgds.pin_metal` | 2 | 2 | error |
| `lefgds.pin_missing` | 4 | 1 | error |
| `lefgds.pin_shape` | 6175 | 437 | error |

Examples:

- `lefgds.pin_metal` sky130_fd_sc_hd__a31oi_2: LEF pin A1 (2.905, 0.995)-(3.075, 1.325) um is not inside the drawn li1 of net A1
- `lefgds.pin_metal` sky130_fd_sc_hd__probec_p_8: LEF pin X (1.890, 1.050)-(2.660, 1.330) um is not inside the drawn met2 of net X
- `lefgds.pin_missing` sky130_fd_sc_hd__macro_sparecell: GDS pin HI on li1 has no LEF pin
- `lefgds.pin_missing` sky130_fd_sc_hd__macro_sparecell: GDS pin Y on li1 has no LEF pin
- `lefgds.pin_missing` sky130_fd_sc_hd__macro_sparecell: GDS pin A on li1 has no LEF pin
- `lefgds.pin_shape` sky130_fd_sc_hd__a2bb2o_1: LEF pin A1_N (0.910, 0.995)-(1.240, 1.615) um is not inside a GDS li1 pin shape of the same name (0.1468 um^2 of it lies outside)
- `lefgds.pin_shape` sky130_fd_sc_hd__a2bb2o_1: LEF pin A2_N (1.410, 0.995)-(1.700, 1.375) um is not inside a GDS li1 pin shape of the same name (0.0813 um^2 of it lies outside)
- `lefgds.pin_shape` sky130_fd_sc_hd__a2bb2o_1: LEF pin B1 (3.280, 0.765)-(3.540, 1.655) um is not inside a GDS li1 pin shape of the same name (0.1447 um^2 of it lies outside)

## pins — findings

- 5042 labels of the cells themselves (a subcell's labels name its own nets) on layers with a pin purpose: each inside a LEF shape of the pin it names (same layer) and inside a GDS pin-purpose shape of that layer; every LEF pin (power, ground and body pins too) has a label of its name inside one of its shapes
- LEF pin layers the GDS reader does not map, not compared: met3, met4, met5, pwell

| rule | findings | cells | severity |
|---|---|---|---|
| `pins.label_outside` | 127 | 60 | error |
| `pins.label_outside_gds` | 12 | 7 | error |
| `pins.label_unknown` | 1 | 1 | error |
| `pins.unlabelled` | 52 | 44 | error |

Every label outside its pin:

| cell | net | layer | point (um) | rule |
|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__a2bb2o_1 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__a2bb2o_2 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__a2bb2o_2 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__a2bb2oi_1 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__a2bb2oi_1 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__a22oi_2 | VPWR | li1 | [0.695,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__a22oi_2 | VGND | li1 | [0.695,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__a221o_1 | VGND | li1 | [0.695,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__a221o_1 | VPWR | li1 | [0.695,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__a221o_2 | VGND | li1 | [0.695,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__a221o_2 | VPWR | li1 | [0.695,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__and2b_2 | B | li1 | [2.095,1.87] | `pins.label_outside_gds` |
| sky130_fd_sc_hd__and2b_2 | A_N | li1 | [0.23,1.19] | `pins.label_outside_gds` |
| sky130_fd_sc_hd__and2b_2 | X | li1 | [2.555,0.51] | `pins.label_outside_gds` |
| sky130_fd_sc_hd__and2b_2 | A_N | li1 | [0.23,0.85] | `pins.label_outside_gds` |
| sky130_fd_sc_hd__and2b_2 | X | li1 | [2.555,1.87] | `pins.label_outside_gds` |
| sky130_fd_sc_hd__buf_1 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__buf_1 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__buf_2 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__buf_2 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__buf_4 | VPWR | li1 | [0.235,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__buf_4 | VGND | li1 | [0.235,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__buf_6 | VPWR | li1 | [0.235,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__buf_6 | VGND | li1 | [0.235,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__buf_8 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__buf_8 | VPWR | li1 | [0.235,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__buf_12 | VGND | li1 | [0.65,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__buf_12 | VPWR | li1 | [0.655,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__clkinv_16 | A | li1 | [2.07,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__dfbbn_1 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | li1 | [3.91,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfbbn_1 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__dfbbn_2 | VGND | li1 | [0.245,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__dfbbn_2 | SET_B | li1 | [3.925,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfbbn_2 | VPWR | li1 | [0.235,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__dfbbp_1 | RESET_B | li1 | [9.43,1.19] | `pins.label_outside_gds` |
| sky130_fd_sc_hd__dfbbp_1 | VGND | li1 | [0.235,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__dfbbp_1 | SET_B | li1 | [3.915,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfbbp_1 | VPWR | li1 | [0.235,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__dfrbp_1 | RESET_B | li1 | [7.49,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfrbp_1 | RESET_B | li1 | [7.49,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__dfrbp_2 | RESET_B | li1 | [7.49,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfrbp_2 | RESET_B | li1 | [7.49,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__dfrtn_1 | RESET_B | li1 | [7.49,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfrtn_1 | RESET_B | li1 | [7.49,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | li1 | [7.49,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | li1 | [7.49,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__dfrtp_2 | RESET_B | li1 | [7.49,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfrtp_2 | RESET_B | li1 | [7.49,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | li1 | [7.49,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | li1 | [7.49,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__dfsbp_1 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__dfsbp_1 | SET_B | li1 | [3.91,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfsbp_1 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__dfsbp_2 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__dfsbp_2 | SET_B | li1 | [3.91,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfsbp_2 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__dfstp_1 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__dfstp_1 | SET_B | li1 | [3.935,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfstp_1 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__dfstp_2 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__dfstp_2 | SET_B | li1 | [3.91,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfstp_2 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__dfstp_4 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__dfstp_4 | SET_B | li1 | [3.91,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__dfstp_4 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__dlclkp_1 | CLK | li1 | [0.23,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__dlclkp_2 | CLK | li1 | [0.235,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__dlclkp_4 | CLK | li1 | [0.235,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__dlclkp_4 | CLK | li1 | [0.235,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__fa_1 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__fa_1 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__fa_1 | A | li1 | [1.155,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__fa_1 | B | li1 | [1.615,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__fa_2 | A | li1 | [1.61,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__fa_2 | B | li1 | [2.07,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__fa_2 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__fa_2 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__fa_4 | A | li1 | [2.535,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__fa_4 | B | li1 | [2.995,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__fa_4 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__fa_4 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__fah_1 | B | li1 | [2.075,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__fah_1 | B | met1 | [2.075,1.19] | `pins.label_outside_gds` |
| sky130_fd_sc_hd__fahcin_1 | B | li1 | [1.61,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__fahcin_1 | B | met1 | [1.61,0.85] | `pins.label_outside_gds` |
| sky130_fd_sc_hd__fahcon_1 | B | li1 | [1.61,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__fahcon_1 | B | met1 | [1.61,0.85] | `pins.label_outside_gds` |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | A | li1 | [2.07,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__mux4_2 | S0 | li1 | [0.23,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__mux4_2 | S0 | li1 | [0.23,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__mux4_4 | S0 | li1 | [0.23,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__mux4_4 | S0 | li1 | [0.23,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__probe_p_8 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__probe_p_8 | VPWR | li1 | [0.235,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__probec_p_8 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__probec_p_8 | VPWR | li1 | [0.235,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__probec_p_8 | VGND | met1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__probec_p_8 | VPWR | met1 | [0.235,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfbbn_1 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfbbn_1 | SET_B | li1 | [6.21,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfbbn_1 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfbbn_2 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfbbn_2 | SET_B | li1 | [6.21,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfbbn_2 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfbbp_1 | VGND | li1 | [0.23,0.0] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfbbp_1 | SET_B | li1 | [6.21,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfbbp_1 | VPWR | li1 | [0.23,2.72] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfrbp_1 | VPB | nwell | [11.715,2.72] | `pins.label_outside_gds` |
| sky130_fd_sc_hd__sdfrbp_1 | RESET_B | li1 | [9.91,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfrbp_1 | RESET_B | li1 | [10.03,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfrbp_2 | RESET_B | li1 | [9.91,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfrbp_2 | RESET_B | li1 | [10.03,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfrtn_1 | RESET_B | li1 | [9.91,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfrtn_1 | RESET_B | li1 | [10.03,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | li1 | [9.91,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | li1 | [10.03,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfrtp_2 | RESET_B | li1 | [9.91,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfrtp_2 | RESET_B | li1 | [10.03,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfrtp_4 | RESET_B | li1 | [9.91,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfrtp_4 | RESET_B | li1 | [10.03,0.85] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfsbp_1 | SET_B | li1 | [6.725,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfsbp_1 | SCE | li1 | [0.695,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfsbp_2 | SET_B | li1 | [6.725,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfsbp_2 | SCE | li1 | [0.69,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfstp_1 | SET_B | li1 | [6.725,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfstp_1 | SCE | li1 | [0.69,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfstp_2 | SET_B | li1 | [6.725,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfstp_2 | SCE | li1 | [0.69,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfstp_4 | SCE | li1 | [0.69,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__sdfstp_4 | SET_B | li1 | [6.725,1.53] | `pins.label_outside` |
| sky130_fd_sc_hd__sdlclkp_4 | CLK | li1 | [4.855,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__tapvgnd2_1 | VPB | li1 | [0.23,1.87] | `pins.label_outside` |
| sky130_fd_sc_hd__tapvgnd_1 | VPB | li1 | [0.23,1.87] | `pins.label_outside` |
| sky130_fd_sc_hd__xor2_2 | B | li1 | [3.91,1.19] | `pins.label_outside` |
| sky130_fd_sc_hd__xor2_4 | X | li1 | [9.89,1.87] | `pins.label_outside` |
| sky130_fd_sc_hd__xor3_4 | VGND | met1 | [0.22,0.0] | `pins.label_outside_gds` |
| sky130_fd_sc_hd__xor3_4 | VPWR | met1 | [0.23,2.72] | `pins.label_outside_gds` |

Examples:

- `pins.label_outside` sky130_fd_sc_hd__a2bb2o_1: label VPWR on li1 at (0.23, 2.72) um lies outside pin VPWR: the LEF pin has no li1 shape
- `pins.label_outside` sky130_fd_sc_hd__a2bb2o_1: label VGND on li1 at (0.23, 0) um lies outside pin VGND: the LEF pin has no li1 shape
- `pins.label_outside` sky130_fd_sc_hd__a2bb2o_2: label VPWR on li1 at (0.23, 2.72) um lies outside pin VPWR: the LEF pin has no li1 shape
- `pins.label_outside_gds` sky130_fd_sc_hd__and2b_2: label B on li1 at (2.095, 1.87) um lies in no GDS li1 pin-purpose shape
- `pins.label_outside_gds` sky130_fd_sc_hd__and2b_2: label A_N on li1 at (0.23, 1.19) um lies in no GDS li1 pin-purpose shape
- `pins.label_outside_gds` sky130_fd_sc_hd__and2b_2: label X on li1 at (2.555, 0.51) um lies in no GDS li1 pin-purpose shape
- `pins.label_unknown` sky130_fd_sc_hd__nor4bb_4: label k on diff at (0.19, 0.305) um names no LEF pin
- `pins.unlabelled` sky130_fd_sc_hd__clkinv_16: LEF pin A has no label A inside any of its shapes
- `pins.unlabelled` sky130_fd_sc_hd__dfbbn_1: LEF pin SET_B has no label SET_B inside any of its shapes
- `pins.unlabelled` sky130_fd_sc_hd__dfbbn_2: LEF pin SET_B has no label SET_B inside any of its shapes

## vpc — not applicable

- not applicable: the template /work/wt/i13/tech/sky130_fd_sc_hd.toml states no VPC rail (a library without a power-clock)

## access — findings

- track grid: li1 x [460, 230], met1 y [340, 170], met2 x [460, 230] (pitch, offset nm); routing layers li1, met1; rules: kit minimum column of the rule table
- a pin passes with >= 2 distinct access points: positions whose via stacks can both be placed (each cut >= the cut spacing from the other's: mcon 0.19 um)
- placement-independent grid: a track set is used when its pitch divides the site width (x) or row height (y) and twice its offset is a multiple of the pitch, so whole-site placement and row/cell flips keep it on the same cell coordinates
- met1_x tracks [340, 170] are not placement-independent: not used

| rule | findings | cells | severity |
|---|---|---|---|
| `access.points` | 825 | 343 | error |

Examples:

- `access.points` sky130_fd_sc_hd__a2bb2o_1: pin A1_N (0.910, 0.995)-(1.240, 1.615) um: 1 distinct access point(s) (vias placeable together), 2 needed; points (1.15, 1.19), (1.15, 1.53) too close for both vias; no other track crossing holds a via inside the pin
- `access.points` sky130_fd_sc_hd__a2bb2o_1: pin A2_N (1.410, 0.995)-(1.700, 1.375) um: 1 distinct access point(s) (vias placeable together), 2 needed; points (1.61, 1.19) too close for both vias; no other track crossing holds a via inside the pin
- `access.points` sky130_fd_sc_hd__a2bb2o_2: pin A1_N (1.345, 0.995)-(1.675, 1.615) um: 0 distinct access point(s) (vias placeable together), 2 needed; no track crossing holds a via inside the pin
