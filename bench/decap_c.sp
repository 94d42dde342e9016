* Decap capacitance on an RC-extracted placement ({{CELL}}, {{CORNER}}): after power-up,
* VPWR steps by 50 mV; the charge it delivers over the step, less the charge over an equal
* window just before it, is C * dV. The step comes 98 ns after power-up: the decap's
* cross-coupled tie pair can rest near its metastable point for tens of ns before it
* resolves (at ff, -40 C, until ~30 ns), and charge drawn as it resolves is not capacitance
* (a step at 10 ns measured 194 fF for decap_4 at tt, its capacitance is ~11 fF). The
* current before the step (i_settled) must show the pair at rest.
.lib "{{LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear
Vpwr VPWR 0 PWL(0 0 2n {{VDD}} 100n {{VDD}} 101n {{VSTEP}})
Vgnd VGND 0 0
Vpc VPC 0 0
{{DUT}}
.tran 10p 120n
.meas tran q_step INTEG i(Vpwr) FROM=99.5n TO=110n
.meas tran q_before INTEG i(Vpwr) FROM=89n TO=99.5n
.meas tran i_settled AVG i(Vpwr) FROM=89n TO=99.5n
.end
