# Damaged copy: the recovery input P_L of the reversible Feynman target with capacitance 0 in the
# ss Liberty (the next stage drives its gates); caught by the capacitance rule.
caught_by = "libcheck.capacitance"
corner = "ss"
cell = "olrow_pfal__prxor2_1"
edit = "zero_capacitance"
pin = "P_L"
