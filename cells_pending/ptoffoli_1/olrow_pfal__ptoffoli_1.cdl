* olrow_pfal__ptoffoli_1: target bit of the reversible dual-rail PFAL Toffoli (ref 000 sections
* III-V), written by hand. Forward Y = R = (A.B) xor C from the previous stage's rails: the AND-XOR OBDD
* of pandxor_1 (ref 000 Fig. 2). Recovery Y = P from the next stage's copy of Y (a buffer stage):
* nfets TRH/TRL from VPC to Y_H/Y_L (Fig. 1). The pass-through bits P = A, Q = B are prbuf_1 cells;
* the inverse Toffoli recovering the gate's inputs is olrow_pfal__ptoffoli_1_pre (stage before).
* Latch: cross-coupled pfet_01v8_lvt pull-ups (L 0.35, sources VPC, bulk VPWR) and a cross-coupled
* nfet pair to VGND. All nfets W 0.84 L 0.15. 16 devices (2 pfet, 14 nfet).
.subckt olrow_pfal__ptoffoli_1 A_H A_L B_H B_L C_H C_L P_H P_L Y_H Y_L VPC VPWR VGND
XPH Y_H Y_L VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_H nc1 C_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_L nc0 C_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_HX nbx B_H nc0 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_LX nbx B_L nc1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_HN nbn B_H nc1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_LN nbn B_L nc0 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1 Y_H A_H nbx VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1 Y_H A_L nc1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H0 Y_L A_H nbn VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L0 Y_L A_L nc0 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRH Y_H P_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRL Y_L P_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
