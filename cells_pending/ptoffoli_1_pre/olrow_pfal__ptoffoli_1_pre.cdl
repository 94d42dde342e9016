* olrow_pfal__ptoffoli_1_pre: recovery-side companion of olrow_pfal__ptoffoli_1 (the C bit of the
* stage before the Toffoli), written by hand. Forward Y = C: nfets TFH/TFL from VPC gated by C_H/C_L.
* Recovery Y = (P.Q) xor R, the inverse Toffoli on the gate's outputs (next stage): the AND-XOR OBDD
* of pandxor_1 with inputs P, Q, R, between VPC and Y_H/Y_L (ref 000 section V).
* Latch: cross-coupled pfet_01v8_lvt pull-ups (L 0.35, sources VPC, bulk VPWR) and a cross-coupled
* nfet pair to VGND. nfets L 0.15, W 0.84 except the recovery tree's, W 1.26: its three nfets in
* series left 0.105 V on the rail at the end of the ramp at ss (0.1 V bound) at W 0.84.
* 16 devices (2 pfet, 14 nfet).
.subckt olrow_pfal__ptoffoli_1_pre C_H C_L P_H P_L Q_H Q_L R_H R_L Y_H Y_L VPC VPWR VGND
XPH Y_H Y_L VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFH Y_H C_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFL Y_L C_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTR_H cc1 R_H VPC VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTR_L cc0 R_L VPC VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTQ_HX cbx Q_H cc0 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTQ_LX cbx Q_L cc1 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTQ_HN cbn Q_H cc1 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTQ_LN cbn Q_L cc0 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTP_H1 Y_H P_H cbx VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTP_L1 Y_H P_L cc1 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTP_H0 Y_L P_H cbn VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTP_L0 Y_L P_L cc0 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends
