* olrow_pfal__pruma_1_pre: recovery-side companion of olrow_pfal__pruma_1, written by hand from the
* library's prxor2_1_pre and prmaj3_1_pre bits (their hand-written CDLs, included). Forward
* YA = A, YB = B, YC = C; recovery, the inverse UMA of the next stage's P (Cout), Q (S), R (A):
* YA = P xor Q, YB = MAJ(P, Q, R), YC = MAJ(P, !Q, R). 44 devices (6 pfet, 38 nfet).
* The block holds a tap cell at each end (no devices), which ties every part's n-well (VPB) to
* VPWR and its substrate (VNB) to VGND: the block has no body pins of its own.
.include "../prxor2_1_pre/olrow_pfal__prxor2_1_pre.cdl"
.include "../prmaj3_1_pre/olrow_pfal__prmaj3_1_pre.cdl"
.subckt olrow_pfal__pruma_1_pre A_H A_L B_H B_L C_H C_L P_H P_L Q_H Q_L R_H R_L YA_H YA_L YB_H YB_L YC_H YC_L VPC VPWR VGND
XA A_H A_L P_H P_L Q_H Q_L YA_H YA_L VPC VPWR VGND VPWR VGND olrow_pfal__prxor2_1_pre
XB B_H B_L P_H P_L Q_H Q_L R_H R_L YB_H YB_L VPC VPWR VGND VPWR VGND olrow_pfal__prmaj3_1_pre
XC C_H C_L P_H P_L Q_L Q_H R_H R_L YC_H YC_L VPC VPWR VGND VPWR VGND olrow_pfal__prmaj3_1_pre
.ends
