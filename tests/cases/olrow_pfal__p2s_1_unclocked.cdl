* Damaged copy of cells/p2s_1/olrow_pfal__p2s_1.cdl: the sampling stacks' clock devices XCH and XCL
* gated by VPWR instead of VPC (an unclocked sampler). The output then follows the next vector's rails
* as soon as they rise, before VPC does: the bench's held samples (just before VPC rises again) must
* fail at every corner (tested in crates/signoff/tests/pfal_schematic.rs).
.subckt olrow_pfal__p2s_1 A_H A_L Y VPC VPWR VGND VPB VNB
XSH qn A_H sh VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCH sh VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XSL q A_L sl VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCL sl VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN1 qn q VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN3 Y qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMH uh A_H VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1 qn q uh VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XML ul A_L VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 q qn ul VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3 Y qn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
