caught_by = "block.sta"
note = "The power-clock period cut to 0.4 ns (a quarter of 0.1 ns between phases): the VPC-to-output delays no longer fit, OpenSTA must report negative setup slack."
period_ns = 0.4
