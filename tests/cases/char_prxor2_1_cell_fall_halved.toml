# Damaged copy: the reversible Feynman target's VPC -> Y_L cell_fall (the rail's return into VPC
# through the recovery tree) halved in the tt Liberty at the re-measured point; the
# re-simulation check (`olrow char --check`) must catch it.
caught_by = "char"
cell = "olrow_pfal__prxor2_1"
pin = "Y_L"
table = "cell_fall"
