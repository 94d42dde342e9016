* olrow_pfal__pruma_1: ref 003's unmajority (undo) block in reversible dual-rail PFAL, written by
* hand from the library's reversible multiplexer bit (its hand-written CDL, included):
* P = A ? C : B (Cout), Q = A ? !C : B (S), R = A ? B : C (A); recovery from the next stage's
* NP, NQ, NR. 36 devices (6 pfet, 30 nfet).
* The block holds a tap cell at each end (no devices), which ties every part's n-well (VPB) to
* VPWR and its substrate (VNB) to VGND: the block has no body pins of its own.
.include "../prmux2_1/olrow_pfal__prmux2_1.cdl"
.subckt olrow_pfal__pruma_1 A_H A_L B_H B_L C_H C_L NP_H NP_L NQ_H NQ_L NR_H NR_L P_H P_L Q_H Q_L R_H R_L VPC VPWR VGND
XP A_H A_L C_H C_L B_H B_L NP_H NP_L P_H P_L VPC VPWR VGND VPWR VGND olrow_pfal__prmux2_1
XQ A_H A_L C_L C_H B_H B_L NQ_H NQ_L Q_H Q_L VPC VPWR VGND VPWR VGND olrow_pfal__prmux2_1
XR A_H A_L B_H B_L C_H C_L NR_H NR_L R_H R_L VPC VPWR VGND VPWR VGND olrow_pfal__prmux2_1
.ends
