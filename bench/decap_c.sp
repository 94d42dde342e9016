* Decap capacitance on an RC-extracted placement ({{CELL}}, {{CORNER}}): after
* power-up, VPWR steps by 50 mV; the charge it delivers over the step is C * dV.
.lib "{{LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear
Vpwr VPWR 0 PWL(0 0 2n {{VDD}} 10n {{VDD}} 11n {{VSTEP}})
Vgnd VGND 0 0
Vpc VPC 0 0
{{DUT}}
.tran 10p 20n
.meas tran q_step INTEG i(Vpwr) FROM=9.5n TO=19n
.meas tran q_still INTEG i(Vpwr) FROM=0.5n TO=1n
.end
