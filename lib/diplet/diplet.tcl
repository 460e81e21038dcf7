# ==========================================================================================
# diplet.tcl  package of Diplet's leaf cells, tilers and routing
# ==========================================================================================

namespace eval diplet {
    variable version 0.1
    variable home [file dirname [file normalize [info script]]]
}

# Only the _draw procs and the painting helpers call Magic, so plain tclsh can load the
# package for the tests.
foreach diplet::part {
    rules.tcl
    util.tcl
    route.tcl
    place.tcl
    leaf/finger.tcl
    leaf/tap_edge.tcl
    leaf/tap_corner.tcl
    leaf/cmim_unit.tcl
    leaf/rppd_segment.tcl
    leaf/rhigh_segment.tcl
    tile/ring.tcl
    tile/serpentine.tcl
    tile/mirror.tcl
} {
    source [file join $diplet::home $diplet::part]
}
unset diplet::part

package provide diplet $diplet::version
