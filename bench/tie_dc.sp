* Tie cell DC level after power-up on an RC-extracted placement ({{CELL}}, {{CORNER}}).
* VPWR ramps from 0 so the cross-coupled pair settles from a real start with a 10 fF
* gate load; from 10 ns a 10 uA DC load pulls the output towards the opposite rail.
.lib "{{LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear
Vpwr VPWR 0 PWL(0 0 2n {{VDD}})
Vgnd VGND 0 0
Vpc VPC 0 0
{{DUT}}
Cload OUT 0 10f
Iload {{ILOAD}} PWL(0 0 10n 0 11n 10u)
.tran 10p 20n
.meas tran v_unloaded FIND v(OUT) AT=9n
.meas tran v_out FIND v(OUT) AT=20n
.end
