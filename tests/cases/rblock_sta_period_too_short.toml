caught_by = "block.sta"
note = "The power-clock period cut to 0.4 ns: the reversible cells' VPC-to-output delays no longer fit, OpenSTA must report negative setup slack (needs the reversible cells' arcs)."
period_ns = 0.4
