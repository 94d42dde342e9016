# Damaged copy: reports/cells.md states pbuf_2 slower than pbuf_1 at 15 fF at tt (0.400 ns; the
# Liberty says 0.219); the drive-table test must find it differs from the Liberty.
caught_by = "cellsmd"
cell = "olrow_pfal__pbuf_2"
find = "| olrow_pfal__pbuf_2 | olrow_pfal__pbuf_1 | 45.04 / 20.02 | 0.219 / 0.343 |"
replace = "| olrow_pfal__pbuf_2 | olrow_pfal__pbuf_1 | 45.04 / 20.02 | 0.400 / 0.343 |"
