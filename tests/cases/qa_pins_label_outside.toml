cell = "olrow_pfal__inv_1"
caught_by = "qa.pins"
rule = "pins.label_outside"
note = "The label A moved 0.30 um up, off its pin stub (0.145..0.775 x 1.445..1.615 um) onto empty li1-free ground at (0.46, 1.83): the pin shapes stay, the label lies outside every pin shape of net A."
[[edits]]
op = "move_label"
text = "A"
dx = 0
dy = 300
