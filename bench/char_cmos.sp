* Static CMOS characterization of {{CELL}} ({{NETLIST}}), corner {{CORNER}}, {{TEMP}} C, {{VDD}} V.
* One DUT instance per grid point (input slew x output load), each with its own input ramp
* (rising at 1 ns, falling at 6 ns); output loaded by the grid's capacitance. A probe instance
* with its output unloaded measures the input capacitance from the charge of the rising step.
.lib "{{LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear
Vpwr VPWR 0 {{VDD}}
Vgnd VGND 0 0
Vpc VPC 0 0
{{BODY}}
{{MEAS}}
.control
set noaskquit
tran {{TSTEP}} {{TSTOP}}
{{CONTROL}}
quit
.endc
.end
