* olrow_pfal__inv_1: static inverter, Y = !A. Hand-written schematic.
.subckt olrow_pfal__inv_1 A Y VPWR VGND VPC VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
