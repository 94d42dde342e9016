# Damaged copy: the reversible buffer's setup of its recovery rail P_H to VPC falling set to 0 in
# the tt Liberty (the recovery input may then arrive as VPC starts to fall); the check by
# simulation of the stated setup/hold (`olrow char --check`) must catch it.
caught_by = "char.constraint"
cell = "olrow_pfal__prbuf_1"
pin = "P_H"
table = "setup_falling"
value = 0
