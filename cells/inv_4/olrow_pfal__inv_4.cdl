* olrow_pfal__inv_4: static inverter x4, Y = !A: each device of inv_1 as four parallel fingers. Hand-written schematic.
.subckt olrow_pfal__inv_4 A Y VPWR VGND VPC VPB VNB
XMN_0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP_2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP_3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
