* olrow_pfal__por2_1: dual-rail PFAL OR2, Y = A+B (read with Y_H/Y_L exchanged it is NOR2).
* Trees (DCVSL): F = parallel A_H, B_H from Y_H to VPC; !F = series A_L-B_L from Y_L to VPC.
* Plus cross-coupled pfet pull-ups (sources VPC, bulk VPB, the n-well pin, tied to VPWR by the row's taps) and nfet pair to VGND; nfet bodies on VNB (the substrate pin).
* 8 devices (2 pfet, 6 nfet), all W 0.84; nfets L 0.15, pull-ups pfet_01v8_lvt L 0.35. Hand-written schematic.
.subckt olrow_pfal__por2_1 A_H A_L B_H B_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H Y_H A_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H Y_H B_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L Y_L A_L n1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L n1 B_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
