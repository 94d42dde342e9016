# Magic DRC (full style, euclidean on) of one top cell, whole hierarchy flattened.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc drc.tcl
# Inputs (environment):
#   OLROW_GDS  path of a GDS file            (either this ...)
#   OLROW_MAG  folder holding <top>.mag      (... or this)
#   OLROW_TOP  top cell name
#   OLROW_OUT  result file to write (written to OLROW_OUT.tmp then renamed)
# Result file (line oriented, coordinates in microns):
#   count <N>                      from `drc list count total`
#   error <x1> <y1> <x2> <y2> <rule text>   one line per error box from `drc listall why`
#   done
# Exit status 0 on success; on any Tcl error the message goes to stderr and Magic exits 2.

proc olrow_fail {msg} {
    puts stderr "OLROW-ERROR: $msg"
    exit 2
}

if {[catch {
    foreach v {OLROW_TOP OLROW_OUT} {
        if {![info exists ::env($v)]} { error "environment variable $v not set" }
    }
    set top $::env(OLROW_TOP)
    set out $::env(OLROW_OUT)

    if {[info exists ::env(OLROW_GDS)]} {
        set gds $::env(OLROW_GDS)
        if {![file readable $gds]} { error "cannot read GDS $gds" }
        gds readonly true
        gds flatglob {}
        gds read $gds
        if {[lsearch -exact [cellname list allcells] $top] < 0} {
            error "cell $top not found in $gds"
        }
        load $top
    } elseif {[info exists ::env(OLROW_MAG)]} {
        set dir $::env(OLROW_MAG)
        if {![file readable [file join $dir $top.mag]]} {
            error "cannot read [file join $dir $top.mag]"
        }
        addpath $dir
        load [file join $dir $top]
        if {[cellname list self] ne $top} {
            error "loaded [cellname list self], expected $top"
        }
    } else {
        error "neither OLROW_GDS nor OLROW_MAG set"
    }

    # Flatten the hierarchy into a fresh cell so every interaction is checked as one layout.
    set flat "${top}__olrow_flat"
    select top cell
    expand
    flatten -nolabels $flat
    load $flat
    select top cell

    drc style drc(full)
    drc euclidean on
    drc check
    drc catchup
    units microns
    set count [drc list count total]
    set why [drc listall why]

    set fh [open "$out.tmp" w]
    puts $fh "count $count"
    foreach {rule boxes} $why {
        regsub -all {[\r\n]+} $rule { } rule
        foreach b $boxes {
            lassign $b x1 y1 x2 y2
            puts $fh "error $x1 $y1 $x2 $y2 $rule"
        }
    }
    puts $fh "done"
    close $fh
    file rename -force "$out.tmp" $out
} msg]} {
    olrow_fail $msg
}
quit -noprompt
