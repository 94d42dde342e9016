* olrow_pfal__prxor2_1: target bit of the reversible dual-rail PFAL Feynman (CNOT) gate (ref 000
* eq. 2), written by hand. Forward Y = A xor B from the previous stage's rails (pxor2_1's OBDD).
* Recovery Y = P from the next stage's copy of Y (a buffer stage): nfets TRH/TRL from VPC to
* Y_H/Y_L (ref 000 Fig. 1). The control bit is a prbuf_1; the inverse recovering the gate's
* inputs is olrow_pfal__prxor2_1_pre (stage before).
* Latch: cross-coupled pfet_01v8_lvt pull-ups (L 0.35, sources VPC, bulk VPWR) and a cross-coupled
* nfet pair to VGND. All nfets W 0.84 L 0.15. 12 devices (2 pfet, 10 nfet).
.subckt olrow_pfal__prxor2_1 A_H A_L B_H B_L P_H P_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H nb1 B_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L nb0 B_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1 Y_H A_H nb0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1 Y_H A_L nb1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H0 Y_L A_H nb1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L0 Y_L A_L nb0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRH Y_H P_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRL Y_L P_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
