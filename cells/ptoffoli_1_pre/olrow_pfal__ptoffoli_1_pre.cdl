* olrow_pfal__ptoffoli_1_pre: recovery-side companion of olrow_pfal__ptoffoli_1 (the C bit of the
* stage before the Toffoli), written by hand. Forward Y = C: nfets TFH/TFL from VPC gated by C_H/C_L.
* Recovery Y = (P.Q) xor R, the inverse Toffoli on the gate's outputs (next stage), between VPC and
* Y_H/Y_L (ref 000 section V): ptoffoli_1's OBDD on P, Q, R: np1 = VPC via P_H; m0 = VPC via P_L
* or np1 via Q_L; nq1 = np1 via Q_H; Y_H = m0 via R_H | nq1 via R_L; Y_L = m0 via R_L | nq1 via R_H.
* Latch: cross-coupled pfet_01v8_lvt pull-ups (L 0.35, sources VPC, bulk VPB) and a cross-coupled
* nfet pair to VGND. nfets L 0.15, W 0.84 except the recovery tree's, W 1.26: three nfets in series
* left 0.105 V on the rail at the end of the ramp at ss (0.1 V bound) at W 0.84.
* 14 devices (2 pfet, 12 nfet).
.subckt olrow_pfal__ptoffoli_1_pre C_H C_L P_H P_L Q_H Q_L R_H R_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFH Y_H C_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFL Y_L C_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTP_H np1 P_H VPC VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTP_L m0 P_L VPC VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTQ_L m0 Q_L np1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTQ_H nq1 Q_H np1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTR_H0 Y_H R_H m0 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTR_L0 Y_L R_L m0 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTR_L1 Y_H R_L nq1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XTR_H1 Y_L R_H nq1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends
