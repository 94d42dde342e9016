* DAMAGED COPY (test input, never a library cell): olrow_pfal__pandxor_1 with the C and A input rails
* exchanged inside the cell (every gate on A_H/A_L now on C_H/C_L and vice versa; ports unchanged),
* so it computes (C.B) xor A instead of (A.B) xor C. Differs e.g. at A=1 B=0 C=0 (correct 0, damaged 1).
* The PFAL truth-table simulation (crates/signoff/src/pfal.rs) must reject it. Hand-written.
.subckt olrow_pfal__pandxor_1 A_H A_L B_H B_L C_H C_L Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_H nc1 A_H VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTC_L nc0 A_L VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_HX nbx B_H nc0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_LX nbx B_L nc1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_HN nbn B_H nc1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTB_LN nbn B_L nc0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H1 Y_H C_H nbx VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L1 Y_H C_L nc1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_H0 Y_L C_H nbn VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTA_L0 Y_L C_L nc0 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
