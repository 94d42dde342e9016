# Damaged copy: prbuf_1's datasheet states 0 ns for the setup of its recovery rail P_H to VPC
# falling at tt (the Liberty says 1.172); the datasheet test must catch it.
caught_by = "datasheet"
cell = "olrow_pfal__prbuf_1"
find = "| tt (25 C, 1.8 V) | P_H (VPC falling) | 1.172 |"
replace = "| tt (25 C, 1.8 V) | P_H (VPC falling) | 0.000 |"
