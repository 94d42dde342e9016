* olrow_pfal__prmaj3_1_pre: recovery-side companion bit, written by hand. Forward Y = D (nfets
* TFH/TFL from VPC); recovery Y = MAJ(P, Q, R) from the next stage's rails (pmaj3_1's tree on
* P, Q, R). 16 devices (2 pfet, 14 nfet).
* Latch: cross-coupled pfet_01v8_lvt pull-ups (L 0.35, sources VPC, bulk VPWR) and a cross-coupled
* nfet pair to VGND. All nfets W 0.84 L 0.15.
.subckt olrow_pfal__prmaj3_1_pre D_H D_L P_H P_L Q_H Q_L R_H R_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTP_H1 Y_H P_H nh1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTQ_H1 nh1 Q_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTP_H2 Y_H P_H nh2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTQ_H2 Y_H Q_H nh2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTR_H nh2 R_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTP_L1 Y_L P_L nl1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTQ_L1 nl1 Q_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTP_L2 Y_L P_L nl2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTQ_L2 Y_L Q_L nl2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTR_L nl2 R_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFH Y_H D_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFL Y_L D_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
