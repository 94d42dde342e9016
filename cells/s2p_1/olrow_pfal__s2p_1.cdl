* olrow_pfal__s2p_1: static -> PFAL interface, Y = A. A static inverter makes AN = !A
* (VPWR/VGND); A gates the Y_H tree and AN the Y_L tree of a PFAL buffer (trees from VPC,
* cross-coupled pull-ups with sources on VPC, cross-coupled nfet pair to VGND).
* 8 devices: pull-ups pfet_01v8_lvt W 0.84 L 0.35; PFAL nfets W 0.84 L 0.15; inverter nfet
* W 0.65, pfet W 1.0, L 0.15. pfet bodies on VPB, nfet bodies on VNB. Hand-written schematic.
.subckt olrow_pfal__s2p_1 A Y_H Y_L VPC VPWR VGND VPB VNB
XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPL Y_L Y_H VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNH Y_H Y_L VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTH Y_H A VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTL Y_L AN VPC VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
