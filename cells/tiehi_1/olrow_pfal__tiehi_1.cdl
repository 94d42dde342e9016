* olrow_pfal__tiehi_1: tie-high. A cross-coupled pair holds HI at VPWR through the
* pfet and its own gate net lo at VGND through the nfet; no gate sees a rail directly.
.subckt olrow_pfal__tiehi_1 HI VPWR VGND VPC VPB VNB
XMN lo HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP HI lo VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
