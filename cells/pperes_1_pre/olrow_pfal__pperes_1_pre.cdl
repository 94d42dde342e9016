* olrow_pfal__pperes_1_pre: recovery-side companion of olrow_pfal__pperes_1 (the block of the stage
* before the Peres gate), written by hand from the library's reversible bit cells (their own
* hand-written CDLs, included). Forward YA = A, YB = B, YC = C. Recovery, the inverse Peres on the
* gate's outputs P, Q, R: YA = P (prbuf_1), YB = P xor Q (prxor2_1_pre), YC = (P.!Q) xor R
* (ptoffoli_1_pre with its Q pair on Q_L/Q_H: the complement).
* 34 devices (6 pfet, 28 nfet).
* The block holds a tap cell at each end (no devices), which ties every part's n-well (VPB) to
* VPWR and its substrate (VNB) to VGND: the block has no body pins of its own.
.include "../prbuf_1/olrow_pfal__prbuf_1.cdl"
.include "../prxor2_1_pre/olrow_pfal__prxor2_1_pre.cdl"
.include "../ptoffoli_1_pre/olrow_pfal__ptoffoli_1_pre.cdl"
.subckt olrow_pfal__pperes_1_pre A_H A_L B_H B_L C_H C_L P_H P_L Q_H Q_L R_H R_L YA_H YA_L YB_H YB_L YC_H YC_L VPC VPWR VGND
XA A_H A_L P_H P_L YA_H YA_L VPC VPWR VGND VPWR VGND olrow_pfal__prbuf_1
XB B_H B_L P_H P_L Q_H Q_L YB_H YB_L VPC VPWR VGND VPWR VGND olrow_pfal__prxor2_1_pre
XC C_H C_L P_H P_L Q_L Q_H R_H R_L YC_H YC_L VPC VPWR VGND VPWR VGND olrow_pfal__ptoffoli_1_pre
.ends
