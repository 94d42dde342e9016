* Supply leakage of a placement with no logic ({{CELL}}, {{CORNER}}): VPWR, VGND and
* VPC held at DC; the current drawn from VPWR is averaged after settling.
.lib "{{LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
Vpwr VPWR 0 {{VDD}}
Vgnd VGND 0 0
Vpc VPC 0 0
Rkeep VPWR VGND 1e12
{{DUT}}
.tran 100p 10n
.meas tran i_vpwr AVG i(Vpwr) FROM=5n TO=10n
.end
