* olrow_pfal__decap_8: decoupling capacitor, two of decap_4's tie pairs side by side: in each,
* the nfet's gate (net hi1/hi2, held at VPWR) over its VGND channel, the pfet's gate (net
* lo1/lo2, held at VGND) over its VPWR channel. Hand-written schematic.
.subckt olrow_pfal__decap_8 VPWR VGND VPC VPB VNB
XMN1 lo1 hi1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.61
XMP1 hi1 lo1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.61
XMN2 lo2 hi2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.61
XMP2 hi2 lo2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.61
.ends
