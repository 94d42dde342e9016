# Damaged copy: every delay of the AND2 x2 tripled in the ss Liberty, so that it is slower than
# pand2_1 at 15 fF; caught by the drive rule (each x2 faster than its x1).
caught_by = "libcheck.drive"
corner = "ss"
cell = "olrow_pfal__pand2_2"
edit = "scale_delays"
value = 3.0
