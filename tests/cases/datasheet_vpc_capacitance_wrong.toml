# Damaged copy: pbuf_1's datasheet with the tt VPC capacitance of another cell (pbuf_2's);
# the datasheet test must find it differs from the Liberty.
caught_by = "datasheet"
cell = "olrow_pfal__pbuf_1"
find = "| tt | 14.49 |"
replace = "| tt | 23.38 |"
