# ==========================================================================================
# delay.test  tests of the delay chain generator's parameter check
# ==========================================================================================

package require tcltest 2
namespace import ::tcltest::*

set delay_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $delay_root lib]
package require diplet
source [file join $delay_root cells delay delay.tcl]

# "1 MESSAGE" when the call fails, "0 RESULT" when it passes.
proc delay_try {args} {
    set code [catch {uplevel #0 $args} msg]
    return [list [expr {$code == 1}] $msg]
}

# The generator's parameters with KEY VALUE ... set over its defaults.
proc delay_params {args} {
    set p [diplet::cell::delay_defaults]
    foreach {k v} $args {dict set p $k $v}
    return $p
}

# The stage table with one device's line replaced.
proc delay_stage_with {name line} {
    set out {}
    foreach {n type w l nf rows s d g} [dict get [diplet::cell::delay_defaults] stage] {
        if {$n eq $name} {
            lappend out {*}$line
        } else {
            lappend out $n $type $w $l $nf $rows $s $d $g
        }
    }
    return $out
}

# Each device of a checked table as "NAME S D G".
proc delay_nets {params} {
    set out {}
    dict for {name dev} [dict get $params devs] {
        lappend out [list $name [dict get $dev S] [dict get $dev D] [dict get $dev G]]
    }
    return $out
}

# ---- stage count ----------------------------------------------------------------------------

test delay-check-design {the defaults are accepted: four stages and the four pass devices} -body {
    set p [diplet::cell::delay_check [delay_params]]
    list [dict get $p stages] [dict size [dict get $p devs]] \
        [lrange [delay_nets $p] 0 3] [lrange [delay_nets $p] end-3 end]
} -result {4 20 {{qp IBP PB ENB} {pu VDD NB EN} {pn IBN NB EN} {qd VSS PB ENB}}\
    {{sp4 VDD vp4 PB} {ip4 vp4 OUT s3} {in4 vn4 OUT s3} {sn4 VSS vn4 NB}}}

test delay-check-chain {the stages are chained from IN through s1 to s3 to OUT} -body {
    set p [diplet::cell::delay_check [delay_params]]
    lmap k {1 2 3 4} {list [dict get $p devs in$k G] [dict get $p devs ip$k D]}
} -result {{IN s1} {s1 s2} {s2 s3} {s3 OUT}}

test delay-check-two {two stages are accepted and the second drives OUT} -body {
    set p [diplet::cell::delay_check [delay_params stages 2]]
    list [dict size [dict get $p devs]] [lrange [delay_nets $p] 4 end]
} -result {12 {{sp1 VDD vp1 PB} {ip1 vp1 s1 IN} {in1 vn1 s1 IN} {sn1 VSS vn1 NB}\
    {sp2 VDD vp2 PB} {ip2 vp2 OUT s1} {in2 vn2 OUT s1} {sn2 VSS vn2 NB}}}

test delay-check-odd {an odd stage count is refused, naming the parameter and its value} -body {
    delay_try diplet::cell::delay_check [delay_params stages 3]
} -result {1 {delay: stages 3 is odd, so OUT would be the inverse of IN (an even count is needed)}}

test delay-check-zero {a stage count of 0 is refused} -body {
    delay_try diplet::cell::delay_check [delay_params stages 0]
} -result {1 {delay: stages 0 is under the minimum 2 stages}}

test delay-check-one {a stage count one under the minimum is refused} -body {
    delay_try diplet::cell::delay_check [delay_params stages 1]
} -result {1 {delay: stages 1 is under the minimum 2 stages}}

test delay-check-garbled {a stage count that is not a number is refused} -body {
    delay_try diplet::cell::delay_check [delay_params stages 4x]
} -result {1 {delay: stages '4x' is not a whole number}}

test delay-check-fraction {a stage count written as a fraction is refused} -body {
    delay_try diplet::cell::delay_check [delay_params stages 4.0]
} -result {1 {delay: stages '4.0' is not a whole number}}

test delay-check-missing {an empty stage count is refused} -body {
    delay_try diplet::cell::delay_check [delay_params stages {}]
} -result {1 {delay: stages '' is not a whole number}}

# ---- tables ---------------------------------------------------------------------------------

test delay-check-finger-w {a finger one grid step under the leaf's minimum width is refused by the leaf's check} -body {
    delay_try diplet::cell::delay_check [delay_params stage [delay_stage_with in {in nmos 0.295 0.13 2 1 vn Y A}]]
} -match glob -result {1 {finger: w_um 0.295 is under Cnt.a + 2 x Cnt.c minimum 0.3*}}

test delay-check-finger-w-inside {a finger at the leaf's minimum width is accepted} -body {
    lindex [delay_try diplet::cell::delay_check [delay_params stage [delay_stage_with in {in nmos 0.3 0.13 2 1 vn Y A}]]] 0
} -result 0

test delay-check-length {a gate one grid step under Gat.a2 is refused by the leaf's check} -body {
    delay_try diplet::cell::delay_check [delay_params stage [delay_stage_with sp {sp pmos 2.5 0.125 4 1 VDD vp PB}]]
} -match glob -result {1 {finger: l_um 0.125 is under Gat.a2 minimum 0.13*}}

test delay-check-nf {a garbled finger count is refused, naming the device and the value} -body {
    delay_try diplet::cell::delay_check [delay_params stage [delay_stage_with ip {ip pmos 2 0.13 2x 1 vp Y A}]]
} -result {1 {delay: ip1 nf '2x' is not a whole number}}

test delay-check-rows {a device drawn in two rows is refused} -body {
    delay_try diplet::cell::delay_check [delay_params stage [delay_stage_with sp {sp pmos 2.5 0.5 4 2 VDD vp PB}]]
} -result {1 {delay: sp rows '2' is not 1 (each device is one row of its column)}}

test delay-check-order {a stage table with its NMOS rows on top is refused} -body {
    set stage [dict get [diplet::cell::delay_defaults] stage]
    delay_try diplet::cell::delay_check [delay_params stage [concat [lrange $stage 18 end] [lrange $stage 0 17]]]
} -result {1 {delay: the stage table's types are 'nmos nmos pmos pmos', not pmos pmos nmos nmos from the top}}

test delay-check-short {a pass table of three rows is refused} -body {
    delay_try diplet::cell::delay_check [delay_params pass [lrange [dict get [diplet::cell::delay_defaults] pass] 0 26]]
} -result {1 {delay: the pass table does not hold four rows of nine fields}}

# ---- spacings and widths --------------------------------------------------------------------

test delay-check-ptap-gap-past {a ptap ring gap one grid step under pSD.b + 2 x pSD.c1 (0.37) is refused} -body {
    delay_try diplet::cell::delay_check [delay_params ptap_gap_um 0.365]
} -match glob -result {1 {delay: ptap_gap_um 0.365 is under pSD.b + 2 x pSD.c1*}}

test delay-check-ptap-gap-inside {a ptap ring gap at pSD.b + 2 x pSD.c1 is accepted} -body {
    lindex [delay_try diplet::cell::delay_check [delay_params ptap_gap_um 0.37]] 0
} -result 0

test delay-check-np-gap-past {a gap between the NMOS and PMOS bands one grid step under NBL.f is refused} -body {
    delay_try diplet::cell::delay_check [delay_params np_gap_um 0.495]
} -match glob -result {1 {delay: np_gap_um 0.495 is under NBL.f*}}

test delay-check-wire-past {a wire one grid step narrower than Vn.a + 2 x Mn.c1 (0.29) is refused} -body {
    delay_try diplet::cell::delay_check [delay_params wire_w_um 0.285]
} -match glob -result {1 {delay: wire_w_um 0.285 is under Vn.a + 2 x Mn.c1*}}

test delay-check-wire-garbled {a garbled wire width is refused} -body {
    delay_try diplet::cell::delay_check [delay_params wire_w_um 0.3x]
} -result {1 {delay: wire_w_um '0.3x' is not a number in um}}

cleanupTests
