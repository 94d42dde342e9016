* olrow_pfal__pxor2_2: dual-rail PFAL XOR2 x2, Y = A xor B (read with Y_H/Y_L exchanged it is XNOR2).
* Trees (DCVSL/OBDD, B level shared): nb1 = VPC via B_H, nb0 = VPC via B_L;
* Y_H = A_H to nb0 | A_L to nb1; Y_L = A_H to nb1 | A_L to nb0.
* Cross-coupled pfet pull-ups (sources VPC, bulk VPB, the n-well pin, tied to VPWR by the row's taps), cross-coupled nfet pair to VGND; nfet bodies on VNB (the substrate pin).
* Every device of the x1 cell doubled as two parallel fingers (W 0.84; nfets L 0.15, pull-ups pfet_01v8_lvt L 0.35), suffixes _0 _1; the layout
* draws each pair as one 2-finger device, which extracts as two W 0.84 devices.
* 20 devices (4 pfet, 16 nfet). Hand-written schematic.
.subckt olrow_pfal__pxor2_2 A_H A_L B_H B_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH_0 Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPH_1 Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL_0 Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL_1 Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH_0 Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNH_1 Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL_0 Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL_1 Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H_0 nb1 B_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H_1 nb1 B_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L_0 nb0 B_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L_1 nb0 B_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1_0 Y_H A_H nb0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1_1 Y_H A_H nb0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1_0 Y_H A_L nb1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1_1 Y_H A_L nb1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H0_0 Y_L A_H nb1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H0_1 Y_L A_H nb1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L0_0 Y_L A_L nb0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L0_1 Y_L A_L nb0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
