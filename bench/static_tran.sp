* Static logic transient on an RC-extracted placement ({{CELL}}, corner {{CORNER}}).
* The input toggles every 5 ns; the output is sampled late in each half period.
.lib "{{LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear
Vpwr VPWR 0 {{VDD}}
Vgnd VGND 0 0
Vpc VPC 0 0
Vin IN 0 PULSE(0 {{VDD}} 1n 100p 100p 4.9n 10n)
{{DUT}}
Cload OUT 0 5f
.tran 10p 21n
.meas tran v_in_high FIND v(OUT) AT=5.5n
.meas tran v_in_low FIND v(OUT) AT=10.5n
.meas tran v_in_high2 FIND v(OUT) AT=15.5n
.meas tran v_in_low2 FIND v(OUT) AT=20.5n
.meas tran tpd_in_rise TRIG v(IN) VAL={{VHALF}} RISE=2 TARG v(OUT) VAL={{VHALF}} CROSS=3
.meas tran tpd_in_fall TRIG v(IN) VAL={{VHALF}} FALL=2 TARG v(OUT) VAL={{VHALF}} CROSS=4
.end
