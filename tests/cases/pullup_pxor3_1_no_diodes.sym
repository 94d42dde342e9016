# Damaged copy (crates/char/tests/pullup.rs): olrow_pfal__pxor3_1's source with the pull-up variant
# "pfet"'s output discharge diodes DH/DL removed. Drawn under pfal_pullup = "pfet", it must fail
# the PFAL bench on its RC-extracted layout (the latch keeps the previous cycle's value), and
# its layout must not match the "pfet" variant of the hand-written CDL (which has the diodes) in LVS.
# olrow_pfal__pxor3_1: dual-rail PFAL three-input XOR, Y = A ^ B ^ C (the full-adder sum;
# the carry is pmaj3_1). OBDD trees: nc1/nc0 = VPC via C_H/C_L; nx1 = B ^ C, nx0 = !(B ^ C);
# Y_H = A_H to nx0 | A_L to nx1; Y_L = A_H to nx1 | A_L to nx0.
kind = "pfal"
function = "Y = A ^ B ^ C"
pins = ["A_H", "A_L", "B_H", "B_L", "C_H", "C_L", "Y_H", "Y_L"]
kit_nearest = ["sky130_fd_sc_hd__xor3_1"]

[devices]
PH = { type = "pullup", w = 840, g = "Y_L", s = "VPC", d = "Y_H" }
PL = { type = "pullup", w = 840, g = "Y_H", s = "VPC", d = "Y_L" }
NH = { type = "nfet", w = 840, g = "Y_L", s = "VGND", d = "Y_H" }
NL = { type = "nfet", w = 840, g = "Y_H", s = "VGND", d = "Y_L" }
TC_H = { type = "nfet", w = 840, g = "C_H", s = "VPC", d = "nc1" }
TC_L = { type = "nfet", w = 840, g = "C_L", s = "VPC", d = "nc0" }
TB_H1 = { type = "nfet", w = 840, g = "B_H", s = "nc0", d = "nx1" }
TB_L1 = { type = "nfet", w = 840, g = "B_L", s = "nc1", d = "nx1" }
TB_H0 = { type = "nfet", w = 840, g = "B_H", s = "nc1", d = "nx0" }
TB_L0 = { type = "nfet", w = 840, g = "B_L", s = "nc0", d = "nx0" }
TA_H1 = { type = "nfet", w = 840, g = "A_H", s = "nx0", d = "Y_H" }
TA_L1 = { type = "nfet", w = 840, g = "A_L", s = "nx1", d = "Y_H" }
TA_H0 = { type = "nfet", w = 840, g = "A_H", s = "nx1", d = "Y_L" }
TA_L0 = { type = "nfet", w = 840, g = "A_L", s = "nx0", d = "Y_L" }

[rows]
p = [["PH", "PL"]]
n = [["NH", "NL"], ["TC_H", "TC_L", "TB_H1", "TA_L1", "TA_H1", "TB_H0", "TB_L1", "TA_H0", "TA_L0", "TB_L0"]]
