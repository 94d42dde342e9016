* olrow_pfal__decap_8: decoupling capacitor (8 sites): decap_4's tie pair with 2.4 um gates:
* the nfet's gate (net hi, held at VPWR) over its VGND channel, the pfet's gate (net lo, held
* at VGND) over its VPWR channel. Hand-written schematic.
.subckt olrow_pfal__decap_8 VPWR VGND VPC VPB VNB
XMN lo hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=2.4
XMP hi lo VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=2.4
.ends
