caught_by = "block.phase"
note = "Bit 1's MAJ block's first gate (part 1: part 0 is the block's tap_2, phase 3) moved one row down in the routed DEF, into a row of phase 2: its VPC pin, still on net VPC3, now sits on the VPC2 rail."
instance = "p3_maj1_1"
rows = -1
