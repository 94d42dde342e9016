# Damaged copy: pbuf_4's area set to one site's (the old bug: the SITE's SIZE read for the
# cell's) in the tt Liberty; the Liberty sanity check must report it.
caught_by = "libcheck.area"
corner = "tt"
cell = "olrow_pfal__pbuf_4"
edit = "area_one_site"
