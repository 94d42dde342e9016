caught_by = "block.gate"
note = "The reversible buffer carrying a1 into bit 1's MAJ companion with its A rails exchanged in the routed netlist (A_H on A1's low rail): bit 1 adds !a1, the gate-level simulation must give wrong sums."
instance = "p1_a1_d1"
swap = ["A_H", "A_L"]
