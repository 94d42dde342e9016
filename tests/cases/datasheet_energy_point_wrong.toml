# Damaged copy: pbuf_1's energy at a 10 ns ramp halved in its datasheet; the datasheet test
# must find it differs from the characterization data.
caught_by = "datasheet"
cell = "olrow_pfal__pbuf_1"
find = "| 10 | 4.780 |"
replace = "| 10 | 2.390 |"
