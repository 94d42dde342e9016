* olrow_pfal__tap_2: no devices (p-tap ties the substrate to VGND, n-tap the n-well to VPWR). Hand-written schematic.
.subckt olrow_pfal__tap_2 VPWR VGND VPC
.ends
