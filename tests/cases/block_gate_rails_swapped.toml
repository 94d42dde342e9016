caught_by = "block.gate"
note = "The bit-2 carry cell's A rails exchanged in the routed netlist (A_H on A2's low rail and A_L on its high rail): the gate-level simulation must give wrong carries."
instance = "p3_c3"
swap = ["A_H", "A_L"]
