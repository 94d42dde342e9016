cell = "olrow_pfal__inv_1"
caught_by = "qa.vpc"
note = "The VPC rail (and its pin) moved 2.72 um up onto the top edge rail, which VPWR holds and the flipped row above shares."
[[edits]]
op = "move_pin"
text = "VPC"
dx = 0
dy = 2720
