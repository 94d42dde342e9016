# olrowaudit

A library of dual-rail PFAL (positive-feedback adiabatic logic) standard cells for SKY130
(sky130A) on a 5.44 um row with a mid-height power-clock rail VPC, plus CMOS helper cells, and
the Rust QA kit that proves them. Everything is generated from code in this repository; the
kit's own cells are used only for comparison, read where they lie under `$PDK_ROOT`.

## The two commands

```sh
make        # build every cell and run the whole sign-off (DRC, LVS, extracted simulation,
            # damaged copies), printing a summary; report in build/signoff.json
make test   # every test (cargo test over the workspace); closes with "N passed, N failed"
```

Both set themselves up on a fresh machine of this kind (Rust, Magic, netgen, KLayout, ngspice on
PATH, the kit in `$PDK_ROOT`, default `/opt/pdk`). `.ci/run` calls `make test`. Generated
files (GDS, .mag, extraction, simulation) go under `build/`, which git ignores.

Other entry points: `olrow build` (cells and test placements into build/), `olrow views`
(rewrites the committed LEF and `reports/cells.md`; `olrow views --check` compares them),
`olrow tool ...` / `make drc-magic|drc-klayout|extract|lvs|spice` (one tool on any GDS).

## The template at a glance (`tech/olrow_pfal.toml`, read by all code)

| item | value |
|---|---|
| row | 5.44 um = 16 met1 tracks of 0.34 um |
| site | `olrow_pfal_site`, 0.46 x 5.44 um; cell widths are whole sites |
| rails (met1, 0.48 um) | VGND centred on y = 0, VPC on y = 2.72 (alone, mid-height), VPWR on y = 5.44 |
| li1 straps | 0.34 um under VGND and VPWR, mcons every 0.46 um |
| tracks (pitch/offset) | li1 x 0.46/0.23, met1 y 0.34/0.17, met2 x 0.46/0.23 |
| n-well | y 2.99 .. 5.63 (0.19 over the top edge: flipped rows merge it) |
| implants | nsdm y 0.195 .. 2.72, psdm y 2.72 .. 5.245, full cell width, 0.195 inside the row edges (rows never touch them) |
| device bands | n diffusion y 0.44 .. 2.26, p diffusion y 3.30 .. 5.00; poly contacts at y 2.04 and 3.40 |
| taps | separate `tap_2` cell: p-tap under VGND, n-tap under VPWR, 0.185 um from the sides |
| tap spacing | at most 27.6 um between tap cells: any diffusion is within 13.8 um of a tap, under LU.2/LU.3 (15 um) in a row of any length with taps at both ends |
| devices | `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`; option `pfal_pullup = "pfet_lvt"` (`sky130_fd_pr__pfet_01v8_lvt`, L = 0.35 um) |

## Relaxed rules at a glance (`tech/rules.toml`; the generator draws to "relaxed")

| spacing | kit rule | kit min (um) | relaxed (um) | margin |
|---|---|---|---|---|
| diff | difftap.3 | 0.27 | 0.31 | +0.04 |
| poly | poly.2 | 0.21 | 0.25 | +0.04 |
| li1 | li.3 | 0.17 | 0.20 | +0.03 |
| met1 | m1.2 | 0.14 | 0.17 | +0.03 |
| licon | licon.2 | 0.17 | 0.19 | +0.02 |
| licon to gate | licon.11 | 0.055 | 0.07 | +0.015 |
| poly licon to diff | licon.14 | 0.19 | 0.21 | +0.02 |
| poly to diff | poly.4 | 0.075 | 0.10 | +0.025 |

Widths and enclosures are in the same file. Every diffusion and poly connection gets two
licons wherever the width allows; where it does not, the generator records the site in
`build/single_contacts.json`.

## Cells

One folder each under `cells/`: the hand-written CDL schematic (X instances of full model
names) and the committed LEF. `lef/olrow_pfal.lef` holds the whole library. Sizes, areas and
device counts beside the kit's nearest cells: `reports/cells.md` (generated).

CMOS helpers: `inv_1`, `buf_1`, `tiehi_1`, `tielo_1` (a cross-coupled pair, so no gate sees a
rail directly), `decap_4` (the same pair with 0.79 um gates), `tap_2`, `fill_1`, `fill_2`.

## Sign-off (`olrow signoff`, also a test)

- Each cell between two taps (`tb_<cell>`, flattened so the cell's pins name the nets) and an
  abutment array of every cell in four rows (N, FS, N, FS; the upper two mirrored in x, cell
  order rotated) through Magic DRC (`drc(full)`) and the kit's KLayout deck `sky130A_mr.drc`
  with feol=1 beol=1 offgrid=1. Pass: zero errors in both.
- netgen LVS (kit setup) of every cell with devices against its CDL, extracted from the
  placement between taps (the taps tie the n-well to VPWR and the substrate to VGND). Pass:
  "Circuits match uniquely".
- ngspice on the RC-extracted placements, tt (25 C, 1.8 V) and ss (100 C, 1.6 V), benches in
  `bench/`: inverter and buffer transients (output beyond 90 % / under 10 % of the supply in
  every half period, 5 fF load); tie cells after a power-up ramp (within 1 % of their rail
  unloaded, within 5 % under a 10 uA load); the decap's capacitance (from the charge of a
  50 mV supply step; must exceed 1 fF, reported); tap and fill (supply current under 1 nA).
- Damaged copies in `tests/cases/*.toml` (a cell, the check that must catch it, and the edits):
  a li1 spacing cut below li.3 (both DRC tools must flag it) and the only contact of the
  inverter's gate removed (LVS must fail).

`build/signoff.json` is a list of `{check, target, pass, detail, values}`.

## Crates

`geom` (layers, rects, polygons, cells, instances; GDS via gds21, Magic .mag), `tech` (template
and rules), `gen` (cell generator), `views` (LEF via lef21), `flow` (Magic, KLayout, netgen,
ngspice runners and parsers; scripts in `flow/`), `signoff`, `cli` (the `olrow` binary).

### lef21 workaround

lef21 3.0.0-pre.2 (the version crates.io serves) writes `MACRO name ;`, `SITE name ;`,
`END name ;` and `CLASS CORE;` lines that no LEF reader accepts, and panics on `PATH`/`ITERATE`
shapes. `olrow_views::to_lef_text` refuses PATH/ITERATE before calling lef21 (we only write
RECT and POLYGON) and post-processes lef21's text line by line (drops the stray ` ;`, separates
a glued `;`). Details: `crates/views/LEF_WORKAROUND.md`.
