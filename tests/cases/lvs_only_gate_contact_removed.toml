cell = "olrow_pfal__inv_1"
caught_by = "lvs"
note = "The only licon of the input gate removed: the gate floats, A connects to nothing."
[[edits]]
op = "delete"
layer = "licon1"
at = [690, 1615]
