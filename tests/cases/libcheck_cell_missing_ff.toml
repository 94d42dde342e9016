# Damaged copy: pmaj3_1 removed from the ff Liberty; caught by the every-cell-in-every-corner rule.
caught_by = "libcheck.corners"
corner = "ff"
cell = "olrow_pfal__pmaj3_1"
edit = "drop_cell"
