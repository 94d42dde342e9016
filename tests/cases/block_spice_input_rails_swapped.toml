caught_by = "block.spice"
note = "The extracted block driven with the rails of A2 exchanged (its A2_H port on the A2_L source and the reverse): the ngspice sums must disagree with the adder's."
swap = ["A2_H", "A2_L"]
