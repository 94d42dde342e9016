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
