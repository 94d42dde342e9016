# Magic extraction of one top cell from GDS into a SPICE netlist.
# Run in an EMPTY work folder (Magic writes .ext/.sim/.spice files to the cwd):
#   cd WORK && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# Inputs (environment):
#   OLROW_GDS      path of the GDS file
#   OLROW_TOP      top cell name
#   OLROW_OUT      netlist to write (written as OLROW_OUT.tmp, then renamed)
#   OLROW_MODE     lvs | c | rc
# Also writes OLROW_OUT.warnings: Magic's extraction feedback (one `feedback add "..."` per
# warning, e.g. 'Label "A" attached to more than one unconnected node').
# Flattening is done BEFORE this script, with flow/klayout/flatten.rb: Magic's own `flatten`
# renames every sub-cell label to "inst/NAME" and drops the port flags (and -dotoplabels drops
# them all), so a flattened composite would extract without ports.
# Exits 2 with "OLROW-ERROR: ..." on failure.

proc olrow_fail {msg} {
    puts stderr "OLROW-ERROR: $msg"
    exit 2
}

if {[catch {
    foreach v {OLROW_GDS OLROW_TOP OLROW_OUT OLROW_MODE} {
        if {![info exists ::env($v)]} { error "environment variable $v not set" }
    }
    set gds  $::env(OLROW_GDS)
    set top  $::env(OLROW_TOP)
    set out  $::env(OLROW_OUT)
    set mode $::env(OLROW_MODE)
    if {[lsearch -exact {lvs c rc} $mode] < 0} { error "unknown OLROW_MODE $mode" }
    if {![file readable $gds]} { error "cannot read GDS $gds" }

    gds readonly true
    gds flatglob {}
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        error "cell $top not found in $gds"
    }
    load $top
    select top cell

    if {$mode eq "rc"} {
        extract do resistance
    }
    extract all
    file delete -force "$out.warnings.tmp"
    feedback save "$out.warnings.tmp"
    if {![file exists "$out.warnings.tmp"]} { close [open "$out.warnings.tmp" w] }
    file rename -force "$out.warnings.tmp" "$out.warnings"
    ext2spice lvs
    if {$mode eq "c" || $mode eq "rc"} {
        ext2spice cthresh 0
    }
    if {$mode eq "rc"} {
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice extresist on
    }
    ext2spice -o "$out.tmp"
    if {![file exists "$out.tmp"]} { error "ext2spice wrote no netlist" }
    file rename -force "$out.tmp" $out
} msg]} {
    olrow_fail $msg
}
quit -noprompt
