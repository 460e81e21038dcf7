# ==========================================================================================
# shaper.test  tests of the shaper generator's parameter check
# ==========================================================================================

package require tcltest 2
namespace import ::tcltest::*

set sh_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $sh_root lib]
package require diplet
source [file join $sh_root cells shaper shaper.tcl]

# "1 MESSAGE" when the call fails, "0 RESULT" when it passes.
proc sh_try {args} {
    set code [catch {uplevel #0 $args} msg]
    return [list [expr {$code == 1}] $msg]
}

# The shaper's parameters with KEY VALUE ... set over its defaults.
proc sh_params {args} {
    set p [diplet::cell::shaper_defaults]
    foreach {k v} $args {dict set p $k $v}
    return $p
}

# The design's device table with one device's line replaced.
proc sh_devices_with {name line} {
    set out {}
    foreach {n type w l nf rows s d g} [dict get [diplet::cell::shaper_defaults] devices] {
        if {$n eq $name} {
            lappend out {*}$line
        } else {
            lappend out $n $type $w $l $nf $rows $s $d $g
        }
    }
    return $out
}

test shaper-check-design {the design's table is accepted: its devices, rows, nets and caps} -body {
    set p [diplet::cell::shaper_check [sh_params]]
    set rows 0
    set nets {}
    dict for {name dev} [dict get $p devs] {
        incr rows [dict get $dev rows]
        foreach t {S D G} {lappend nets [dict get $dev $t]}
    }
    list [dict size [dict get $p devs]] $rows [llength [lsort -unique $nets]] \
        [expr {[llength [dict get $p caps]] / 5}] [dict get $p devs cmfb nf] [dict get $p devs cmfb rows]
} -result {40 45 25 6 60 2}

test shaper-check-rows {a device in three rows is refused} -body {
    sh_try diplet::cell::shaper_check [sh_params devices [sh_devices_with swn {swn nmos 5 0.13 24 3 tn csn EN}]]
} -result {1 {shaper: swn rows '3' is not 1 or 2}}

test shaper-check-split {fingers that do not split into equal rows are refused} -body {
    sh_try diplet::cell::shaper_check [sh_params devices [sh_devices_with swn {swn nmos 5 0.13 25 2 tn csn EN}]]
} -result {1 {shaper: swn nf 25 does not split into 2 equal rows}}

test shaper-check-finger-w {a finger under the leaf's minimum width is refused by the leaf's own check} -body {
    sh_try diplet::cell::shaper_check [sh_params devices [sh_devices_with sen1 {sen1 nmos 0.25 0.13 1 1 VCM OUTN EN}]]
} -match glob -result {1 {finger: w_um 0.25 is under Cnt.a + 2 x Cnt.c minimum 0.3*}}

test shaper-check-garbled-nf {a garbled finger count is refused, naming the device and the value} -body {
    sh_try diplet::cell::shaper_check [sh_params devices [sh_devices_with n1 {n1 nmos 5 0.13 1x2 1 csn OUTN gn1}]]
} -result {1 {shaper: n1 nf '1x2' is not a whole number}}

test shaper-check-ptap-gap-past {a ptap ring gap one grid step under pSD.b + 2 x pSD.c1 (0.37) is refused} -body {
    sh_try diplet::cell::shaper_check [sh_params ptap_gap_um 0.365]
} -match glob -result {1 {shaper: ptap_gap_um 0.365 is under pSD.b + 2 x pSD.c1*}}

test shaper-check-ptap-gap-inside {a ptap ring gap at pSD.b + 2 x pSD.c1 is accepted} -body {
    lindex [sh_try diplet::cell::shaper_check [sh_params ptap_gap_um 0.37]] 0
} -result 0

test shaper-check-np-gap-past {a gap between the NMOS and PMOS bands under NBL.f is refused} -body {
    sh_try diplet::cell::shaper_check [sh_params np_gap_um 0.495]
} -match glob -result {1 {shaper: np_gap_um 0.495 is under NBL.f*}}

test shaper-check-slgp-gap-past {a gap to the ENB-gated rows one grid step under pSD.b + 2 x pSD.c1 is refused} -body {
    sh_try diplet::cell::shaper_check [sh_params slgp_gap_um 0.365]
} -match glob -result {1 {shaper: slgp_gap_um 0.365 is under pSD.b + 2 x pSD.c1*}}

test shaper-check-slgp-gap-reach {a gap to the ENB-gated rows at the bridges' reach is accepted} -body {
    lindex [sh_try diplet::cell::shaper_check [sh_params slgp_gap_um 0.7]] 0
} -result 0

test shaper-check-slgp-gap-over {a gap to the ENB-gated rows one grid step past the bridges' reach is refused} -body {
    sh_try diplet::cell::shaper_check [sh_params slgp_gap_um 0.705]
} -result {1 {shaper: slgp_gap_um 0.705 is over the ring bridges' reach 0.7 (two ntap rings' NWell margins)}}

test shaper-check-logic-garbled {a garbled position of the feed logic is refused} -body {
    sh_try diplet::cell::shaper_check [sh_params logic_um 29x]
} -result {1 {shaper: logic_um '29x' is not a number in um}}

test shaper-check-cap {a coupling cap under MIM.a is refused by the cap leaf's check} -body {
    set caps [dict get [diplet::cell::shaper_defaults] caps]
    lset caps 1 1.1
    sh_try diplet::cell::shaper_check [sh_params caps $caps]
} -result {1 {cmim_unit: w_um 1.1 is under MIM.a minimum 1.14}}

cleanupTests
