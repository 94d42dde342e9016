cell = "olrow_pfal__inv_1"
caught_by = "qa.lefgds"
note = "The GDS pin Y (shape and label) moved one met1 track (0.34 um) up while the LEF keeps it in place: the LEF pin no longer lies inside its pin shape. The moved pin is still on the track grid."
[[edits]]
op = "move_pin"
text = "Y"
dx = 0
dy = 340
