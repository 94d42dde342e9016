* olrow_pfal__fill_2: no devices (rails, well and implants only). Hand-written schematic.
.subckt olrow_pfal__fill_2 VPWR VGND VPC VPB VNB
.ends
