* olrow_pfal__buf_4: static buffer x4, X = A: an input stage of two parallel fingers, an
* output stage of four. Hand-written schematic.
.subckt olrow_pfal__buf_4 A X VPWR VGND VPC VPB VNB
XMN1_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1_1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1_1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN2_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2_2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2_3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
