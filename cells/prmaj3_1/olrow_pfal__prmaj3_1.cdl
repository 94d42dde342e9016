* olrow_pfal__prmaj3_1: reversible dual-rail PFAL majority bit, written by hand. Forward
* Y = MAJ(A, B, C) (pmaj3_1's tree); recovery Y = P (nfets TRH/TRL from VPC, gated by the next
* stage's copy of Y). 16 devices (2 pfet, 14 nfet).
* Latch: cross-coupled pfet_01v8_lvt pull-ups (L 0.35, sources VPC, bulk VPWR) and a cross-coupled
* nfet pair to VGND. All nfets W 0.84 L 0.15.
.subckt olrow_pfal__prmaj3_1 A_H A_L B_H B_L C_H C_L P_H P_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1 Y_H A_H nh1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H1 nh1 B_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H2 Y_H A_H nh2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H2 Y_H B_H nh2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_H nh2 C_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1 Y_L A_L nl1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L1 nl1 B_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L2 Y_L A_L nl2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L2 Y_L B_L nl2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_L nl2 C_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRH Y_H P_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRL Y_L P_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
