# Extraction that counts each capacitance once (issue 22)

Every simulation of layout takes its netlist from `olrow_flow::extract(.., ExtractMode::Rc, ..)`:
extresist's devices and resistors with the capacitors of the C netlist of the same extraction,
each once; every net's total is checked against a plain C extraction (2 %). The method and why:
README, "Extraction for simulation". Before it, the netlist was extresist's own
(`extract do resistance`, `extresist all`, `ext2spice extresist on`), which adds every coupling
capacitor to both nets' substrate capacitance and still writes the coupling card (Magic issue 550).

## Test structures against hand values

`cargo test --release -p olrow-flow --test capacitance` (in `make test`) draws each structure
(pins at both ends of each line, no devices), computes its capacitances by hand from the
coefficients of the default style of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` (met1:
area 25.78 aF/um^2, perimeter 40.57 aF/um, sidewall 44 aF/um at offset 0.25 um; li1: 36.99,
40.70, 25.5 at 0.14; met1 over li1: overlap 114.20 aF/um^2, fringe 59.50 / 34.70 aF/um; side
halo 8 um) and Magic's fringe model, and requires every net and pair within 2 % in the
simulation and C netlists; extresist's netlist must fail wherever there is coupling. Lines are
20 um long; met1 line 0.5 um wide; li1 pair 0.17 um wide at 0.20 um (li.3 relaxed); met1 pair
0.14 um wide at 0.17 um (m1.2 relaxed); met1 0.5 um crossing li1 0.17 um at their middles.
`A`, `B`: a net's total; `A-B`: coupling; `A-sub`: to the substrate. The test compares this
table with its run.

| structure | net or pair | hand (fF) | simulation netlist (fF) | C netlist (fF) | extresist's netlist (fF) |
|---|---|---|---|---|---|
| cap_met1_line | A | 1.9212 | 1.9212 | 1.9212 | 1.9212 |
| cap_met1_line | A-sub | 1.9212 | 1.9212 | 1.9212 | 1.9212 |
| cap_li1_pair | A | 2.5297 | 2.5297 | 2.5297 | 4.0297 |
| cap_li1_pair | A-B | 1.5000 | 1.5000 | 1.5000 | 1.5000 |
| cap_li1_pair | A-sub | 1.0297 | 1.0297 | 1.0297 | 2.5297 |
| cap_li1_pair | B | 2.5297 | 2.5297 | 2.5297 | 4.0297 |
| cap_li1_pair | B-sub | 1.0297 | 1.0297 | 1.0297 | 2.5297 |
| cap_met1_pair | A | 3.0353 | 3.0353 | 3.0353 | 5.1306 |
| cap_met1_pair | A-B | 2.0952 | 2.0952 | 2.0952 | 2.0952 |
| cap_met1_pair | A-sub | 0.9401 | 0.9401 | 0.9401 | 3.0353 |
| cap_met1_pair | B | 3.0353 | 3.0353 | 3.0353 | 5.1306 |
| cap_met1_pair | B-sub | 0.9401 | 0.9401 | 0.9401 | 3.0353 |
| cap_met1_li1_cross | A | 1.9700 | 1.9700 | 1.9700 | 2.0327 |
| cap_met1_li1_cross | A-B | 0.0627 | 0.0627 | 0.0627 | 0.0627 |
| cap_met1_li1_cross | A-sub | 1.9073 | 1.9073 | 1.9073 | 1.9700 |
| cap_met1_li1_cross | B | 1.8303 | 1.8303 | 1.8303 | 1.8930 |
| cap_met1_li1_cross | B-sub | 1.7676 | 1.7676 | 1.7676 | 1.8303 |

## Every cell's simulation netlist

The sign-off's `caps_once` (every cell, each run of `olrow signoff`): all 40 cells within 2 % of
their plain C netlist, net by net; the furthest is pxor2_2's inner node a_849_88# at +1.17 %
(1.0874 against 1.0748 fF), the furthest port VGND or VPC at +0.4 to +0.5 %. The difference is
`extract do resistance` moving node capacitance slightly, not the join (which takes the C
netlist of that same extraction card by card). extresist's own netlists held 1.1 to 2.1 times
each cell's total (pbuf_1 1.80, prmaj_1 2.11, the tap and fill cells 1.14).

## Five cells before and after (tt)

`cargo run --release -p olrow-char --example extraction_table -- OLD.char.json p2s_1` with the
data of 7bfce3d (`git show 7bfce3d:lib/olrow_pfal.char.json`). Characterization at the table's
middle point (VPC transition 1.5 ns or input slew 0.2 ns, 5 fF), the first arc; VPC capacitance
there; the first input pin's capacitance:

| cell | arc | cell_rise old / new (ns) | energy old / new (fJ) | VPC cap old / new (fF) | pin cap old / new (fF) |
|---|---|---|---|---|---|
| pbuf_1 | VPC -> Y_H | 0.1617 / 0.1511 | 8.14 / 7.27 | 16.80 / 14.49 | A_H 1.89 / 1.56 |
| pand2_2 | VPC -> Y_H | 0.2087 / 0.1963 | 15.84 / 14.65 | 32.12 / 27.23 | A_H 3.65 / 2.98 |
| ptoffoli_1 | VPC -> Y_H | 0.2191 / 0.2066 | 9.63 / 8.38 | 25.51 / 21.21 | A_H 1.88 / 1.46 |
| prbuf_1 | VPC -> Y_H | 0.1202 / 0.1125 | 3.16 / 2.67 | 19.27 / 16.33 | A_H 1.96 / 1.50 |
| inv_2 | A -> Y | 0.0915 / 0.0886 | - | - | A 5.87 / 5.43 |

Per-net totals of two nets of each cell (between taps): extresist's netlist (the old simulation
netlist), the new simulation netlist, the plain C netlist:

| cell | net | extresist's netlist (fF) | simulation netlist (fF) | C netlist (fF) |
|---|---|---|---|---|
| pbuf_1 | Y_H | 3.281 | 2.026 | 2.019 |
| pbuf_1 | VPC | 2.547 | 1.454 | 1.449 |
| pand2_2 | Y_H | 4.781 | 2.827 | 2.818 |
| pand2_2 | VPC | 5.877 | 3.373 | 3.359 |
| ptoffoli_1 | Y_H | 4.215 | 2.610 | 2.601 |
| ptoffoli_1 | VPC | 4.457 | 2.697 | 2.687 |
| prbuf_1 | Y_H | 3.610 | 2.197 | 2.189 |
| prbuf_1 | VPC | 3.424 | 1.957 | 1.948 |
| inv_2 | Y | 1.364 | 0.916 | 0.912 |
| inv_2 | VPWR | 3.027 | 2.385 | 2.385 |

## Every characterized figure (old / new - 1)

Over every cell characterized both times (p2s_1 left out: its latch pfets were widened in this
change, below), the middle point of every arc's cell_rise and energy, every VPC capacitance and
input pin capacitance:

| corner | figure | values | min (%) | median (%) | max (%) |
|---|---|---|---|---|---|
| tt | VPC capacitance | 22 | -16.9 | -15.2 | -13.0 |
| tt | cell_rise | 50 | -11.2 | -6.3 | +5.6 |
| tt | energy | 44 | -48.5 | -9.9 | +5.7 |
| tt | pin capacitance | 119 | -37.8 | -22.7 | +4.1 |
| ss | VPC capacitance | 22 | -16.4 | -14.7 | -12.6 |
| ss | cell_rise | 50 | -10.2 | -5.6 | +5.1 |
| ss | energy | 44 | -30.7 | -11.4 | +4.4 |
| ss | pin capacitance | 119 | -38.5 | -23.4 | +4.3 |
| ff | VPC capacitance | 22 | -17.2 | -15.5 | -13.3 |
| ff | cell_rise | 50 | -14.7 | -8.1 | +5.7 |
| ff | energy | 43 | -181.3 | -8.8 | +6.5 |
| ff | pin capacitance | 119 | -37.1 | -22.3 | +4.3 |

The rises are the buffers' delays (buf_1/2/4, +4 to +6 %), buf_1's input capacitance (+4 %)
and s2p_1's Y_L energy (+4 to +7 %). Their inner nets' coupling capacitors now couple (the
input to the inner node, the inner node to the output: Miller), behind the same li1 and poly
resistance, where extresist had turned them into grounded capacitance (buf_1 A -> X at tt:
0.1331 ns, against 0.1238 ns with the C netlist alone, no resistance, and 0.1261 ns on
extresist's netlist; spreading each capacitor over the net's pieces instead of one node gives
0.1333 ns, so the resistance, not the lumping, makes the difference). The energy extremes are near-zero figures of the
reversible companions (prmaj3_1_pre Y_L at ff: 0.72 to -0.59 fJ, charge returned).

## Figures that moved past a limit

- p2s_1 failed the PFAL bench at ss (cycle 2, A = 0: Y sampled at 1.18 V of 1.6 V, the
  residual-gated stack still pulling its node low). Fixed: latch pfets W 0.42 -> 0.84 (same
  width, 5.06 um); signed off and characterized again (tt VPC -> Y 0.341 ns, 46.4 fJ per cycle,
  against 0.275 ns and 37.3 fJ before).
- Under the pfet_01v8 pull-up variant (not shipped; issue 15) pandxor_1 and pxor3_1 fail at ss
  (14/16 each, a wrong full-rail output): UNMET.md's pull-up row names them; reports/pullup.md
  has the measured table.

## Routed blocks

The blocks' extracted simulations take the same extraction, of a flat copy of the merged GDS
that keeps only the top cell's labels (the cells' own pin labels would join the four VPC nets
and drop the block's ports): `olrow_block::extracted`, `olrow_flow::Flatten::TopLabels`. The
static supplies VPWR and VGND are ideal nodes there (`extresist ignore`; their capacitance
kept): their rails and straps held two thirds of the resistors, and keeping them changed the
energy per addition by 0.3 % (adder) and 3 % (reversible adder), the outputs the same, for
runs 2.3 times longer; the power-clocks and every signal keep their resistance. Before,
they ran on the C netlist of the hierarchical GDS (no resistance; its total capacitance was 15 %
lower than the flat copy's, 1019 against 1200 fF, mostly on VPWR and VGND, VPC 8-18 % low, the
signal nets within about 5 %).

| figure (olrow_adder4, tt unless stated) | before | after |
|---|---|---|
| simulation netlist | 520 devices, 7804 capacitor cards (hierarchical) | 520 devices, 3097 resistors (9498 with the supplies' networks), 3415 capacitors; 222 nets, furthest +1.11 % of the C netlist |
| extracted simulation, 4 pairs, tt / ss | pass / pass | pass / pass |
| energy per addition, extracted simulation, tt / ss | 920 / 881 fJ | 971 / 923 fJ |
| energy per addition, characterization | 779 fJ | 831 fJ |
| power-clock load VPC0 / VPC1 / VPC2 / VPC3 | 295.0 / 277.7 / 173.3 / 138.4 fF | 254.1 / 238.9 / 148.8 / 118.1 fF |
| STA setup slack tt / ss / ff | 0.823 / 0.481 / 1.056 ns | 0.857 / 0.522 / 1.075 ns |

The energies rose although every cell's capacitance fell: p2s_1's wider latch pfets (nine
instances, 37.3 -> 46.4 fJ each in the characterization) and the resistance, which the C netlist
lacked (the flat copy's C netlist alone gives about 24 fJ less at tt). The power-clock load
(the Liberty's VPC capacitance summed per phase) fell by 14 %.

The reversible adder (olrow_radder4: 1388 devices, 9248 resistors, 26435 with the supplies'
networks, 8484 capacitors; 442 nets, furthest +0.95 %) gives 4 of its 5 CI pairs at tt (S0 of
A=5, B=10 reads a clean 0, the failure its every-pair run showed on the C netlist, issue 11; an
UNMET.md row), 1189 fJ per addition (1116 before; 1224 with the supplies' resistance). Its C netlist alone passes the same pairs, and it still fails with the power
nets' resistors shorted: the signal nets' resistance tips the marginal bit-0 sum.
