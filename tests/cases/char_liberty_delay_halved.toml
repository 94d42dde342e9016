# Damaged copy: the AND-XOR's VPC -> Y_H cell_rise at the middle grid point halved in the tt
# Liberty; the re-simulation check (`olrow char --check`) must catch it.
caught_by = "char"
cell = "olrow_pfal__pandxor_1"
pin = "Y_H"
table = "cell_rise"
