# ==========================================================================================
# route.test  refusals and geometry of the routing helpers
# ==========================================================================================

package require tcltest 2
namespace import ::tcltest::*

set route_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $route_root lib]
package require diplet

# "1 MESSAGE" when the call fails, "0 RESULT" when it passes.
proc route_try {args} {
    set code [catch {uplevel #0 $args} msg]
    return [list [expr {$code == 1}] $msg]
}

# Internal units (5 nm): a via area of one cut is 40, the endcap 10, the via space margin 43.

# ---- geometry ---------------------------------------------------------------------------------

test route-norm-orders {a rectangle given by either pair of corners comes out the same} -body {
    list [diplet::route::norm {10 20 0 0}] [diplet::route::norm {0 20 10 0}] [diplet::route::norm {0 0 10 20}]
} -result {{0 0 10 20} {0 0 10 20} {0 0 10 20}}

test route-norm-short {a rectangle of three numbers is refused} -body {
    route_try diplet::route::norm {0 0 10}
} -result {1 {norm: rectangle '0 0 10' is not a rectangle {x1 y1 x2 y2}}}

test route-norm-garbled {a coordinate that is not a whole number is refused} -body {
    route_try diplet::route::norm {0 0 10.5 20}
} -result {1 {norm: rectangle coordinate '10.5' is not a whole number of internal units}}

test route-isect-orders {the overlap is the same in both argument orders} -body {
    set a {0 0 100 50}
    set b {60 -10 200 30}
    list [diplet::route::isect $a $b] [diplet::route::isect $b $a]
} -result {{60 0 100 30} {60 0 100 30}}

test route-isect-touch {rectangles that only touch have no overlap} -body {
    diplet::route::isect {0 0 100 50} {100 0 200 50}
} -result {}

test route-isect-inverted {an inverted rectangle is refused} -body {
    route_try diplet::route::isect {100 0 0 50} {0 0 10 10}
} -result {1 {isect: rectangle 0.5 0.0 0.0 0.25 is inverted}}

test route-grow-garbled {a margin that is not a whole number is refused} -body {
    route_try diplet::route::grow {0 0 100 100} x
} -result {1 {grow: margin 'x' is not a whole number of internal units}}

test route-vline-orders {a vertical line is the same from either end} -body {
    list [diplet::route::vline 100 0 80 60] [diplet::route::vline 100 80 0 60]
} -result {{70 0 130 80} {70 0 130 80}}

test route-hline-orders {a horizontal line is the same from either end} -body {
    list [diplet::route::hline 100 0 80 60] [diplet::route::hline 100 80 0 60]
} -result {{0 70 80 130} {0 70 80 130}}

test route-vline-width {a line of no width is refused} -body {
    route_try diplet::route::vline 100 0 80 0
} -result {1 {vline: width 0 must be positive}}

test route-cut {a via area of one cut is centred on its point} -body {
    diplet::route::cut 100 -20
} -result {80 -40 120 0}

test route-column-orders {a via column is the same from either end, the endcap kept} -body {
    list [diplet::route::column 100 0 80] [diplet::route::column 100 80 0]
} -result {{80 10 120 70} {80 10 120 70}}

test route-column-garbled {a garbled column is refused} -body {
    route_try diplet::route::column 1e3 0 80
} -result {1 {column: coordinate '1e3' is not a whole number of internal units}}

# ---- wires ------------------------------------------------------------------------------------

test route-wire-ok {a wire on a known metal passes its check unchanged} -body {
    diplet::route::wire_check m3 OUTN {0 0 60 200}
} -result {0 0 60 200}

test route-wire-layer {a wire on an unknown layer is refused} -body {
    route_try diplet::route::wire_check poly OUTN {0 0 60 200}
} -result {1 {wire: layer 'poly' is not one of m1, m2, m3, m4, m5}}

test route-wire-empty {a wire of no width is refused} -body {
    route_try diplet::route::wire_check m2 VSS {0 0 0 200}
} -result {1 {wire: m2 wire on VSS 0.0 0.0 0.0 1.0 is empty}}

test route-wire-inverted {a wire given right to left is refused} -body {
    route_try diplet::route::wire_check m2 VSS {60 0 0 200}
} -result {1 {wire: m2 wire on VSS 0.3 0.0 0.0 1.0 is inverted}}

test route-wire-net {a net that is not a name is refused} -body {
    route_try diplet::route::wire_check m2 {} {0 0 60 200}
} -result {1 {wire: net '' is not a name (a letter, then letters, digits or _)}}

test route-wire-missing {a wire without its rectangle is refused} -body {
    route_try diplet::route::wire_check m2 VSS
} -match glob -result {1 {wrong # args:*layer net rect*}}

# ---- vias ---------------------------------------------------------------------------------------

test route-via-at-cut {a via area of exactly one cut is accepted} -body {
    diplet::route::via_check via2 OUTN {0 0 40 40}
} -result {0 0 40 40}

test route-via-past-cut {a via area one grid step under one cut is refused} -body {
    route_try diplet::route::via_check via2 OUTN {0 0 39 40}
} -result {1 {via: via2 on OUTN at 0.0 0.0 0.195 0.2 is under one cut (0.2)}}

test route-via-type {an unknown via type is refused} -body {
    route_try diplet::route::via_check via5 OUTN {0 0 40 40}
} -result {1 {via: via type 'via5' is not one of via1, via2, via3, via4}}

test route-via-queue {a refused via is not queued; an accepted one is} -body {
    diplet::route::reset
    catch {diplet::route::via via1 VSS {0 0 39 40}}
    set before [llength $diplet::route::vias]
    diplet::route::via via1 VSS {0 0 40 40}
    set after $diplet::route::vias
    diplet::route::reset
    list $before $after
} -result {0 {{via1 VSS 0 0 40 40}}}

test route-via-in-at-cut {an overlap of one cut plus the endcap each side holds a via area} -body {
    list [diplet::route::via_in {0 0 58 100} {0 0 200 58}] [diplet::route::via_in {0 0 200 58} {0 0 58 100}]
} -result {{9 9 49 49} {9 9 49 49}}

test route-via-in-past-cut {an overlap one grid step narrower holds no via area} -body {
    list [diplet::route::via_in {0 0 57 100} {0 0 200 58}] [diplet::route::via_in {0 0 200 58} {0 0 57 100}]
} -result {{} {}}

test route-via-minus-apart {a via area the via space from a subcell's via is kept whole} -body {
    diplet::route::via_minus {0 0 40 40} {83 0 121 40}
} -result {{0 0 40 40}}

test route-via-minus-near {a via area one grid step nearer loses the part that holds its cut} -body {
    diplet::route::via_minus {0 0 40 40} {82 0 120 40}
} -result {}

test route-via-minus-bands {a long via area keeps the bands below and above the hole} -body {
    diplet::route::via_minus {0 0 40 300} {0 130 40 170}
} -result {{0 0 40 87} {0 213 40 300}}

test route-via-parts {holes cut via areas of their own type only} -body {
    diplet::route::reset
    diplet::route::hole via1 {0 130 40 170}
    set parts [list [diplet::route::via_parts via1 {0 0 40 300}] [diplet::route::via_parts via2 {0 0 40 300}]]
    diplet::route::reset
    lappend parts [diplet::route::via_parts via1 {0 0 40 300}]
} -result {{{0 0 40 87} {0 213 40 300}} {{0 0 40 300}} {{0 0 40 300}}}

test route-hole-type {a hole of an unknown via type is refused} -body {
    route_try diplet::route::hole cont {0 0 40 40}
} -result {1 {hole: via type 'cont' is not one of via1, via2, via3, via4}}

# ---- via stacks ---------------------------------------------------------------------------------

test route-stack-ok {a stack paints every metal between and a via area between each pair} -body {
    diplet::route::stack_check C {0 0 60 60} m2 m4
} -result {wires {m2 m3 m4} vias {via2 {10 10 50 50} via3 {10 10 50 50}}}

test route-stack-past-cut {a stack one grid step too small for a cut inside its endcap is refused} -body {
    route_try diplet::route::stack_check C {0 0 59 60} m2 m4
} -result {1 {via: via2 on C at 0.05 0.05 0.245 0.25 is under one cut (0.2)}}

test route-stack-order {a stack from a higher metal to a lower one is refused} -body {
    route_try diplet::route::stack_check C {0 0 60 60} m4 m2
} -result {1 {stack: m4 to m2 is no stack (the top metal must lie above)}}

test route-stack-layer {a stack to an unknown metal is refused} -body {
    route_try diplet::route::stack_check C {0 0 60 60} m2 m6
} -result {1 {stack: layer 'm6' is not one of m1, m2, m3, m4, m5}}

# ---- lines, buses and tracks ----------------------------------------------------------------------

test route-line-ok {a line lands on the bars of its net and spans their vias} -body {
    diplet::route::line_check tn m3 0 60 {tn {-100 0 100 80} csn {-100 200 100 280} tn {-100 400 100 480}}
} -result {line {-30 -1 30 481} vtype via2 vias {{-21 9 21 71} {-21 409 21 471}}}

test route-line-nothing {a line that crosses no bar of its net is refused} -body {
    route_try diplet::route::line_check tn m3 0 60 {csn {-100 0 100 80}}
} -result {1 {line: tn line at 0 lands on no bar of its net}}

test route-line-bars {a bar list of odd length is refused} -body {
    route_try diplet::route::line_check tn m3 0 60 {tn {-100 0 100 80} csn}
} -result {1 {line: bars 'tn {-100 0 100 80} csn' is not a list {net rect ...}}}

test route-line-m1 {a Metal1 line has no metal below to land on} -body {
    route_try diplet::route::line_check tn m1 0 60 {tn {-100 0 100 80}}
} -result {1 {line: a m1 line has no metal below it}}

test route-bus-orders {a bus is the same from either end and reaches past the end vias} -body {
    list [diplet::route::bus_check IBN m4 500 -1000 1000 80] [diplet::route::bus_check IBN m4 500 1000 -1000 80]
} -result {{-1030 460 1030 540} {-1030 460 1030 540}}

test route-bus-layer {a bus on an unknown layer is refused} -body {
    route_try diplet::route::bus_check IBN topmetal1 500 -1000 1000 80
} -result {1 {bus: layer 'topmetal1' is not one of m1, m2, m3, m4, m5}}

test route-track-edge {a column at the track's end is accepted} -body {
    diplet::route::track_check rn1 m2 {0 0 100 60} {20 80}
} -result {vtype via1 vias {{0 10 40 50} {60 10 100 50}}}

test route-track-off {a column one grid step past the track's end is refused} -body {
    route_try diplet::route::track_check rn1 m2 {0 0 100 60} {19}
} -result {1 {track: rn1 column at 0.095 lies off the track 0.0 0.0 0.5 0.3}}

test route-track-low {a track one grid step too low for a cut inside its endcap is refused} -body {
    route_try diplet::route::track_check rn1 m2 {0 0 100 59} {50}
} -result {1 {via: via1 on rn1 at 0.15 0.05 0.35 0.245 is under one cut (0.2)}}

# ---- pins ------------------------------------------------------------------------------------------

test route-pin-below-at {a pin whose overlap with its Metal2 just holds a cut is accepted} -body {
    dict get [diplet::route::pin_check VCM m3 0 60 {{m2 {-100 0 28 80}} {m4 500}}] vias
} -result {via2 {-21 9 19 71} via3 {-20 480 20 520}}

test route-pin-below-past {a pin one grid step off its Metal2 misses it} -body {
    route_try diplet::route::pin_check VCM m3 0 60 {{m2 {-100 0 27 80}} {m4 500}}
} -result {1 {pin: VCM pin at 0 misses its m2 -0.5 0.0 0.135 0.4}}

test route-pin-bar-at {a pin whose cut lies just inside its Metal1 bar is accepted, pad grown away} -body {
    set p [diplet::route::pin_check IBP m3 0 60 {{m1 {-20 0 100 32} 300}}]
    list [dict get $p pads] [dict get $p vias]
} -result {{m2 {-30 -65 30 32}} {via1 {-20 -4 20 36} via2 {-20 -4 20 36}}}

test route-pin-bar-past {a pin one grid step past its Metal1 bar's end misses it} -body {
    route_try diplet::route::pin_check IBP m3 0 60 {{m1 {-19 0 100 32} 300}}
} -result {1 {pin: IBP pin at 0 misses its m1 bar -0.095 0.0 0.5 0.16}}

test route-pin-bar-away {a Metal1 stop without the height its pad grows away from is refused} -body {
    route_try diplet::route::pin_check IBP m3 0 60 {{m1 {-20 0 100 32}}}
} -result {1 {pin: IBP stop 'm1 {-20 0 100 32}' is not {m1 BAR AWAY}}}

test route-pin-area {a pin no longer than its one via grows to Mn.d} -body {
    dict get [diplet::route::pin_check ENB m3 0 60 {{m4 500}}] line
} -result {-30 451 30 548}

test route-pin-stop-layer {a stop that is not next to the pin's metal is refused} -body {
    route_try diplet::route::pin_check ENB m2 0 60 {{m4 500}}
} -result {1 {pin: ENB stop 'm4 500' does not land on the metal below, two below or above m2}}

test route-pin-stop-garbled {a garbled stop height is refused} -body {
    route_try diplet::route::pin_check ENB m3 0 60 {{m4 5oo}}
} -result {1 {pin: ENB stop's height on m4 '5oo' is not a whole number of internal units}}

test route-pin-no-stops {a pin without stops is refused} -body {
    route_try diplet::route::pin_check ENB m3 0 60 {}
} -result {1 {pin: ENB pin at 0 has no stops}}

# ---- port labels ----------------------------------------------------------------------------------

test route-label-ok {a label lies on a via-area square at its rectangle's centre} -body {
    diplet::route::port_label_check OUTP m3 {-30 0 30 480} port
} -result {rect {-20 220 20 260} layer metal3}

test route-label-layer {a label on an unknown layer is refused} -body {
    route_try diplet::route::port_label_check OUTP poly {-30 0 30 480} port
} -result {1 {port_label: layer 'poly' is not one of m1, m2, m3, m4, m5}}

test route-label-kind {a label that is neither port nor probe is refused} -body {
    route_try diplet::route::port_label_check OUTP m3 {-30 0 30 480} pin
} -result {1 {port_label: kind 'pin' is not port or probe}}

cleanupTests
