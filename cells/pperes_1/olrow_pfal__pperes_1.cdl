* olrow_pfal__pperes_1: reversible dual-rail PFAL Peres gate (ref 002: P = A, Q = A xor B,
* R = (A.B) xor C), one stage-aligned block, written by hand from the library's reversible bit
* cells (their own hand-written CDLs, included): P = A (prbuf_1, recovery P = NP), Q = A xor B
* (prxor2_1, recovery Q = NQ), R = (A.B) xor C (ptoffoli_1, recovery R = NR).
* 34 devices (6 pfet, 28 nfet).
* The block holds a tap cell at each end (no devices), which ties every part's n-well (VPB) to
* VPWR and its substrate (VNB) to VGND: the block has no body pins of its own.
.include "../prbuf_1/olrow_pfal__prbuf_1.cdl"
.include "../prxor2_1/olrow_pfal__prxor2_1.cdl"
.include "../ptoffoli_1/olrow_pfal__ptoffoli_1.cdl"
.subckt olrow_pfal__pperes_1 A_H A_L B_H B_L C_H C_L NP_H NP_L NQ_H NQ_L NR_H NR_L P_H P_L Q_H Q_L R_H R_L VPC VPWR VGND
XP A_H A_L NP_H NP_L P_H P_L VPC VPWR VGND VPWR VGND olrow_pfal__prbuf_1
XQ A_H A_L B_H B_L NQ_H NQ_L Q_H Q_L VPC VPWR VGND VPWR VGND olrow_pfal__prxor2_1
XR A_H A_L B_H B_L C_H C_L NR_H NR_L R_H R_L VPC VPWR VGND VPWR VGND olrow_pfal__ptoffoli_1
.ends
