* olrow_pfal__pandxor_2: dual-rail PFAL AND-XOR x2, Y = (A.B) xor C (the irreversible Toffoli target).
* Trees (OBDD): nc1/nc0 = VPC via C_H/C_L; nbx = B ? nc0 : nc1, nbn = B ? nc1 : nc0;
* Y_H = A_H to nbx | A_L to nc1; Y_L = A_H to nbn | A_L to nc0.
* Cross-coupled pfet pull-ups (sources VPC, bulk VPB, the n-well pin, tied to VPWR by the row's taps), cross-coupled nfet pair to VGND; nfet bodies on VNB (the substrate pin).
* Every device of the x1 cell doubled as two parallel fingers (W 0.84; nfets L 0.15, pull-ups pfet_01v8_lvt L 0.35), suffixes _0 _1; the layout
* draws each pair as one 2-finger device, which extracts as two W 0.84 devices.
* 28 devices (4 pfet, 24 nfet). Hand-written schematic.
.subckt olrow_pfal__pandxor_2 A_H A_L B_H B_L C_H C_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH_0 Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPH_1 Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL_0 Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL_1 Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH_0 Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNH_1 Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL_0 Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL_1 Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_H_0 nc1 C_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_H_1 nc1 C_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_L_0 nc0 C_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_L_1 nc0 C_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_HX_0 nbx B_H nc0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_HX_1 nbx B_H nc0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_LX_0 nbx B_L nc1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_LX_1 nbx B_L nc1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_HN_0 nbn B_H nc1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_HN_1 nbn B_H nc1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_LN_0 nbn B_L nc0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_LN_1 nbn B_L nc0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1_0 Y_H A_H nbx VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1_1 Y_H A_H nbx VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1_0 Y_H A_L nc1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1_1 Y_H A_L nc1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H0_0 Y_L A_H nbn VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H0_1 Y_L A_H nbn VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L0_0 Y_L A_L nc0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L0_1 Y_L A_L nc0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
