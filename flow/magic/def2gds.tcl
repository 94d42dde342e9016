# The merged GDS of a routed block: the cells' GDS (ours, from `olrow build`), then the
# routed DEF on top (Magic turns DEF routing and vias into layers), written as one GDS.
# Environment: OLROW_LIB_GDS OLROW_TECH_LEF OLROW_DEF OLROW_TOP OLROW_OUT.
# Writes OLROW_OUT.tmp and renames it when complete; exits 2 with "OLROW-ERROR: ..." on failure.
proc olrow_fail {msg} { puts stderr "OLROW-ERROR: $msg"; exit 2 }
if {[catch {
    foreach v {OLROW_LIB_GDS OLROW_TECH_LEF OLROW_DEF OLROW_TOP OLROW_OUT} {
        if {![info exists ::env($v)]} { error "environment variable $v not set" }
    }
    if {![file isfile $::env(OLROW_LIB_GDS)]} { error "no cell GDS $::env(OLROW_LIB_GDS)" }
    gds readonly true
    gds read $::env(OLROW_LIB_GDS)
    # The tech LEF gives the fixed vias (M1M2_PR, ...) that the DEF routing names.
    lef read $::env(OLROW_TECH_LEF)
    def read $::env(OLROW_DEF)
    set top $::env(OLROW_TOP)
    if {[lsearch -exact [cellname list allcells] $top] < 0} { error "DEF did not define cell $top" }
    load $top
    select top cell
    file delete -force $::env(OLROW_OUT).tmp
    gds write $::env(OLROW_OUT).tmp
    file rename -force $::env(OLROW_OUT).tmp $::env(OLROW_OUT)
} msg]} { olrow_fail $msg }
quit -noprompt
