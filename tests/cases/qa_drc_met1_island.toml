cell = "olrow_pfal__inv_1"
caught_by = "qa.drc"
rule = "drc.magic.met1.6"
note = "A met1 island 0.14 x 0.30 um (0.042 um^2, under the kit's met1.6 minimum area of 0.083 um^2) added between the VGND and VPC rails: the cell alone between taps fails Magic met1.6 and KLayout m1.6."
[[edits]]
op = "add"
layer = "met1"
rect = [160, 1900, 300, 2200]
