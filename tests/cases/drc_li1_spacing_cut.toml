cell = "olrow_pfal__inv_1"
caught_by = "drc"
note = "The input gate's li1 pad moved 200 nm towards the Y wire: li1 spacing 0.09 um < li.3 (0.17 um)."
[[edits]]
op = "move"
layer = "li1"
at = [690, 1700]
dx = 200
dy = 0
