# Damaged copy: s2p_1's hold of A = 1 (pin A's hold_rising fall_constraint, the "rail" A_H) cut
# to 4 ns in the tt Liberty. A would then fall after the hold sample but while VPC still ramps
# down, and the Y_L tree it turns on pushes the other rail over 10 %: the static input's
# criterion (the other rail under 10 % as long as VPC is up) must fail at the stated value plus
# its margin (`olrow char --check`; measured: fails at 4.4 ns, the stated hold is 5.90 ns).
caught_by = "char.constraint"
cell = "olrow_pfal__s2p_1"
pin = "A_H"
table = "hold_rising"
value = 4.0
