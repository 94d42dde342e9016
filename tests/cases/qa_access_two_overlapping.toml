cell = "olrow_pfal__pbuf_1"
caught_by = "qa.access"
rule = "access.points"
note = "An unlabelled met1 obstruction (x 2.85..3.13, y 4.57..4.87 um) over the top crossing of pin A_H's vertical stub (x 2.99, crossings y 3.91 / 4.25 / 4.59): the two crossings left are 0.34 um apart, their mcons 0.17 um apart, under ct.2 (0.19 um), so only one via can be placed and the pin has one distinct access point."
[[edits]]
op = "add"
layer = "met1"
rect = [2850, 4570, 3130, 4870]
