cell = "olrow_pfal__pandxor_1"
caught_by = "lvs+sim"
note = "An inner tree node cut: the li1 bar (x 3.825..5.835, y 1.445..1.615 um) joining the two diffusion columns of node nbn (TB_LN's drain; TB_HN and TA_H0) deleted. TB_LN is left on an island, so with A = 1, B = 0 the Y_L branch (A_H to nbn, nbn = B_L to nc0) has no path from VPC: LVS must fail, and the extracted simulation must disagree with the Verilog model (Y_L stays low for A=1 B=0 C=0)."
[[edits]]
op = "delete"
layer = "li1"
at = [4800, 1530]
