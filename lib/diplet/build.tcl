# ==========================================================================================
# build.tcl  Magic driver that builds one cell from its script
# ==========================================================================================

proc diplet_build_fail {msg} {
    puts stderr "build.tcl: $msg"
    flush stderr
    exit 1
}

# Arguments after this script's own name on Magic's command line.
set diplet_build_script [file normalize [info script]]
set diplet_build_args {}
set diplet_build_seen 0
foreach a $argv {
    if {$diplet_build_seen} {
        lappend diplet_build_args $a
    } elseif {[file tail $a] eq [file tail $diplet_build_script]} {
        set diplet_build_seen 1
    }
}
if {[llength $diplet_build_args] ni {2 3}} {
    diplet_build_fail "usage: magic -dnull -noconsole -rcfile MAGICRC lib/diplet/build.tcl CELLSCRIPT CELLNAME ?GDS?\
                       (got: $diplet_build_args)"
}
lassign $diplet_build_args diplet_build_cellscript diplet_build_cell diplet_build_gdsarg

set diplet_build_root [pwd]
set diplet_build_mag  [file join $diplet_build_root build mag]
if {$diplet_build_gdsarg eq ""} {
    set diplet_build_out [file join $diplet_build_root build gds $diplet_build_cell.gds]
} else {
    set diplet_build_out [file join $diplet_build_root $diplet_build_gdsarg]
}
set diplet_build_gds  [file dirname $diplet_build_out]
set diplet_build_tmp  $diplet_build_out.part

if {[catch {
    file mkdir $diplet_build_mag $diplet_build_gds
    # A stale result must not survive a failed build.
    file delete -force $diplet_build_out $diplet_build_tmp \
        [file join $diplet_build_mag $diplet_build_cell.mag]
    if {![file readable $diplet_build_cellscript]} {
        error "cell script $diplet_build_cellscript is not readable"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $diplet_build_cell]} {
        error "cell name '$diplet_build_cell' is not a name"
    }
    lappend auto_path [file dirname [file dirname $diplet_build_script]]
    package require diplet
    uplevel #0 [list source $diplet_build_cellscript]
    if {[cellname list exists $diplet_build_cell] eq "0"} {
        error "$diplet_build_cellscript made no cell $diplet_build_cell"
    }
    load $diplet_build_cell -silent
    # Save the cell and its subcells as .mag files in build/mag.
    cd $diplet_build_mag
    writeall force
    cd $diplet_build_root
    load $diplet_build_cell -silent
    gds write $diplet_build_tmp
    if {![file exists $diplet_build_tmp] || [file size $diplet_build_tmp] == 0} {
        error "Magic wrote no GDS for $diplet_build_cell"
    }
    if {![file exists [file join $diplet_build_mag $diplet_build_cell.mag]]} {
        error "Magic saved no build/mag/$diplet_build_cell.mag"
    }
    file rename -force $diplet_build_tmp $diplet_build_out
} diplet_build_err]} {
    catch {cd $diplet_build_root}
    catch {file delete -force $diplet_build_tmp $diplet_build_out}
    diplet_build_fail $diplet_build_err
}
puts "build.tcl: wrote build/mag/$diplet_build_cell.mag and $diplet_build_out"
exit 0
