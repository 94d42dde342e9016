cell = "olrow_pfal__inv_1"
caught_by = "qa.well"
note = "The n-well moved 0.30 um right: a 0.30 um gap opens at the cell's left edge, so the n-well of a row breaks at the abutment with the left neighbour."
[[edits]]
op = "move"
layer = "nwell"
at = [690, 4000]
dx = 300
dy = 0
