* olrow_pfal__prmux2_1: reversible dual-rail PFAL multiplexer bit, written by hand. Forward
* Y = A ? B : C (ns1/ns0 = VPC via A_H/A_L, then B or C to Y_H/Y_L); recovery Y = P (nfets
* TRH/TRL from VPC, gated by the next stage's copy of Y). 12 devices (2 pfet, 10 nfet).
* Latch: cross-coupled pfet_01v8_lvt pull-ups (L 0.35, sources VPC, bulk VPWR) and a cross-coupled
* nfet pair to VGND. All nfets W 0.84 L 0.15.
.subckt olrow_pfal__prmux2_1 A_H A_L B_H B_L C_H C_L P_H P_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H ns1 A_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L ns0 A_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H Y_H B_H ns1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L Y_L B_L ns1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_H Y_H C_H ns0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_L Y_L C_L ns0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRH Y_H P_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRL Y_L P_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
