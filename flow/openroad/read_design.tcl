# The design as every block script starts it: tech and cell LEF, Liberty, netlist, linked.
# Environment: TECH_LEF CELL_LEF LIB NETLIST TOP OUT. Sets `env`, `out` and `top`.
proc env {name} { return $::env($name) }
set out [env OUT]
set top [env TOP]
read_lef [env TECH_LEF]
read_lef [env CELL_LEF]
read_liberty [env LIB]
read_verilog [env NETLIST]
link_design $top
