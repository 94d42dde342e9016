caught_by = "block.phase"
note = "The bit-1 carry cell (stage 2, phase 2) moved one row up in the routed DEF, into a row of phase 3: its VPC pin, still on net VPC2, now sits on the VPC3 rail."
instance = "p2_c2"
rows = 1
