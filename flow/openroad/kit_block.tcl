# The static reference block on the kit's sky130_fd_sc_hd, placed and routed by the same plain
# OpenROAD steps as our block (floorplan, taps, PDN, pins, placement, global and detailed
# routing on met1-met4, fill), then its power from the kit's Liberty at the given clock.
# Environment: TECH_LEF CELL_LEF LIB NETLIST TOP OUT UTIL PERIOD ACTIVITY
# Outputs in OUT: <TOP>.def, drt.rpt; the log has `Design area` and report_power's `Total` row.
source [file join [file dirname [info script]] read_design.tcl]

initialize_floorplan -site unithd -utilization [expr {[env UTIL] * 100}] -aspect_ratio 1 -core_space 5.44
source [file join [file dirname [info script]] make_tracks.tcl]
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

add_global_connection -net VPWR -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VGND -pin_pattern {^(VGND|VNB)$} -ground
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 20.24 -offset 2.0 -spacing 1.6 -nets {VPWR VGND}
add_pdn_connect -grid core -layers {met1 met4}
pdngen

place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92
set_routing_layers -signal met1-met4
global_placement -density [expr {min(0.95, [env UTIL] + 0.1)}]
detailed_placement
check_placement -verbose
global_route -congestion_iterations 30
detailed_route -output_drc $out/drt.rpt -verbose 0
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
global_connect
write_def $out/$top.def
report_design_area

create_clock -name clk -period [env PERIOD] [get_ports clk]
set_power_activity -input -activity [env ACTIVITY]
set_wire_rc -signal -layer met2
estimate_parasitics -placement
report_power
