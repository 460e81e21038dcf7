# ==========================================================================================
# tpg.test  tests of the TPG generator's parameter check
# ==========================================================================================

package require tcltest 2
namespace import ::tcltest::*

set tpg_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $tpg_root lib]
package require diplet
source [file join $tpg_root cells tpg tpg.tcl]

# "1 MESSAGE" when the call fails, "0 RESULT" when it passes.
proc tpg_try {args} {
    set code [catch {uplevel #0 $args} msg]
    return [list [expr {$code == 1}] $msg]
}

# The generator's parameters with KEY VALUE ... set over its defaults.
proc tpg_params {args} {
    set p [diplet::cell::tpg_defaults]
    foreach {k v} $args {dict set p $k $v}
    return $p
}

# The design's device table with one device's line replaced.
proc tpg_devices_with {name line} {
    set out {}
    foreach {n type w l nf rows s d g} [dict get [diplet::cell::tpg_defaults] devices] {
        if {$n eq $name} {
            lappend out {*}$line
        } else {
            lappend out $n $type $w $l $nf $rows $s $d $g
        }
    }
    return $out
}

# The plan with one band's groups replaced.
proc tpg_plan_with {band groups} {
    set plan [dict get [diplet::cell::tpg_defaults] plan]
    dict set plan bands $band $groups
    return $plan
}

# The plan with KEY set to VALUE.
proc tpg_plan_set {key value} {
    set plan [dict get [diplet::cell::tpg_defaults] plan]
    dict set plan $key $value
    return $plan
}

# The plan with bar plan NAME replaced.
proc tpg_bars_with {name bars} {
    set plan [dict get [diplet::cell::tpg_defaults] plan]
    dict set plan bars_um $name $bars
    return $plan
}

# ---- the design ---------------------------------------------------------------------------

test tpg-check-design {the design's table is accepted: its devices, rows, nets and fingers} -body {
    set p [diplet::cell::tpg_check [tpg_params]]
    set rows 0
    set nets {}
    dict for {name dev} [dict get $p devs] {
        incr rows [dict get $dev rows]
        foreach t {S D G} {lappend nets [dict get $dev $t]}
    }
    list [dict size [dict get $p devs]] $rows [llength [lsort -unique $nets]] \
        [dict get $p devs po nf] [dict get $p devs no nf] [dict get $p devs chg nf]
} -result {25 27 18 48 64 12}

# ---- device table -------------------------------------------------------------------------

test tpg-check-rows {a device in three rows is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params devices [tpg_devices_with no {no nmos 5 0.5 64 3 VSS nd IBN}]]
} -result {1 {tpg: no rows '3' is not 1 or 2}}

test tpg-check-split {fingers that do not split into equal rows are refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params devices [tpg_devices_with po {po pmos 5 0.5 49 2 VDD ps IBP}]]
} -result {1 {tpg: po nf 49 does not split into 2 equal rows}}

test tpg-check-garbled-nf {a garbled finger count is refused, naming the device and the value} -body {
    tpg_try diplet::cell::tpg_check [tpg_params devices [tpg_devices_with ms {ms pmos 5 0.13 1x6 1 ps A RST}]]
} -result {1 {tpg: ms nf '1x6' is not a whole number}}

test tpg-check-net {a net that is no name is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params devices [tpg_devices_with chg {chg nmos 5 0.13 12 1 OUT 1A a1}]]
} -result {1 {tpg: chg net '1A' is not a name (a letter, then letters, digits or _)}}

test tpg-check-finger-w {a finger one grid step under the leaf's minimum width is refused by the leaf's check} -body {
    tpg_try diplet::cell::tpg_check [tpg_params devices [tpg_devices_with g1n {g1n nmos 0.295 0.13 1 1 VSS g1 GO}]]
} -match glob -result {1 {finger: w_um 0.295 is under Cnt.a + 2 x Cnt.c minimum 0.3*}}

test tpg-check-finger-w-inside {a finger at the leaf's minimum width is accepted} -body {
    lindex [tpg_try diplet::cell::tpg_check [tpg_params devices [tpg_devices_with g1n {g1n nmos 0.3 0.13 1 1 VSS g1 GO}]]] 0
} -result 0

test tpg-check-length {a gate one grid step under Gat.a2 is refused by the leaf's check} -body {
    tpg_try diplet::cell::tpg_check [tpg_params devices [tpg_devices_with pd {pd pmos 5 0.125 2 1 VDD IBP IBP}]]
} -match glob -result {1 {finger: l_um 0.125 is under Gat.a2 minimum 0.13*}}

# ---- plan ---------------------------------------------------------------------------------

test tpg-check-unplaced {a row that the plan does not place is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params plan [tpg_plan_with NC {{no_b r2n}}]]
} -result {1 {tpg: row r1n has no place in the plan}}

test tpg-check-unknown-row {a plan that places a row of no device is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params plan [tpg_plan_with NC {{no_b r2n r1n r3n}}]]
} -result {1 {tpg: the plan places r3n, which is no row}}

test tpg-check-band-unknown {an offset for a band the plan does not have is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params plan [tpg_plan_set band_x_um {PD -1.0}]]
} -result {1 {tpg: band_x_um names PD, which is no band}}

test tpg-check-band-past {an offset one grid step right of the edge is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params plan [tpg_plan_set band_x_um {PC 0.005}]]
} -result {1 {tpg: band_x_um PC '0.005' is not a grid point at or left of 0 um}}

test tpg-check-band-edge {an offset at the edge is accepted} -body {
    lindex [tpg_try diplet::cell::tpg_check [tpg_params plan [tpg_plan_set band_x_um {PC 0}]]] 0
} -result 0

test tpg-check-band-garbled {a garbled offset is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params plan [tpg_plan_set band_x_um {PC -1.2x}]]
} -result {1 {tpg: band_x_um PC '-1.2x' is not a grid point at or left of 0 um}}

# ---- bar plans -----------------------------------------------------------------------------

# The finger's own D bar lies 2.355 to 2.645 um from the diffusion's S edge, so Mn.e (0.24) puts
# the limits of an S bar at 2.115 below it and 2.885 above it.
test tpg-check-bar-below-past {an S bar ending one grid step inside Mn.e below the finger's D bar is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params plan [tpg_bars_with dis {S 0.10 2.12 D 2.355 4.30}]]
} -result {1 {tpg: the S bar 0.10 to 2.12 um of bar plan dis comes within Mn.e 0.24 of dis's D bar}}

test tpg-check-bar-below-inside {an S bar ending Mn.e below the finger's D bar is accepted} -body {
    lindex [tpg_try diplet::cell::tpg_check [tpg_params plan [tpg_bars_with dis {S 0.10 2.115 D 2.355 4.30}]]] 0
} -result 0

test tpg-check-bar-above-past {an S bar starting one grid step inside Mn.e above the finger's D bar is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params plan [tpg_bars_with chg {D 1.75 2.645 S 2.88 4.90}]]
} -result {1 {tpg: the S bar 2.88 to 4.90 um of bar plan chg comes within Mn.e 0.24 of chg's D bar}}

test tpg-check-bar-above-inside {an S bar starting Mn.e above the finger's D bar is accepted} -body {
    lindex [tpg_try diplet::cell::tpg_check [tpg_params plan [tpg_bars_with chg {D 1.75 2.645 S 2.885 4.90}]]] 0
} -result 0

test tpg-check-bar-plan-missing {a row that takes a bar plan bars_um lacks is refused} -body {
    set plan [dict get [diplet::cell::tpg_defaults] plan]
    dict set plan bar_rows chg split
    tpg_try diplet::cell::tpg_check [tpg_params plan $plan]
} -result {1 {tpg: chg takes bar plan 'split', which is not in bars_um}}

test tpg-check-bar-row-unknown {bars for a row that is not placed are refused} -body {
    set plan [dict get [diplet::cell::tpg_defaults] plan]
    dict set plan bar_rows no_c mirror
    tpg_try diplet::cell::tpg_check [tpg_params plan $plan]
} -result {1 {tpg: bar_rows names no_c, which is no placed row}}

test tpg-check-bar-garbled {a garbled bar is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params plan [tpg_bars_with clo {D 3.70 4.9x}]]
} -result {1 {tpg: bar plan clo has a bar 'D 3.70 4.9x' that is no bar}}

test tpg-check-bar-reversed {a bar whose ends are reversed is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params plan [tpg_bars_with clo {D 4.90 3.70}]]
} -result {1 {tpg: bar plan clo has a bar 'D 4.90 3.70' that is no bar}}

# ---- spacings and widths -------------------------------------------------------------------

test tpg-check-ptap-gap-past {a ptap ring gap one grid step under pSD.b + 2 x pSD.c1 (0.37) is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params ptap_gap_um 0.365]
} -match glob -result {1 {tpg: ptap_gap_um 0.365 is under pSD.b + 2 x pSD.c1*}}

test tpg-check-ptap-gap-inside {a ptap ring gap at pSD.b + 2 x pSD.c1 is accepted} -body {
    lindex [tpg_try diplet::cell::tpg_check [tpg_params ptap_gap_um 0.37]] 0
} -result 0

test tpg-check-np-gap-past {a gap between the NMOS and PMOS bands one grid step under NBL.f is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params np_gap_um 0.495]
} -match glob -result {1 {tpg: np_gap_um 0.495 is under NBL.f*}}

test tpg-check-np-gap-inside {a gap between the NMOS and PMOS bands at NBL.f is accepted} -body {
    lindex [tpg_try diplet::cell::tpg_check [tpg_params np_gap_um 0.5]] 0
} -result 0

test tpg-check-pin-past {a pin one grid step narrower than Vn.a + 2 x Mn.c1 (0.29) is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params pin_w_um 0.285]
} -match glob -result {1 {tpg: pin_w_um 0.285 is under Vn.a + 2 x Mn.c1*}}

test tpg-check-line-garbled {a garbled line width is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params line_w_um 1x]
} -result {1 {tpg: line_w_um '1x' is not a number in um}}

test tpg-check-bus-missing {an empty bus width is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params bus_w_um {}]
} -result {1 {tpg: bus_w_um '' is not a number in um}}

# ---- capacitor ----------------------------------------------------------------------------

test tpg-check-cap {a capacitor one grid step under MIM.a is refused by the cap leaf's check} -body {
    tpg_try diplet::cell::tpg_check [tpg_params cap {Ct 1.135 8.1 OUT VSS}]
} -result {1 {cmim_unit: w_um 1.135 is under MIM.a minimum 1.14}}

test tpg-check-cap-net {a capacitor net that is no name is refused} -body {
    tpg_try diplet::cell::tpg_check [tpg_params cap {Ct 8.1 8.1 OUT {}}]
} -result {1 {tpg: Ct net '' is not a name (a letter, then letters, digits or _)}}

cleanupTests
