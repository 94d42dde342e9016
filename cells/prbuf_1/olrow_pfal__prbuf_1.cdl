* olrow_pfal__prbuf_1: reversible dual-rail PFAL buffer (ref 000 Fig. 1), written by hand.
* Forward Y = A: nfets TFH/TFL from VPC to Y_H/Y_L gated by the previous stage's A_H/A_L.
* Recovery Y = P: nfets TRH/TRL from VPC to Y_H/Y_L gated by the next stage's P_H/P_L, so the
* asserted rail is discharged into VPC through an nfet down to 0 V while VPC falls.
* Latch: cross-coupled pfet_01v8_lvt pull-ups (L 0.35, sources VPC, bulk VPWR) and a
* cross-coupled nfet pair to VGND. All nfets W 0.84 L 0.15. 8 devices (2 pfet, 6 nfet).
.subckt olrow_pfal__prbuf_1 A_H A_L P_H P_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFH Y_H A_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFL Y_L A_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRH Y_H P_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRL Y_L P_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
