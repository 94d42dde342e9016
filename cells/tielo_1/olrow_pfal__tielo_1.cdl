* olrow_pfal__tielo_1: tie-low. The same cross-coupled pair as tie-high; LO is the
* nfet's drain, held at VGND while the pfet holds the nfet's gate net hi at VPWR.
.subckt olrow_pfal__tielo_1 LO VPWR VGND VPC VPB VNB
XMN LO hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP hi LO VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
