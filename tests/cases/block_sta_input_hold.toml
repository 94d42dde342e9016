caught_by = "block.sta"
note = "The static inputs change 2 ns before VPC3 rises instead of as it rises (5.5 ns after VPC0 rising, while s2p_1's VPC0 is still up): OpenSTA must report the s2p_1 hold of A (about 5.9 ns after VPC0 rising) violated."
input_delay_ns = -2.0
