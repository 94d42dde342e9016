* PFAL characterization of {{CELL}} ({{NETLIST}}), corner {{CORNER}}, {{TEMP}} C, {{VDD}} V.
* One DUT instance per grid point (VPC ramp time x output load), each with its own trapezoidal
* power clock (ramp up, hold {{HOLD}}, ramp down, idle; period {{PERIOD}} on the Liberty grid,
* longer for ramps that do not fit in it). Cycles: a warm-up vector with f = 0, then per output
* one with f = 1 and one with f = 0; the inputs follow the four-phase protocol (an asserted rail
* rises over the ramp ending as VPC starts to rise and falls during VPC's hold). A reversible
* cell's recovery rails carry the values that give back its outputs, mirrored in time (rising
* during VPC's hold, falling one ramp after VPC is at 0). Each output rail loaded by
* the grid's capacitance to ground. A probe instance with VPC at 0 measures the input rails'
* capacitance from the charge of a 0 -> VDD step. Transitions are measured in the .control
* block (their thresholds depend on the rail's own low level, measured first).
.lib "{{LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear
Vpwr VPWR 0 {{VDD}}
Vgnd VGND 0 0
{{BODY}}
{{MEAS}}
.control
set noaskquit
tran {{TSTEP}} {{TSTOP}}
{{CONTROL}}
quit
.endc
.end
