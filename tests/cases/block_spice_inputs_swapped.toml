caught_by = "block.spice"
note = "The extracted block driven with its static inputs A1 and A2 exchanged (the A1 port on the A2 source and the reverse): the ngspice sums must disagree with the adder's."
swap = ["A1", "A2"]
