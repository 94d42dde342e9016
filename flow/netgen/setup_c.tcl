# netgen setup for layout netlists extracted with parasitic capacitors (cthresh 0):
# the kit's sky130A setup, then parasitic capacitors ignored.
# Use as the setup argument of `netgen -batch lvs ... flow/netgen/setup_c.tcl out.txt`.
# PDK_ROOT and PDK come from the environment (defaults /opt/pdk, sky130A).
if {[info exists ::env(PDK_ROOT)]} { set olrow_pdk_root $::env(PDK_ROOT) } else { set olrow_pdk_root /opt/pdk }
if {[info exists ::env(PDK)]} { set olrow_pdk $::env(PDK) } else { set olrow_pdk sky130A }
source [file join $olrow_pdk_root $olrow_pdk libs.tech netgen ${olrow_pdk}_setup.tcl]
ignore class c
