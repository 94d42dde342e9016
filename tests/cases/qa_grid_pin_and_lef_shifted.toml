cell = "olrow_pfal__inv_1"
caught_by = "qa.grid"
rule = "grid.stub_lef"
lef_too = true
note = "Pin A (GDS stub, pin shape and label) and its LEF pin moved together 0.07 um right: the stub still holds a whole via on the x = 0.69 um track, and the LEF still lies inside the GDS pin, but the stub's ends are 0.07 um off their track crossings."
[[edits]]
op = "move_pin"
text = "A"
dx = 70
dy = 0
