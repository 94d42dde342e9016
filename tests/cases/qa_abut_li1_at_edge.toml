cell = "olrow_pfal__inv_1"
caught_by = "qa.abut"
note = "The output pin Y's li1 moved 0.145 um right onto the cell's right edge: alone between taps the cell is clean, but beside a flipped (FN) copy of itself the two Y pins are 0.145 um apart, under li.3 (0.17 um)."
[[edits]]
op = "move_pin"
text = "Y"
dx = 145
dy = 0
