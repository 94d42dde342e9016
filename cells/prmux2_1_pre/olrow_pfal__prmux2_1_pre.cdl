* olrow_pfal__prmux2_1_pre: recovery-side companion bit, written by hand. Forward Y = D (nfets
* TFH/TFL from VPC); recovery Y = P ? Q : R from the next stage's rails (ns1/ns0 = VPC via
* P_H/P_L, then Q or R to Y_H/Y_L). 12 devices (2 pfet, 10 nfet).
* Latch: cross-coupled pfet_01v8_lvt pull-ups (L 0.35, sources VPC, bulk VPWR) and a cross-coupled
* nfet pair to VGND. All nfets W 0.84 L 0.15.
.subckt olrow_pfal__prmux2_1_pre D_H D_L P_H P_L Q_H Q_L R_H R_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTP_H ns1 P_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTP_L ns0 P_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTQ_H Y_H Q_H ns1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTQ_L Y_L Q_L ns1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTR_H Y_H R_H ns0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTR_L Y_L R_L ns0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFH Y_H D_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFL Y_L D_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
