cell = "olrow_pfal__inv_1"
caught_by = "drc"
note = "The A pin's li1 moved 200 nm towards the Y strip: li1 spacing 0.09 um < li.3 (0.17 um)."
[[edits]]
op = "move"
layer = "li1"
at = [200, 2000]
dx = 200
dy = 0
