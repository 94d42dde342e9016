# Place and route the olrow block in plain OpenROAD (no ORFS): floorplan on our site, tap
# cells at the template's spacing, one power-clock phase per row (row r carries VPC(r mod 4)),
# PDN with VPWR/VGND follow-pins and one mid-row met1 VPC rail per row, global and detailed
# routing to the li1 pins, filler. Inputs come from the environment (set by `olrow block`):
#   TECH_LEF CELL_LEF LIB NETLIST TOP OUT  ROWS CORE_W  TAP_CELL TAP_DIST  FILL_CELLS
#   ROW_H VPC_Y  STRAP_PITCH  PLACEMENT (a Tcl of `olrow_place inst row x` lines)
# Outputs in OUT: <TOP>.def, <TOP>.odb, <TOP>.v (with power pins), <TOP>.spef (estimated
# from the global routes), drt.rpt (detailed-router violations).

source [file join [file dirname [info script]] read_design.tcl]

# --- floorplan: ROWS rows of CORE_W on our site, margins for the pins and straps -------------
set rows [env ROWS]
set row_h [env ROW_H]
set core_w [env CORE_W]
# One row height of margin for the pins; the core origin then sits on a row boundary.
set m $row_h
set core_h [expr {$rows * $row_h}]
initialize_floorplan -site olrow_pfal_site \
  -die_area  [list 0 0 [expr {$core_w + 2*$m}] [expr {$core_h + 2*$m}]] \
  -core_area [list $m $m [expr {$m + $core_w}] [expr {$m + $core_h}]]
source [file join [file dirname [info script]] make_tracks.tcl]

set block [ord::get_db_block]

# --- phase regions: rows r with r mod 4 == k form region PHASE<k>; phase-k instances in it ---
foreach row [$block getRows] {
  set bb [$row getBBox]
  lappend row_boxes [list [$bb yMin] [$bb xMin] [$bb xMax] [$bb yMax]]
}
set row_boxes [lsort -integer -index 0 $row_boxes]
for {set k 0} {$k < 4} {incr k} {
  set region [odb::dbRegion_create $block PHASE$k]
  set r 0
  foreach rb $row_boxes {
    if {$r % 4 == $k} {
      lassign $rb y0 x0 x1 y1
      odb::dbBox_create $region $x0 $y0 $x1 $y1
    }
    incr r
  }
  set group [odb::dbGroup_create $region PHASE${k}_G]
  foreach inst [$block getInsts] {
    if {[string match "p${k}_*" [$inst getName]]} { $group addInst $inst }
  }
}

# --- taps (both row ends and every TAP_DIST within the row) --------------------------------
tapcell -distance [env TAP_DIST] -tapcell_master [env TAP_CELL] -endcap_master [env TAP_CELL]

# --- power: VPWR, VGND, and VPC<k> on the VPC pin of every instance of rows of phase k ------
# Taps and endcaps take the phase of their row: bound after placement, by row.
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
# Body pins: the taps tie the n-well to VPWR and the substrate to VGND.
add_global_connection -net VPWR -pin_pattern {^VPB$} -power
add_global_connection -net VGND -pin_pattern {^VNB$} -ground
for {set k 0} {$k < 4} {incr k} {
  add_global_connection -net VPC$k -inst_pattern "^p${k}_.*" -pin_pattern {^VPC$} -power
}

# The phase of the row holding an instance: rows from the bottom of the core, r mod 4.
proc row_phase {inst} {
  set block [ord::get_db_block]
  set y [lindex [$inst getLocation] 1]
  set core [$block getCoreArea]
  set row_h [expr {round([env ROW_H] * [$block getDbUnitsPerMicron])}]
  return [expr {(($y - [$core yMin]) / $row_h) % 4}]
}

# Taps, endcaps and fillers have no phase of their own: bind their VPC pin to their row's rail.
proc bind_physical_vpc {} {
  set block [ord::get_db_block]
  foreach inst [$block getInsts] {
    if {[regexp {^p[0-3]_} [$inst getName]]} { continue }
    set it [$inst findITerm VPC]
    if {$it == "NULL"} { continue }
    set net [$block findNet VPC[row_phase $inst]]
    $it connect $net
    # a supply connection: listed in the DEF's SPECIALNETS like the pdngen ones
    $it setSpecial
  }
}

global_connect
bind_physical_vpc
set_voltage_domain -name CORE -power VPWR -ground VGND -secondary_power {VPC0 VPC1 VPC2 VPC3}
define_pdn_grid -name core -voltage_domains CORE -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins -nets {VPWR VGND}
# One mid-row met1 rail per row, VPC<k> on rows r mod 4 == k: four nets, spaced a row apart.
# Full core width: pdngen otherwise ends a stripe at its outermost strap, the router then
# crossed the free rail band beyond it, and the fillers' VPC rail shorted that wire (LVS of
# the 16-bit block caught it; no DRC sees metal overlapping metal).
add_pdn_stripe -grid core -layer met1 -width 0.48 -pitch [expr {4 * $row_h}] \
  -offset [env VPC_Y] -spacing [expr {$row_h - 0.48}] -nets {VPC0 VPC1 VPC2 VPC3} -extend_to_boundary
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch [env STRAP_PITCH] -offset 2.0 \
  -spacing 1.6 -nets {VPWR VGND VPC0 VPC1 VPC2 VPC3}
add_pdn_connect -grid core -layers {met1 met4}
pdngen

place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92

set_routing_layers -signal met1-met4
# Layered placement from `olrow block` (crates/block/src/place.rs): each pipeline stage in a
# row of its phase; detailed placement legalizes around the taps, inside the phase regions.
proc olrow_place {name row x} {
  set block [ord::get_db_block]
  set inst [$block findInst $name]
  if {$inst == "NULL"} { error "placement: no instance $name" }
  set r [lindex $::rows_by_y $row]
  if {$r == ""} { error "placement: $name in row $row, the core has [llength $::rows_by_y] rows" }
  set bb [$r getBBox]
  $inst setOrient [$r getOrient]
  $inst setLocation [expr {[$bb xMin] + round($x * [$block getDbUnitsPerMicron])}] [$bb yMin]
  $inst setPlacementStatus PLACED
}
set rows_by_y [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
source [env PLACEMENT]
detailed_placement
check_placement -verbose

global_route -congestion_iterations 30
# Wire parasitics for OpenSTA: the global routes with met2's RC from the tech LEF.
set_wire_rc -signal -layer met2
estimate_parasitics -global_routing -spef_file $out/$top.spef
detailed_route -output_drc $out/drt.rpt -verbose 0
filler_placement [split [env FILL_CELLS]]
global_connect
bind_physical_vpc
bind_physical_vpc
check_placement -verbose

write_def $out/$top.def
write_verilog -include_pwr_gnd $out/$top.v
write_db $out/$top.odb
report_design_area
