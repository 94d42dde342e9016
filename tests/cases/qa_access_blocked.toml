cell = "olrow_pfal__inv_1"
caught_by = "qa.access"
note = "A met1 shape of another net (the VPC rail, moved 0.70 um up) now covers the output pin Y's via sites on the met1 track y = 3.57 um: the maze router finds no legal access point for Y."
[[edits]]
op = "move"
layer = "met1"
at = [690, 2720]
dx = 0
dy = 700
