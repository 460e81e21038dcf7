# ==================================================================================================
# bias_study.test  Tests of the reference study table
# ==================================================================================================

package require tcltest 2
namespace import ::tcltest::*

set bs_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $bs_root doc bias_study.tcl]

# ---- values for the table ------------------------------------------------------------------------
# Every point at 1.0 except the ones given; tt 27 C is the nominal.
proc bs_values {args} {
    set v [dict create]
    foreach c {tt ss ff sf fs ss_bcs ff_wcs} {
        foreach t {-20 27 85} { dict set v $c,$t 1.0 }
    }
    foreach {k x} $args { dict set v $k $x }
    return $v
}

# ---- parser --------------------------------------------------------------------------------------
test bias-study-parse-ok {one figure line is read} -body {
    bias_study::parse "Doing analysis at TEMP = 27\niout_ua = 0.9676\n"
} -result 0.9676

test bias-study-parse-missing {no figure line fails} -body {
    bias_study::parse "Doing analysis at TEMP = 27\n"
} -returnCodes error -match glob -result {expected one iout_ua line, found 0}

test bias-study-parse-repeated {two figure lines fail} -body {
    bias_study::parse "iout_ua = 1.0\niout_ua = 1.1\n"
} -returnCodes error -match glob -result {expected one iout_ua line, found 2}

test bias-study-parse-garbled {a figure that is no number fails} -body {
    bias_study::parse "iout_ua = 1.0x\n"
} -returnCodes error -match glob -result {iout_ua is not a number*}

test bias-study-parse-error {an ngspice error line fails} -body {
    bias_study::parse "Error: no such device\niout_ua = 1.0\n"
} -returnCodes error -match glob -result {ngspice error*}

# ---- table ---------------------------------------------------------------------------------------
test bias-study-table-range {least and greatest in either order} -body {
    set a [bias_study::table [bs_values tt,27 2.0 ss,85 1.2 ff,-20 3.0 ss_bcs,27 2.0 ff_wcs,85 2.0]]
    set b [bias_study::table [bs_values tt,27 2.0 ss,85 3.0 ff,-20 1.2 ss_bcs,27 2.0 ff_wcs,85 2.0]]
    list [lindex [split $a \n] end] [lindex [split $b \n] end]
} -result [list "Nominal 2 uA at tt 27 C; 0.500 to 1.500 of nominal at the 15 points, 0.500 to 1.000 at the crossings." \
                "Nominal 2 uA at tt 27 C; 0.500 to 1.500 of nominal at the 15 points, 0.500 to 1.000 at the crossings."]

test bias-study-table-crossing-range {the crossings' range in either order, apart from the corners'} -body {
    set a [bias_study::table [bs_values ss_bcs,-20 1.7 ff_wcs,85 0.6]]
    set b [bias_study::table [bs_values ss_bcs,-20 0.6 ff_wcs,85 1.7]]
    list [lindex [split $a \n] end] [lindex [split $b \n] end]
} -result [list "Nominal 1 uA at tt 27 C; 1.000 to 1.000 of nominal at the 15 points, 0.600 to 1.700 at the crossings." \
                "Nominal 1 uA at tt 27 C; 1.000 to 1.000 of nominal at the 15 points, 0.600 to 1.700 at the crossings."]

test bias-study-table-crossing-row {a crossing lands in its own row, named by its MOS and passives} -body {
    set lines [split [bias_study::table [bs_values ff_wcs,-20 0.64]] \n]
    list [lindex $lines 7] [lindex $lines 8]
} -result [list {| ss, bcs passives | 1.000 | 1.000 | 1.000 |} {| ff, wcs passives | 0.640 | 1.000 | 1.000 |}]

test bias-study-table-crossing-missing {a missing crossing point fails} -body {
    set v [bs_values]
    dict unset v ff_wcs,85
    bias_study::table $v
} -returnCodes error -match glob -result {*ff_wcs,85*}

test bias-study-passives {each crossing turns the kit's pairing round} -body {
    lmap c {ss ff ss_bcs ff_wcs tt} {list [bias_study::mos $c] {*}[bias_study::passives $c]}
} -result {{ss res_wcs cap_wcs} {ff res_bcs cap_bcs} {ss res_bcs cap_bcs} {ff res_wcs cap_wcs} {tt res_typ cap_typ}}

test bias-study-table-row {a point lands in its own cell} -body {
    lindex [split [bias_study::table [bs_values ss,85 1.25]] \n] 3
} -result {| ss | 1.000 | 1.000 | 1.250 |}

test bias-study-table-zero {a nominal of zero fails} -body {
    bias_study::table [bs_values tt,27 0.0]
} -returnCodes error -match glob -result {tt 27 C current is not positive*}

test bias-study-deck-missing {a missing deck fails} -body {
    bias_study::main [list /nonexistent/deck.sp]
} -returnCodes error -match glob -result {deck * is not readable}

cleanupTests
