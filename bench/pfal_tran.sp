* PFAL truth-table transient of {{CELL}} ({{NETLIST}}), corner {{CORNER}}, {{TEMP}} C, {{VDD}} V.
* Four-phase trapezoidal power clock, period T = {{PERIOD}}: ramp up, hold, ramp down, idle, each T/4
* = {{QUARTER}}. Phase k is delayed by k*T/4. The DUT's VPC is on phase 1 (VPC1); the dual-rail inputs
* are ideal trapezoids on phase 0: in cycle n the asserted rail of each input follows the phase-0
* clock (0 -> {{VDD}} V), the other rail stays at 0. One input vector per cycle, {{NCYCLES}} cycles.
* Loads: each output rail drives one input rail of the library's PFAL x1 buffer (its hand-written
* schematic, olrow_pfal__pbuf_1, on phase 2) plus 5 fF of wiring to ground. Interface cells: a static
* input changes while VPC1 is low (T/8 into the cycle); a static output has 5 fF only and is also sampled
* just before VPC1 rises again (the held value), its input rails keeping a residual after each fall.
* Each output rail is sampled at 90 % of the DUT's hold (inputs already ramping down: the latch holds).
* Energy: integral of -v(VPC1)*i(Vvpc1) over the second pass ({{E_FROM}} to {{E_TO}}), divided per
* cycle by the caller: the DUT's VPC source alone; the input sources, VPWR (n-well), VGND and the load's
* VPC2 are not counted. The load's gates couple back into the DUT's outputs while VPC2 ramps, so
* part of the DUT's energy moves to VPC2: with capacitors only (as in the Liberty) the figure is higher.
.lib "{{LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear

{{LOAD_INCLUDE}}

Vpwr VPWR 0 {{VDD}}
Vgnd VGND 0 0
* Power clocks: PULSE(v1 v2 delay rise fall width period), phase 1 (DUT) and phase 2 (load).
Vvpc1 VPC1 0 PULSE(0 {{VDD}} {{QUARTER}} {{QUARTER}} {{QUARTER}} {{QUARTER}} {{PERIOD}})
Vvpc2 VPC2 0 PULSE(0 {{VDD}} {{HALF}} {{QUARTER}} {{QUARTER}} {{QUARTER}} {{PERIOD}})

* Input rails (phase 0 trapezoids, one vector per cycle)
{{INPUTS}}

{{DUT}}
{{XLOAD}}
{{LOADS}}

.tran {{TSTEP}} {{TSTOP}}
.meas tran vpc_peak MAX v(VPC1) FROM=0 TO={{TSTOP}}
.meas tran vpwr_level FIND v(VPWR) AT=1n
.meas tran e_vpc INTEG par('-v(VPC1)*i(Vvpc1)') FROM={{E_FROM}} TO={{E_TO}}
{{MEAS}}
.end
