* olrow_pfal__decap_8: decoupling capacitor (8 sites): decap_4's tie pair with 1.0 um gates, each
* device as two parallel fingers: the nfets' gate (net hi, held at VPWR) over their VGND
* channels, the pfets' gate (net lo, held at VGND) over their VPWR channels. Hand-written schematic.
.subckt olrow_pfal__decap_8 VPWR VGND VPC VPB VNB
XMN_0 lo hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=1.0
XMN_1 lo hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=1.0
XMP_0 hi lo VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=1.0
XMP_1 hi lo VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=1.0
.ends
