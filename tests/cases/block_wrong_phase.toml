caught_by = "block.phase"
note = "The bit-1 carry cell (phase 1) moved one row up in the routed DEF, into a row of phase 2: its VPC pin, still on net VPC1, now sits on the VPC2 rail."
instance = "p1_c2"
rows = 1
