# OpenSTA on the block netlist with the power-clocks as clocks (run: sta -exit sta.tcl).
# Environment: LIB (Liberty), NETLIST (Verilog with VPC0..VPC3 ports), TOP, PERIOD (ns), LOAD (pF),
# SPEF (wire parasitics of the routed block; optional), INPUT_DELAY (ns after VPC3 rising at which
# the primary inputs change; default 0).
# Phase k's VPC rises at k*T/4 and falls half a period later; primary inputs are phase-3
# signals (launched by VPC3: dual-rail into phase-0 PFAL cells, or static into s2p_1 on
# phase 0, whose setup/hold to VPC0 rising the Liberty states), primary outputs (dual-rail, or
# static from p2s_1 and the CMOS cells behind it) are captured by VPC0.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
if {[info exists ::env(SPEF)] && $::env(SPEF) ne ""} { read_spef $::env(SPEF) }
set T $::env(PERIOD)
for {set k 0} {$k < 4} {incr k} {
  set r [expr {$k * $T / 4.0}]
  create_clock -name VPC$k -period $T -waveform [list $r [expr {$r + $T / 2.0}]] [get_ports VPC$k]
}
# The library tabulates PFAL arcs against the VPC 20-80 % transition, 0.6 x the ramp (T/4).
set_clock_transition [expr {0.6 * $T / 4.0}] [all_clocks]
# Every primary input but the clocks (a pattern like {[AB]*} matches nothing in OpenSTA: the
# inputs went unconstrained); none is an error.
set inputs [all_inputs -no_clocks]
if {[llength $inputs] == 0} { error "no primary inputs besides the clocks" }
set in_delay 0
if {[info exists ::env(INPUT_DELAY)] && $::env(INPUT_DELAY) ne ""} { set in_delay $::env(INPUT_DELAY) }
set_input_delay $in_delay -clock VPC3 $inputs
set_output_delay 0 -clock VPC0 [all_outputs]
set_load $::env(LOAD) [all_outputs]
puts "OLROW-STA worst_setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "OLROW-STA worst_hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -group_path_count 1 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
report_check_types -max_slew -max_capacitance -violators
