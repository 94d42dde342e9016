* PFAL truth-table transient of {{CELL}} ({{NETLIST}}), corner {{CORNER}}, {{TEMP}} C, {{VDD}} V.
* Four-phase trapezoidal power clock, period T = {{PERIOD}}: ramp up, hold, ramp down, idle, each T/4
* = {{QUARTER}}. Phase k is delayed by k*T/4. The DUT's VPC is on phase 1 (VPC1); the dual-rail inputs
* are ideal trapezoids on phase 0: in cycle n the asserted rail of each input follows the phase-0
* clock (0 -> {{VDD}} V), the other rail stays at 0. One input vector per cycle, {{NCYCLES}} cycles.
* Loads: each output rail drives one input rail of a PFAL buffer (x1, W 0.84 / L 0.15, on phase 2)
* plus 5 fF of wiring to ground.
* Each output rail is sampled at 90 % of the DUT's hold (inputs already ramping down: the latch holds).
* Energy: integral of -v(VPC1)*i(Vvpc1) over the {{NCYCLES}} DUT cycles (divided per cycle by the caller).
.lib "{{LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear

* Load: a PFAL buffer (same topology as olrow_pfal__pbuf_1, written here so the bench needs no second
* library netlist).
.subckt pfal_load_buf A_H A_L Y_H Y_L VPC VPWR VGND
XPH Y_H Y_L VPC VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPL Y_L Y_H VPC VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNH Y_H Y_L VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNL Y_L Y_H VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTH Y_H A_H VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTL Y_L A_L VPC VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends

Vpwr VPWR 0 {{VDD}}
Vgnd VGND 0 0
* Power clocks: PULSE(v1 v2 delay rise fall width period), phase 1 (DUT) and phase 2 (load).
Vvpc1 VPC1 0 PULSE(0 {{VDD}} {{QUARTER}} {{QUARTER}} {{QUARTER}} {{QUARTER}} {{PERIOD}})
Vvpc2 VPC2 0 PULSE(0 {{VDD}} {{HALF}} {{QUARTER}} {{QUARTER}} {{QUARTER}} {{PERIOD}})

* Input rails (phase 0 trapezoids, one vector per cycle)
{{INPUTS}}

{{DUT}}
Xload Y_H Y_L LY_H LY_L VPC2 VPWR VGND pfal_load_buf
Cwh Y_H 0 5f
Cwl Y_L 0 5f

.tran {{TSTEP}} {{TSTOP}}
.meas tran vpc_peak MAX v(VPC1) FROM=0 TO={{TSTOP}}
.meas tran e_vpc INTEG par('-v(VPC1)*i(Vvpc1)') FROM={{E_FROM}} TO={{E_TO}}
{{MEAS}}
.end
