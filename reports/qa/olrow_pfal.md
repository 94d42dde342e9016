# QA findings: olrow_pfal

Inputs: GDS `build/gds/olrow_pfal.gds`, LEF `lef/olrow_pfal.lef`, template `tech/olrow_pfal.toml`. Written by `olrow qa all --md`; the full JSON reports are under `build/qa/olrow_pfal/` (not committed).

| check | status | cells | findings |
|---|---|---|---|
| yield | pass | 17 | 0 |
| abut | pass | 17 | 0 |
| grid | pass | 17 | 0 |
| well | pass | 17 | 0 |
| lefgds | pass | 17 | 0 |
| vpc | pass | 17 | 0 |
| access | pass | 17 | 0 |

## yield — pass

- diff: difftap.3 kit minimum 0.270 um, relaxed 0.310 um
- poly: poly.2 kit minimum 0.210 um, relaxed 0.250 um
- li1: li.3 kit minimum 0.170 um, relaxed 0.200 um
- met1: m1.2 kit minimum 0.140 um, relaxed 0.170 um
- spacing between separate pieces of one layer in each cell (notches inside one piece are left to DRC)

No findings.

## abut — pass

- 17 cells, 289 ordered pairs x 4 blocks (bottom row N/FN x N/FN, top row flipped FS/S x FS/S) + 17 single-cell blocks = 1173 placements between olrow_pfal__tap_2 cells, gap 3 um, in 4 Magic drc(full) array run(s) and 2 KLayout sky130A_mr.drc (feol, beol, offgrid) array run(s)
- box_um: in the placement's coordinates (origin at the lower left of its left tap cell); array_box_um: in the array's

No findings.

## grid — pass

- site olrow_pfal_site 0.46 x 5.44 um; pins on tracks: some li1 x / met1 x track crossing a met1 y track holds a whole 0.17 um via cut inside the pin (GDS pin shapes and LEF pin rects); rails centred at y = 0 (VGND) and 5.44 (VPWR), 0.48 um wide, across the cell

No findings.

## well — pass

- n-well band y 2.99 .. 5.63 um over the full cell width
- implants: 2 distinct edge profiles, 3 edge pairs, minimum gap 0.38 um
- tap reach: rows of olrow_pfal__tap_2 | cell x k | olrow_pfal__tap_2, tap cells' facing edges 27.6 um apart, limit 15 um (LU.2 n-diff to p-tap, LU.3 p-diff to n-tap)

No findings.

## lefgds — pass

- pin shapes: GDS pin-purpose shapes named by the labels inside them; drawn metal: the net of that label on li1/met1/met2 (joined by mcon/via)

No findings.

## vpc — pass

- VPC rail: met1, 0.48 um wide, centred at y = 2.72 um (mid-height of the 5.44 um row)

No findings.

## access — pass

- track grid: li1 x [460, 230], met1 y [340, 170], met2 x [460, 230] (pitch, offset nm); routing layers li1, met1; rules: relaxed column of the rule table
- a pin passes with >= 2 distinct access points (x, y)

No findings.
