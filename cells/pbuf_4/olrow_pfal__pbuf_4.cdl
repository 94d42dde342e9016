* olrow_pfal__pbuf_4: dual-rail PFAL buffer x4, Y = A. Trees: F = A_H (VPC to Y_H), !F = A_L (VPC to Y_L);
* cross-coupled pfet pull-ups (sources VPC, bulk VPB, the n-well pin, tied to VPWR by the row's taps), cross-coupled nfet pair to VGND; nfet bodies on VNB (the substrate pin).
* Every device of pbuf_1 quadrupled as four parallel fingers (W 0.84; L 0.15, pull-ups lvt L 0.35) (suffixes _0.._3; the
* layout draws them as one 4-finger device, which extracts as four W 0.84 devices):
* 24 devices (8 pfet, 16 nfet). Hand-written schematic.
.subckt olrow_pfal__pbuf_4 A_H A_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH_0 Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPH_1 Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPH_2 Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPH_3 Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL_0 Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL_1 Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL_2 Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL_3 Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH_0 Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNH_1 Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNH_2 Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNH_3 Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL_0 Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL_1 Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL_2 Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL_3 Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTH_0 Y_H A_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTH_1 Y_H A_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTH_2 Y_H A_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTH_3 Y_H A_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTL_0 Y_L A_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTL_1 Y_L A_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTL_2 Y_L A_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTL_3 Y_L A_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
