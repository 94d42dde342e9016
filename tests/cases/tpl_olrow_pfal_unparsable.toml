# Damaged template description (QA kit): a table header left open, so the file is not
# TOML. Written over a template after a passing run, the next run must fail and leave no
# report, Markdown or JSON summary of the checks it was asked for.
[library
name = "olrow_pfal"

[site]
name = "olrow_pfal_site"
width = 460
height = 5440
