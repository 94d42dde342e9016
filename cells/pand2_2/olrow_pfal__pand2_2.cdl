* olrow_pfal__pand2_2: dual-rail PFAL AND2 x2, Y = A.B (read with Y_H/Y_L exchanged it is NAND2).
* Trees (DCVSL): F = series A_H-B_H from Y_H to VPC (inner node n1); !F = parallel A_L, B_L from Y_L to VPC.
* Cross-coupled pfet pull-ups (sources VPC, bulk VPB, the n-well pin, tied to VPWR by the row's taps), cross-coupled nfet pair to VGND; nfet bodies on VNB (the substrate pin).
* Every device of the x1 cell doubled as two parallel fingers (W 0.84; nfets L 0.15, pull-ups pfet_01v8_lvt L 0.35), suffixes _0 _1; the layout
* draws each pair as one 2-finger device, which extracts as two W 0.84 devices.
* 16 devices (4 pfet, 12 nfet). Hand-written schematic.
.subckt olrow_pfal__pand2_2 A_H A_L B_H B_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH_0 Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPH_1 Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL_0 Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL_1 Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH_0 Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNH_1 Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL_0 Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL_1 Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H_0 Y_H A_H n1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H_1 Y_H A_H n1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H_0 n1 B_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H_1 n1 B_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L_0 Y_L A_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L_1 Y_L A_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L_0 Y_L B_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L_1 Y_L B_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
