# Diplet: hand-drawn Magic leaf cells and tilers on IHP SG13G2.
# `lappend auto_path lib; package require diplet` inside Magic loads every generator.
# The rules, the parameter checks and the shape procs are plain Tcl, so tclsh can source this
# file too (tests); only the _draw procs and the public generators need Magic.

namespace eval diplet {
    variable version 0.1
    variable home [file dirname [file normalize [info script]]]
}

foreach diplet::part {
    rules.tcl
    util.tcl
    leaf/finger.tcl
    leaf/tap_edge.tcl
    leaf/tap_corner.tcl
    leaf/cmim_unit.tcl
    tile/ring.tcl
} {
    source [file join $diplet::home $diplet::part]
}
unset diplet::part

package provide diplet $diplet::version
