* olrow_pfal__pmaj3_1: dual-rail PFAL majority, Y = MAJ(A,B,C) = A.B + C.(A+B) (full-adder carry).
* Trees (DCVSL, self-dual series-parallel; 2 devices deep at most):
* F: Y_H to VPC via A_H-B_H in series, or via (A_H | B_H) in parallel then C_H;
* !F: the same with the _L rails (MAJ is self-dual), from Y_L.
* Plus cross-coupled pfet pull-ups (sources VPC, bulk VPB, the n-well pin, tied to VPWR by the row's taps) and nfet pair to VGND; nfet bodies on VNB (the substrate pin).
* 14 devices (2 pfet, 12 nfet; 10 in the trees), all W 0.84; nfets L 0.15, pull-ups pfet_01v8_lvt L 0.35. Hand-written schematic.
* Pull-up variant "pfet" (pfet_01v8 L 0.15 pull-ups, template pfal_pullup): two more devices, the lines
* marked *@pfet: discharge diodes nfet_01v8_lvt W 0.84 (gate = drain = output, source = VPC) that take
* each output rail down to about 0.6 V after VPC's fall, where the pfet pull-ups leave ~0.8 V that
* made the latch keep the previous cycle's value (reports/pullup.md).
.subckt olrow_pfal__pmaj3_1 A_H A_L B_H B_L C_H C_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1 Y_H A_H nh1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H1 nh1 B_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H2 Y_H A_H nh2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H2 Y_H B_H nh2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_H nh2 C_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1 Y_L A_L nl1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L1 nl1 B_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L2 Y_L A_L nl2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L2 Y_L B_L nl2 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_L nl2 C_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
*@pfet XDH Y_H Y_H VPC VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
*@pfet XDL Y_L Y_L VPC VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends
