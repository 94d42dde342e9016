* olrow_pfal__pxor2_1: dual-rail PFAL XOR2, Y = A xor B (read with Y_H/Y_L exchanged it is XNOR2;
* the Feynman target). Trees (DCVSL/OBDD, A next to the outputs, B next to VPC, B level shared):
* nb1 = VPC via B_H, nb0 = VPC via B_L; Y_H = A_H to nb0 | A_L to nb1; Y_L = A_H to nb1 | A_L to nb0.
* Plus cross-coupled pfet pull-ups (sources VPC, bulk VPB, the n-well pin, tied to VPWR by the row's taps) and nfet pair to VGND; nfet bodies on VNB (the substrate pin).
* 10 devices (2 pfet, 8 nfet; 6 in the trees), all W 0.84; nfets L 0.15, pull-ups pfet_01v8_lvt L 0.35. Hand-written schematic.
.subckt olrow_pfal__pxor2_1 A_H A_L B_H B_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H nb1 B_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L nb0 B_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1 Y_H A_H nb0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1 Y_H A_L nb1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H0 Y_L A_H nb1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L0 Y_L A_L nb0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
