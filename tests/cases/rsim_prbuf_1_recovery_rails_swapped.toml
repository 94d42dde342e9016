cell = "olrow_pfal__prbuf_1"
caught_by = "rsim"
note = "P_H and P_L exchanged on the reversible buffer (the recovery inputs' pin labels swapped): while VPC is up the recovery nfet of the low rail joins it to VPC, and the asserted rail keeps no path into VPC as it falls. The reversible bench on the RC-extracted copy must fail (wrong or weak outputs, or rails left high after recovery) and/or disagree with the Verilog model."
[[edits]]
op = "swap_labels"
a = "P_H"
b = "P_L"
