cell = "olrow_pfal__inv_1"
caught_by = "qa.abut"
note = "The output pin Y's li1 stub (0.605..1.235 um) moved 0.10 um right, 0.045 um from the cell's right edge: alone between taps the cell stays clean, but beside a flipped (FN) copy of itself the two Y stubs are 0.09 um apart, under li.3 (0.17 um)."
[[edits]]
op = "move"
layer = "li1"
at = [1200, 3570]
dx = 100
dy = 0
