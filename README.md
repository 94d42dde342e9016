# olrowaudit

A library of dual-rail PFAL (positive-feedback adiabatic logic) standard cells for SKY130
(sky130A) on a 5.44 um row with a mid-height power-clock rail VPC, plus CMOS helper cells, and
the Rust QA kit that proves them. Everything is generated from code in this repository; the
kit's own cells are used only for comparison, read where they lie under `$PDK_ROOT`.

## The two commands

```sh
make        # build every cell, run the whole sign-off (DRC, LVS, extracted simulation,
            # damaged copies), the QA kit (olrow qa all) and the routed block (olrow block),
            # printing summaries; reports in build/signoff.json, build/qa/, reports/block.md
make test   # every test (cargo test over the workspace); prints the time of each test
            # binary over 1 s, closes with "N passed, N failed"
```

`.ci/run` on a clean clone took 589 s on 2 cores (88 tests; split by stage in `reports/ci.md`),
before the ff corner and the body pins; `OLROW_JOBS=3 make test NPROC=3` now runs 97 tests in
about 40 min on the 8-core machine shared with other work (load average near 29; signoff 553 s,
`olrow char --check` 466 s, PFAL schematics 343 s, block 336 s).
Both set themselves up on a fresh machine of this kind (Rust, Magic, netgen, KLayout, ngspice,
OpenROAD, OpenSTA, Icarus Verilog on
PATH, the kit in `$PDK_ROOT`, default `/opt/pdk`). `.ci/run` calls `make test`. Generated
files (GDS, .mag, extraction, simulation) go under `build/`, which git ignores. Drawn cells are
cached in `build/cache/gen`, keyed on the generator's code, the template, the rules and the cell's
source (a clean clone draws every cell from source once; `OLROW_GEN_CACHE=off` disables it).

Other entry points: `olrow build` (cells and test placements into build/), `olrow views`
(rewrites the committed LEF and `reports/cells.md`; `olrow views --check` compares them),
`olrow tool ...` / `make drc-magic|drc-klayout|extract|lvs|spice` (one tool on any GDS).

## Figures not yet met

`UNMET.md` is the one list of figures the library does not meet yet: figure, target, measured
value, the command that measures it (`olrow probe cells|arcs|corner|pullup|design ...`, exit 0 met,
1 not met) and the issue. `make unmet` (and `.ci/run`, before the tests) prints it; `make release`
refuses while it holds a row. The test `crates/cli/tests/unmet.rs` runs every row's command and
fails when a figure is met (remove the row) or its measured value changed; damaged lists in
`tests/cases/unmet_*.md` must be caught. No test skips: a missing kit or tool fails, naming it.
Phase-2 cells that do not pass yet keep their sources in `cells_pending/` (its README says why).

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
| device bands | n diffusion from y 0.44 up, p diffusion down to y 5.00; poly contacts on levels y 1.615/2.205 (low) and 3.825/3.235 (high), kept clear of the diffusion |
| taps | separate `tap_2` cell: p-tap under VGND, n-tap under VPWR, 0.185 um from the sides |
| tap spacing | at most 27.6 um between tap cells: any diffusion is within 13.8 um of a tap, under LU.2/LU.3 (15 um) in a row of any length with taps at both ends |
| devices | `sky130_fd_pr__nfet_01v8` (trees, latch, CMOS), `sky130_fd_pr__pfet_01v8` (CMOS), PFAL pull-ups `pfal_pullup = "pfet_lvt"`: `sky130_fd_pr__pfet_01v8_lvt`, L = 0.35 um (or `"pfet"`) |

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
| mcon | ct.2 | 0.19 | 0.19 | 0 |
| met2 | m2.2 | 0.14 | 0.17 | +0.03 |
| via | via.2 | 0.17 | 0.17 | 0 |

Widths and enclosures are in the same file (via: via.1a 0.15 um, met1 via.4a / via.5a 0.055 /
0.085, met2 m2.1 0.14, m2.4 / m2.5 0.055 / 0.085, the kit's values). The met2/via rows serve the
blocks' met2 joins and the QA kit's single-cut check; with them the pin-access grid
(`Grid::tracks`, QA `access`) also has met2 above every via site. Every diffusion and poly connection gets two
licons wherever the width allows; where it does not, the generator records the site in
`build/single_contacts.json`.

## Cells

One folder each under `cells/`: the symbolic source (`<cell>.toml`), the hand-written CDL
schematic (X instances of full model names), and the committed LEF. `lef/olrow_pfal.lef` holds
the whole library. Sizes, areas and transistor counts beside the kit's nearest cells:
`reports/cells.md` (generated).

- Body pins, as the kit's cells carry them: every cell drawn in the logic frame (all but
  `tap_2`) has VPB (pin mark 64/16 + label 64/5 on the n-well, at the VPWR edge) and VNB (pin
  mark 122/16 + label 64/59 on the substrate, at the VGND edge); LEF pins VPB `USE POWER` on
  `nwell`, VNB `USE GROUND` on `pwell`; the CDL puts pfet bodies on VPB and nfet bodies on
  VNB; the Verilog models list them under `USE_POWER_PINS`. In a row the taps tie them to
  VPWR/VGND; a deck that leaves them out gets them on the nets of VPWR/VGND
  (`olrow_flow::BODY_TIES`). The generator's frame draws them, so a new cell gets them; its
  hand-written CDL must name them (LVS alone fails otherwise). A block with tap cells of its
  own (below) has none: its taps tie every part's n-well and substrate to VPWR and VGND, and its
  CDL ties the parts' body pins there too.
- PFAL (dual-rail, power-clocked; pins `X_H`/`X_L` on li1, plus VPC, VPWR, VGND): `pbuf_1`,
  `pbuf_2`, `pbuf_4`, `pand2_1` (NAND2 = the same cell read with Y_H/Y_L exchanged), `por2_1`
  (NOR2 likewise), `pxor2_1` (XNOR2 likewise), `pandxor_1` (Y = (A.B) xor C, the irreversible
  Toffoli target), `pmaj3_1` (majority, also the full-adder carry), `pxor3_1` (the full-adder
  sum), and x2 drives `pand2_2`, `por2_2`, `pxor2_2` (those of the three-input functions,
  `pandxor_2`, `pmaj3_2`, `pxor3_2`, wait in `cells_pending/`: at 16-17 um two of them side by
  side pass the tap spacing; see its README). Cross-coupled pull-ups with sources on VPC and n-well on VPWR,
  cross-coupled nfet pair to VGND, nfet trees (DCVSL / OBDD) between VPC and the outputs; W
  0.84 um everywhere, x2/x4 as fingers (every device of the x1 cell as 2 or 4). A device of an
  even number of fingers has the same net at both ends, so an x2 source lays its strips out as
  runs of devices around one hub net each (the latch around VGND, the tree around its inner
  nodes, VPC or the outputs); laid out that way all six x2 cells route with the generator as it
  is (an earlier attempt with the x1 strip orders did not route pxor2_2, pandxor_2, pmaj3_2,
  pxor3_2). `reports/cells.md` sets each higher drive beside its x1 (area, delay and energy at
  15 fF, every corner); every one is faster than its x1 at 15 fF at every corner (the Liberty
  check's `drive` rule, below).
- The pull-ups are `sky130_fd_pr__pfet_01v8_lvt`, L = 0.35 um (`pfal_pullup = "pfet_lvt"` in the
  template; `"pfet"` draws `pfet_01v8` at L = 0.15). Why: with pfet_01v8 the evaluated rail keeps
  ~0.7-0.8 V after the ramp-down (threshold plus body effect, bulk on VPWR), and on the
  RC-extracted layout pandxor_1, pmaj3_1 and pxor3_1 lost vectors to it (the latch kept the
  previous cycle's value; the schematics passed). Under `"pfet"` those three cells get output
  discharge diodes (nfet_01v8_lvt, gate = drain = output, source = VPC; W 0.84, pxor3_1 2 x 0.84),
  which take each rail down to ~0.6 V: the devices carry `variant = "pfet"` in the source and
  `*@pfet` lines in the CDL, so the lvt cells are unchanged. With the old extraction every PFAL
  cell then passed the bench at tt, ss and ff under either pull-up; on the extraction that counts
  each capacitance once pandxor_1 and pxor3_1 fail at ss under "pfet" (UNMET.md; test
  `crates/char/tests/pullup.rs`, every try with its margins in `reports/pullup.md`). The library still ships the lvt pull-ups (UNMET.md):
  the two-library split (LEF, Liberty, datasheets and sign-off per variant) is not built yet.
- CMOS helpers: `inv_1`, `inv_2`, `inv_4`, `buf_1`, `buf_2`, `buf_4` (buf_2: both stages as 2
  fingers; buf_4: input stage 2, output stage 4), `tiehi_1`, `tielo_1` (a cross-coupled pair, so no gate
  sees a rail directly), `decap_4` (the same pair with 0.61 um gates), `decap_8` (two such pairs),
  drawn from symbolic sources like the PFAL cells; `tap_2`, `fill_1`, `fill_2`, `fill_4` (no
  devices) are drawn directly. Why two pairs: a pair's gate capacitances pull its nodes towards
  the wrong state while the supply ramps up (hi towards VGND, lo towards VPWR), and a decap_8 of
  one pair with 2.4 um gates powered up with both devices off (hi 0.23 V, lo 1.34 V at tt: 4.9 fF
  where its gates hold ~35); decap_4's pair settles in the right state at every corner, and two
  of them measure 20.5 fF at tt.
- Interface cells (`kind = "iface"`: power-clocked, one side static at VPWR/VGND levels; the
  source's `clocking` states how each is clocked and goes into its datasheet), so a PFAL pipeline
  can be fed from and read by static logic in one block:
  - `s2p_1` (static -> PFAL, Y = A): a static inverter makes AN = !A, and A / AN gate the trees of
    a PFAL buffer, so Y_H/Y_L are a dual-rail pair powered by the cell's own VPC (any phase; the
    block puts it on phase 0). A is taken while VPC rises and must then stay until VPC is back at
    0 (the tree the other value turns on would fight the latch): the Liberty's setup_rising /
    hold_rising of A (tt: setup 1.13 / 1.10 ns, hold 5.90 / 5.93 ns for A = 1 / 0; change A while
    VPC is low). With A held, the asserted rail follows VPC down to 0 V through its tree (no
    residual).
  - `p2s_1` (PFAL -> static, Y = A): clocked by its own VPC, placed on the phase after the cell
    driving A_H/A_L (where a PFAL consumer of it sits). While its VPC rises (the driver's hold)
    the stack A_H.VPC pulls qn low or A_L.VPC pulls q low, flipping a static latch; each latch
    pull-up runs through a pfet gated by the rail that pulls its node down, so a sample does not
    fight the latch (the first version without them drew 74 fJ per cycle at tt, mostly crowbar
    current while VPC ramps); Y = !qn holds the sample at full swing until its VPC rises again
    (arc VPC rising -> Y: `rising_edge`, cell_rise on sampling 1, cell_fall on sampling 0; both
    rails low keep Y). A rail's residual after its ramp-down (0.44-0.64 V at tt on the extracted
    cells; pbuf_1's schematic 0.50 V just after the fall, 0.39-0.40 V before the next rise at tt,
    ss and ff) lies on the rail of the held value: a PFAL driver discharges it as its other rail
    rises, before the p2s_1 samples. The bench is harsher: every rail keeps 0.7 V between its
    assertions, so the old rail still gates its stack (and weakens its cut pfet) while the new
    value is sampled; p2s_1 passes that at tt, ss and ff. Its latch pfets are W 0.84: at W 0.42
    (on the schematic 0.75 V flipped a sample at ss, 0.8 V at tt, 0.85 V at ff) the layout failed
    at ss once its capacitance was counted once (issue 22: the node that the residual-gated stack
    still pulls low rose too slowly, Y sampled at 1.18 V of 1.6 V); the first version, without
    the cut pfets, passed 0.9 V at every corner, at twice the energy.
- Reversible PFAL (phase 2, `kind = "rpfal"`, ref 000 sections III-V): each output bit has its
  forward tree (gated by the previous stage's rails) and a recovery tree (gated by the next
  stage's rails, nfets from VPC to the output rails), so the asserted rail follows VPC down to
  0 V instead of stopping at the pull-ups' threshold. A reversible gate lies between two
  power-clocks (ref 000 V): the gate's forward trees are in stage k, its inverse (which recovers
  stage k-1 from stage k's outputs) in stage k-1. So every gate comes as a pair: the gate
  (forward function, recovery = buffer from the next stage) and its recovery-side companion
  `_pre` (forward = buffer, recovery = the inverse function of the next stage's outputs); a
  pipeline `... _pre, gate, _pre, gate ...` is then complete. Bits: `prbuf_1` (Y = A; Y = P,
  ref 000 Fig. 1), `prxor2_1` (Feynman target Y = A xor B; Y = P) / `prxor2_1_pre` (Y = B;
  Y = P xor Q), `ptoffoli_1` (Toffoli target Y = (A.B) xor C; Y = P) / `ptoffoli_1_pre` (Y = C;
  inverse Toffoli Y = (P.Q) xor R; both on an 8-device OBDD with the first input at the top,
  na1 = VPC via A_H, m0 = VPC via A_L or na1 via B_L, nb1 = na1 via B_H, Y = m0 ? C : !C from
  nb1 — pandxor_1's tree has 10 — laid as one diffusion strip along an Euler path of its graph:
  7.82 um wide against 11.04, and it draws with the two-crossing pin stubs, which pandxor's tree
  in these cells did not in any strip order or spread), `prmaj3_1` / `prmaj3_1_pre` (majority), `prmux2_1` /
  `prmux2_1_pre` (Y = A ? B : C). Blocks (several bits in one cell, pass-through bits are
  reversible buffers inside it): `pperes_1` (Peres, ref 002: P = A, Q = A xor B, R = (A.B) xor C)
  / `pperes_1_pre` (inverse Peres: A = P, B = P xor Q, C = (P.!Q) xor R); `prmaj_1` (ref 003
  Fig. 1 MAJ: P = a xor b, Q = (a xor b) ? a : cin = MAJ(a, !b, cin), R = MAJ(a, b, cin)) /
  `prmaj_1_pre` (inverse MAJ); `pruma_1` (ref 003 Fig. 2 UMA: Cout = A ? C : B, S = A ? !C : B,
  A = A ? B : C) / `pruma_1_pre` (inverse UMA: Pint = S xor Cout, Qint = MAJ(A, S, Cout),
  Cint' = MAJ(Cout, !S, A)). A block's recovery
  inputs are `NP`, `NQ`, `NR` (the next stage's copies of P, Q, R).

### Symbolic source

```toml
kind = "pfal"                      # or "cmos", "rpfal", "iface" (with `clocking = "..."`)
function = "Y = A & B"
pins = ["A_H", "A_L", "B_H", "B_L", "Y_H", "Y_L"]
kit_nearest = ["sky130_fd_sc_hd__and2_1"]
[devices]                          # type nfet | nfet_lvt | pfet | pullup, w (nm), optional l, nf
NH = { type = "nfet", w = 840, g = "Y_L", s = "VGND", d = "Y_H" }
DH = { type = "nfet_lvt", w = 840, g = "Y_H", s = "VPC", d = "Y_H", variant = "pfet" }
...
[rows]                             # diffusion order: each list is one unbroken strip
p = [["PH", "PL"]]
n = [["NH", "NL"], ["TA_H", "TB_H", "TA_L", "TB_L"]]
```

The generator (`crates/gen/src/synth.rs`) orients each strip's devices so neighbours share a
net, puts contact and gate columns on a 230 nm grid (long gates on wider steps), draws two
licons per contact wherever the width allows (single sites, including every gate contact, go
to `build/single_contacts.json`), staggers poly contacts on two levels (low band: gates
crossing both rows and n gates under p diffusion; high band, above the VPC rail: other n gates),
places one pin stub per pin on the access grid (an li1 bar along one track covering two
li1-x/met1-y track crossings at least a via pitch apart — cut + cut spacing, 0.36 um — so both
vias can be placed: two x tracks 0.46 um apart, or y tracks 0.68 um apart), and routes every net on li1 and met1 with the maze router.

Pull-up variants: a device with `variant = "pfet"` (or `"pfet_lvt"`) exists only when the
template's `pfal_pullup` has that value (`Source::for_pullup` drops it and its place in the
rows before drawing; a strip left empty disappears), so a circuit change one pull-up needs
leaves the other variant's cells as they are. `nfet_lvt` draws `sky130_fd_pr__nfet_01v8_lvt`
(lvtn over its strip; a strip holds devices of one threshold). The hand-written CDL is written
for the lvt pull-ups; `olrow_tech::cdl_for_pullup` reads it for the template's variant: the
pull-up lines (pfet_01v8_lvt at L 0.35) take the variant's device and length, and lines
`*@<variant> X...` (comments as committed) become devices of that variant. Every reader of a
cell's CDL (sign-off LVS and benches, the block's LVS schematic) goes through it
(`olrow_tech::schematic` writes a changed copy under `build/cdl/<variant>/`).
`OLROW_TEMPLATE=<file>` runs any command with another template (a copy with
`pfal_pullup = "pfet"`; use `--out` or another worktree's build folder to keep its results
apart).

Reversible cells add `recovery = "Y = P"` (each output as a function of the recovery inputs, the
next stage's outputs; several outputs separated by `;`, also in `function`). `[rows] align_p =
true` starts each p chain above the first n column of one of its nets (off by default: the
phase-1 cells are unchanged). A block has no devices of its own but `[[parts]]`:

```toml
[[parts]]
cell = "ptoffoli_1_pre"                               # a cell of the library, placed left to right
nets = { C = "C", P = "P", Q = "!Q", R = "R", Y = "YC" }   # its bits -> the block's ("!": rails exchanged)
```

`olrow_gen::compose` draws blocks after the other cells: the parts side by side, their pins
renamed, and each net that several parts share joined above them: on each of its pin stubs a via
stack (mcon, met1 pad, via with its met1/met2 enclosures, the via moved off the mcon by up to two
grid steps where a neighbour's met1 is too close), then met2 (met1 costly, where two nets cross)
with the maze router (net orders shuffled as in the cell router when one fails). Every pin of the
block keeps two access crossings whose vias fit together (what QA `access` counts): a stack is
placed only where every other pin's stub keeps such a pair free of it, and on each stub two
crossings (the farthest apart; for a joined net the one its stack stands on and the farthest
from it) are met1 no net may route over. A part `cell = "tap_2"` (no `nets`) places the
library's tap cell as an instance: the shipped blocks have one at each end, so any neighbour in
a row meets a tap at the block's edge (a block of three bit cells is as wide as the tap spacing,
27.6 um for prmaj_1, and could abut no cell in a legal row otherwise). `arrays::with_taps` ends a
row's tap-free run at a cell's first own tap and restarts it at its last; QA `well` places a
cell holding taps of its own once with the row's taps a whole spacing away on each side (its
diffusion must reach its own taps; damaged copy `tests/cases/qa_well_block_tap_removed.toml`);
the routed reversible adder expands blocks into their logic parts and leaves taps to the flow.
The met2/via widths, spacings and enclosures are rows of `tech/rules.toml`
(m2.1/m2.2, via.1a/via.2, via.4a/via.5a, m2.4/m2.5). The router's li1/met1 in-cell routing could
not route a 32-device three-bit cell in one piece (every order and spread failed), which is why
blocks are composed of bit cells.

### Router (`crates/route`)

Lee/A* on a grid graph (wire length, wrong-way, bend and via costs), correct by construction
on spacing to other nets; same-net gaps under the spacing are bridged after routing (refused
when a bridge would come near another net); minimum area by extension. A failure names the
net, the terminal and the blocking shape. The same router answers the QA kit's pin-access
question (access points per pin on the track grid). The generator tries up to 24 fixed net
orders, and widens the cell (every diffusion break two columns wider, one more site) when
no order routes with every pin reachable from met1 (the pin stubs' access kept clear).
`olrow route-bench` (8-core machine, one thread, measured): the whole library draws and routes
in 33.41 s; slowest pandxor_1 21.6 s, pxor3_1 5.6 s, pbuf_4 3.9 s. `olrow build` draws the cells
in parallel.

### PFAL bench

`bench/pfal_tran.sp`: a four-phase trapezoidal power clock, T = 10 ns (ramp, hold, ramp, idle of
2.5 ns each), DUT on phase 1, dual-rail inputs as ideal trapezoids on phase 0, every input
vector in turn, the sequence twice; each output rail loads one input of the library's pbuf_1
(phase 2) plus 5 fF. Pass: in every cycle the asserted rail reaches at least 90 % of the VPC peak
and the other stays under 10 %, sampled late in the DUT's hold. Interface cells (`pfal::Io`): a
static input changes T/8 into the cycle (while the DUT's VPC is low); a static output (5 fF) is
sampled in the hold and again just before VPC rises in the next cycle (the held value, the next
vector's rails already up), both beyond 90 % / under 10 % of the supply, its input rails keeping
a residual of 0.7 V (`pfal::RESIDUAL_V`) after each fall until they are asserted again (the worst
case: a real driver discharges it as its other rail rises). Damaged copy
`tests/cases/olrow_pfal__p2s_1_unclocked.cdl` (the stacks' VPC devices gated by VPWR): its held
samples show the next vector at every corner (schematic-level PFAL test). Reported beside it: the highest output rail when VPC
starts to rise (`residual_max`, what the previous cycle left for the new evaluation; rail outputs). Energy drawn from the DUT's VPC
source alone per cycle (mean over the second pass; inputs, VPWR, VGND and the load's VPC2 not
counted), RC-extracted layout. The load buffer's gates couple back into the DUT's outputs while
VPC2 ramps, so this is lower than the Liberty's figure with capacitors only (see
Characterization). Measured with the residual (lvt pull-ups, the shipped layout, the extraction
that counts each capacitance once, `olrow signoff`'s `pfal_truth` values; with the old
extraction pbuf_1 read 7.09 / 8.31 / 6.33 fJ; `reports/pullup.md` has the pfet variant beside it):

| cell | tt (fJ/cycle) | ss (fJ/cycle) | ff (fJ/cycle) |
|---|---|---|---|
| pbuf_1 | 6.13 | 7.13 | 5.50 |
| pbuf_2 | 9.08 | 9.56 | 8.85 |
| pbuf_4 | 16.86 | 16.66 | 17.29 |
| pand2_1 | 7.52 | 7.96 | 7.20 |
| por2_1 | 7.49 | 8.02 | 7.14 |
| pxor2_1 | 9.95 | 10.81 | 9.51 |
| pandxor_1 | 14.78 | 16.39 | 14.15 |
| pmaj3_1 | 15.26 | 15.49 | 15.48 |
| pxor3_1 | 16.04 | 18.16 | 15.22 |
| pand2_2 | 12.76 | 12.47 | 13.11 |
| por2_2 | 13.06 | 12.82 | 13.40 |
| pxor2_2 | 16.08 | 16.49 | 16.11 |

## Extraction for simulation: each capacitance once

Every simulation of layout (characterization, sign-off, the adiabatic and reversible benches,
the pull-up study, the blocks) takes its netlist from one function,
`olrow_flow::extract(.., ExtractMode::Rc, ..)` (`crates/flow/src/parasitics.rs`,
`flow/magic/extract.tcl`). Magic's RC recipe (`extract do resistance`, `extresist`,
`ext2spice extresist on`) counts coupling capacitance twice: extresist adds each coupling
capacitor to both nets' substrate capacitance and ext2spice still writes the coupling card
(Magic issue 550); where extresist replaces a net by its pieces it drops the net's own
substrate capacitance and coupling instead. Measured on pbuf_1: Y_H 3.28 fF in that netlist,
2.02 fF in the C netlist; the whole cell 1.8 times. Method: one Magic run writes a plain C
netlist (`X.c.spice`, cthresh 0), the C netlist of the extraction with resistance
(`X.rcc.spice`) and extresist's netlist (`X.rc_raw.spice`, kept for diagnosis); the simulation
netlist `X.spice` keeps extresist's devices and resistors and takes the `rcc` capacitors, each
once, between one node of each net (the net's own node where the resistor network keeps it,
ports always, else the piece extresist loaded most). Why this one: it keeps every resistor and
takes each capacitor exactly as the C extractor computed it; the lumping of a net's capacitance
on one node of its network moves it by at most a few hundred ohms (li1 strips inside a cell),
a picosecond against delays of tens of picoseconds and ramps of nanoseconds. Rescaling
extresist's substrate capacitors instead would keep a distribution that is itself an artifact
(it follows the coupling that was added twice), and `extract no coupling` drops sidewall
coupling. Each extraction checks every net's total in `X.spice` against the plain C netlist
(within 2 %, else an error naming the cell, the net and both totals; the sign-off's `caps_once`
reports it for every cell: worst net 1.2 %, from `extract do resistance` moving node
capacitance slightly). `crates/flow/tests/capacitance.rs` draws a met1 line, two li1 and two
met1 lines at the relaxed spacings and a met1 line over an li1 line, computes their
capacitances by hand from the coefficients of the kit's Magic tech file (read where it lies)
and Magic's fringe model, and requires every net and pair within 2 % in the simulation and C
netlists; extresist's netlist fails them (+59 % to +69 % per net on the pairs). A routed block
is extracted from a flat copy that keeps the top cell's labels only, with VPWR and VGND as ideal
nodes (`extract_with`; their networks were two thirds of a block's resistors for 0.3-3 % of its
energy). Before and after: `reports/extraction.md`.

## Sign-off (`olrow signoff`, also a test)

- Each cell between two taps (`tb_<cell>`, flattened so the cell's pins name the nets) and an
  abutment array of every cell in four rows (N, FS, N, FS; the upper two mirrored in x, cell
  order rotated) through Magic DRC (`drc(full)`) and the kit's KLayout deck `sky130A_mr.drc`
  with feol=1 beol=1 offgrid=1. Pass: zero errors in both.
- netgen LVS (kit setup) of every cell with devices against its CDL, twice: extracted alone
  (check `lvs_alone`: the body pins VPB/VNB name the n-well and the substrate, as in the kit's
  cells) and extracted from the placement between taps (check `lvs`: the taps tie the n-well
  to VPWR and the substrate to VGND; the placement drops the cell's body labels and is
  compared with a wrapper of the CDL whose VPB/VNB are tied to VPWR/VGND,
  `olrow_signoff::tied_schematic`). Pass: "Circuits match uniquely". All 23 cells with devices
  (the interface cells `s2p_1` and `p2s_1` included) match alone and between taps; `olrow
  signoff` with them: 155 checks passed, 0 failed (1125 s on 2 workers, load 25-30).
- ngspice on the RC-extracted placements, tt (25 C, 1.8 V), ss (100 C, 1.6 V) and ff (-40 C,
  1.95 V, the kit's `ff_n40C_1v95`), benches in
  `bench/`: the PFAL bench above for every PFAL cell; inverter and buffer transients (output beyond 90 % / under 10 % of the supply in
  every half period, 5 fF load); tie cells after a power-up ramp (within 1 % of their rail
  unloaded, within 5 % under a 10 uA load); the decap's capacitance (`bench/decap_c.sp`: the
  charge of a 50 mV VPWR step 98 ns after power-up, less the charge over an equal window before
  it; the supply current before the step must be under 1 nA, i.e. the pair at rest, and C at
  least half the oxide capacitance of the gates: decap_4 > 4 fF, decap_8 > 8 fF; measured
  decap_4 10.91 / 10.79 / 11.01 fF and decap_8 20.61 / 20.35 / 20.79 fF at tt / ss / ff). The old
  bench stepped at 10 ns, while decap_4's pair was still resolving from near its metastable point
  (at ff -40 C until ~30 ns), and read that charge as 194 fF; a unit test keeps both the late
  resolution and a pair resting in the wrong state failing; tap and fill (supply current under
  1 nA).
- The same ngspice runs against the Verilog models (check `sim_model`, `crates/signoff/src/model.rs`):
  for every cell with logic (PFAL cells, inv, buf, ties) a testbench instantiates the committed
  `cells/<stem>/<cell>.v` and applies the bench's input events at their 50 % crossings (PFAL:
  each cycle's asserted input rails, then VPC rising, outputs printed at the bench's sample time
  in the DUT's hold); iverilog `-gspecify` + vvp run it, and its printed outputs must equal the
  ngspice outputs digitized (>= 90 % of the VPC peak / supply reads 1, <= 10 % reads 0, else x)
  sample by sample, at tt, ss and ff.
- Damaged copies in `tests/cases/*.toml` (a cell, the check that must catch it, and the edits):
  a li1 spacing cut below li.3 (both DRC tools must flag it), the only contact of the
  inverter's gate removed (LVS must fail), the inverter's body labels exchanged (VPB at the
  substrate mark, VNB at the n-well's: `lvs_alone` must fail), the AND-XOR's C and A pins exchanged (the extracted
  simulation must disagree with the Verilog model at every corner), and an inner tree node of the
  AND-XOR cut (li1 bar of node nbn deleted; `caught_by = "lvs+sim"`: LVS and the model
  comparison must both fail). `tests/cases/olrow_pfal__pandxor_1_swapped_ca.cdl`
  is the same swap in a schematic, caught by the schematic-level PFAL test.
  Reversible cells (`caught_by = "rsim"`: the reversible bench or its model comparison must
  fail): `rsim_prbuf_1_recovery_rails_swapped` (P_H/P_L exchanged on prbuf_1) and
  `rsim_ptoffoli_1_pre_wrong_next_stage_rails` (the inverse-Toffoli recovery tree fed the next
  stage's P and R exchanged); both caught (rails left at 0.74 / 0.82 V after recovery, wrong
  outputs).
- The pull-up variant "pfet" (test `crates/char/tests/pullup.rs`, its own binary since it
  sets `OLROW_TEMPLATE` to a copy of the template with `pfal_pullup = "pfet"` after its lvt
  runs): every PFAL cell drawn from its committed source under each variant; under "pfet"
  Magic and KLayout DRC between taps, LVS of the cell alone against its CDL as the variant reads
  it, the PFAL bench on the RC-extracted placement at tt, ss and ff (a cell may fail it only
  while UNMET.md's pull-up row names it) and the energy at VPC ramps of 2.5 and 10 ns (the
  characterization's deck); under lvt the bench at every corner, every cell passing. Every
  number of the two tables of `reports/pullup.md` must equal the measurement (lvt energies: the
  committed characterization). Damaged copy `tests/cases/pullup_pxor3_1_no_diodes.sym`
  (pxor3_1's source without the variant's discharge diodes): LVS must fail and the bench must
  give a wrong output (it loses 8 of 16 vectors at tt, ss and ff).
- Reversible cells and blocks (`crates/signoff/src/rpfal.rs`, bench `bench/rpfal_tran.sp`): the
  cell between taps, RC-extracted, at tt and ss; forward inputs as ideal phase-0 trapezoids, DUT
  on phase 1, recovery inputs as ideal phase-2 trapezoids carrying, for every forward vector,
  every next-stage value that recovers the outputs (one per vector for a bijective block, four
  for a one-bit companion such as ptoffoli_1_pre); 5 fF per output rail; two passes. Pass: every
  output's asserted rail >= 90 % of the VPC peak and the other <= 10 % at 90 % of the hold, and
  every output rail under 0.1 V when VPC is back at 0 after each recovery (check
  `rpfal_truth`; the highest rail over the following idle quarter, where charge left on inner
  forward-tree nodes is shared onto a rail as the next inputs rise, is reported, e.g. 0.15 V for
  ptoffoli_1); the same runs against the Verilog model at the hold and end-of-recovery samples
  (`sim_model`; the model gives x on an output whose recovery inputs do not give it back).
  Measured for every reversible cell and block, and the abutment array with them:
  `reports/reversible_signoff.md` (all DRC 0, LVS unique, rails after recovery <= 0.055 V at ss,
  the highest on ptoffoli_1_pre, whose recovery tree is 1.26 um wide; example
  `signoff_reversible` runs just these).
  `olrow rpfal` runs the same bench at tt with 2.5 and 5 ns ramps into
  `lib/olrow_pfal.rpfal.json`, which `olrow views` puts into the datasheets and `reports/cells.md`
  (e.g. prbuf_1 2.63 / 1.49 fJ per cycle, ptoffoli_1 7.81 / 6.08 fJ, pperes_1 18.46 / 13.84 fJ).
  `olrow char` characterizes the reversible cells as the PFAL cells (below: arcs from VPC,
  energy, VPC load, pin capacitance of the recovery rails, setup/hold of the recovery rails to
  VPC falling); a reversible cell without measurements stays in the Liberty as `dont_use`
  without arcs. `olrow char --liberty` rewrites the Liberty from the committed data when the
  cell list changes.

`build/signoff.json` is a list of `{check, target, pass, detail, values}`. `olrow signoff --cells
a,b,...` signs off some cells only (each between taps through both DRC tools, LVS alone and
between taps, the extracted simulations; the abutment array still holds every cell; no damaged
copies): the twelve issue-16 cells and decap_4 took 1417 s on 2 workers under a machine load
near 22 (decap_8 again after its redesign, 261 s): both DRC tools 0 on each between taps and on
the abutment array of all 36 cells, LVS unique alone and between taps for the 11 with devices,
every PFAL x2 truth table and Verilog model comparison at tt, ss and ff, inv/buf levels and
models, fill_4's leakage 0.002 nA.

## Crates

`geom` (layers, rects, polygons, cells, instances; GDS via gds21, Magic .mag), `tech` (template
and rules), `route` (the maze router: `router.rs` search and net order, `net.rs` problem terms and
results, `own.rs` same-net via rules, `repair.rs` gap bridges, minimum area, verification,
`access.rs` pin access), `gen` (cell generator), `views` (LEF via lef21, Verilog, datasheets),
`signoff`, `char` (characterization, Liberty), `qa` (the QA kit), `bench` (adiabatic bench),
`block` (routed blocks), `cli` (the `olrow` binary), `libcheck` (the Liberty sanity check, its own
binary `olrow-libcheck`, AGPL-3.0-or-later because its Liberty reader `liberty-io` is), and `flow`, the peer tools, one module each
(scripts in `flow/`):

| module | what it holds |
|---|---|
| `pdk` | where the kit, its tool set-ups and our scripts lie (`$PDK_ROOT/$PDK`, `flow/`) |
| `fsutil` | folders on demand, absolute paths, atomic writes (temporary name, rename) |
| `run` | running a tool with its log; failures name the tool, status and log tail |
| `drc` | the DRC result types both runners return |
| `magic` | Magic DRC (full style) and extraction (LVS, C, RC netlists) |
| `parasitics` | the RC netlist for simulation with each capacitance once, and its per-net check against the C netlist |
| `klayout` | the kit's KLayout deck on a flattened copy; `.lyrdb` read with roxmltree |
| `netgen` | netgen LVS with the kit's set-up or the C-netlist one |
| `ngspice` | batch runs and their `.meas` results |
| `spice` | netlist text: times, PWL sources, subcircuit ports and instances |

### lef21 workaround

lef21 3.0.0-pre.2 (the version crates.io serves) writes `MACRO name ;`, `SITE name ;`,
`END name ;` and `CLASS CORE;` lines that no LEF reader accepts, and panics on `PATH`/`ITERATE`
shapes. `olrow_views::to_lef_text` refuses PATH/ITERATE before calling lef21 (we only write
RECT and POLYGON) and post-processes lef21's text line by line (drops the stray ` ;`, separates
a glued `;`). Details: `crates/views/LEF_WORKAROUND.md`.

## QA kit

`olrow qa <check>|all` runs the QA kit (crate `olrow-qa`, one module per check) on a library
given as GDS + LEF + template description, writes one JSON report per check to
`build/qa/<library>/<check>.json`, prints a one-line summary per check and exits 0 when
every check passes, 1 on any finding, 2 on an error (an input that does not load, a tool
that cannot run) or a usage error. The command line is `clap`'s: `olrow --help`, `olrow
<command> --help` on every subcommand (`olrow qa --help` lists the checks and options).

```sh
olrow qa all                  # ours: build/gds/olrow_pfal.gds (olrow build), lef/olrow_pfal.lef, tech/olrow_pfal.toml
olrow qa grid --lib hd        # the kit's sky130_fd_sc_hd where it lies under $PDK_ROOT, tech/sky130_fd_sc_hd.toml
olrow qa drc --lib hd         # every kit cell alone between taps (437 cells, 4 tool runs)
olrow qa drc --cells olrow_pfal__inv_1        # single cells only (no pairs)
olrow qa abut --cells olrow_pfal__inv_1,olrow_pfal__pbuf_1   # their ordered pairs
olrow qa all --gds X.gds --lef X.lef --template X.toml --out DIR --md F.md --summary F.json
```

| check | what it checks |
|---|---|
| `yield` | single cuts on every cut layer the template lists (`[qa] cuts`, default licon, mcon, via): every licon connection (diffusion, tap or poly) made by one licon where the shape would hold two (room measured inside the shape, clear of gates by licon.11 / of diffusion by licon.14, with the licon.5a/5c or licon.8/8a enclosures, `yield.single_contact`); every mcon (li1 to met1) and via (met1 to met2) connection — the cuts joining one piece below to one piece above — made by one cut where the overlap of the two pieces, less each layer's side enclosure and clear of other cuts by the cut spacing, holds two at the cut spacing with the end enclosure (`yield.single_mcon`, `yield.single_via`; widths, spacings and enclosures from the rule table, which now has the kit's via rows); and every spacing between separate diff, poly, li1 or met1 pieces under the relaxed table (`tech/rules.toml`) with the measured value, the kit minimum and the relaxed value (error under the minimum, warning under the margin) |
| `drc` | every cell alone between the library's tap cells (a row `tap cell tap` in N with its flipped row above in FS; a cell k rows tall once in N beside a column of k taps on each side) through Magic DRC (`drc(full)`) and the kit's KLayout deck (feol, beol, offgrid), batched like `abut` (all placements in arrays, one tool run per array); each finding names the cell, the tool's rule and the box in the cell's coordinates (`values.placement_box_um` / `array_box_um` in the placement's / array's) |
| `abut` | every ordered pair of cells, in every orientation pair rows produce, through Magic DRC (`drc(full)`) and the kit's KLayout deck (feol, beol, offgrid); see below |
| `grid` | boundary at the origin, width in whole sites, height = row, LEF SITE, every vertex (and label) on the 5 nm grid, each signal pin (GDS pin shape and LEF pin) holding a whole via on some track crossing of the placement-independent grid (below), each signal pin's access stub (the template's `[qa] stub`: ours an li1 bar 0.17 um across along one track, its ends 0.085 um past a track crossing) centred on its tracks to half the 5 nm grid, in the GDS (`grid.stub`) and in the LEF (`grid.stub_lef`), so a pin shifted by any grid step is a finding whether or not the LEF moved with it; VGND/VPWR rails 0.48 um across the cell at the stated y |
| `well` | the n-well covers the template's n-well band over the whole width (no gap at any abutment); for every pair of cell edges that can meet, the merged nsdm / psdm leave no gap under 0.38 um; tap reach: a row `tap, copies of the cell, tap` with the taps' facing edges at the stated maximum spacing, every n-diffusion within LU.2 and every p-diffusion within LU.3 (15 um) of a p-/n-tap (implants decide n/p) |
| `lefgds` | LEF SIZE = GDS boundary and origin 0,0; each LEF pin shape inside a same-named GDS pin shape on the same layer and inside the drawn metal of its net; every GDS pin in the LEF; LEF pins + OBS cover all drawn li1/met1/met2 |
| `pins` | every label of the cell itself (not of its subcells) on a layer with a pin purpose lies inside a LEF shape of the pin it names on that layer (`pins.label_outside`) and inside a GDS pin-purpose shape (`pins.label_outside_gds`), names a LEF pin (`pins.label_unknown`); every LEF pin — signal, power, ground and body (VPB on nwell) pins alike — has a label of its name inside one of its shapes (`pins.unlabelled`); findings name the cell, net, layer and point. LEF layers the GDS reader does not map (the kit's pwell, VNB) are listed in the notes |
| `vpc` | VPC's met1 covers its 0.48 um rail at mid-height across the cell, no VPC metal reaches an edge rail band, VPC joined to no other rail, LEF pin VPC inside the rail band; "not applicable" when the template has no VPC |
| `access` | the maze router (`olrow-route`) over the placement-independent track grid, every cell shape an obstacle of its net: each signal pin (LEF li1 shapes) needs >= 2 distinct access points — positions with a legal via stack and a legal wire step (met1, and met2 once the rule table has met2 rows) whose via stacks can both be placed, every cut of one at least the cut spacing (mcon 0.19 um, via 0.17 um) from every cut of the other, so two points on one track 0.34 um apart count once; the report lists per pin every point, the largest set of placeable-together points (greedy from every start, exact for the pass mark of two) and the cut spacing used |

Placement-independent grid: a placer puts cells at whole sites and rows at whole row
heights and flips them (FN about the cell's middle, FS about the row's), so a track set
(pitch p, offset o) falls on the same cell coordinates in every placement when p divides
the site width (x tracks) or the row height (y tracks) and 2o is a multiple of p. `access`
and `grid` use only such sets: ours all pass (li1 x / met2 x 0.46/0.23 on a 0.46 site, met1
y 0.34/0.17 on a 5.44 row); the kit's met1 x tracks (0.34/0.17 on a 0.46 site) do not and
are dropped, which leaves hd's pins the li1 x tracks (0.23 + k 0.46) across the met1 y
tracks. A required set that fails is kept and named in the report's notes.

A run first removes what an earlier run left for the checks asked for: the `--md` and
`--summary` files, the reports under the library's name, and any report in the folder
written from the same template (its `inputs.template`); a template too broken to name its
library removes those checks' reports of every library in the folder. Then the library must
load before anything runs: a template that does not parse or validate, a missing or
truncated GDS, a LEF that lef21 cannot parse, a LEF cell missing from the GDS, or a LEF with
VPC pins against a template without a VPC rail (an error naming the LEF and the template)
stops with exit 2 and an error naming the file (and the cells). Reports, the Markdown and
the JSON summary are written only after every requested check has finished, each through a
temporary file and a rename. Generated files (arrays, tool logs) go under `build/qa/<library>/work/`.

### Report schema (`olrow-qa/1`)

```json
{ "schema": "olrow-qa/1", "check": "grid", "library": "olrow_pfal",
  "status": "pass | fail | not_applicable",
  "inputs": { "gds": "...", "lef": "...", "template": "..." },
  "cells": ["olrow_pfal__inv_1", "..."],
  "counts": { "grid.pin_track": 1 },
  "findings": [ { "check": "grid", "library": "olrow_pfal", "cells": ["olrow_pfal__inv_1"],
                  "rule": "grid.pin_track", "severity": "error | warning", "layer": "li1",
                  "box_um": [0.145, 1.545, 0.775, 1.715],
                  "message": "GDS pin A ...: no track crossing holds a via inside it",
                  "values": { "pin": "A" } } ],
  "notes": ["what was checked, limits, why not applicable"],
  "details": { }, "elapsed_s": 0.01 }
```

`cells` of a finding is the cell, or for `abut` the pair (left, right); `box_um` is
`[x0, y0, x1, y1]` in um in the cell's coordinates (for `abut` in the placement's, origin at
the lower left corner of its left tap cell; `values.array_box_um` in the array's; `pins`:
the label's point as a box of zero size); `layer`
and `box_um` are null when the finding has no single place; `values` holds measured values
and limits (um). `details` is check-specific: access points per pin (`access`), LU distances
per cell (`well`), tool runs and errors per pair (`abut`) or per cell (`drc`). Rule names:
`yield.space.<layer>`, `yield.single_contact`, `yield.single_mcon`, `yield.single_via`,
`drc.<magic|klayout>.<kit rule>`, `abut.<magic|klayout>.<kit rule>`, `grid.<origin|width|
height|site|offgrid|pin_track|pin_track_lef|stub|stub_lef|rail>`,
`pins.<label_outside|label_outside_gds|label_unknown|unlabelled>`, `well.<nwell_gap|implant_gap|tap_reach.LU.2|
tap_reach.LU.3>`, `lefgds.<size|origin|pin_shape|pin_metal|pin_missing|obs>`,
`vpc.<missing|rail|edge_rail|shared_rail|lef>`, `access.points`.

### Template description

A check takes the row facts from one TOML file. Ours is `tech/olrow_pfal.toml` (the kit reads
`[library] name`, `[site]`, `[tracks]`, `[rails]`, `[wells]`, `[tap] max_spacing / lu_limit`
and ignores the rest). `tech/sky130_fd_sc_hd.toml` describes the kit's library: 2.72 um row,
site `unithd` 0.46 x 2.72, met1 rails 0.48 at y 0 / 2.72, tracks li1 x 0.46/0.23, met1 x and y
0.34/0.17, met2 x 0.46/0.23, n-well y 1.305..2.91, tap `tapvpwrvgnd_1` with facing edges at
most 27.54 um apart (OpenROAD's `tapcell -distance 14` checkerboard: one tap every 28 um in a
row), no VPC; a `[qa]` section gives its GDS/LEF under `${PDK_ROOT}`, `drawn_to = "min"` (the
router uses the rule table's kit-minimum column), the abutment subset and notes for its
findings report. The QA kit also reads `[qa] cuts` (cut layers `yield` covers) and `[qa]
stub` (the pin access stub `grid` requires centred on its tracks); ours states the li1 stub
the generator draws (0.17 um across, ends 0.085 um past a crossing), hd none (its pins have
no stub, so the stub test does not apply there).

### Abutment, batched

Each ordered pair (A, B) gets four placements ("blocks"). A block is two rows that share their
VPWR edge as a block's rows do: the bottom row `tap A B tap` with A and B in N or FN, the top
row flipped about x (FS / S), so the four blocks hold all eight orientation pairs
(N/FN x N/FN and FS/S x FS/S). Each cell also gets a block alone between taps, which tells
errors a cell has on its own from errors of the abutment. Blocks sit 3 um apart in shelves;
they are split into one array per worker for Magic (single-threaded) and one per four
workers for KLayout (whose deck is multi-threaded), each array one tool run, all runs on the
job pool at once. Every error box is mapped back to its block by location and reported
with the pair, the orientations, the row and where in the row (which cell, or which
abutment). Our library: all 17 cells (289 pairs, 1173 placements). On the branch of issue 16
(36 cells with the x2/CMOS drives and the three pending three-input x2 cells: 1296 pairs, 5220
placements, 4351 s on 2 workers under a load near 22) every check passed but `abut`, whose 240
findings (Magic LU.3) all lie on pairs of pandxor_2, pmaj3_2 and pxor3_2, which therefore wait in
`cells_pending/`. The library as shipped (33 cells, 1089 pairs, 4356 placements) then passed all
nine checks in 846 s on 3 workers (load near 11): the committed summaries `reports/qa/olrow_pfal.*`
(their GDS a copy of `build/gds/olrow_pfal.gds` taken for the run, `build/try/lib_now.gds`). The kit: a stated subset of
48 cells (`abut_cells` in `tech/sky130_fd_sc_hd.toml`: inv, buf, clkbuf, nand2-4, nor2-4,
and2-4, or2-4, xor2/3, xnor2/3, maj3, fa, ha, mux2, mux2i, AOI/OAI, dfxtp, dlxtp, einvp, the
taps tapvpwrvgnd_1 and tap_1, fill_1/2, decap_3/4, conb_1): 2304 pairs, 9264 placements.

### Damaged copies

`tests/cases/qa_*.toml` (format of `olrow_geom::edit::Case`, `caught_by = "qa.<check>"`,
optionally the `rule` that must fire and `lef_too` when the LEF pin moves with the GDS):
on `olrow_pfal__inv_1` unless named: one of two licons removed (yield); one of the two mcons
joining `tap_2`'s li1 strap to VGND removed (yield, `yield.single_mcon`); a 0.14 x 0.30 um met1
island added, under met1.6 (drc: Magic met1.6 and KLayout m1.6); VPC moved onto the shared
top rail (vpc); pin A moved 0.10 um off the met1 tracks (grid); pin A and its LEF pin moved
0.07 um right together (grid, `grid.stub_lef`: the stub still holds a via on a track, the LEF
still sits in the GDS pin); label A moved 0.30 um off its pin (pins, `pins.label_outside`); the
n-well shifted to open a gap at the left edge (well); the VPC rail moved over pin Y's via
sites (access); a met1 obstruction over the top crossing of `pbuf_1`'s vertical A_H stub,
leaving two crossings 0.34 um apart whose mcons cannot both be placed (access, one distinct
point); the GDS pin Y moved one track while the LEF stays (lefgds); Y's li1 stub moved 0.045
um from the right edge so that beside a flipped copy li.3 fails (abut). Template damage:
`tests/cases/tpl_olrow_pfal_no_vpc.toml` (our row without the VPC rail, against our LEF with VPC
pins: an error naming both) and `tpl_olrow_pfal_unparsable.txt` (written over a template after
a passing run: the failed run leaves no report, Markdown or JSON summary). The test
`damaged_cases_are_caught` applies each cell case, runs its check on that cell (must fail
with the stated rule, naming only that cell) and on the clean cell (must pass);
`our_library_passes_every_check` runs all nine on a freshly generated library;
`bad_inputs_give_clear_errors_and_no_report` covers the bad inputs and templates;
`kit_library_runs` runs every check but abut on sky130_fd_sc_hd (drc on all 437 cells) and
fails, naming the file, when the kit is missing; `crates/cli/tests/cli.rs` checks `--help` on
every subcommand and the exit codes.

### Committed summaries

`reports/qa/olrow_pfal.{md,json}` and `reports/qa/sky130_fd_sc_hd.{md,json}`: per check the
status and the findings per rule (`olrow qa all [--lib hd] --md ... --summary ...`). The kit's
report is a findings report and need not be clean. Ours is written from the library as
generated at the commit that adds it; where it shows findings, the library does not yet
pass that check (the test `our_library_passes_every_check` fails until it does).

### Benchmark (measured, not a timed test)

`cargo run --release -p olrow-qa --example bench_qa -- 16` times every check on our library and
on sky130_fd_sc_hd (every cell; abut on the pair subset) and then, in the same run, the
abutment batched (one array, one Magic and one KLayout run) against one Magic and one KLayout
process per pair on the same 16 sample pairs (4 placements each), all on one worker pool;
it writes `reports/qa_bench.md`. The committed run: 8-core machine, `OLROW_JOBS=3`, while
other work kept the load average between 16 and 29 (so the times are long against an idle
machine; the ratios compare runs made side by side under the same load):

| run | time |
|---|---|
| ours, all nine checks (17 cells; abut 1173 placements; drc 17 placements) | 150 s (abut 137 s, drc 12.7 s, the rest under 0.1 s) |
| hd, all nine checks (437 cells; drc 437 placements in 3 tool runs; abut 9264 placements) | 1176 s (abut 1122 s, drc 52.9 s, the rest under 1 s) |
| ours, 16 pairs: batched / one process per pair | 18.3 s / 116.1 s: ratio 6.3 |
| hd, 16 pairs: batched / one process per pair | 15.5 s / 144.2 s: ratio 9.3 |
| `cargo test -p olrow-qa -p olrow` (`--test-threads=3`, `OLROW_JOBS=3`, load ~20) | 532 s (the QA tests 243 s of it) |

On a quiet moment of the same machine (load ~11, `OLROW_JOBS=3`): `olrow qa all` on ours
52 - 86 s, hd drc alone 26 s, `olrow qa all --lib hd` 277 s (abut 265 s).

## Adiabatic bench

`olrow bench [--tstep PS]` (crates/bench, template bench/toffoli_tran.sp) reproduces the setup of
ref 000 (sections III-V) on sky130 tt, 27 C, 1.8 V: an 11-stage, three-bit pipeline with one
source per stage, the Toffoli (P = A, Q = B, R = (A.B) xor C) at stage 6, four-phase trapezoidal
power clocks (T = 10 ns, ramp/hold/ramp/idle 2.5 ns each, stage k on phase k mod 4), the de Bruijn
B(8,2) sequence (64 transitions) run twice, tstep 50 ps. Four variants, each one ngspice session,
on the job pool (`OLROW_JOBS`): (a) irreversible PFAL (pbuf_1, pandxor_1), (b) reversible PFAL
(prbuf_1 for every bit, except the C bit: ptoffoli_1_pre with the inverse-Toffoli recovery tree at
stage 5, ptoffoli_1 at stage 6; last stage's recovery inputs tied to 0 V), (c) the kit's
sky130_fd_sc_hd buf_1, and2_1 + xor2_1 (read from $PDK_ROOT), current from each stage's VPWR,
(d) the Peres gate at stage 6 (prxor2_1 for Q, ptoffoli_1 for R) with the inverse Peres at stage 5
(prxor2_1_pre, ptoffoli_1_pre on Q's complement). The PFAL variants run on the RC-extracted
layout of their cells (the library is drawn, each cell placed between taps and extracted with R
and C into build/bench/layout; the schematic path is kept only for the CI test of (a) and its
damaged CDL). Measured on the second pass: mean current per stage (ref 000 eq. 4) and energy per
stage per cycle, the mean stage energy of (b) against (a); checked: stage 6 against the Toffoli
(Peres for (d)) truth table for all 128 vectors, and sum of stage energies vs all sources within
1 %. Writes reports/bench.md (the paper's Tables I/II beside ours, for comparison only) and
reports/bench_current.png; decks and logs in build/bench/. Measured (reports/bench.md, cells as
shipped: ptoffoli_1/ptoffoli_1_pre on the 8-device tree, extraction with each capacitance once):
mean stage energy (b) 13.24 fJ per cycle against (a) 17.43 fJ (76.0 %), (d) 14.09 fJ, (c) 25.46 fJ;
stage 6 reversible draws 28.9 % of the irreversible current (with the old extraction, which
counted coupling twice: (b) 17.16, (a) 21.42, (d) 18.36 fJ). On the extracted netlists,
OLROW_JOBS=2 beside a characterization run (load ~8): (b) 206 s, (d) 227 s, (a) 124 s, (c) 33 s. `cargo test -p olrow-bench` runs
variant (a) and the damaged copy tests/cases/bench_pandxor_1_swapped_ca.cdl (must fail).

## Views and characterization

- **Verilog** (`cells/*/<cell>.v`, written by `olrow views`, checked by `olrow views --check`):
  generated from each symbolic source's `function` and `pins` (`crates/views/src/verilog.rs`).
  PFAL: when VPC rises the outputs take the function of the inputs (`Y_H = f`, `Y_L = !f`; an
  input pair with equal rails gives x); when VPC falls both rails return low. Specify paths
  VPC -> each rail, (rise, fall) = the tt Liberty's middle grid point (VPC rising / falling to
  the rail's 50 %). Interface cells (one module writer with PFAL, `ClockedModule`): `s2p_1`
  takes its static input on VPC rising and returns both rails low on VPC falling; `p2s_1`
  samples on VPC rising (a valid pair sets Y, both rails low keep it, both high give x) and
  holds Y through VPC falling (starts at x: a latch at power-up); specify VPC -> Y (rise =
  sampling 1, fall = sampling 0, both from VPC rising). CMOS: continuous assignments, input ->
  output paths. Tap, fill, decap: empty modules; power pins under `USE_POWER_PINS`. Test: iverilog `-gspecify` compiles every model
  (with and without power pins) and the AND-XOR model follows its truth table.
- **Characterization** (`olrow char`, crate `olrow-char`, decks `bench/char_pfal.sp`,
  `bench/char_cmos.sp`): each cell between taps, Magic RC extraction, ngspice at tt (25 C,
  1.8 V), ss (100 C, 1.6 V) and ff (-40 C, 1.95 V); one deck per cell and corner with one DUT
  instance per grid point; jobs over cells on `nproc` (`OLROW_JOBS`). Writes
  `lib/olrow_pfal.char.json` (the measurements) and `lib/olrow_pfal__tt_025C_1v80.lib`,
  `lib/olrow_pfal__ss_100C_1v60.lib`, `lib/olrow_pfal__ff_n40C_1v95.lib` (the kit's corner
  names). `olrow char --liberty` rewrites the Liberty from the committed data.
  - Liberty `area`: the cell's own LEF MACRO SIZE (read with the LEF reader; the committed
    Liberty used to carry the SITE's 2.5024 um^2 for every cell); `cell_footprint` (the name
    without its drive suffix, the kit's convention) where cells share one (pbuf_1/2/4, fill_1/2).
  - Thresholds: delay 50 %/50 %, transitions 20-80 %.
  - PFAL: VPC ramp 1, 2.5, 5 ns (Liberty index = VPC transition 20-80 % = 0.6 x ramp) x load
    2, 5, 15 fF (capacitors); period 20 ns, VPC rising 6 ns into the cycle, hold 2.5 ns. Inputs
    in the four-phase protocol (each rail is the previous phase's output): an asserted rail
    rises over the VPC ramp, ending as VPC starts to rise, and falls during VPC's hold, so the
    tree is off while VPC ramps down. Three cycles: a warm-up vector with f = 0, then f = 1
    (Y_H's arcs and energy), then f = 0 (Y_L's). Arcs VPC -> Y_H and VPC -> Y_L (`rising_edge`,
    cell_rise on VPC rising, cell_fall on VPC falling). Every measurement of a rail is taken
    inside its own cycle (`TD` = the cycle's start): the old ones counted crossings from the
    start of the run, and the previous cycle's residual (~0.47 V, above 20 %) made the 20 % and
    80 % crossings of a rise come from different cycles (20-27 ns rise transitions). A PFAL
    transition is 20-80 % of the swing between the supply (100 %) and the rail's own low level
    (0 %): rising, the level it holds when VPC starts to rise (near 0 V when it was
    discharged); falling, the level it keeps 0.75 ns after VPC has fallen (its residual,
    0.44-0.64 V at tt); the Liberty header says so (`olrow_char::PFAL_TR_REF`), measured in the
    deck's `.control` block. pbuf_1 Y_L at ramp 1 ns, 2 fF: 0.665 ns (was 20.8 ns);
    VPC is the clock pin of an `ff` group (next_state = the function on the _H rails); energy
    per power-clock cycle drawn from VPC alone per vector class (f = 1 on Y_H's, f = 0 on Y_L's
    `internal_power`); input rail capacitance from the charge of a step with VPC at 0.
  - Reversible PFAL (every source with `kind = "rpfal"`, so a new reversible cell needs only
    `olrow char --cells NAME`): one description of a power-clocked cell for both kinds
    (`crates/char/src/clocked.rs`: forward bits, recovery bits, outputs, truth tables from the
    source's `function` and `recovery`). The same grid, arcs, energy and VPC load; cycles: a
    warm-up, then per output one cycle asserting _H and one asserting _L. The recovery rails
    carry the values whose recovery function gives back the outputs, in the forward protocol
    mirrored in time (`olrow_char::recovery_pulse`: an asserted rail rises during VPC's hold,
    holds through VPC's fall, falls over one ramp once VPC is at 0), so cell_fall is the rail's
    return into VPC through the recovery tree. One `ff` per output (IQ/IQN, or IQ_<out>/IQN_<out>
    for several). Recovery rails' capacitance from the same VPC-low step. Setup/hold of the
    recovery rails: `setup_falling` rise_constraint / `hold_falling` fall_constraint (below).
    Measured (middle point, 2.5 ns, 5 fF): prbuf_1 at tt VPC -> Y_H 0.112 ns rising, 0.113 ns
    falling (the return through the recovery tree), 2.67 / 2.68 fJ per cycle (Y_H / Y_L; the
    reversible bench says 2.63), VPC load 16.3 fF, P_H 1.48 fF, P_H setup / hold to VPC falling
    1.17 / 1.29 ns (ss 1.04 / 1.37, ff 1.24 / 1.25); over the reversible cells and corners,
    input-pin capacitance 1.3 - 4.4 fF (ptoffoli_1_pre's R_H the largest). `olrow char --cells` of the seven took
    2785 s on 2 workers (machine load average near 10).
  - Interface cells (`pfal::Io` on the cell, `Clocked::io`: one mechanism with the PFAL cells,
    kind "iface" in the data): a static input is one pin, driven in the deck as a level per cycle
    changing one ramp before VPC rises (0.1 ns edge); its values 1 / 0 are measured as the "rails"
    `A_H` / `A_L` and written as pin A's `rise_constraint` / `fall_constraint` (setup: the edge into
    the value; hold: the edge leaving it). Its hold search runs until VPC is back at 0 and passes
    only while the other output rail stays under 10 % over the whole time VPC is up
    (`constraint::Edges::of_rail`, `STATIC_AFTER_NS`). A static output is one arc VPC -> Y
    (`rising_edge`): cell_rise in the cycle sampling 1, cell_fall in the one sampling 0, both from
    VPC 50 % rising, transitions 20-80 % of the supply; its rails' constraint runs start with a
    preset cycle sampling the opposite value and also require the sample held once VPC has
    fallen. Energy per cycle from VPC and the DUT's own VPWR source. The re-measurement check
    measures a static output the same way (`resim::static_tables`). Measured (tt, middle point):
    s2p_1 VPC -> Y_H 0.096 ns rising, VPC load 14.4 fF, A setup 1.12 / 1.11 ns and hold
    5.90 / 5.93 ns (values 1 / 0); p2s_1 VPC -> Y 0.341 ns (sampling 1) / 0.425 ns (sampling 0),
    46.4 fJ per cycle, VPC load 4.0 fF, A_H / A_L setup 0.51 / 0.37 ns, hold 0.83 / 0.60 ns.
  - The x2 PFAL and CMOS drives (`olrow char --cells pand2_2,...`): on a machine loaded to 22
    (each ngspice run got about a fifth of a core) the energy sweeps of the x2 cells ran 57 to
    75 min each (pmaj3_2's sweep 4508 s). Two overlapping runs were stopped after their
    simulations had finished and their data gathered again with `OLROW_SPICE_REPLAY=1` (a
    salvage aid in `olrow_flow::run`: an ngspice run whose finished log an earlier run left is
    not run again; decks and netlists are the earlier run's, from the same code and layout;
    off by default, never set by a flow or test).
  - PFAL power-clock load (`vpc_cap_pf` in the data, [ramp][load] per cell and corner): VPC's
    charge over its rising ramp / the swing, mean of the Y_H and Y_L cycles. The Liberty's VPC
    `capacitance` and the datasheet give the middle point's (tt: pbuf_1 14.5 fF, pbuf_2 23.4,
    pbuf_4 39.0, pand2_1 16.8, por2_1 16.5, pxor2_1 17.4, pandxor_1 20.8, pmaj3_1 21.5,
    pxor3_1 20.8 fF); `olrow block` sums it per phase.
  - PFAL energy vs ramp (`energy_vs_ramp`, tt, 5 fF): the same deck and definition over VPC
    ramps 0.5, 1, 2.5, 5, 10, 20, 50 ns (period stretched where ramp up, hold, ramp down and a
    1.5 ns idle would not fit in 20 ns). pbuf_1: 16.2, 11.1, 7.2, 5.7, 4.8, 4.2, 3.7 fJ.
  - PFAL setup/hold (`crates/char/src/constraint.rs`): per input rail, at one grid point only
    (ramp 2.5 ns, 5 fF), at tt, ss and ff, on a vector that asserts the rail and makes the output
    depend on it. Bisection (9 steps, < 10 ps) inside one ngspice session per cell and corner
    (`.control` loop, `alter` on DC sources that shift behavioural input rails): setup = VPC
    50 % rising - the rail's 50 % rising at the latest input that still gives the asserted
    output >= 90 %, the other <= 10 % and a VPC -> output delay at most 10 % longer than
    nominal; hold = the rail's 50 % falling - VPC 50 % rising at the earliest such fall.
    Written as scalar `setup_rising` rise_constraint and `hold_rising` fall_constraint (about
    0.94 - 1.24 ns setup and 1.0 - 1.39 ns hold). A search whose far bound still passes is an error.
    Recovery rails of reversible cells, the same searches against VPC falling: setup = VPC 50 %
    falling - the rail's 50 % rising at the latest rail that, when VPC has fallen to 0, still
    leaves both rails of the output depending on it at most 0.1 V (`rpfal::RECOVERED_V`, the
    reversible bench's bound), after the asserted rail reached 90 % in the hold, with a VPC
    fall -> output fall delay at most 10 % longer than nominal; hold = the rail's 50 % falling -
    VPC 50 % falling at the earliest such removal.
  - CMOS inv/buf: NLDM over input slew 50, 200, 800 ps (20-80 %) x load 2, 5, 15 fF; input
    capacitance measured. Tie cells: function only; tap/fill/decap: area, dont_use.
  - Jobs: Magic RC extraction per cell, then per cell and corner one grid run and (PFAL) one
    setup/hold session, and per PFAL cell one energy sweep (tt), all on one pool of `OLROW_JOBS` (default nproc) workers, costliest
    first. Each full run writes `reports/char_bench.md` (wall time, nproc, workers, the load
    on the machine at the start, slowest jobs). Measured on the 8-core machine while other work
    kept its load average near 10: 124 s on 8 workers (the committed report), 317 s with
    `OLROW_JOBS=2 taskset -c 0,1` (a 2-core CI machine). Every ngspice run gets
    `set num_threads=1` and `option klu` in its `.spiceinit` (`olrow_flow::spice_init`): ngspice's default
    two OpenMP threads spin at their barriers, and with one run per core they were descheduled
    mid-barrier (a setup/hold session that takes 17 s alone took 855 s on 2 busy cores); ngspice 45
    is built with KLU but starts on Sparse 1.3, and KLU ran the extracted reversible adder's
    transient 3 times faster with the same result (the CI block's 5-pair run: 1045 s before,
    288 s after, both under load; the same 1116 fJ per addition). With
    ff and the energy sweeps: 1427 s on 3 workers, load average near 16 (the committed
    `reports/char_bench.md`; the sweeps of pmaj3_1 and pxor3_1 take 6-7 min each). The full
    run is not in CI (`--check` is).
- **Energy, reconciled**: the characterization's PFAL energy used to hold the inputs until VPC
  had fallen, so the tree returned the charge and pbuf_1 read 2.7 fJ/cycle at tt against the
  sign-off bench's 7.1 (old extraction). With the four-phase inputs (the bench's) the
  characterization gives 7.24 fJ for pbuf_1 at tt (middle point, ramp 2.5 ns and 5 fF, both arcs),
  the bench with capacitors only 7.47 fJ (period 10 ns vs 20 ns, all vectors), and the bench
  with its pbuf_1 load 6.13 fJ (the load's VPC2 supplies part of the charge through the gate
  coupling); the held-input definition reads 2.2 fJ. Test
  `crates/char/tests/energy.rs` (`char_and_bench_energy_agree`) checks characterization vs
  capacitive-load bench within 10 % and that the old held-input definition is told
  apart.
- **CI check** (`olrow char --check`): the Liberty text regenerated from the committed data equals
  the committed files; an independent re-measurement (`crates/char/src/resim.rs`): per cell
  and corner (tt, ss, ff) a grid point and an arc (output rail x cell_rise / cell_fall /
  rise_transition / fall_transition) chosen by a seeded generator (splitmix64; the seed is
  printed, `OLROW_RESIM_SEED` replays it), the cell re-simulated alone at that point with its
  waveforms written (`wrdata`), the delay or transition measured from the waveforms by Rust code
  that shares nothing with the deck's `.meas` lines, within 10 % of the committed table;
  damaged copies `tests/cases/char_*.toml` (a Liberty delay halved at the point its cell was
  re-measured) must fail that comparison. Per power-clocked cell and corner the seed also picks
  one input rail whose setup and hold, as the committed Liberty states them, are checked by
  simulation (`constraint::check_stated`): each must pass at the stated value plus a margin and
  fail at the stated value minus it (margin: 10 % of the value, at least 0.05 ns), so a value
  off by more than the margin either way fails. Damaged copies: prbuf_1's P_H setup_falling set
  to 0 (`char_prbuf_1_recovery_setup_zeroed.toml`, caught_by `char.constraint`); s2p_1's hold of
  A = 1 cut to 4 ns (`char_s2p_1_static_hold_short.toml`: A would fall after the hold sample but
  while VPC still ramps down; the static-input criterion fails at 4.4 ns). A static input's value
  rail (`A_H` / `A_L`) names pin A's rise or fall constraint (`liberty::constraint_value`).
- **Liberty sanity check** (crate `olrow-libcheck`, its own program, `make libcheck`; test
  `crates/libcheck/tests/libcheck.rs` in `make test`): every committed Liberty read with
  `liberty-io` (crates.io; AGPL-3.0-or-later, so this crate is AGPL too and the `olrow` binary
  does not link it). Rules: `area` = the LEF MACRO SIZE (within 1e-4, the writer's 5 digits);
  `monotonic`: every `cell_rise`/`cell_fall` non-decreasing in load, and a power-clocked arc's
  energy (transitions are not held to it: a 20-80 % time depends on the waveform's shape;
  the kit has 11 transition tables that fall with load, and a PFAL rail's falling swing ends
  at a residual that rises with load); `transition`: on arcs from the power clock (VPC) no
  transition above 2 x the power clock's ramp time (index_1 / the library's slew-threshold
  span; our worst: 1.23, pxor3_1 at ss, ramp 1 ns, 15 fF); `capacitance`: every input/inout
  pin above zero (VPC and the reversible cells' recovery rails included); `corners`: every
  cell in every corner file; `drive` (`--drive-load 0.015`, on for ours, off for the kit's):
  every higher drive `<base>_<n>` (n > 1) of a cell `<base>_1` in the same file has a smaller
  worst delay (the largest cell_rise / cell_fall over its arcs at the middle of index_1) at
  that load than its x1 (9 pairs per corner: pbuf_2/4, pand2_2, por2_2, pxor2_2, inv_2/4,
  buf_2/4). Ours: 3 files, 120 cells, 981 tables, 1095 power-clocked arcs, 549 input pins, 27 drive pairs, no finding (the drive rule caught buf_2 with buf_1's input stage: 0.151 ns against buf_1's 0.149 ns at ff). Damaged copies
  `tests/cases/libcheck_*.toml`, applied to the parsed groups, each caught by its rule and
  nothing else: pbuf_4's area set to one site, every delay of pand2_2 tripled (ss: slower than
  pand2_1, caught by `drive`), a 20 ns rise transition (pbuf_1 Y_L, ss),
  the AND-XOR's VPC capacitance 0, prxor2_1's recovery rail P_L with capacitance 0 (ss),
  pmaj3_1 missing from the ff file. The control, the kit's
  sky130_fd_sc_hd tt/ss/ff against its LEF (1284 cells, 8052 tables): one finding, a defect
  of the kit's Liberty: dfsbp_2's area is 30.0152 (11.035 x 2.72) in all three corners while
  its LEF and GDS are 11.04 um wide; the test accepts an area finding only where the Liberty
  area is not a whole number of sites and the LEF's is.
- **OpenSTA** (test `crates/char/tests/sta.rs`): `sta` reads each Liberty file and reports the
  path VPC0 -> pbuf_1 -> pand2_1 (VPC1) -> pbuf_1 (VPC2) with four-phase clocks; and, per
  corner, `report_lib_cell` of prbuf_1 lists VPC -> P_H setup (v -> ^) and hold (v -> v), and
  the recovery path pbuf_1 (VPC2) -> prbuf_1's P_H is checked against VPC1's fall edge (setup
  and hold met).
  Test `crates/cli/tests/char.rs`. Measured: `olrow char --check` 16 s wall (70 s CPU) on 8
  workers, load average near 10, before the ff corner and the constraint check; with them and
  the seven reversible cells (54 re-measured arcs, 48 constraint checks, 3 damaged copies)
  739 s on 2 workers (`OLROW_RESIM_SEED=11`, load average near 10); with the interface cells
  (60 re-measured arcs, 54 constraint checks, 3 damaged copies; before the s2p_1 hold case)
  831 s on 2 workers (`OLROW_RESIM_SEED=11`, load average near 25), every one passing; with the x2 and CMOS drives (25 cells, 75 re-measured arcs, 57 constraint checks, 3 damaged copies, on their branch) 1037 s on 3 workers,
  load near 11, every one passing (seed 1797450402792657235).
- **Datasheets** (`cells/<stem>/<cell>.md`) and `reports/pfal_vs_static.md`, written by
  `olrow views` from `lib/olrow_pfal.char.json` and the kit's LEF and Liberty (read where they
  lie), checked by `olrow views --check` (byte for byte, pictures included). PFAL datasheets
  also list each input rail's setup/hold at every corner, the power-clock load (middle point
  per corner, the tt table), and the energy per cycle against VPC ramp time beside the kit
  cell's energy per toggle at the same load, driven by its own kind (input transition = its
  output transition, a fixed point; the kit cells of the AND-XOR summed), with the ramps
  where PFAL reaches 1/3 and 1/10 of it (log-log interpolation) or "not reached" with the
  floor. pbuf_1 vs buf_1 (16.1 fJ): 1/3 at 8.7 ns, 1/10 not reached (floor 3.9 fJ at 50 ns).
  Pictures beside each datasheet: `<cell>.png`, the layout rendered by KLayout
  (`flow/klayout/png.py`) with the kit's layer colours (`sky130A.lyp`, read where it lies)
  and the pin labels, 90 px/um (16-46 kB); `<cell>_energy.png`, the energy plot, drawn with
  `plotters` into a buffer and encoded with `png`, text in DejaVu Sans read from
  `/usr/share/fonts` (Debian's fonts-dejavu-core; `make setup` checks it).
- **KLayout XOR** (`flow/klayout/xor.rb`, test `crates/views/tests/xor.rs`): diff, poly and met1
  of every cell of ours against every sky130_fd_sc_hd cell, origins aligned, in one batch run;
  no cell of ours equals a kit cell, and a shifted kit cell planted among ours (in memory only)
  is found.

## Routed blocks (`olrow block [--design adder|radder] [--bits N] [--util U] [--seed S]`, `make block`, CI: the 4-bit block)

A four-phase PFAL N-bit ripple-carry adder pipeline between static inputs and outputs
(`crates/block/src/netlist.rs`, N a multiple of 4): the static inputs A, B enter through `s2p_1`
on stage 0 (phase 0); bit i's full adder (`pmaj3_1` carry, `pxor3_1` sum) on pipeline stage
i + 1 (phase (i + 1) mod 4), A/B delayed by phase-balancing buffers, sums delayed to the last
PFAL stage N (phase 0), carry-in 0 from `tielo_1`/`tiehi_1`, bit-0 flags with `pand2_1`,
`por2_1`, `pxor2_1`, `pandxor_1` on stage 1; `p2s_1` on the stage after each (N + 1 for the sums
and carry, 2 for the flags) leaves every output static, and CMOS `inv_1`/`buf_1` make two more
static outputs from them (COUTN = !COUT, S3B = S3); one `decap_4` per phase; taps and fill are
added by the flow, so every cell of the library is in it. The gate-level and extracted
simulations drive the static inputs (each changing at nT + T/8, while VPC0 is low) and read the
static outputs in the hold of their `p2s_1`. Instance names start with `p<phase>_`. `olrow block` builds
the 4-bit CI block at 50 % (every check, damaged copies, extracted simulation); `make` also runs
`olrow block --bits 16 --util 0.65` (every check that scales; 400 random vectors, seed printed).
Every extracted simulation of a block (the CI runs, the damaged copy, `--every-pair`) runs on one
netlist (`crates/block/src/extracted.rs`, issue 22), extracted once per run: Magic's RC netlist
(extresist's resistors and devices, the C netlist's capacitors each once, every net's total within
2 % of a plain C extraction; the run ends naming a net that is not) of a flat copy of the merged
GDS, since extresist is not reliable on a hierarchy. KLayout flattens it keeping the top cell's
labels only (`olrow_flow::Flatten::TopLabels`): the cells' pin labels (`Y_H`, `VPC`, ... in every
instance) would name nets of many instances alike; kept, Magic warned of 744 same-named labels on
unconnected nodes, joined VPC0..3 into one `VPC`, lost the block's ports and crashed (SIGSEGV) in
the RC recipe. Both sides of the capacitance check are extractions of that flat copy. LVS keeps
the hierarchical LVS netlist.
Measured (8 cores, loaded): 16-bit at 64.0 % utilisation, 404 instances, 1770 components with taps
and fill, 34.0 mm routed, 0 router / Magic / KLayout DRC, LVS unique match; 292 s in all (223 s of
it OpenROAD, mostly detailed routing) on a machine with a load near 8, 1578 s (1413 s OpenROAD)
with a load of 16-20 (four other flows running): the time is OpenROAD's detailed router, and it
grows with the machine's load.
The 4-bit block with the interface cells (57 instances, 522 components with taps and fill, 12
rows, 48.0 %): router, Magic and KLayout DRC 0, LVS unique, phase check, STA setup / hold slack
0.857 / 1.569 ns (tt), 0.522 / 1.589 (ss), 1.075 / 1.550 (ff), all 256 pairs gate-level,
extracted simulation at tt and ss (4 pairs each) correct on the RC netlist of the flat copy (520
devices, 3097 resistors, 3415 capacitors, extracted in 5 s; VPWR and VGND ideal nodes
(`olrow_block::extracted::STATIC_SUPPLIES`): their networks held two thirds of the resistors and
changed the energy by 0.3 %; 222 nets, the furthest a_7651_5184# at +1.11 % of the C netlist),
971 fJ per addition at tt and 923 at ss (920 and 881 on the old hierarchical C netlist with
p2s_1's W 0.42 latch pfets; 534 fJ before that, with dual-rail ports: the eight `s2p_1` and nine
`p2s_1` cost the difference; the flat copy's C netlist alone gave about 24 fJ less than its RC
netlist: the resistors' share, drawn from the power-clocks), ngspice 42 s at tt and 43 s at ss
(30 and 39 s on the C netlist); five damaged copies caught; 167 s in all (`OLROW_JOBS=4`).
One `s2p_1` per input bit first drove both the full adder and the four bit-0 flag cells; at ss
the bit-0 sum
(`pxor3_1`) then lost one vector to its previous cycle's residual (S0 of A=5, B=10 read 0): the
flags now take A0/B0 through their own `s2p_1` and every vector passes at tt and ss. The 16-bit
adder with them (`--bits 16 --util 0.65 --seed 7`: 459 instances, 2023 components, 65.0 %,
24.7 mm routed): router, Magic and KLayout DRC 0, LVS unique, phase check, STA setup / hold
slack 0.759 / 1.569 ns (tt), 0.425 / 1.589 (ss), 1.009 / 1.550 (ff) on the Liberty of issue 22
(0.722, 0.376, 0.987 before), 400 random pairs gate-level; 156 s in all.

The reversible adder (`--design radder`, `crates/block/src/radder.rs`, ref 003's MAJ/UMA
ripple-carry adder, 1 to 16 bits): bit i's MAJ block on stage 2i + 1 down the carry chain, its
UMA block on stage L - 2i back up it (L = 4N - 1, the last stage, phase 3), each block behind its
recovery companion (`prmaj_1_pre`, `pruma_1_pre`: buffers forward, the block's inverse as
recovery) so every rail has an nfet discharge path; operands, MAJ outputs waiting for their UMA
block, sums and carry ride on `prbuf_1`. Blocks are expanded into their parts (the reversible
gates each block's source lists) so the placer sees gates, not 27.6 um blocks. Each signal's
driver recovers from the signal's copy on the next stage; the last stage and the unused restored
bits (a, carry-in) recover from a tie-low net, as the bench's last stage. The 4-bit block: 146
instances over 16 stages; gate-level simulation of all 256 pairs; ngspice on the extracted
block with five pairs (four periods fill the pipeline, energy over the fifth) took, on the C
netlist of the hierarchical GDS (before issue 22), 1045 s on one core with ngspice's Sparse solver
and 288 s with KLU (same result). Every input pair:
`olrow block --design radder --every-pair` (`crates/block/src/extracted.rs`, run by `make block`)
simulates all 256 pairs on the same RC netlist at tt and ss, split into `OLROW_JOBS`
(default nproc) ngspice runs of consecutive pairs, each streaming one pair per period after its
own pipeline fill; `olrow probe spice olrow_radder4 256` reads the result from reports/block.md.
Measured on the C netlist (4 runs each, under a load near 22): 202 of 256 pairs correct at tt (4927
s), 125 of 256 at ss (4389 s). Every wrong pair but three (COUT, ss) is S0, the bit-0 sum (its P =
a0 xor b0 rides 14 `prbuf_1` stages from MAJ0 to UMA0), read as a clean 0 (rails -0.00 / 1.76 V)
where a0 xor b0 = 1: all 128 such pairs at ss, 54 at tt. At tt the same pairs pass in short runs
((0,9) after (0,0) x3 and (0,8); the six pairs (0,7) .. (0,12) in a row), so what fails there
depends on a history longer than the four-period pipeline; the CI block's five pairs pass. Not
diagnosed yet: an `UNMET.md` row. On the RC netlist of the flat copy (issue 22: 1388 devices,
9248 resistors with VPWR and VGND ideal nodes, 26435 with their networks, 81 % of those on VPWR,
VGND and VPC0..3; 8484 capacitors; extracted in 16 s, the hierarchical C netlist 30 s; 442 nets,
furthest +0.95 %) the CI block's five pairs give 4 of 5 at tt (296 s; 673 s with the supplies'
networks): S0 of vector 1 (A=5, B=10) reads a clean 0 (rails 0.01 / 1.75 V), the every-pair
runs' failure; 1189 fJ per addition (1224 with the supplies' networks). The block test lets that stage fail only while UNMET.md holds
the design's row; the every-pair run on the RC netlist (about 13 CPU-hours) was not repeated.
The same deck passes on the flat copy's C netlist (so not the flattening) and fails with the power
nets' resistors shorted (so the signal nets' resistance tips it); ngspice 858 s (C netlist 204 s;
198 s with the power nets' resistors shorted, which make the run four times longer), 1224 fJ per
addition (C netlist 1116, the flat copy's C netlist 1112, power nets' resistors shorted 1155).
extresist's resistor network is not the same from run to run on one flat GDS (26383 to 26457
resistors in five runs, 1224 and 1245 fJ per addition in two; the C netlists are the same up to card
order). `--every-pair` on the RC netlist was not run in full: one run of the 16 pairs (0, 0) .. (0,
15) took 1919 s at tt (6 wrong, all S0: four read 0 where a0 xor b0 = 1, two read 1 where it is 0)
and 1635 s at ss (8 wrong: S0 of every pair with a0 xor b0 = 1, read 0), about 9.7 and 8.3 s per
simulated ns against 2.3 on the C netlist, so two runs of 128 pairs (1317 ns each, `OLROW_JOBS=2`)
would take about 3.5 h at tt and 3.0 h at ss, 6.5 h in all (13 CPU hours; ngspice held about 1 GB
per run). Its damaged copies are `tests/cases/rblock_*.toml`. Measured: the 4-bit block passes every
other stage (DRC 0/0/0, LVS unique, STA at tt/ss/ff, 256 pairs gate-level) and draws 1189 fJ per
addition at T = 10 ns on the RC netlist (1116 on the old C netlist), more than the irreversible
4-bit adder (534 fJ with dual-rail ports; 38 instances against 146 over 16 stages) and about the
hd static adder (1010 fJ): at this clock the reversible pipeline's four times as many stages cost
more than its recovery saves. `make` also
routes the 16-bit reversible adder (`--design radder --bits 16 --util 0.6`: 1922 instances, 11166
with taps and fill, 60.0 %, DRC 0/0/0, LVS unique): 4032 s in all under a load of 12-20, of it
OpenROAD 2649 s (detailed routing), netgen LVS 691 s and the Magic DEF-to-GDS merge 375 s.

Placement (`crates/block/src/place.rs`): a PFAL pipeline is a layered graph, so each stage gets
its own row of its phase (stage s+1 in the row above stage s), a full row spills to the nearest
row of the same phase, and barycentre sweeps order each row; OpenROAD's detailed placement
legalizes around the taps. OpenROAD's global placement with the interleaved phase regions
spread the 16-bit adder over the core and legalization took its HPWL to 4.6x: it did not route.
The VPC met1 stripes run the full width (`-extend_to_boundary`): pdngen ends a stripe at its last
strap, the router crossed the free rail band beyond it and the fillers' VPC rail then shorted
that wire (caught by LVS, invisible to DRC).

Each block's section of `reports/block.md` sits beside the kit's static adder of the same width
(`crates/block/src/kit.rs`): a registered sky130_fd_sc_hd adder, Yosys (`flow/yosys/kit_synth.tcl`)
and the same plain OpenROAD steps (`flow/openroad/kit_block.tcl`), with area, wire length, vias and
energy per addition (kit Liberty, `report_power` at the 10 ns clock, input activity 0.5, times the
period). The PFAL energy per addition is given from the extracted simulation (4-bit block: all
supplies over three periods in which every stage works on a vector) and from the
characterization (every PFAL instance's energy per cycle, tt, middle grid point).

Flow: plain OpenROAD (no ORFS), `flow/openroad/block.tcl`, with the kit's tech LEF
(`sky130_fd_sc_hd__nom.tlef`, read where it lies) and our `lef/olrow_pfal.lef`,
`lib/olrow_pfal__tt_025C_1v80.lib`. Eight rows on `olrow_pfal_site`; row r belongs to phase
r mod 4: ODB regions + groups keep `p<k>_` instances in rows of phase k; `tapcell` with taps at
both row ends and every 27.6 um (template `tap.max_spacing`); PDN: VPWR/VGND follow-pins, one
met1 VPC stripe per row at mid-height (VPC0..VPC3 in turn), met4 straps per net with block pins;
taps and fillers get the VPC net of their row; the cells' body pins VPB/VNB are tied to
VPWR/VGND by global connections (the taps tie the wells). Then global/detailed placement, global and
detailed routing (met1..met4 to the li1 pins), `fill_2`/`fill_1` fill, and DEF + routed Verilog
(`write_verilog -include_pwr_gnd`). Checks, each a stage in `reports/block.md` with its time:

- merged GDS: Magic reads our cells' GDS, then the DEF (`flow/magic/def2gds.tcl`);
- VPC phase check (`crates/block/src/phase.rs`): each instance's VPC pin in the band of a met1
  rail of the net it is connected to, and that net its own phase's;
- Magic DRC (full) and the kit's KLayout deck (feol, beol, offgrid) on the merged GDS;
- netgen LVS: Magic extraction of the block against a schematic made from the routed netlist and
  every cell's hand-written CDL;
- OpenSTA (`flow/openroad/sta.tcl`) at tt, ss and ff with VPC0..3 as clocks (period 10 ns, phase k
  rising at k*T/4, inputs launched by VPC3, outputs captured by VPC0). The inputs are every
  non-clock input port (`all_inputs -no_clocks`; none is an error): the pattern `{[AB]*}` used
  before matched no port in OpenSTA, so no input path was timed. Now the static inputs' path to
  `s2p_1` checks its long hold (A may change only once VPC0 is back at 0: at tt 7.5 - 5.93 =
  1.57 ns hold slack);
- power-clock load per phase (`olrow_block::flow::vpc_loads`, in the report at tt, ss and
  ff): the sum of the phase's PFAL cells' VPC capacitance (the characterization's middle
  point); the test checks it against the committed Liberty's VPC capacitances;
- gate-level simulation: iverilog on the routed netlist with the cells' models, all 256 input
  pairs; ngspice on the RC netlist of the block's flat copy (4 vectors with carry chains through
  all four phases);
- damaged copies `tests/cases/block_*.toml`: an instance moved to a wrong-phase row (phase check),
  a cell's input rails swapped in the routed netlist (gate-level simulation), the static inputs
  A1 and A2 exchanged at the extracted block's ports (ngspice), a period too short (STA), and the
  static inputs changing 2 ns before VPC3 rises, while `s2p_1`'s VPC0 is still up (STA: its hold
  of A, `block_sta_input_hold`).
