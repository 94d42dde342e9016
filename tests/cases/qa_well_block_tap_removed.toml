cell = "olrow_pfal__prmaj_1"
caught_by = "qa.well"
note = "The block's right tap cell loses its tap diffusion (p-tap and n-tap): the diffusion of its last part is then farther than the latch-up distance from every tap when the row's next tap is a whole spacing away, as a row may put it (LU.2 / LU.3)."
[[edits]]
op = "delete"
layer = "tap"
at = [28980, 600]
[[edits]]
op = "delete"
layer = "tap"
at = [28980, 4800]
