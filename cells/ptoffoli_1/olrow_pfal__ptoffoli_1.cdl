* olrow_pfal__ptoffoli_1: reversible dual-rail PFAL Toffoli (ref 000 sections III-V), P = A, Q = B,
* R = (A.B) xor C, with complete recovery paths. Two subcircuits, because a reversible gate "exists
* between two adjacent power-clocks" (ref 000 V):
*  - olrow_pfal__ptoffoli_1 (the gate, stage k): forward trees from the stage k-1 outputs A, B, C:
*    buffers for P and Q, the AND-XOR tree of pandxor_1 (ref 000 Fig. 2) for R; recovery trees
*    (Fig. 1, nfets from VPC to each output rail) gated by the stage k+1 copies NP, NQ, NR of P, Q, R
*    (the next stage is a buffer stage, so the recovery trees are buffers).
*  - olrow_pfal__ptoffoli_1_pre (stage k-1): forward buffers A->YA, B->YB, C->YC from stage k-2;
*    recovery trees computing the inverse Toffoli from the gate's outputs P, Q, R:
*    YA = P, YB = Q, YC = (P.Q) xor R (the same AND-XOR tree, inputs P, Q, R).
*  - olrow_pfal__prbuf_1: reversible PFAL buffer (Fig. 1): Y = A forward, Y = P recovery.
* Every output pair: cross-coupled pfet_01v8_lvt pull-ups (L 0.35, sources VPC, bulk VPWR) and a
* cross-coupled nfet pair to VGND. All nfets W 0.84 L 0.15. Generated once by hand-run script; hand-checked.
* Devices: ptoffoli_1 32 (6 pfet, 26 nfet), ptoffoli_1_pre 32 (6 pfet, 26 nfet), prbuf_1 8 (2 pfet, 6 nfet).
.subckt olrow_pfal__prbuf_1 A_H A_L P_H P_L Y_H Y_L VPC VPWR VGND
XPH Y_H Y_L VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFH Y_H A_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTFL Y_L A_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRH Y_H P_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTRL Y_L P_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
.subckt olrow_pfal__ptoffoli_1 A_H A_L B_H B_L C_H C_L NP_H NP_L NQ_H NQ_L NR_H NR_L P_H P_L Q_H Q_L R_H R_L VPC VPWR VGND
* P = A (forward), P = NP (recovery)
XPPH P_H P_L VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPPL P_L P_H VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPNH P_H P_L VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPNL P_L P_H VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPFH P_H A_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPFL P_L A_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPRH P_H NP_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPRL P_L NP_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* Q = B (forward), Q = NQ (recovery)
XQPH Q_H Q_L VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XQPL Q_L Q_H VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XQNH Q_H Q_L VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XQNL Q_L Q_H VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XQFH Q_H B_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XQFL Q_L B_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XQRH Q_H NQ_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XQRL Q_L NQ_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* R = (A.B) xor C (forward AND-XOR tree), R = NR (recovery)
XRPH R_H R_L VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XRPL R_L R_H VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XRNH R_H R_L VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRNL R_L R_H VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRFC_H rf_c1 C_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRFC_L rf_c0 C_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRFB_HX rf_bx B_H rf_c0 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRFB_LX rf_bx B_L rf_c1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRFB_HN rf_bn B_H rf_c1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRFB_LN rf_bn B_L rf_c0 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRFA_H1 R_H A_H rf_bx VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRFA_L1 R_H A_L rf_c1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRFA_H0 R_L A_H rf_bn VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRFA_L0 R_L A_L rf_c0 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRRH R_H NR_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XRRL R_L NR_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
.subckt olrow_pfal__ptoffoli_1_pre A_H A_L B_H B_L C_H C_L P_H P_L Q_H Q_L R_H R_L YA_H YA_L YB_H YB_L YC_H YC_L VPC VPWR VGND
* YA = A (forward), YA = P (recovery)
XAPH YA_H YA_L VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XAPL YA_L YA_H VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XANH YA_H YA_L VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XANL YA_L YA_H VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XAFH YA_H A_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XAFL YA_L A_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XARH YA_H P_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XARL YA_L P_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* YB = B (forward), YB = Q (recovery)
XBPH YB_H YB_L VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XBPL YB_L YB_H VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XBNH YB_H YB_L VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XBNL YB_L YB_H VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XBFH YB_H B_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XBFL YB_L B_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XBRH YB_H Q_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XBRL YB_L Q_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* YC = C (forward), YC = (P.Q) xor R (recovery: the inverse Toffoli's AND-XOR tree)
XCPH YC_H YC_L VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XCPL YC_L YC_H VPC VPWR sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XCNH YC_H YC_L VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCNL YC_L YC_H VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCFH YC_H C_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCFL YC_L C_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCRC_H cr_c1 R_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCRC_L cr_c0 R_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCRB_HX cr_bx Q_H cr_c0 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCRB_LX cr_bx Q_L cr_c1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCRB_HN cr_bn Q_H cr_c1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCRB_LN cr_bn Q_L cr_c0 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCRA_H1 YC_H P_H cr_bx VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCRA_L1 YC_H P_L cr_c1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCRA_H0 YC_L P_H cr_bn VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCRA_L0 YC_L P_L cr_c0 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
