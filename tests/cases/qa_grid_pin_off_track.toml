cell = "olrow_pfal__inv_1"
caught_by = "qa.grid"
note = "The input pin A moved 0.10 um up: no met1 y track (pitch 0.34, offset 0.17) crosses it with a whole via inside any more."
[[edits]]
op = "move_pin"
text = "A"
dx = 0
dy = 100
