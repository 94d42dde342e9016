* olrow_pfal__pbuf_1: dual-rail PFAL buffer, Y = A. Trees: F = A_H (VPC to Y_H), !F = A_L (VPC to Y_L);
* cross-coupled pfet pull-ups (sources VPC, bulk VPB, the n-well pin, tied to VPWR by the row's taps), cross-coupled nfet pair to VGND; nfet bodies on VNB (the substrate pin).
* 6 devices (2 pfet, 4 nfet), all W 0.84; nfets L 0.15, pull-ups pfet_01v8_lvt L 0.35. Hand-written schematic.
.subckt olrow_pfal__pbuf_1 A_H A_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTH Y_H A_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTL Y_L A_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
