* olrow_pfal__ptoffoli_1: target bit of the reversible dual-rail PFAL Toffoli (ref 000 sections
* III-V), written by hand. Forward Y = R = (A.B) xor C from the previous stage's rails, an OBDD with
* A at the top: na1 = VPC via A_H; m0 = VPC via A_L or na1 via B_L; nb1 = na1 via B_H;
* Y_H = m0 via C_H | nb1 via C_L; Y_L = m0 via C_L | nb1 via C_H. Recovery Y = P from the next
* stage's copy of Y (a buffer stage): nfets TRH/TRL from VPC to Y_H/Y_L (Fig. 1). The pass-through
* bits P = A, Q = B are prbuf_1 cells; the inverse Toffoli recovering the gate's inputs is
* olrow_pfal__ptoffoli_1_pre (stage before).
* Latch: cross-coupled pfet_01v8_lvt pull-ups (L 0.35, sources VPC, bulk VPB) and a cross-coupled
* nfet pair to VGND. All nfets W 0.84 L 0.15. 14 devices (2 pfet, 12 nfet).
.subckt olrow_pfal__ptoffoli_1 A_H A_L B_H B_L C_H C_L P_H P_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H na1 A_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L m0 A_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L m0 B_L na1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H nb1 B_H na1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_H0 Y_H C_H m0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_L0 Y_L C_L m0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_L1 Y_H C_L nb1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_H1 Y_L C_H nb1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRH Y_H P_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRL Y_L P_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
