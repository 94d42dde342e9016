# QA findings: olrow_pfal

Inputs: GDS `build/gds/olrow_pfal.gds`, LEF `lef/olrow_pfal.lef`, template `tech/olrow_pfal.toml`. Written by `olrow qa all --md`; the full JSON reports are under `build/qa/olrow_pfal/` (not committed).

| check | status | cells | findings |
|---|---|---|---|
| yield | findings | 17 | 13 |
| abut | findings | 17 | 162 |
| grid | pass | 17 | 0 |
| well | pass | 17 | 0 |
| lefgds | pass | 17 | 0 |
| vpc | pass | 17 | 0 |
| access | findings | 17 | 40 |

## yield — findings

- diff: difftap.3 kit minimum 0.270 um, relaxed 0.310 um
- poly: poly.2 kit minimum 0.210 um, relaxed 0.250 um
- li1: li.3 kit minimum 0.170 um, relaxed 0.200 um
- met1: m1.2 kit minimum 0.140 um, relaxed 0.170 um
- spacing between separate pieces of one layer in each cell (notches inside one piece are left to DRC)

| rule | findings | cells | severity |
|---|---|---|---|
| `yield.single_contact` | 13 | 9 | warning |

Findings:

- `yield.single_contact` olrow_pfal__pand2_1: poly connection with one licon (1.410, 3.145)-(1.580, 3.315) um where the poly holds two (room (1.370, 3.115)-(1.620, 3.950) um)
- `yield.single_contact` olrow_pfal__pandxor_1: poly connection with one licon (1.410, 3.145)-(1.580, 3.315) um where the poly holds two (room (1.370, 3.115)-(1.620, 3.950) um)
- `yield.single_contact` olrow_pfal__pbuf_1: poly connection with one licon (1.410, 3.145)-(1.580, 3.315) um where the poly holds two (room (1.370, 3.115)-(1.620, 3.950) um)
- `yield.single_contact` olrow_pfal__pbuf_2: poly connection with one licon (1.410, 3.145)-(1.580, 3.315) um where the poly holds two (room (1.370, 3.115)-(1.620, 3.950) um)
- `yield.single_contact` olrow_pfal__pbuf_2: poly connection with one licon (2.790, 3.145)-(2.960, 3.315) um where the poly holds two (room (2.750, 3.115)-(3.000, 3.950) um)
- `yield.single_contact` olrow_pfal__pbuf_4: poly connection with one licon (1.410, 3.145)-(1.580, 3.315) um where the poly holds two (room (1.370, 3.115)-(1.620, 3.950) um)
- `yield.single_contact` olrow_pfal__pbuf_4: poly connection with one licon (2.790, 3.145)-(2.960, 3.315) um where the poly holds two (room (2.750, 3.115)-(3.000, 3.950) um)
- `yield.single_contact` olrow_pfal__pbuf_4: poly connection with one licon (4.170, 3.145)-(4.340, 3.315) um where the poly holds two (room (4.130, 3.115)-(4.380, 3.950) um)
- `yield.single_contact` olrow_pfal__pbuf_4: poly connection with one licon (5.550, 3.145)-(5.720, 3.315) um where the poly holds two (room (5.510, 3.115)-(5.760, 3.950) um)
- `yield.single_contact` olrow_pfal__pmaj3_1: poly connection with one licon (1.410, 3.145)-(1.580, 3.315) um where the poly holds two (room (1.370, 3.115)-(1.620, 3.950) um)
- `yield.single_contact` olrow_pfal__por2_1: poly connection with one licon (1.410, 3.145)-(1.580, 3.315) um where the poly holds two (room (1.370, 3.115)-(1.620, 3.950) um)
- `yield.single_contact` olrow_pfal__pxor2_1: poly connection with one licon (1.410, 3.145)-(1.580, 3.315) um where the poly holds two (room (1.370, 3.115)-(1.620, 3.950) um)
- `yield.single_contact` olrow_pfal__pxor3_1: poly connection with one licon (1.410, 3.145)-(1.580, 3.315) um where the poly holds two (room (1.370, 3.115)-(1.620, 3.950) um)

## abut — findings

- 17 cells, 289 ordered pairs x 4 blocks (bottom row N/FN x N/FN, top row flipped FS/S x FS/S) + 17 single-cell blocks = 1173 placements between olrow_pfal__tap_2 cells, gap 3 um, in 4 Magic drc(full) array run(s) and 2 KLayout sky130A_mr.drc (feol, beol, offgrid) array run(s)
- box_um: in the placement's coordinates (origin at the lower left of its left tap cell); array_box_um: in the array's

| rule | findings | cells | severity |
|---|---|---|---|
| `abut.klayout.lvtn.2` | 162 | 9 | error |

Examples:

- `abut.klayout.lvtn.2` olrow_pfal__pand2_1 | olrow_pfal__pbuf_2: klayout: lvtn.2 — olrow_pfal__pand2_1 (FN) | olrow_pfal__pbuf_2 (N), rows FN+N / S+FS: top (flipped) row, at the A|B abutment
- `abut.klayout.lvtn.2` olrow_pfal__pandxor_1 | olrow_pfal__pand2_1: klayout: lvtn.2 — olrow_pfal__pandxor_1 (FN) | olrow_pfal__pand2_1 (N), rows FN+N / S+FS: top (flipped) row, at the A|B abutment
- `abut.klayout.lvtn.2` olrow_pfal__pand2_1 | olrow_pfal__pmaj3_1: klayout: lvtn.2 — olrow_pfal__pand2_1 (FN) | olrow_pfal__pmaj3_1 (N), rows FN+N / S+FS: top (flipped) row, at the A|B abutment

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

## access — findings

- track grid: li1 x [460, 230], met1 y [340, 170], met2 x [460, 230] (pitch, offset nm); routing layers li1, met1; rules: relaxed column of the rule table
- a pin passes with >= 2 distinct access points (x, y)

| rule | findings | cells | severity |
|---|---|---|---|
| `access.points` | 40 | 11 | error |

Findings:

- `access.points` olrow_pfal__pand2_1: pin A_H (1.985, 3.825)-(2.615, 3.995) um: 1 distinct access point(s), 2 needed (met1 (2.53, 3.91)); blocked via sites: (2.07, 3.91): met1 (0.735, 3.670)-(2.025, 3.810) um of Y_L
- `access.points` olrow_pfal__pand2_1: pin A_L (2.905, 3.825)-(3.535, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (2.99, 3.91): met1 (3.150, 3.245)-(3.290, 3.980) um of B_H; (3.45, 3.91): met1 (3.150, 3.840)-(3.980, 3.980) um of B_H
- `access.points` olrow_pfal__pand2_1: pin B_H (3.825, 3.825)-(3.995, 4.335) um: 1 distinct access point(s), 2 needed (met1 (3.91, 3.91)); blocked via sites: (3.91, 4.25): mcon (3.825, 3.825)-(3.995, 3.995) um of B_H
- `access.points` olrow_pfal__pand2_1: pin Y_H (0.145, 4.505)-(0.775, 4.675) um: 0 distinct access point(s), 2 needed; blocked via sites: (0.23, 4.59): met1 (0.275, 2.820)-(0.415, 4.405) um of VPC; (0.69, 4.59): met1 (0.275, 4.265)-(1.220, 4.405) um of VPC
- `access.points` olrow_pfal__pand2_1: pin Y_L (0.145, 1.445)-(0.775, 1.615) um: 0 distinct access point(s), 2 needed; blocked via sites: (0.23, 1.53): met1 (0.390, 1.035)-(0.530, 2.195) um of Y_H; (0.69, 1.53): met1 (0.390, 1.035)-(0.530, 2.195) um of Y_H
- `access.points` olrow_pfal__pandxor_1: pin A_H (1.985, 3.825)-(2.615, 3.995) um: 1 distinct access point(s), 2 needed (met1 (2.53, 3.91)); blocked via sites: (2.07, 3.91): met1 (1.885, 3.330)-(2.025, 4.830) um of Y_H
- `access.points` olrow_pfal__pandxor_1: pin A_L (3.825, 3.825)-(4.455, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (3.91, 3.91): met1 (2.460, 3.840)-(4.670, 3.980) um of A_H; (4.37, 3.91): met1 (2.460, 3.840)-(4.670, 3.980) um of A_H
- `access.points` olrow_pfal__pandxor_1: pin B_H (4.745, 3.825)-(5.375, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (4.83, 3.91): met1 (2.460, 3.840)-(4.670, 3.980) um of A_H; (5.29, 3.91): met1 (4.990, 3.245)-(5.130, 4.660) um of C_L
- `access.points` olrow_pfal__pandxor_1: pin C_H (2.905, 3.825)-(3.535, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (2.99, 3.91): met1 (2.460, 3.840)-(4.670, 3.980) um of A_H; (3.45, 3.91): met1 (2.460, 3.840)-(4.670, 3.980) um of A_H
- `access.points` olrow_pfal__pandxor_1: pin Y_H (0.145, 4.505)-(0.775, 4.675) um: 0 distinct access point(s), 2 needed; blocked via sites: (0.23, 4.59): mcon (0.375, 4.505)-(0.545, 4.675) um of Y_H; (0.69, 4.59): mcon (0.375, 4.505)-(0.545, 4.675) um of Y_H
- `access.points` olrow_pfal__pandxor_1: pin Y_L (0.145, 1.445)-(0.775, 1.615) um: 0 distinct access point(s), 2 needed; blocked via sites: (0.23, 1.53): met1 (0.390, 1.035)-(0.530, 2.195) um of Y_H; (0.69, 1.53): met1 (0.390, 1.035)-(0.530, 2.195) um of Y_H
- `access.points` olrow_pfal__pbuf_1: pin A_L (1.985, 3.825)-(2.615, 3.995) um: 1 distinct access point(s), 2 needed (met1 (2.53, 3.91)); blocked via sites: (2.07, 3.91): met1 (1.540, 3.670)-(2.140, 3.810) um of Y_L
- `access.points` olrow_pfal__pbuf_1: pin Y_L (0.145, 1.445)-(0.775, 1.615) um: 0 distinct access point(s), 2 needed; blocked via sites: (0.23, 1.53): met1 (0.390, 1.035)-(0.530, 2.195) um of Y_H; (0.69, 1.53): met1 (0.390, 1.035)-(0.530, 2.195) um of Y_H
- `access.points` olrow_pfal__pbuf_2: pin Y_H (1.065, 1.445)-(1.695, 1.615) um: 1 distinct access point(s), 2 needed (met1 (1.15, 1.53)); blocked via sites: (1.61, 1.53): met1 (1.770, 1.035)-(1.910, 2.195) um of Y_L
- `access.points` olrow_pfal__pbuf_2: pin Y_L (0.145, 1.445)-(0.775, 1.615) um: 1 distinct access point(s), 2 needed (met1 (0.23, 1.53)); blocked via sites: (0.69, 1.53): met1 (0.850, 1.035)-(0.990, 1.600) um of Y_H
- `access.points` olrow_pfal__pbuf_4: pin A_L (4.745, 1.445)-(5.375, 1.615) um: 1 distinct access point(s), 2 needed (met1 (5.29, 1.53)); blocked via sites: (4.83, 1.53): met1 (4.760, 1.035)-(4.900, 2.620) um of VPC
- `access.points` olrow_pfal__pbuf_4: pin Y_H (1.065, 4.165)-(1.235, 4.675) um: 0 distinct access point(s), 2 needed; blocked via sites: (1.15, 4.25): mcon (1.065, 4.250)-(1.235, 4.420) um of Y_H; (1.15, 4.59): met1 (0.390, 4.690)-(6.050, 4.830) um of VPC
- `access.points` olrow_pfal__pmaj3_1: pin A_H (2.905, 3.825)-(3.535, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (2.99, 3.91): met1 (1.540, 3.670)-(6.050, 3.810) um of Y_L; (3.45, 3.91): met1 (1.540, 3.670)-(6.050, 3.810) um of Y_L
- `access.points` olrow_pfal__pmaj3_1: pin A_L (4.745, 3.825)-(5.375, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (4.83, 3.91): met1 (1.540, 3.670)-(6.050, 3.810) um of Y_L; (5.29, 3.91): met1 (1.540, 3.670)-(6.050, 3.810) um of Y_L
- `access.points` olrow_pfal__pmaj3_1: pin B_H (1.985, 3.825)-(2.615, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (2.07, 3.91): met1 (1.540, 3.670)-(6.050, 3.810) um of Y_L; (2.53, 3.91): met1 (1.540, 3.670)-(6.050, 3.810) um of Y_L
- `access.points` olrow_pfal__pmaj3_1: pin B_L (3.825, 3.825)-(4.455, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (3.91, 3.91): met1 (1.540, 3.670)-(6.050, 3.810) um of Y_L; (4.37, 3.91): met1 (1.540, 3.670)-(6.050, 3.810) um of Y_L
- `access.points` olrow_pfal__pmaj3_1: pin C_H (6.125, 3.825)-(6.755, 3.995) um: 1 distinct access point(s), 2 needed (met1 (6.67, 3.91)); blocked via sites: (6.21, 3.91): met1 (1.540, 3.670)-(6.050, 3.810) um of Y_L
- `access.points` olrow_pfal__pmaj3_1: pin Y_L (0.145, 1.445)-(0.775, 1.615) um: 0 distinct access point(s), 2 needed; blocked via sites: (0.23, 1.53): met1 (0.390, 1.035)-(0.530, 2.195) um of Y_H; (0.69, 1.53): met1 (0.390, 1.035)-(0.530, 2.195) um of Y_H
- `access.points` olrow_pfal__por2_1: pin A_H (2.905, 3.825)-(3.535, 3.995) um: 1 distinct access point(s), 2 needed (met1 (3.45, 3.91)); blocked via sites: (2.99, 3.91): met1 (2.690, 3.245)-(2.830, 4.660) um of B_L
- `access.points` olrow_pfal__por2_1: pin A_L (1.985, 3.825)-(2.615, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (2.07, 3.91): met1 (1.540, 3.670)-(2.140, 3.810) um of Y_L; (2.53, 3.91): met1 (2.690, 3.245)-(2.830, 4.660) um of B_L
- `access.points` olrow_pfal__por2_1: pin B_L (2.445, 4.505)-(3.075, 4.675) um: 0 distinct access point(s), 2 needed; blocked via sites: (2.53, 4.59): mcon (2.675, 4.505)-(2.845, 4.675) um of B_L; (2.99, 4.59): mcon (2.675, 4.505)-(2.845, 4.675) um of B_L
- `access.points` olrow_pfal__por2_1: pin Y_L (0.145, 1.445)-(0.775, 1.615) um: 0 distinct access point(s), 2 needed; blocked via sites: (0.23, 1.53): met1 (0.390, 1.035)-(0.530, 2.195) um of Y_H; (0.69, 1.53): met1 (0.390, 1.035)-(0.530, 2.195) um of Y_H
- `access.points` olrow_pfal__pxor2_1: pin A_H (3.825, 3.825)-(4.455, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (3.91, 3.91): met1 (4.070, 3.245)-(4.210, 3.980) um of B_H; (4.37, 3.91): met1 (4.070, 3.840)-(4.900, 3.980) um of B_H
- `access.points` olrow_pfal__pxor2_1: pin B_H (4.745, 3.825)-(4.915, 4.335) um: 1 distinct access point(s), 2 needed (met1 (4.83, 3.91)); blocked via sites: (4.83, 4.25): mcon (4.745, 3.825)-(4.915, 3.995) um of B_H
- `access.points` olrow_pfal__pxor2_1: pin B_L (2.905, 3.825)-(3.535, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (2.99, 3.91): met1 (3.150, 3.245)-(3.290, 4.405) um of A_H; (3.45, 3.91): met1 (3.150, 3.245)-(3.290, 4.405) um of A_H
- `access.points` olrow_pfal__pxor2_1: pin Y_L (0.145, 1.445)-(0.775, 1.615) um: 0 distinct access point(s), 2 needed; blocked via sites: (0.23, 1.53): met1 (0.390, 1.035)-(0.530, 2.195) um of Y_H; (0.69, 1.53): met1 (0.390, 1.035)-(0.530, 2.195) um of Y_H
- `access.points` olrow_pfal__pxor3_1: pin A_L (5.665, 3.825)-(6.295, 3.995) um: 1 distinct access point(s), 2 needed (met1 (6.21, 3.91)); blocked via sites: (5.75, 3.91): met1 (4.300, 3.840)-(5.590, 3.980) um of A_H
- `access.points` olrow_pfal__pxor3_1: pin B_H (2.905, 3.825)-(3.535, 3.995) um: 1 distinct access point(s), 2 needed (met1 (3.45, 3.91)); blocked via sites: (2.99, 3.91): met1 (2.690, 3.245)-(2.830, 4.660) um of C_L
- `access.points` olrow_pfal__pxor3_1: pin B_L (4.745, 3.825)-(5.375, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (4.83, 3.91): met1 (4.300, 3.840)-(5.590, 3.980) um of A_H; (5.29, 3.91): met1 (4.300, 3.840)-(5.590, 3.980) um of A_H
- `access.points` olrow_pfal__pxor3_1: pin C_H (1.985, 3.825)-(2.615, 3.995) um: 0 distinct access point(s), 2 needed; blocked via sites: (2.07, 3.91): met1 (1.885, 3.330)-(2.025, 4.830) um of Y_H; (2.53, 3.91): met1 (2.690, 3.245)-(2.830, 4.660) um of C_L
- `access.points` olrow_pfal__pxor3_1: pin C_L (2.445, 4.505)-(3.075, 4.675) um: 0 distinct access point(s), 2 needed; blocked via sites: (2.53, 4.59): mcon (2.675, 4.505)-(2.845, 4.675) um of C_L; (2.99, 4.59): mcon (2.675, 4.505)-(2.845, 4.675) um of C_L
- `access.points` olrow_pfal__pxor3_1: pin Y_H (0.145, 4.505)-(0.775, 4.675) um: 0 distinct access point(s), 2 needed; blocked via sites: (0.23, 4.59): mcon (0.375, 4.505)-(0.545, 4.675) um of Y_H; (0.69, 4.59): mcon (0.375, 4.505)-(0.545, 4.675) um of Y_H
- `access.points` olrow_pfal__pxor3_1: pin Y_L (0.145, 1.445)-(0.775, 1.615) um: 0 distinct access point(s), 2 needed; blocked via sites: (0.23, 1.53): met1 (0.390, 0.610)-(0.530, 2.195) um of Y_H; (0.69, 1.53): met1 (0.390, 0.610)-(0.530, 2.195) um of Y_H
- `access.points` olrow_pfal__tiehi_1: pin HI (0.145, 1.445)-(0.775, 1.615) um: 1 distinct access point(s), 2 needed (met1 (0.23, 1.53)); blocked via sites: (0.69, 1.53): met1 (0.850, 0.950)-(0.990, 2.195) um of an unlabelled net
- `access.points` olrow_pfal__tielo_1: pin LO (0.605, 3.485)-(1.235, 3.655) um: 0 distinct access point(s), 2 needed; blocked via sites: (0.69, 3.57): met1 (0.850, 3.245)-(0.990, 4.320) um of an unlabelled net; (1.15, 3.57): met1 (0.850, 3.245)-(0.990, 4.320) um of an unlabelled net
