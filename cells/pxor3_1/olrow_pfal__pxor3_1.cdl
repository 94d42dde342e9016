* olrow_pfal__pxor3_1: dual-rail PFAL XOR3, Y = A xor B xor C (full-adder sum).
* Trees (DCVSL/OBDD; A next to the outputs, then B, C next to VPC; C and B levels shared):
* nc1 = VPC via C_H, nc0 = VPC via C_L;
* nx1 = B_H to nc0 | B_L to nc1 (= B xor C), nx0 = B_H to nc1 | B_L to nc0 (= !(B xor C));
* Y_H = A_H to nx0 | A_L to nx1; Y_L = A_H to nx1 | A_L to nx0.
* Plus cross-coupled pfet pull-ups (sources VPC, bulk VPB, the n-well pin, tied to VPWR by the row's taps) and nfet pair to VGND; nfet bodies on VNB (the substrate pin).
* 14 devices (2 pfet, 12 nfet; 10 in the trees), all W 0.84; nfets L 0.15, pull-ups pfet_01v8_lvt L 0.35. Hand-written schematic.
* Pull-up variant "pfet" (pfet_01v8 L 0.15 pull-ups, template pfal_pullup): four more devices, the lines
* marked *@pfet: discharge diodes nfet_01v8_lvt 2 x W 0.84 (gate = drain = output, source = VPC) that take
* each output rail down to about 0.6 V after VPC's fall, where the pfet pull-ups leave ~0.8 V that
* made the latch keep the previous cycle's value; W 0.84 still lost two vectors at ss (reports/pullup.md).
.subckt olrow_pfal__pxor3_1 A_H A_L B_H B_L C_H C_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_H nc1 C_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_L nc0 C_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H1 nx1 B_H nc0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L1 nx1 B_L nc1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_H0 nx0 B_H nc1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_L0 nx0 B_L nc0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1 Y_H A_H nx0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1 Y_H A_L nx1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H0 Y_L A_H nx1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L0 Y_L A_L nx0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
*@pfet XDH_0 Y_H Y_H VPC VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
*@pfet XDH_1 Y_H Y_H VPC VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
*@pfet XDL_0 Y_L Y_L VPC VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
*@pfet XDL_1 Y_L Y_L VPC VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends
