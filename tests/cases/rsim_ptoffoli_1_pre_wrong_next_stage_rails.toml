cell = "olrow_pfal__ptoffoli_1_pre"
caught_by = "rsim"
note = "The inverse-Toffoli recovery tree fed with the wrong next-stage rails: P and R (both rails) exchanged, so it computes (R.Q) xor P instead of (P.Q) xor R. Wherever the two differ the rail that should be recovered has no path into VPC and the other is pulled towards VPC: the reversible bench on the RC-extracted copy must fail (rails left high after recovery or a wrong output) and/or disagree with the Verilog model."
[[edits]]
op = "swap_labels"
a = "P_H"
b = "R_H"
[[edits]]
op = "swap_labels"
a = "P_L"
b = "R_L"
