cell = "olrow_pfal__inv_1"
caught_by = "qa.yield"
note = "One of the two licons of the n-diffusion source column (x 0.375..0.545) removed: the connection is left with one contact although the diffusion holds two."
[[edits]]
op = "delete"
layer = "licon1"
at = [460, 585]
