* PFAL characterization of {{CELL}} ({{NETLIST}}), corner {{CORNER}}, {{TEMP}} C, {{VDD}} V.
* One DUT instance per grid point (VPC ramp time x output load), each with its own trapezoidal
* power clock (period {{PERIOD}}, ramp up, hold {{HOLD}}, ramp down, idle): cycle 1 holds an input
* vector with f = 1, cycle 2 one with f = 0 (ideal dual-rail DC levels, switched in VPC's idle).
* Each output rail loaded by the grid's capacitance to ground. A probe instance with VPC at 0
* measures the input rails' capacitance from the charge of a 0 -> VDD step.
.lib "{{LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear
Vpwr VPWR 0 {{VDD}}
Vgnd VGND 0 0
{{BODY}}
.tran {{TSTEP}} {{TSTOP}}
{{MEAS}}
.end
