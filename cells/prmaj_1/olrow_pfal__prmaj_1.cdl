* olrow_pfal__prmaj_1: ref 003's majority (do) block in reversible dual-rail PFAL, written by hand
* from the library's reversible bit cells (their hand-written CDLs, included): P = A xor B
* (prxor2_1), Q = MAJ(A, !B, C) (prmaj3_1 on B's complement), R = MAJ(A, B, C) (prmaj3_1);
* recovery from the next stage's NP, NQ, NR. 44 devices (6 pfet, 38 nfet).
* The block holds a tap cell at each end (no devices), which ties every part's n-well (VPB) to
* VPWR and its substrate (VNB) to VGND: the block has no body pins of its own.
.include "../prxor2_1/olrow_pfal__prxor2_1.cdl"
.include "../prmaj3_1/olrow_pfal__prmaj3_1.cdl"
.subckt olrow_pfal__prmaj_1 A_H A_L B_H B_L C_H C_L NP_H NP_L NQ_H NQ_L NR_H NR_L P_H P_L Q_H Q_L R_H R_L VPC VPWR VGND
XP A_H A_L B_H B_L NP_H NP_L P_H P_L VPC VPWR VGND VPWR VGND olrow_pfal__prxor2_1
XQ A_H A_L B_L B_H C_H C_L NQ_H NQ_L Q_H Q_L VPC VPWR VGND VPWR VGND olrow_pfal__prmaj3_1
XR A_H A_L B_H B_L C_H C_L NR_H NR_L R_H R_L VPC VPWR VGND VPWR VGND olrow_pfal__prmaj3_1
.ends
