* olrow_pfal__decap_4: decoupling capacitor, the tie pair with long gates: the nfet's
* gate (net hi, held at VPWR) over its VGND channel, the pfet's gate (net lo, held at
* VGND) over its VPWR channel.
.subckt olrow_pfal__decap_4 VPWR VGND VPC VPB VNB
XMN lo hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.61
XMP hi lo VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.61
.ends
