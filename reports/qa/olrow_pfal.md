# QA findings: olrow_pfal

Inputs: GDS `build/try/lib_now.gds`, LEF `lef/olrow_pfal.lef`, template `tech/olrow_pfal.toml`. Written by `olrow qa all --md`; the full JSON reports are under `build/qa/olrow_pfal/` (not committed).

| check | status | cells | findings |
|---|---|---|---|
| yield | pass | 33 | 0 |
| drc | pass | 33 | 0 |
| abut | pass | 33 | 0 |
| grid | pass | 33 | 0 |
| well | pass | 33 | 0 |
| lefgds | pass | 33 | 0 |
| pins | pass | 33 | 0 |
| vpc | pass | 33 | 0 |
| access | pass | 33 | 0 |

## yield — pass

- single cuts checked on: licon, mcon, via (the template's list)
- diff: difftap.3 kit minimum 0.270 um, relaxed 0.310 um
- poly: poly.2 kit minimum 0.210 um, relaxed 0.250 um
- li1: li.3 kit minimum 0.170 um, relaxed 0.200 um
- met1: m1.2 kit minimum 0.140 um, relaxed 0.170 um
- spacing between separate pieces of one layer in each cell (notches inside one piece are left to DRC)

No findings.

## drc — pass

- 33 cells, each alone between olrow_pfal__tap_2 cells in a row (N) and its flipped row above (FS); 33 placements, gap 3 um, in 1 Magic drc(full) array run(s) and 1 KLayout sky130A_mr.drc (feol, beol, offgrid) array run(s)
- box_um: in the cell's coordinates (the row's orientation undone); placement_box_um: in the placement's (origin at the lower left of its left tap cell); array_box_um: in the array's

No findings.

## abut — pass

- 33 cells, 1089 ordered pairs x 4 blocks (bottom row N/FN x N/FN, top row flipped FS/S x FS/S) + 33 single-cell blocks = 4389 placements between olrow_pfal__tap_2 cells, gap 3 um, in 3 Magic drc(full) array run(s) and 1 KLayout sky130A_mr.drc (feol, beol, offgrid) array run(s)
- box_um: in the placement's coordinates (origin at the lower left of its left tap cell); array_box_um: in the array's

No findings.

## grid — pass

- site olrow_pfal_site 0.46 x 5.44 um; pins on tracks: some li1 x / met1 x track crossing a met1 y track holds a whole 0.17 um via cut inside the pin (GDS pin shapes and LEF pin rects); rails centred at y = 0 (VGND) and 5.44 (VPWR), 0.48 um wide, across the cell
- access stubs: each signal pin's LEF rect and GDS pin shape is an li1 bar 0.17 um across along one track (centre line on it), its ends 0.085 um past a track crossing, within half the 0.005 um grid: a pin shifted by any grid step is a finding, with or without its LEF

No findings.

## well — pass

- n-well band y 2.99 .. 5.63 um over the full cell width
- implants: 2 distinct edge profiles, 3 edge pairs, minimum gap 0.38 um
- tap reach: rows of olrow_pfal__tap_2 | cell x k | olrow_pfal__tap_2, tap cells' facing edges 27.6 um apart, limit 15 um (LU.2 n-diff to p-tap, LU.3 p-diff to n-tap)

No findings.

## lefgds — pass

- pin shapes: GDS pin-purpose shapes named by the labels inside them; drawn metal: the net of that label on li1/met1/met2 (joined by mcon/via)

No findings.

## pins — pass

- 311 labels of the cells themselves (a subcell's labels name its own nets) on layers with a pin purpose: each inside a LEF shape of the pin it names (same layer) and inside a GDS pin-purpose shape of that layer; every LEF pin (power, ground and body pins too) has a label of its name inside one of its shapes

No findings.

## vpc — pass

- VPC rail: met1, 0.48 um wide, centred at y = 2.72 um (mid-height of the 5.44 um row)

No findings.

## access — pass

- track grid: li1 x [460, 230], met1 y [340, 170], met2 x [460, 230] (pitch, offset nm); routing layers li1, met1, met2; rules: relaxed column of the rule table
- a pin passes with >= 2 distinct access points: positions whose via stacks can both be placed (each cut >= the cut spacing from the other's: mcon 0.19 um, via 0.17 um)
- placement-independent grid: a track set is used when its pitch divides the site width (x) or row height (y) and twice its offset is a multiple of the pitch, so whole-site placement and row/cell flips keep it on the same cell coordinates

No findings.
