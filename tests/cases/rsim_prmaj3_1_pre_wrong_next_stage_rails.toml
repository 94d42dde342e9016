cell = "olrow_pfal__prmaj3_1_pre"
caught_by = "rsim"
note = "The inverse-majority recovery tree fed with the wrong next-stage rails: P_H/P_L and R_H/R_L labels exchanged (P and R each complemented), so it computes MAJ(!P, Q, !R) instead of MAJ(P, Q, R). Wherever the two differ the rail that should be recovered has no path into VPC and the other is pulled towards VPC: the reversible bench on the RC-extracted copy must fail (rails left high after recovery or a wrong output) and/or disagree with the Verilog model."
[[edits]]
op = "swap_labels"
a = "P_H"
b = "P_L"
[[edits]]
op = "swap_labels"
a = "R_H"
b = "R_L"
