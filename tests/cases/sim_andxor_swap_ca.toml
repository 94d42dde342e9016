cell = "olrow_pfal__pandxor_1"
caught_by = "sim"
note = "The C and A inputs of the AND-XOR exchanged (both rails' pins): the cell computes (C & B) ^ A; the extracted-layout simulation at tt and ss must disagree with the committed Verilog model (iverilog) on the same vectors."
[[edits]]
op = "swap_labels"
a = "A_H"
b = "C_H"
[[edits]]
op = "swap_labels"
a = "A_L"
b = "C_L"
