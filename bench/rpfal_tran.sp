* Reversible PFAL transient of {{CELL}} ({{NETLIST}}), corner {{CORNER}}, {{TEMP}} C, {{VDD}} V.
* Four-phase trapezoidal power clock, period T = {{PERIOD}}: ramp up, hold, ramp down, idle, each
* T/4 = {{QUARTER}}; phase k delayed by k*T/4. The DUT's VPC is on phase 1 (VPC1). Forward inputs:
* ideal phase-0 trapezoids (in cycle n the asserted rail of each input follows the phase-0 clock, the
* other stays at 0). Recovery inputs: ideal phase-2 trapezoids carrying the next stage's outputs
* for cycle n (the values whose recovery function equals the DUT's outputs), so they rise during the
* DUT's hold and stay up while VPC1 ramps down: the recovery trees discharge the asserted rails into
* VPC1. Each output rail carries 5 fF to ground. One forward vector per cycle, {{NCYCLES}} cycles.
* Measured per cycle: every output rail at 90 % of the DUT's hold (forward), at the end of the
* ramp-down when VPC1 is back at 0 (recovery; also the model's samples), and its maximum over the
* idle quarter that follows (charge of inner tree nodes shared onto it as the next inputs rise).
* Energy: integral of -v(VPC1)*i(Vvpc1) over the second pass ({{E_FROM}} to {{E_TO}}): the DUT's VPC
* source alone; the input and recovery sources, VPWR (n-well) and VGND are not counted.
.lib "{{LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear

Vpwr VPWR 0 {{VDD}}
Vgnd VGND 0 0
Vvpc1 VPC1 0 PULSE(0 {{VDD}} {{QUARTER}} {{QUARTER}} {{QUARTER}} {{QUARTER}} {{PERIOD}})

* Forward input rails (phase 0) and recovery input rails (phase 2)
{{INPUTS}}

{{DUT}}
{{LOADS}}

.tran {{TSTEP}} {{TSTOP}}
.meas tran vpc_peak MAX v(VPC1) FROM=0 TO={{TSTOP}}
.meas tran e_vpc INTEG par('-v(VPC1)*i(Vvpc1)') FROM={{E_FROM}} TO={{E_TO}}
{{MEAS}}
.end
