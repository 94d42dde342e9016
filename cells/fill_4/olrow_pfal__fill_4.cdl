* olrow_pfal__fill_4: no devices (rails, well and implants only). Hand-written schematic.
.subckt olrow_pfal__fill_4 VPWR VGND VPC VPB VNB
.ends
