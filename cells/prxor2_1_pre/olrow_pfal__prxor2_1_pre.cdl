* olrow_pfal__prxor2_1_pre: recovery-side companion of olrow_pfal__prxor2_1 (the target's input bit
* in the stage before the Feynman gate), written by hand. Forward Y = B: nfets TFH/TFL from VPC
* gated by B_H/B_L. Recovery Y = P xor Q, the inverse Feynman on the gate's outputs (next stage):
* pxor2_1's OBDD with inputs P, Q between VPC and Y_H/Y_L.
* Latch: cross-coupled pfet_01v8_lvt pull-ups (L 0.35, sources VPC, bulk VPWR) and a cross-coupled
* nfet pair to VGND. All nfets W 0.84 L 0.15. 12 devices (2 pfet, 10 nfet).
.subckt olrow_pfal__prxor2_1_pre B_H B_L P_H P_L Q_H Q_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFH Y_H B_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFL Y_L B_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTQ_H nq1 Q_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTQ_L nq0 Q_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTP_H1 Y_H P_H nq0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTP_L1 Y_H P_L nq1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTP_H0 Y_L P_H nq1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTP_L0 Y_L P_L nq0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
