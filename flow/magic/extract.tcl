# Magic extraction of one top cell from GDS into a SPICE netlist.
# Run in an EMPTY work folder (Magic writes .ext/.sim/.spice files to the cwd):
#   cd WORK && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# Inputs (environment):
#   OLROW_GDS      path of the GDS file
#   OLROW_TOP      top cell name
#   OLROW_OUT      netlist to write (written as OLROW_OUT.tmp, then renamed)
#   OLROW_MODE     lvs | c | rc
#   OLROW_RC_IDEAL (optional, mode rc) nets extresist leaves as single nodes, e.g. "VPWR VGND"
# Mode rc writes three netlists, for olrow_flow to join into one that counts each
# capacitance once (crates/flow/src/parasitics.rs):
#   <stem>.c.spice       C netlist (cthresh 0) of a plain extraction: the reference totals
#                        (and <stem>.c.ext, its top cell's .ext);
#   <stem>.rcc.spice     C netlist of the extraction with `extract do resistance`: the
#                        capacitors the simulation netlist takes;
#   <stem>.rc_raw.spice  extresist's netlist as Magic writes it: its resistors and device
#                        terminals are kept, its capacitors are not (extresist adds every
#                        coupling capacitor to both nets' substrate capacitance and ext2spice
#                        still writes the coupling card: Magic issue 550).
# where <stem> is OLROW_OUT without its .spice ending; OLROW_OUT itself is not written.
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

# ext2spice into `path` through a temporary name.
proc olrow_netlist {path} {
    ext2spice -o "$path.tmp"
    if {![file exists "$path.tmp"]} { error "ext2spice wrote no netlist $path" }
    file rename -force "$path.tmp" $path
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
        set stem [file rootname $out]
        olrow_netlist "$stem.c.spice"
        # Its .ext too: the substrate node is named there (VSUBS here, but a region of the
        # well plane such as w_0_0# once resistance is extracted, where no tap names it).
        file copy -force "$top.ext" "$stem.c.ext"
        extract do resistance
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        olrow_netlist "$stem.rcc.spice"
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        # Nets left without a resistor network (ideal nodes): OLROW_RC_IDEAL, space-separated.
        if {[info exists ::env(OLROW_RC_IDEAL)]} {
            foreach n $::env(OLROW_RC_IDEAL) { extresist ignore $n }
        }
        extresist all
        ext2spice extresist on
        olrow_netlist "$stem.rc_raw.spice"
    } else {
        olrow_netlist $out
    }
} msg]} {
    olrow_fail $msg
}
quit -noprompt
