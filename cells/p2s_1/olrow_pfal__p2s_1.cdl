* olrow_pfal__p2s_1: PFAL -> static interface, Y = A, sampled while VPC rises and held.
* Stacks A_H.VPC (pulls qn low) and A_L.VPC (pulls q low) set a static latch (q, qn on
* VPWR/VGND); each latch pull-up runs through a pfet gated by the rail that pulls its node
* down (MH for qn, ML for q), so a sample does not fight the latch; the output inverter gives
* Y = !qn. 12 devices, L 0.15: nfets W 0.84, latch pfets W 0.84, output pfet W 1.0. pfet bodies
* on VPB, nfet bodies on VNB. Hand-written schematic.
.subckt olrow_pfal__p2s_1 A_H A_L Y VPC VPWR VGND VPB VNB
XSH qn A_H sh VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCH sh VPC VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XSL q A_L sl VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XCL sl VPC VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN1 qn q VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN3 Y qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMH uh A_H VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP1 qn q uh VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XML ul A_L VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP2 q qn ul VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP3 Y qn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
