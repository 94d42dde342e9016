* olrow_pfal__pmaj3_2: dual-rail PFAL majority x2, Y = MAJ(A,B,C) = A.B + C.(A+B) (full-adder carry).
* Trees (DCVSL, self-dual): F: Y_H to VPC via A_H-B_H in series (node nh1), or via (A_H | B_H)
* then C_H (node nh2); !F: the same with the _L rails from Y_L (nodes nl1, nl2).
* Cross-coupled pfet pull-ups (sources VPC, bulk VPB, the n-well pin, tied to VPWR by the row's taps), cross-coupled nfet pair to VGND; nfet bodies on VNB (the substrate pin).
* Every device of the x1 cell doubled as two parallel fingers (W 0.84; nfets L 0.15, pull-ups pfet_01v8_lvt L 0.35), suffixes _0 _1; the layout
* draws each pair as one 2-finger device, which extracts as two W 0.84 devices.
* 28 devices (4 pfet, 24 nfet). Hand-written schematic.
.subckt olrow_pfal__pmaj3_2 A_H A_L B_H B_L C_H C_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH_0 Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPH_1 Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL_0 Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL_1 Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH_0 Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNH_1 Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL_0 Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL_1 Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1_0 Y_H A_H nh1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1_1 Y_H A_H nh1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H1_0 nh1 B_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H1_1 nh1 B_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H2_0 Y_H A_H nh2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H2_1 Y_H A_H nh2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H2_0 Y_H B_H nh2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H2_1 Y_H B_H nh2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_H_0 nh2 C_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_H_1 nh2 C_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1_0 Y_L A_L nl1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1_1 Y_L A_L nl1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L1_0 nl1 B_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L1_1 nl1 B_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L2_0 Y_L A_L nl2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L2_1 Y_L A_L nl2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L2_0 Y_L B_L nl2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L2_1 Y_L B_L nl2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_L_0 nl2 C_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_L_1 nl2 C_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
