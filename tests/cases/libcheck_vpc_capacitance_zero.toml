# Damaged copy: the AND-XOR's VPC capacitance set to 0 in the tt Liberty (VPC draws the cell's
# whole charge); caught by the capacitance rule.
caught_by = "libcheck.capacitance"
corner = "tt"
cell = "olrow_pfal__pandxor_1"
edit = "zero_capacitance"
pin = "VPC"
