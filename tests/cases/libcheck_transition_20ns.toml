# Damaged copy: a 20 ns rise transition at the smallest VPC ramp and load of pbuf_1's Y_L in
# the ss Liberty (the old cross-cycle measurement gave such values); caught by the transition
# bound.
caught_by = "libcheck.transition"
corner = "ss"
cell = "olrow_pfal__pbuf_1"
edit = "set_transition"
pin = "Y_L"
value = 20.0
