cell = "olrow_pfal__tap_2"
caught_by = "qa.yield"
rule = "yield.single_mcon"
note = "One of the two mcons (x 0.605..0.775) joining the tap's li1 strap to the VGND rail removed: the li1 strap and the met1 rail still overlap over 0.92 x 0.34 um, room for two mcons, and one is left (yield.single_mcon)."
[[edits]]
op = "delete"
layer = "mcon"
at = [690, 0]
