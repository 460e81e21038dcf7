# Tests of sizing/sizing.tcl and sizing/run.tcl: equations 9, 10 and 12 of "UWB CMOS Monocycle
# Pulse Generator" (section IV-C; eq. 12 in section V) held to the paper's numbers, a case just
# inside and just past each limit, the stack inequality of each shaper half (Diplet design review,
# finding 1) with the ngspice characterisation at ss -20 C and with constructed figures, and
# missing, empty and garbled inputs and characterisation outputs, which must fail.
# Inputs the tests use are in tests/cases/sizing/. Runs ngspice (needs PDK_ROOT, PDK=ihp-sg13g2).
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizing]
package require diplet::sizing
namespace eval ::sz {}
set ::sz::cases [file join $root tests cases sizing]
set ::sz::runs  [file join $root build sizing test]

proc ::sz::case {name} { file join $::sz::cases $name }
proc ::sz::inputs {} { diplet::sizing::inputs_load [case inputs.tcl] }
proc ::sz::figs {name} { diplet::sizing::char_read [case $name] }
proc ::sz::text {name} {
    set fh [open [case $name] r]; set t [read $fh]; close $fh; return $t
}
# the ok flag of one inequality of the stack
proc ::sz::stack_ok {figs inputs name} {
    set st [diplet::sizing::stack $figs $inputs]
    foreach c [diplet::sizing::stack_checks $st] {
        if {[lindex $c 0] eq $name} { return [lindex $c 1] }
    }
    error "no check $name"
}
proc ::sz::near {a b tol} { expr {abs($a - $b) <= $tol} }
# run sizing/run.tcl in a child tclsh; returns {exit-status output}
proc ::sz::run_step {args} {
    set cmd [list [info nameofexecutable] [file join $::root sizing run.tcl] {*}$args]
    set status 0
    if {[catch {exec {*}$cmd 2>@1} out opt]} {
        set code [dict get $opt -errorcode]
        if {[lindex $code 0] ne {CHILDSTATUS}} { error $out }
        set status [lindex $code 2]
    }
    list $status $out
}

# ---- eq. 9 ----------------------------------------------------------------------------------------

test sizing-eq9-paper {eq. 9: V_S 440 mV gives V_OV <= 220 mV} -body {
    diplet::sizing::vov_max_v 0.44
} -result 0.22

test sizing-eq9-partition-paper {V_S from the capacitive partition: 480 mV with Cc = 11 Cg is 440 mV} -body {
    ::sz::near [diplet::sizing::gate_swing_v 0.48 1100 100] 0.44 1e-12
} -result 1

test sizing-eq9-inside {eq. 9 passes 1 mV inside V_S/2} -body {
    diplet::sizing::check_eq9 0.219 0.44
} -result {}

test sizing-eq9-past {eq. 9 fails 1 mV past V_S/2} -body {
    diplet::sizing::check_eq9 0.221 0.44
} -returnCodes error -match glob -result {eq9: pair vov_v 0.2210 is over vs_v/2 = 0.2200*eq. 9)}

test sizing-eq9-garbled {eq. 9 refuses a garbled V_OV} -body {
    diplet::sizing::check_eq9 0.2x 0.44
} -returnCodes error -match glob -result {*vov_v '0.2x' is not a number*}

# ---- eq. 10 ---------------------------------------------------------------------------------------

test sizing-eq10-paper {eq. 10: 0.5 V on 100 ohm is 5 mA} -body {
    ::sz::near [diplet::sizing::ibias_a 0.5 100] 5e-3 1e-12
} -result 1

test sizing-eq10-spec {the specification's 600 mV pp on 100 ohm needs 3 mA} -body {
    ::sz::near [diplet::sizing::itail_need_a 600 100] 3e-3 1e-12
} -result 1

test sizing-eq10-inside {the tail passes at 3.001 mA} -body {
    diplet::sizing::check_eq10 3.001 600 100
} -result {}

test sizing-eq10-past {the tail fails at 2.999 mA} -body {
    diplet::sizing::check_eq10 2.999 600 100
} -returnCodes error -match glob -result {eq10: itail_ma 2.999 is under 3 mA*}

test sizing-eq10-zero-load {eq. 10 refuses R_L = 0} -body {
    diplet::sizing::ibias_a 0.5 0
} -returnCodes error -result {ibias_a: rl_ohm 0 must be a number > 0}

# ---- eq. 12 ---------------------------------------------------------------------------------------

test sizing-eq12-paper {eq. 12: 330 mV, 380 ps, 100 ohm is 0.21 pJ (within 0.01 pJ; a factor of 2 is out)} -body {
    set e [diplet::sizing::pulse_energy_j 0.33 380e-12 100]
    list [::sz::near $e 0.21e-12 0.01e-12] [::sz::near $e 2.0691e-13 1e-17]
} -result {1 1}

test sizing-eq12-garbled {eq. 12 refuses a garbled T0} -body {
    diplet::sizing::pulse_energy_j 0.33 380ps 100
} -returnCodes error -result {pulse_energy_j: t0_s 380ps must be a number > 0}

# ---- gate capacitance: the greater, in both orders; TPG load ------------------------------------------

test sizing-cg-worst-on {Cg: on-peak greater} -body {
    diplet::sizing::cg_worst_ff 95 100
} -result 100

test sizing-cg-worst-q {Cg: quiescent greater} -body {
    diplet::sizing::cg_worst_ff 100 95
} -result 100

test sizing-cg-worst-stack {the stack takes the greater Cg of each half (N on-peak, P quiescent)} -body {
    set st [diplet::sizing::stack [::sz::figs char_inside.txt] [::sz::inputs]]
    list [dict get $st cg_n_ff] [dict get $st cg_p_ff]
} -result {100.0 180.0}

test sizing-tpg-architecture {TPG current: 100 fF to 0.6 V in 100 ps (200 ps triangle) is 0.6 mA} -body {
    ::sz::near [diplet::sizing::tpg_current_a 100 0.6 200] 0.6e-3 1e-12
} -result 1

test sizing-tpg-load {TPG load: 100 fF + 1000||100 + 2000||200 fF} -body {
    ::sz::near [diplet::sizing::tpg_load_ff 100 1000 100 2000 200] 372.7272727 1e-6
} -result 1

test sizing-tpg-flag {the TPG current is flagged over 1 mA, not gated} -body {
    set ev [diplet::sizing::evaluate [::sz::inputs] [::sz::figs char_inside.txt]]
    list [dict get $ev ok] [dict get $ev derived tpg_flag] \
        [format %.3f [dict get $ev derived tpg_i_ma]]
} -result {1 1 1.942}

# ---- the stack (design review, finding 1) -------------------------------------------------------------

test sizing-stack-inside {stack path 1 mV inside VDD passes, as every check does} -body {
    set ev [diplet::sizing::evaluate [::sz::inputs] [::sz::figs char_inside.txt]]
    list [diplet::sizing::check_stack [diplet::sizing::stack [::sz::figs char_inside.txt] [::sz::inputs]]] \
        [format %.4f [dict get $ev derived path_sum_v]] [dict get $ev ok]
} -result {{} 1.1990 1}

test sizing-stack-past {stack path 1 mV past VDD fails} -body {
    diplet::sizing::check_stack [diplet::sizing::stack [::sz::figs char_past.txt] [::sz::inputs]]
} -returnCodes error -match glob -result {stack: path_sum_v 1.2010 is over vdd_v 1.2 (*vdsat_tp_v 0.2810*}

test sizing-stack-past-exit {a failed stack makes the evaluation fail} -body {
    dict get [diplet::sizing::evaluate [::sz::inputs] [::sz::figs char_past.txt]] ok
} -result 0

# (b) gate of each half: Vdsat_t + Vsw + |Vgs_on| <= VDD, 1 mV each side
foreach {h term base} {n vgs_on_n_v 0.150 p vgs_on_p_v 0.339} {
    foreach {case delta ok} {inside -0.001 1 past 0.001 0} {
        test sizing-stack-gate-$h-$case "stack gate of the $h half $case VDD by 1 mV" -body {
            set f [::sz::figs char_inside.txt]
            dict set f $term [expr {1.2 - $base + $delta}]
            ::sz::stack_ok $f [::sz::inputs] stack_gate_$h
        } -result $ok
    }
}

# DC levels: N on-gate peak reaches the N gate sum and stays under VDD; P on-gate (at its DC level)
# leaves room for the P gate sum; P off-gate peak stays under VDD. vs_n 0.454545, vs_p 0.458716 V.
foreach {name key value ok} {
    stack_reach_n vgdc_n_v 0.396455 1   stack_reach_n vgdc_n_v 0.394455 0
    stack_rail_n  vgdc_n_v 0.744455 1   stack_rail_n  vgdc_n_v 0.746455 0
    stack_reach_p vgdc_p_v 0.310    1   stack_reach_p vgdc_p_v 0.312    0
    stack_rail_p  vgdc_p_v 0.740284 1   stack_rail_p  vgdc_p_v 0.742284 0
} {
    test sizing-$name-$value "$name with $key $value" -body {
        set in [::sz::inputs]
        dict set in $key $value
        ::sz::stack_ok [::sz::figs char_inside.txt] $in $name
    } -result $ok
}

# the P DC window's top is the lesser of VDD - gate_p_sum (on-gate reach) and VDD - V_S (off-gate
# rail): both orders
test sizing-dc-window-p-reach {P DC window: the reach bound is the lesser} -body {
    set st [diplet::sizing::stack [::sz::figs char_inside.txt] [::sz::inputs]]
    format %.4f [dict get $st dc_p_hi_v]
} -result 0.3110

test sizing-dc-window-p-rail {P DC window: the rail bound is the lesser} -body {
    set f [::sz::figs char_inside.txt]
    dict set f vgs_on_p_v 0.1
    set st [diplet::sizing::stack $f [::sz::inputs]]
    format %.4f [dict get $st dc_p_hi_v]
} -result 0.7413

# the TPG flag: 1.942 mA against a limit just over and just under it
foreach {imax flag} {1.943 0 1.941 1} {
    test sizing-tpg-flag-$imax "TPG current 1.942 mA against tpg_imax_ma $imax" -body {
        set in [dict replace [::sz::inputs] tpg_imax_ma $imax]
        dict get [diplet::sizing::evaluate $in [::sz::figs char_inside.txt]] derived tpg_flag
    } -result $flag
}

# ---- characterisation output: missing, empty, garbled -----------------------------------------------

test sizing-char-missing-file {a missing characterisation output fails} -body {
    diplet::sizing::char_read [::sz::case no-such-output.txt]
} -returnCodes error -match glob -result {char: output * is missing}

test sizing-char-empty {an empty characterisation output fails} -body {
    ::sz::figs char_empty.txt
} -returnCodes error -match glob -result {char: output * is empty}

test sizing-char-garbled {a garbled figure fails} -body {
    ::sz::figs char_garbled.txt
} -returnCodes error -match glob -result {char: vdsat_on_n_v '0.1x20' is not a number*}

test sizing-char-missing-figure {a failed measurement (empty figure, ngspice error) fails} -body {
    ::sz::figs char_missing.txt
} -returnCodes error -match glob -result {char: vg_tp_v '' is not a number; vdsat_tp_v '' is not a number*ngspice: Error: measure*}

test sizing-char-dropped-figure {a figure absent from the output fails} -body {
    regsub -line {^cc_p_ff = .*$} [::sz::text char_inside.txt] {} t
    diplet::sizing::char_parse $t
} -returnCodes error -result {char: cc_p_ff is missing}

test sizing-char-twice {a figure given twice fails} -body {
    diplet::sizing::char_parse "[::sz::text char_inside.txt]vsw_n_v = 0.05\n"
} -returnCodes error -result {char: vsw_n_v given twice}

test sizing-char-unexpected {a figure the parser does not know fails} -body {
    diplet::sizing::char_parse "[::sz::text char_inside.txt]vsw_x_v = 0.05\n"
} -returnCodes error -result {char: unexpected figure 'vsw_x_v = 0.05'}

test sizing-char-nan {nan is not a figure} -body {
    regsub -line {^cg_q_n_ff = .*$} [::sz::text char_inside.txt] {cg_q_n_ff = nan} t
    diplet::sizing::char_parse $t
} -returnCodes error -result {char: cg_q_n_ff 'nan' is not a number}

test sizing-char-out-of-range {a negative capacitance is garbled} -body {
    regsub -line {^cc_n_ff = .*$} [::sz::text char_inside.txt] {cc_n_ff = -1000} t
    diplet::sizing::char_parse $t
} -returnCodes error -result {char: cc_n_ff -1000.0 is outside (0, 1e6] fF}

test sizing-char-temp {a run at another temperature fails} -body {
    regsub -line {^temp_c = .*$} [::sz::text char_inside.txt] {temp_c = 27} t
    diplet::sizing::char_parse $t
} -returnCodes error -result {char: temp_c 27.0 is not the deck's -20}

test sizing-char-error-line {an ngspice error line fails a run whose figures all parse} -body {
    diplet::sizing::char_parse "[::sz::text char_inside.txt]Error: no assignment found.\n"
} -returnCodes error -match glob -result {char: *ngspice: Error: no assignment found.*}

# ---- inputs -------------------------------------------------------------------------------------------

test sizing-inputs-missing-file {a missing inputs file fails} -body {
    diplet::sizing::inputs_load [::sz::case no-such-inputs.tcl]
} -returnCodes error -match glob -result {inputs: file * is missing or unreadable}

test sizing-inputs-garbled {a garbled input fails} -body {
    diplet::sizing::inputs_load [::sz::case inputs_garbled.tcl]
} -returnCodes error -result {inputs: w_n_um 'sixty' is not a number}

test sizing-inputs-missing-key {a missing input fails} -body {
    diplet::sizing::inputs_check [dict remove [::sz::inputs] w_tp_um]
} -returnCodes error -result {inputs: w_tp_um is missing}

test sizing-inputs-unknown-key {an unknown input (a misspelt key) fails} -body {
    diplet::sizing::inputs_check [dict replace [::sz::inputs] w_n_mu 60]
} -returnCodes error -match glob -result {inputs: unknown key w_n_mu*}

test sizing-inputs-zero {a zero size fails} -body {
    diplet::sizing::inputs_check [dict replace [::sz::inputs] l_tn_um 0]
} -returnCodes error -result {inputs: l_tn_um 0 must be > 0}

test sizing-inputs-dc-over-vdd {a gate DC level over VDD fails} -body {
    diplet::sizing::inputs_check [dict replace [::sz::inputs] vgdc_n_v 1.3]
} -returnCodes error -result {inputs: vgdc_n_v 1.3 is over vdd_v 1.2}

test sizing-inputs-design {the design's inputs (sizing/inputs.tcl) load} -body {
    dict size [diplet::sizing::inputs_load [file join $::root sizing inputs.tcl]]
} -result [llength $diplet::sizing::input_keys]

# ---- writers --------------------------------------------------------------------------------------------

test sizing-param-text {sizing.param: a generator line and one .param a key} -body {
    set t [diplet::sizing::param_text [::sz::inputs] sizing/run.tcl]
    list [string match {\* generated by sizing/run.tcl*} $t] \
        [llength [regexp -all -inline -line {^\.param \S+ = \S+$} $t]] \
        [regexp -line {^\.param w_n_um = 60$} $t] [regexp -line {^\.param itail_ma = 4.5$} $t]
} -result [list 1 [llength $diplet::sizing::input_keys] 1 1]

test sizing-dict-text {sizing.tcl: a generator line, and [source] returns the dict} -setup {
    file mkdir $::sz::runs
    set f [file join $::sz::runs dict-test.tcl]
} -body {
    set in [::sz::inputs]
    set figs [::sz::figs char_inside.txt]
    set ev [diplet::sizing::evaluate $in $figs]
    diplet::sizing::write_file $f [diplet::sizing::dict_text $in $figs $ev sizing/run.tcl]
    set fh [open $f r]; gets $fh first; close $fh
    set d [source $f]
    list [string match {# generated by sizing/run.tcl*} $first] [dict get $d w_tn_um] \
        [dict get $d vdsat_tn_v] [format %.4f [dict get $d path_sum_v]] [dict get $d cg_p_ff]
} -cleanup {
    file delete $f
} -result {1 600 0.1 1.1990 180.0}

# ---- the characterisation run (ngspice) ----------------------------------------------------------------

test sizing-char-nonzero-exit {ngspice exiting non-zero fails} -body {
    diplet::sizing::char_run [::sz::inputs] [file join $::sz::runs nokit] -deck [::sz::case nokit.sp]
} -returnCodes error -match glob -result {char: ngspice exited with 1*}

test sizing-char-timeout {a run past its time limit fails} -body {
    diplet::sizing::char_run [::sz::inputs] [file join $::sz::runs slow] -deck [::sz::case slow.sp] \
        -timeout_s 1
} -returnCodes error -match glob -result {char: ngspice timed out after 1 s*}

test sizing-char-no-tool {ngspice missing from PATH fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $::sz::runs empty-path]
    array unset ::auto_execs
} -body {
    diplet::sizing::char_run [::sz::inputs] [file join $::sz::runs notool]
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {char: ngspice is not on PATH}

test sizing-char-wrong-kit {a PDK other than ihp-sg13g2 fails} -setup {
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : {}}]
    set ::env(PDK) nokit
} -body {
    diplet::sizing::char_run [::sz::inputs] [file join $::sz::runs nokit]
} -cleanup {
    set ::env(PDK) $pdk
} -returnCodes error -match glob -result {char: PDK is 'nokit'*}

test sizing-char-real-parses {the characterisation of a size set that characterises at ss -20 C parses} -body {
    set in [diplet::sizing::inputs_load [::sz::case inputs_itail_1ma.tcl]]
    set figs [diplet::sizing::char_run $in [file join $::sz::runs itail_1ma]]
    list [dict size $figs] [dict get $figs temp_c]
} -result [list [llength $diplet::sizing::char_figures] -20.0]

# the deck holds the quiescent |Vds| at 50 mV or more: both orders
test sizing-char-vdsq-free {quiescent |Vds|: half of what tails and switches leave, when over 50 mV} -body {
    set in [diplet::sizing::inputs_load [::sz::case inputs_itail_1ma.tcl]]
    set f [diplet::sizing::char_run $in [file join $::sz::runs itail_1ma]]
    set half [expr {(1.2 - [dict get $f vdsat_tn_v] - [dict get $f vsw_n_v] - [dict get $f vdsat_tp_v]
        - [dict get $f vsw_p_v]) / 2}]
    list [expr {$half > 0.05}] [::sz::near [dict get $f vds_q_v] $half 1e-5]
} -result {1 1}

test sizing-char-vdsq-held {quiescent |Vds|: held at 50 mV when tails and switches leave less} -body {
    set in [diplet::sizing::inputs_load [::sz::case inputs_vdsq_clamped.tcl]]
    set f [diplet::sizing::char_run $in [file join $::sz::runs vdsq_clamped]]
    set half [expr {(1.2 - [dict get $f vdsat_tn_v] - [dict get $f vsw_n_v] - [dict get $f vdsat_tp_v]
        - [dict get $f vsw_p_v]) / 2}]
    list [expr {$half < 0.05}] [dict get $f vds_q_v]
} -result {1 0.05}

test sizing-stack-real {the stack closes with the characterisation of the design's sizes at ss -20 C} -body {
    set in [diplet::sizing::inputs_load [file join $::root sizing inputs.tcl]]
    set figs [diplet::sizing::char_run $in [file join $::sz::runs design]]
    diplet::sizing::check_stack [diplet::sizing::stack $figs $in]
} -result {}

# ---- sizing/run.tcl ---------------------------------------------------------------------------------------

test sizing-run-check-fails {run.tcl exits 1 on a failed check and writes nothing, removing stale outputs} -setup {
    set out [file join $::sz::runs out-fail]
    file delete -force $out
    file mkdir $out
    foreach f {sizing.tcl sizing.param} {
        set fh [open [file join $out $f] w]; puts $fh stale; close $fh
    }
} -body {
    lassign [::sz::run_step -inputs [::sz::case inputs_itail_1ma.tcl] -out $out] status text
    list $status [string match {*eq10: itail_ma 1 is under 3 mA*} $text] \
        [file exists [file join $out sizing.tcl]] [file exists [file join $out sizing.param]]
} -result {1 1 0 0}

test sizing-run-cannot-run {run.tcl exits 2 on garbled inputs and writes nothing} -setup {
    set out [file join $::sz::runs out-garbled]
    file delete -force $out
} -body {
    lassign [::sz::run_step -inputs [::sz::case inputs_garbled.tcl] -out $out] status text
    list $status [string match {*inputs: w_n_um 'sixty' is not a number*} $text] \
        [file exists [file join $out sizing.tcl]] [file exists [file join $out sizing.param]]
} -result {2 1 0 0}

test sizing-run-bad-option {run.tcl refuses an unknown option} -body {
    lindex [::sz::run_step -input x] 0
} -result 2

cleanupTests
