# ==========================================================================================
# sizing.test  tests of the sizing equations, stack checks and run
# ==========================================================================================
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
proc ::sz::text_of {file} {
    set fh [open $file r]; set t [read $fh]; close $fh; return $t
}
proc ::sz::text {name} { text_of [case $name] }
proc ::sz::near {a b tol} { expr {abs($a - $b) <= $tol} }
# {name ok} of every check, in order
proc ::sz::oks {figs {inputs {}}} {
    if {$inputs eq {}} { set inputs [inputs] }
    set out {}
    foreach c [dict get [diplet::sizing::evaluate $inputs $figs] checks] {
        lappend out [lindex $c 0] [lindex $c 1]
    }
    return $out
}
# one check as {ok margin message}, the margin in mV (uA for stack_on_p and eq10)
proc ::sz::check {figs name {inputs {}}} {
    if {$inputs eq {}} { set inputs [inputs] }
    foreach c [dict get [diplet::sizing::evaluate $inputs $figs] checks] {
        lassign $c cname ok msg margin
        if {$cname eq $name} { return [list $ok [format %.1f [expr {$margin * 1e3}]] $msg] }
    }
    error "no check $name"
}
# the design's characterisation, run once
proc ::sz::design_inputs {} { diplet::sizing::inputs_load [file join $::root sizing inputs.tcl] }
proc ::sz::design_figs {} {
    variable design_figs
    if {![info exists design_figs]} {
        set design_figs [diplet::sizing::char_run [design_inputs] [file join $::sz::runs design]]
    }
    return $design_figs
}
# sizing/run.tcl in a child tclsh, as {exit-status output}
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
proc ::sz::fresh_out {name} {
    set out [file join $::sz::runs $name]
    file delete -force $out
    file mkdir $out
    foreach f {sizing.tcl sizing.param} {
        set fh [open [file join $out $f] w]; puts $fh stale; close $fh
    }
    return $out
}
proc ::sz::outputs {out} {
    list [file exists [file join $out sizing.tcl]] [file exists [file join $out sizing.param]]
}

# ---- eq. 9 -------------------------------------------------------------------------------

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
} -returnCodes error -match glob -result {eq9: pair vov_v 0.2210 is over vs_v/2 = 0.2200 by 1.0 mV*eq. 9)}

test sizing-eq9-garbled {eq. 9 refuses a garbled V_OV} -body {
    diplet::sizing::check_eq9 0.2x 0.44
} -returnCodes error -result {check_eq9: vov_v '0.2x' is not a number}

# ---- eq. 10 ------------------------------------------------------------------------------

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

# ---- eq. 12 ------------------------------------------------------------------------------

test sizing-eq12-paper {eq. 12: 330 mV, 380 ps, 100 ohm is 0.21 pJ (within 0.01 pJ; a factor of 2 is out)} -body {
    set e [diplet::sizing::pulse_energy_j 0.33 380e-12 100]
    list [::sz::near $e 0.21e-12 0.01e-12] [::sz::near $e 2.0691e-13 1e-17]
} -result {1 1}

test sizing-eq12-garbled {eq. 12 refuses a garbled T0} -body {
    diplet::sizing::pulse_energy_j 0.33 380ps 100
} -returnCodes error -result {pulse_energy_j: t0_s 380ps must be a number > 0}

test sizing-eq12-ours {eq. 12 on the constructed figures: 5.912 mA x 100 ohm, T0 440 ps} -body {
    set d [dict get [diplet::sizing::evaluate [::sz::inputs] [::sz::figs char_inside.txt]] derived]
    list [format %.4f [dict get $d ep_pj]] [format %.2f [dict get $d ep_paper_pj]] \
        [format %.2f [dict get $d ec_paper_pj]]
} -result {0.7689 0.21 8.14}

# ---- gate capacitance, the greater in both orders ----------------------------------------

test sizing-cg-worst-on {Cg: on greater} -body {
    diplet::sizing::cg_worst_ff 95 100
} -result 100.0

test sizing-cg-worst-q {Cg: quiescent greater} -body {
    diplet::sizing::cg_worst_ff 100 95
} -result 100.0

test sizing-cg-evaluate {the evaluation takes the greater Cg of each half (fixture: N on, P quiescent)} -body {
    set d [dict get [diplet::sizing::evaluate [::sz::inputs] [::sz::figs char_inside.txt]] derived]
    list [dict get $d cg_n_ff] [dict get $d cg_p_ff]
} -result {90.0 150.0}

test sizing-cg-evaluate-swapped {the evaluation takes the greater Cg of each half (N quiescent, P on)} -body {
    set f [::sz::figs char_inside.txt]
    dict set f cg_q_n_ff 91.0
    dict set f cg_on_p_ff 151.0
    set d [dict get [diplet::sizing::evaluate [::sz::inputs] $f] derived]
    list [dict get $d cg_n_ff] [dict get $d cg_p_ff]
} -result {91.0 151.0}

# ---- the checks on constructed figures, 1 mV or 1 uA inside and past ---------------------

test sizing-checks-inside {every check passes 1 mV or 1 uA inside its limit (char_inside.txt)} -body {
    set out {}
    foreach name {stack_path stack_gate_n stack_on_p eq9_n eq9_p} {
        lappend out $name {*}[lrange [::sz::check [::sz::figs char_inside.txt] $name] 0 1]
    }
    list $out [dict get [diplet::sizing::evaluate [::sz::inputs] [::sz::figs char_inside.txt]] ok]
} -result {{stack_path 1 1.0 stack_gate_n 1 1.0 stack_on_p 1 1.0 eq9_n 1 1.0 eq9_p 1 1.0} 1}

foreach {file name glob} {
    char_past_a.txt    stack_path   {stack (a): path_sum_v 1.2010 is over vdd_v 1.2 by 1.0 mV (vds_tail_n_v 0.1029 + vsw_n_v 0.0343 + vds_on_n_v 0.1000 + irl_v 0.5932 + vds_on_p_v 0.1000 + vsw_p_v 0.0543 + vds_tail_p_v 0.2163; *}
    char_past_b.txt    stack_gate_n {stack (b): N on-gate peak vbn_v + vs_n_v = 0.8820 + 0.5280 = 1.4100 is under vds_tail_n_v + vsw_n_v + vgs_on_n_v = 0.1029 + 0.0343 + 1.2738 = 1.4110 by 1.0 mV *}
    char_past_c.txt    stack_on_p   {stack (c): P on-device ion_p_lobe_ma 5.911 is under itail_ma 5.912 by 0.001 mA (gate at VSS, *}
    char_past_d_n.txt  eq9_n        {eq9: N pair vov_v 0.2650 is over vs_v/2 = 0.2640 by 1.0 mV *}
    char_past_d_p.txt  eq9_p        {eq9: P pair vov_v 0.2710 is over vs_v/2 = 0.2700 by 1.0 mV *}
    char_past_eq10.txt eq10         {eq10: itail_ma 2.999 is under 3 mA*}
} {
    test sizing-past-$name "$name fails just past its limit ($file), the other checks pass" -body {
        set f [::sz::figs $file]
        set others {}
        foreach {cname ok} [::sz::oks $f] {
            if {$cname ne $name} { lappend others $ok }
        }
        lassign [::sz::check $f $name] ok margin msg
        list $ok $margin [string match $glob $msg] \
            [lsort -unique $others] [dict get [diplet::sizing::evaluate [::sz::inputs] $f] ok]
    } -result {0 -1.0 1 1 0}
}

test sizing-check-path-garbled {the path check refuses a garbled term} -body {
    diplet::sizing::check_path {vds_tail_n_v 0.1 vsw_n_v 0.0x} 1.2
} -returnCodes error -result {check_path: vsw_n_v '0.0x' is not a number}

test sizing-evaluate-missing-figure {the evaluation refuses figures without one it needs} -body {
    diplet::sizing::evaluate [::sz::inputs] [dict remove [::sz::figs char_inside.txt] vgs_on_p_v]
} -returnCodes error -result {evaluate: figure vgs_on_p_v is missing}

# ---- check (c) and its first form --------------------------------------------------------

test sizing-on-p-inside {(c) passes with the P on-device 1 uA over the tail current} -body {
    diplet::sizing::check_on_p 4.801 4.8
} -result {}

test sizing-on-p-past {(c) fails with the P on-device 1 uA under the tail current} -body {
    diplet::sizing::check_on_p 4.799 4.8
} -returnCodes error -match glob -result {stack (c): P on-device ion_p_lobe_ma 4.799 is under itail_ma 4.800 by 0.001 mA*}

test sizing-on-p-garbled {(c) refuses a garbled current} -body {
    diplet::sizing::check_on_p 3.0x 3.0
} -returnCodes error -result {check_on_p: ion_p_lobe_ma '3.0x' is not a number}

test sizing-on-p-missing {(c) refuses figures without the P on-device's lobe current} -body {
    diplet::sizing::evaluate [::sz::inputs] [dict remove [::sz::figs char_inside.txt] ion_p_lobe_ma]
} -returnCodes error -result {evaluate: figure ion_p_lobe_ma is missing}

test sizing-gate-p-first-inside {(c), first form, closes 1 mV inside} -body {
    diplet::sizing::check_gate_p 0.1171 1.2 0.2163 0.0543 0.8113
} -result {}

test sizing-gate-p-first-past {(c), first form, fails 1 mV past} -body {
    diplet::sizing::check_gate_p 0.1171 1.2 0.2163 0.0543 0.8133
} -returnCodes error -match glob -result {stack (c), first form: P on-gate vgate_v 0.1171 is over * = 0.1161 by 1.0 mV *}

test sizing-gate-p-first-garbled {(c), first form, refuses a garbled gate level} -body {
    diplet::sizing::check_gate_p 0.1x 1.2 0.2163 0.0543 0.8113
} -returnCodes error -result {check_gate_p: vgate_v '0.1x' is not a number}

# The first design's run lacks the ion_p figures that char_parse requires, so its lines are read here.
test sizing-gate-p-first-old-design {(c), first form, on the first design (gate at VBP) fails by 498.6 mV} -body {
    set f [dict create]
    foreach {- name value} [regexp -all -inline -line {^([a-z][a-z0-9_]*) = (\S+)$} \
            [::sz::text char_old_design.txt]] {
        dict set f $name $value
    }
    diplet::sizing::check_gate_p [dict get $f vbp_v] 1.2 [dict get $f vds_tail_p_v] [dict get $f vsw_p_v] \
        [dict get $f vgs_on_p_v]
} -returnCodes error -match glob -result {stack (c), first form: P on-gate vgate_v 0.1171 is over vdd_v - (vds_tail_p_v + vsw_p_v + vgs_on_p_v) = 1.2 - (0.2163 + 0.0543 + 1.3110) = -0.3815 by 498.6 mV *}

# ---- the design at ss -20 C --------------------------------------------------------------

test sizing-real-recorded {the recorded design run (char_real.txt): every check passes, the first form of (c) does not close} -body {
    set f [::sz::figs char_real.txt]
    set in [::sz::design_inputs]
    set out {}
    foreach name {stack_path stack_gate_n stack_on_p eq9_n eq9_p eq10} {
        lappend out $name {*}[lrange [::sz::check $f $name $in] 0 1]
    }
    set d [dict get [diplet::sizing::evaluate $in $f] derived]
    lappend out [dict get $d gate_p_first_ok] [format %.1f [expr {[dict get $d gate_p_first_margin_v] * 1e3}]] \
        [format %.3f [dict get $f itail_n_ma]] [format %.4f [dict get $d vds_lobe_p_v]]
} -result {stack_path 1 138.2 stack_gate_n 1 292.9 stack_on_p 1 1068.0 eq9_n 1 28.9 eq9_p 1 14.3 eq10 1 1800.0 0 -271.6 4.800 0.4001}

# When the design or the deck changes, char_real.txt is refreshed from build/sizing/char.log.
test sizing-real-live-matches-recorded {a live characterisation of sizing/inputs.tcl matches char_real.txt (0.5 mV, 0.1 %)} -body {
    set live [::sz::design_figs]
    set rec [::sz::figs char_real.txt]
    set off {}
    dict for {name value} $rec {
        set tol [expr {[string match *_v $name] ? 0.5e-3 : 1e-3 * abs($value)}]
        if {![::sz::near [dict get $live $name] $value $tol]} {
            lappend off "$name live [dict get $live $name] recorded $value"
        }
    }
    set off
} -result {}

test sizing-design-real {every check passes on a live characterisation of the design at ss -20 C} -body {
    set ev [diplet::sizing::evaluate [::sz::design_inputs] [::sz::design_figs]]
    lsearch -all -inline -index 1 [dict get $ev checks] 0
} -result {}

# The P on-device's lobe current of the characterisation (one device on ideal sources) against the
# same device in the shaper schematic at its first lobe peak, a second simulation.
test sizing-real-lobe-second-sim {ion_p_lobe_ma and its |Vds| agree with the schematic at its first lobe peak (ratio 0.8 to 1.25, 30 mV)} -setup {
    set dir [file join $::sz::runs lobe]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [::sz::case lobe.sp] \
        $diplet::sizing::schematic $dir
    diplet::sizing::write_file [file join $dir sizing.param] \
        [diplet::sizing::param_text [::sz::design_inputs] {} tests/sizing.test]
} -body {
    set here [pwd]
    cd $dir
    try {
        exec ngspice -b lobe.sp >& lobe.log
    } finally {
        cd $here
    }
    set bench [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+_(?:ma|v)) = (\S+)$} [::sz::text_of [file join $dir lobe.log]]] {
        dict set bench $name $value
    }
    set f [::sz::design_figs]
    set d [dict get [diplet::sizing::evaluate [::sz::design_inputs] $f] derived]
    set ratio [expr {[dict get $bench ion_bench_ma] / [dict get $f ion_p_lobe_ma]}]
    list [expr {$ratio > 0.8 && $ratio < 1.25}] \
        [::sz::near [dict get $bench vsd_bench_v] [dict get $d vds_lobe_p_v] 0.03] \
        [::sz::near [dict get $bench vsg_bench_v] [dict get $d csp_tail_v] 0.03] \
        [expr {[dict get $bench gate_lift_v] > 0.3}]
} -result {1 1 1 1}

# ---- characterisation output: missing, empty, garbled ------------------------------------

test sizing-char-missing-file {a missing characterisation output fails} -body {
    diplet::sizing::char_read [::sz::case no-such-output.txt]
} -returnCodes error -match glob -result {char: output * is missing}

test sizing-char-empty {an empty characterisation output fails} -body {
    ::sz::figs char_empty.txt
} -returnCodes error -match glob -result {char: output * is empty}

test sizing-char-garbled {a garbled figure fails} -body {
    ::sz::figs char_garbled.txt
} -returnCodes error -result {char: vsw_p_v '0.05x43' is not a number}

test sizing-char-failed-measure {a failed measurement (empty figure, ngspice error) fails and lists the sweep tops} -body {
    ::sz::figs char_missing.txt
} -returnCodes error -match glob -result {char: vgs_on_p_v '' is not a number
  ngspice: Error: &m_vgs_on_p: no such variable.
  ngspice: Error: measure  m_vgs_on_p  when(WHEN) : out of interval
  currents to carry and at the top of each sweep *itail_n_ma 4.800, itail_p_ma 3.600, idtop_tn_ma 11.543*idtop_on_p_ma 9.726*}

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

# ---- inputs ------------------------------------------------------------------------------

test sizing-inputs-missing-file {a missing inputs file fails} -body {
    diplet::sizing::inputs_load [::sz::case no-such-inputs.tcl]
} -returnCodes error -match glob -result {inputs: file * is missing or unreadable}

test sizing-inputs-garbled {a garbled input fails} -body {
    diplet::sizing::inputs_load [::sz::case inputs_garbled.tcl]
} -returnCodes error -result {inputs: pair_n_ng 'twelve' is not a number}

test sizing-inputs-missing-key {a missing input fails} -body {
    diplet::sizing::inputs_check [dict remove [::sz::inputs] tail_p_ng]
} -returnCodes error -result {inputs: tail_p_ng is missing}

test sizing-inputs-unknown-key {an unknown input (a misspelt key) fails} -body {
    diplet::sizing::inputs_check [dict replace [::sz::inputs] pair_n_wf_mu 5]
} -returnCodes error -match glob -result {inputs: unknown key pair_n_wf_mu*}

test sizing-inputs-zero {a zero size fails} -body {
    diplet::sizing::inputs_check [dict replace [::sz::inputs] tail_n_l_um 0]
} -returnCodes error -result {inputs: tail_n_l_um 0 must be > 0}

test sizing-inputs-fraction-of-finger {a finger count that is not whole fails} -body {
    diplet::sizing::inputs_check [dict replace [::sz::inputs] sw_n_ng 24.5]
} -returnCodes error -result {inputs: sw_n_ng 24.5 is not a whole number of fingers}

test sizing-inputs-vtri-over-vdd {a triangle peak over VDD fails} -body {
    diplet::sizing::inputs_check [dict replace [::sz::inputs] vtri_v 1.3]
} -returnCodes error -result {inputs: vtri_v 1.3 is over vdd_v 1.2}

test sizing-inputs-design {the design's inputs (sizing/inputs.tcl) load} -body {
    dict size [diplet::sizing::inputs_load [file join $::root sizing inputs.tcl]]
} -result [llength $diplet::sizing::input_keys]

# ---- the schematic held to the inputs ----------------------------------------------------

test sizing-schematic-design {the shaper schematic has the sizes of sizing/inputs.tcl} -body {
    diplet::sizing::schematic_check [diplet::sizing::inputs_load [file join $::root sizing inputs.tcl]] \
        $diplet::sizing::schematic
} -result {}

test sizing-schematic-case {the case copy of the schematic has the sizes of the case inputs} -body {
    diplet::sizing::schematic_check [::sz::inputs] [::sz::case shaper_ok.spice]
} -result {}

test sizing-schematic-drift {a finger count and an L that differ from the inputs are each named} -body {
    join [diplet::sizing::schematic_check [::sz::inputs] [::sz::case shaper_drift.spice]] \n
} -result {schematic: Xn2 l 0.15 um differs from the sizing's pair_n_l_um = 0.13 um (sizing/inputs.tcl)
schematic: Xtailp w 150.0 um differs from the sizing's tail_p_wf_um x tail_p_ng = 5 x 32 = 160.0 um (sizing/inputs.tcl)
schematic: Xtailp ng 30 differs from the sizing's tail_p_ng = 32.0 (sizing/inputs.tcl)}

test sizing-schematic-missing-device {a sized device missing from the schematic is named} -body {
    diplet::sizing::schematic_check [::sz::inputs] [::sz::case shaper_missing.spice]
} -result {{schematic: Xcmfb is missing (the sizing's cmfb, sg13_lv_pmos)}}

test sizing-schematic-extra {a multiplier the sizing does not model, and a wrong device, are named} -body {
    join [diplet::sizing::schematic_check [::sz::inputs] [::sz::case shaper_extra.spice]] \n
} -result {schematic: Xp1 has m=2, which the sizing does not model
schematic: Xswp is sg13_lv_nmos, the sizing's sw_p is sg13_lv_pmos}

test sizing-schematic-garbled {a garbled width fails} -body {
    diplet::sizing::schematic_check [::sz::inputs] [::sz::case shaper_garbled.spice]
} -returnCodes error -match glob -result {schematic: * line 17: Xswn w '12O0u' is not a length}

test sizing-schematic-missing-file {a missing schematic fails} -body {
    diplet::sizing::schematic_check [::sz::inputs] [::sz::case no-such-shaper.spice]
} -returnCodes error -match glob -result {schematic: file * is missing or unreadable}

test sizing-schematic-no-subckt {a file without the shaper subcircuit fails} -body {
    diplet::sizing::schematic_check [::sz::inputs] [::sz::case nokit.sp]
} -returnCodes error -match glob -result {schematic: * has no .subckt shaper}

# ---- writers -----------------------------------------------------------------------------

test sizing-param-text {sizing.param: a generator line, one .param an input, and itail_ma} -body {
    set in [::sz::inputs]
    set ev [diplet::sizing::evaluate $in [::sz::figs char_inside.txt]]
    set t [diplet::sizing::param_text $in [diplet::sizing::param_derived $ev] sizing/run.tcl]
    set names [lmap {- n} [regexp -all -inline -line {^\.param (\S+) = \S+$} $t] {set n}]
    list [string match {\* generated by sizing/run.tcl*} $t] \
        [expr {[llength $names] == [llength $diplet::sizing::input_keys] + 1}] \
        [lmap n {vtri_v ttri_ps rl_ohm vdd_v iin_n_ua iin_p_ua itail_ma} {expr {$n in $names}}] \
        [regexp -line {^\.param itail_ma = 5.912$} $t] [regexp -line {^\.param pair_p_ng = 24$} $t]
} -result {1 1 {1 1 1 1 1 1 1} 1 1}

test sizing-param-text-garbled {sizing.param refuses a garbled derived figure} -body {
    diplet::sizing::param_text [::sz::inputs] {itail_ma 5.x} sizing/run.tcl
} -returnCodes error -result {param_text: itail_ma '5.x' is not a number}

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
    list [string match {# generated by sizing/run.tcl*} $first] [dict get $d tail_n_ng] \
        [dict get $d vsw_n_v] [format %.4f [dict get $d path_sum_v]] [dict get $d cg_p_ff] \
        [dict get $d itail_ma]
} -cleanup {
    file delete $f
} -result {1 24 0.0343 1.1990 150.0 5.912}

# ---- the characterisation run (ngspice) --------------------------------------------------

test sizing-char-nonzero-exit {ngspice exiting non-zero fails} -body {
    diplet::sizing::char_run [::sz::inputs] [file join $::sz::runs nokit] -deck [::sz::case nokit.sp]
} -returnCodes error -match glob -result {char: ngspice exited with 1*}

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

test sizing-char-real-parses {the characterisation of the design gives every figure at -20 C} -body {
    set figs [::sz::design_figs]
    list [dict size $figs] [dict get $figs temp_c] [dict get $figs vds_on_v]
} -result [list [llength $diplet::sizing::char_figures] -20.0 0.1]

# ---- the TPG stage -----------------------------------------------------------------------

proc ::sz::tpg_figs {} { diplet::sizing::tpg_read [case tpg_real.txt] }
proc ::sz::delay_figs {} { diplet::sizing::delay_read [case delay_real.txt] }
# the recorded TPG figures with WIDTH and the recorded delay figures with TAU, evaluated
proc ::sz::tpg_eval {width tau} {
    set f [tpg_figs]
    set d [delay_figs]
    if {$width ne {}} { dict set f tpg_width_ps $width }
    if {$tau ne {}} { dict set d delay_tau_ps $tau }
    diplet::sizing::tpg_evaluate [inputs] $f $d
}
# sizing/tpg_run.tcl in a child tclsh, as {exit-status output}
proc ::sz::run_tpg_stage {args} {
    set cmd [list [info nameofexecutable] [file join $::root sizing tpg_run.tcl] {*}$args]
    set status 0
    if {[catch {exec {*}$cmd 2>@1} out opt]} {
        set code [dict get $opt -errorcode]
        if {[lindex $code 0] ne {CHILDSTATUS}} { error $out }
        set status [lindex $code 2]
    }
    list $status $out
}

test sizing-tpg-current {TPG current: 100 fF to 0.6 V in 100 ps (200 ps triangle) is 0.6 mA} -body {
    ::sz::near [diplet::sizing::tpg_current_a 100 0.6 200] 0.6e-3 1e-12
} -result 1

test sizing-tpg-parse-real {the recorded run of sizing/tpg.sp (tpg_real.txt, the whole log) gives every figure once} -body {
    set f [::sz::tpg_figs]
    list [lsort [dict keys $f]] [dict get $f temp_c]
} -result [list [lsort $diplet::sizing::tpg_figures] -20.0]

test sizing-tpg-parse-missing {a figure absent from the output fails} -body {
    regsub -line {^tpg_dt_rise_ps = .*$} [::sz::text tpg_real.txt] {} t
    diplet::sizing::tpg_parse $t
} -returnCodes error -result {tpg: tpg_dt_rise_ps is missing}

test sizing-tpg-parse-garbled {a garbled figure fails} -body {
    regsub -line {^tpg_width_ps = .*$} [::sz::text tpg_real.txt] {tpg_width_ps = 27x3.5} t
    diplet::sizing::tpg_parse $t
} -returnCodes error -result {tpg: tpg_width_ps '27x3.5' is not a number}

test sizing-tpg-parse-twice {a figure given twice fails} -body {
    diplet::sizing::tpg_parse "[::sz::text tpg_real.txt]\ntpg_peak_v = 0.6\n"
} -returnCodes error -result {tpg: tpg_peak_v given twice}

test sizing-tpg-parse-unexpected {a figure the parser does not know fails} -body {
    diplet::sizing::tpg_parse "[::sz::text tpg_real.txt]\ntpg_start_ps = 40\n"
} -returnCodes error -result {tpg: unexpected figure 'tpg_start_ps = 40'}

test sizing-tpg-parse-error-line {an ngspice error line fails a run whose figures all parse} -body {
    diplet::sizing::tpg_parse "[::sz::text tpg_real.txt]\nError: measure  m_t10f  when(WHEN) : out of interval\n"
} -returnCodes error -result {tpg: the run has ngspice error lines
  ngspice: Error: measure  m_t10f  when(WHEN) : out of interval}

test sizing-tpg-parse-negative-charge {a charge drawn with the wrong sign is out of range} -body {
    regsub -line {^tpg_q_rise_pc = .*$} [::sz::text tpg_real.txt] {tpg_q_rise_pc = -0.16} t
    diplet::sizing::tpg_parse $t
} -returnCodes error -result {tpg: tpg_q_rise_pc -0.16 is outside (0, 1e3] pC}

test sizing-tpg-read-missing {a missing output fails} -body {
    diplet::sizing::tpg_read [::sz::case no-such-tpg.log]
} -returnCodes error -match glob -result {tpg: output * is missing}

test sizing-tpg-t0-inside {T0: 649.9 ps passes a 650 ps budget} -body {
    diplet::sizing::check_t0 649.9 650
} -result {}

test sizing-tpg-t0-past {T0: 650.1 ps fails a 650 ps budget} -body {
    diplet::sizing::check_t0 650.1 650
} -returnCodes error -match glob -result {t0: t0_est_ps 650.1 is over t0_budget_ps 650 by 0.1 ps (tau + triangle at ss, wcs, -20 C;*}

test sizing-tpg-t0-garbled {T0: a garbled estimate fails} -body {
    diplet::sizing::check_t0 6x0 650
} -returnCodes error -result {check_t0: t0_est_ps 6x0 must be a number > 0}

# With the recorded width of 234.26 ps, a tau of 415.84 ps gives 650.1 ps and 415.64 ps 649.9 ps.
foreach {tau ok} {415.84 0 415.64 1} {
    test sizing-tpg-evaluate-tau-$tau "the evaluation gates T0 = tau + width: tau $tau ps gives ok $ok" -body {
        set ev [::sz::tpg_eval {} $tau]
        list [dict get $ev ok] [format %.1f [dict get $ev derived t0_est_ps]] [lindex [dict get $ev checks] 0 1]
    } -result [list $ok [format %.1f [expr {$tau + 234.26}]] $ok]
}

test sizing-tpg-evaluate-swapped {tau and width swapped (300 and 250 ps, then 250 and 300 ps) give the same T0} -body {
    set a [::sz::tpg_eval 250 300]
    set b [::sz::tpg_eval 300 250]
    lmap ev [list $a $b] {
        format "%.1f %.1f" [dict get $ev derived tau_ps] [dict get $ev derived t0_est_ps]
    }
} -result {{300.0 550.0} {250.0 550.0}}

test sizing-tpg-evaluate-missing {the evaluation refuses figures without one it needs} -body {
    diplet::sizing::tpg_evaluate [::sz::inputs] [dict remove [::sz::tpg_figs] tpg_dv_rise_v] [::sz::delay_figs]
} -returnCodes error -result {tpg_evaluate: figure tpg_dv_rise_v is missing}

test sizing-tpg-evaluate-missing-tau {the evaluation refuses delay figures without tau} -body {
    diplet::sizing::tpg_evaluate [::sz::inputs] [::sz::tpg_figs] [dict remove [::sz::delay_figs] delay_tau_ps]
} -returnCodes error -result {tpg_evaluate: figure delay_tau_ps is missing}

test sizing-tpg-evaluate-garbled-tau {the evaluation refuses a garbled tau} -body {
    ::sz::tpg_eval {} 3x0
} -returnCodes error -result {tpg_evaluate: delay_tau_ps '3x0' is not a number}

# By hand from tpg_real.txt and delay_real.txt: 0.165662 pC / 0.237351 V = 697.96 fF;
# 0.165662 pC / 46.649 ps = 3.5512 mA; 697.96 fF x 0.6 V / 110 ps = 3.8071 mA;
# tau 194.674 ps + width 234.26 ps = 428.934 ps, 221.066 ps under 650 ps.
test sizing-tpg-derived-hand {derived figures of the recorded runs against a hand calculation} -body {
    set ev [::sz::tpg_eval {} {}]
    set d [dict get $ev derived]
    list [format %.2f [dict get $d node_ff]] [format %.4f [dict get $d i_rise_ma]] \
        [format %.4f [dict get $d i_need_ma]] [format %.3f [dict get $d tau_ps]] \
        [format %.3f [dict get $d t0_est_ps]] [dict get $ev ok] [format %.3f [lindex [dict get $ev checks] 0 3]]
} -result {697.96 3.5512 3.8071 194.674 428.934 1 221.066}

test sizing-tpg-ports {a TPG schematic whose ports differ from the deck's order fails} -body {
    diplet::sizing::ports_check tpg [::sz::case tpg_ports.spice] tpg
} -returnCodes error -match glob -result {tpg: *tpg_ports.spice: .subckt tpg has ports {VDD VSS OUT GO EN ENB IBP IBN}, the deck connects {VDD VSS OUT GO EN ENB IBN IBP}}

test sizing-tpg-ports-design {the TPG schematic has the deck's ports} -body {
    diplet::sizing::ports_check tpg $diplet::sizing::tpg_schematic tpg
} -result {}

test sizing-tpg-ports-no-subckt {a file without the subcircuit fails} -body {
    diplet::sizing::ports_check tpg [::sz::case nokit.sp] shaper
} -returnCodes error -match glob -result {tpg: * has no .subckt shaper}

# ---- the delay chain ----------------------------------------------------------------------

test sizing-delay-parse-real {the recorded run of sizing/delay.sp (delay_real.txt, the whole log) gives every figure once} -body {
    set f [::sz::delay_figs]
    list [lsort [dict keys $f]] [dict get $f temp_c] [dict get $f delay_tau_ps]
} -result [list [lsort $diplet::sizing::delay_figures] -20.0 194.674]

test sizing-delay-parse-missing {a figure absent from the output fails} -body {
    regsub -line {^delay_tau_ps = .*$} [::sz::text delay_real.txt] {} t
    diplet::sizing::delay_parse $t
} -returnCodes error -result {delay: delay_tau_ps is missing}

test sizing-delay-parse-garbled {a garbled figure fails} -body {
    regsub -line {^delay_tau_ps = .*$} [::sz::text delay_real.txt] {delay_tau_ps = 32o.688} t
    diplet::sizing::delay_parse $t
} -returnCodes error -result {delay: delay_tau_ps '32o.688' is not a number}

test sizing-delay-parse-twice {a figure given twice fails} -body {
    diplet::sizing::delay_parse "[::sz::text delay_real.txt]\ndelay_tau_ps = 300\n"
} -returnCodes error -result {delay: delay_tau_ps given twice}

test sizing-delay-parse-unexpected {a figure the parser does not know fails} -body {
    diplet::sizing::delay_parse "[::sz::text delay_real.txt]\ndelay_skew_ps = 40\n"
} -returnCodes error -result {delay: unexpected figure 'delay_skew_ps = 40'}

test sizing-delay-parse-error-line {an ngspice error line fails a run whose figures all parse} -body {
    diplet::sizing::delay_parse "[::sz::text delay_real.txt]\nError: measure  m_tor  when(WHEN) : out of interval\n"
} -returnCodes error -result {delay: the run has ngspice error lines
  ngspice: Error: measure  m_tor  when(WHEN) : out of interval}

test sizing-delay-parse-negative {a tau with the wrong sign (OUT before GO) is out of range} -body {
    regsub -line {^delay_tau_ps = .*$} [::sz::text delay_real.txt] {delay_tau_ps = -20.5} t
    diplet::sizing::delay_parse $t
} -returnCodes error -result {delay: delay_tau_ps -20.5 is outside (0, 1e6] ps}

test sizing-delay-read-missing {a missing output fails} -body {
    diplet::sizing::delay_read [::sz::case no-such-delay.log]
} -returnCodes error -match glob -result {delay: output * is missing}

test sizing-delay-ports-design {the delay schematic has the deck's ports} -body {
    diplet::sizing::ports_check delay $diplet::sizing::delay_schematic delay
} -result {}

test sizing-delay-run-ports {a delay schematic whose ports differ from the deck's order fails before any run} -body {
    diplet::sizing::delay_run [::sz::inputs] [file join $::sz::runs delay-ports] \
        -schematic [::sz::case delay_ports.spice]
} -returnCodes error -match glob -result {delay: *delay_ports.spice: .subckt delay has ports {VDD VSS OUT IN EN ENB IBN IBP}, the deck connects {VDD VSS IN OUT EN ENB IBN IBP}}

test sizing-delay-run-tpg-ports {a generator schematic whose ports differ from the deck's order fails before any run} -body {
    diplet::sizing::delay_run [::sz::inputs] [file join $::sz::runs delay-tpg-ports] \
        -tpg [::sz::case tpg_ports.spice]
} -returnCodes error -match glob -result {delay: *tpg_ports.spice: .subckt tpg has ports {VDD VSS OUT GO EN ENB IBP IBN}, the deck connects {VDD VSS OUT GO EN ENB IBN IBP}}

test sizing-delay-run-missing {a missing delay schematic fails before any run} -body {
    diplet::sizing::delay_run [::sz::inputs] [file join $::sz::runs delay-missing] \
        -schematic [::sz::case no-such-delay.spice]
} -returnCodes error -match glob -result {delay: *no-such-delay.spice is missing or unreadable}

test sizing-delay-run-no-subckt {a file without the delay subcircuit fails} -body {
    diplet::sizing::delay_run [::sz::inputs] [file join $::sz::runs delay-no-subckt] \
        -schematic $diplet::sizing::tpg_schematic
} -returnCodes error -match glob -result {delay: *tpg.spice has no .subckt delay}

# The deck's own measurements on known edges: the chain and generator B are replaced by ideal
# sources, OUT at VDD/2 325 ps after GO on the rise and 225 ps after it on the fall, D peaking at
# 0.6 V. Resistors take the bench currents, which would otherwise flow into open nodes.
test sizing-delay-deck-known-edges {sizing/delay.sp measures known edges: tau 325 ps rising, 225 ps falling, D 0.6 V} -setup {
    set dir [file join $::sz::runs delay-known]
    file delete -force $dir
    file mkdir $dir
    set deck [::sz::text_of [file join $::root sizing delay.sp]]
    set n1 [regsub -all -line {^\.include (delay|tpg)\.spice$} $deck {} deck]
    set ideal "Vgob gob 0 pwl(0 0 {tgo+325p} 0 {tgo+375p} {vdd_v} {tgo+thigh+225p} {vdd_v} {tgo+thigh+275p} 0)\n"
    append ideal "Vd d 0 pwl(0 0 {tgo+400p} 0 {tgo+500p} 0.6 {tgo+600p} 0)\n"
    append ideal "Ribn ibn 0 1k\nRibp ibp 0 1k\n"
    set n2 [regsub {\* ---- chain and generator B.*?\n\.control\n} $deck "$ideal.control\n" deck]
    diplet::sizing::write_file [file join $dir known.sp] $deck
} -body {
    set log [diplet::sizing::spice_run delay [::sz::inputs] $dir [file join $dir known.sp] delay]
    set f [diplet::sizing::delay_read $log]
    list $n1 $n2 \
        [::sz::near [dict get $f delay_tau_ps] 325 0.5] \
        [::sz::near [dict get $f delay_tau_fall_ps] 225 0.5] \
        [::sz::near [dict get $f delay_d_peak_v] 0.6 1e-3]
} -result {2 1 1 1 1}

# The deck's own measurements on a known waveform: its circuit is replaced by an ideal triangle on
# C (0 to 0.6 V in 120 ps, back to 0 in 200 ps, starting 100 ps after GO) and 2 mA drawn from vdda.
test sizing-tpg-deck-known-triangle {sizing/tpg.sp measures a known triangle: rise 108 ps, fall 180 ps, width 288 ps, 0.24 V in 48 ps, 0.096 pC} -setup {
    set dir [file join $::sz::runs tpg-known]
    file delete -force $dir
    file mkdir $dir
    set deck [::sz::text_of [file join $::root sizing tpg.sp]]
    set n1 [regsub -all -line {^\.include (tpg|shaper)\.spice$} $deck {} deck]
    set ideal "Vdda vdda 0 {vdd_v}\nIa vdda 0 dc 2m\nVc c 0 pwl(0 0 {tgo+100p} 0 {tgo+220p} 0.6 {tgo+420p} 0)\n"
    set n2 [regsub {\* ---- supplies and drive.*?\n\.control\n} $deck "$ideal.control\n" deck]
    diplet::sizing::write_file [file join $dir known.sp] $deck
} -body {
    set log [diplet::sizing::spice_run tpg [::sz::inputs] $dir [file join $dir known.sp] tpg]
    set f [diplet::sizing::tpg_read $log]
    list $n1 $n2 \
        [::sz::near [dict get $f tpg_peak_v] 0.6 1e-3] \
        [::sz::near [dict get $f tpg_rise_ps] 108 1] \
        [::sz::near [dict get $f tpg_fall_ps] 180 1] \
        [::sz::near [dict get $f tpg_width_ps] 288 1] \
        [::sz::near [dict get $f tpg_dv_rise_v] 0.24 1e-3] \
        [::sz::near [dict get $f tpg_dt_rise_ps] 48 1] \
        [::sz::near [dict get $f tpg_q_rise_pc] 0.096 0.002]
} -result {2 1 1 1 1 1 1 1 1}

test sizing-tpg-stage-no-extracted {tpg_run.tcl exits 2 without the extracted shaper, and removes a stale report} -setup {
    set out [file join $::sz::runs tpg-no-extracted]
    file delete -force $out
    file mkdir [file join $out sizing]
    set fh [open [file join $out sizing tpg.txt] w]; puts $fh stale; close $fh
} -body {
    lassign [::sz::run_tpg_stage -extracted [file join $out no-such-shaper.spice] -out $out] status text
    list $status [string match {*could not run: tpg: *no-such-shaper.spice is missing*} $text] \
        [file exists [file join $out sizing tpg.txt]]
} -result {2 1 0}

test sizing-tpg-stage-no-delay {tpg_run.tcl exits 2 without the delay schematic, and removes a stale report} -setup {
    set out [file join $::sz::runs tpg-no-delay]
    file delete -force $out
    file mkdir [file join $out sizing]
    set fh [open [file join $out sizing tpg.txt] w]; puts $fh stale; close $fh
} -body {
    lassign [::sz::run_tpg_stage -delay [file join $out no-such-delay.spice] -out $out] status text
    list $status [string match {*could not run: delay: *no-such-delay.spice is missing*} $text] \
        [file exists [file join $out sizing tpg.txt]]
} -result {2 1 0}

test sizing-tpg-stage-bad-option {tpg_run.tcl refuses an unknown option} -body {
    lindex [::sz::run_tpg_stage -extract x] 0
} -result 2

# The report that make wrote (build/sizing/tpg.txt); it is missing until make has run the stage.
test sizing-tpg-real-report {the report of make's TPG stage gives every figure of both runs, the derived ones agree with them, and the T0 check passes} -body {
    set text [::sz::text_of [file join $::root build sizing tpg.txt]]
    set got [dict create]
    foreach {- name value} [regexp -all -inline -line {^  (\w+)\s+= (\S+)} $text] {
        dict set got $name $value
    }
    set figs  [dict filter $got key {*}$diplet::sizing::tpg_figures]
    set delay [dict filter $got key {*}$diplet::sizing::delay_figures]
    set ev [diplet::sizing::tpg_evaluate [::sz::design_inputs] $figs $delay]
    set off {}
    dict for {name value} [dict get $ev derived] {
        if {![dict exists $got $name] || ![::sz::near [dict get $got $name] $value [expr {1e-5 * abs($value)}]]} {
            lappend off $name
        }
    }
    list [dict size $figs] [dict size $delay] $off [regexp -line {^  t0: .*  pass$} $text] \
        [string match {*all 1 checks pass*} $text] \
        [string match {*at ss -20 C (mos_ss, cap_wcs; ngspice run of sizing/tpg.sp)*} $text] \
        [string match {*(mos_ss, cap_wcs, res_wcs; ngspice run of sizing/delay.sp): the delay schematic cells/delay/delay.spice,*} $text] \
        [regexp -line {^  tau_ps += \S+ +delay_tau_ps of the delay run$} $text]
} -result [list [llength $diplet::sizing::tpg_figures] [llength $diplet::sizing::delay_figures] {} 1 1 1 1 1]

# ---- sizing/run.tcl ----------------------------------------------------------------------

test sizing-run-pass {run.tcl exits 0 and writes both files when every check passes (a case, not the design)} -setup {
    set out [::sz::fresh_out out-pass]
} -body {
    lassign [::sz::run_step -inputs [::sz::case inputs_pass.tcl] -schematic [::sz::case shaper_pass.spice] \
        -out $out] status text
    set fh [open [file join $out sizing.param] r]; set t [read $fh]; close $fh
    set names [lmap {- n} [regexp -all -inline -line {^\.param (\S+) = \S+$} $t] {set n}]
    list $status [string match {*all 6 checks pass*} $text] [::sz::outputs $out] \
        [lmap n {vtri_v ttri_ps rl_ohm vdd_v iin_n_ua iin_p_ua itail_ma} {expr {$n in $names}}] \
        [dict get [source [file join $out sizing.tcl]] pair_p_ng]
} -result {0 1 {1 1} {1 1 1 1 1 1 1} 96}

test sizing-run-check-fails {run.tcl exits 1 on a failed check and writes nothing, removing stale outputs} -setup {
    set out [::sz::fresh_out out-fail]
} -body {
    lassign [::sz::run_step -inputs [::sz::case inputs_iin_100ua.tcl] -schematic [::sz::case shaper_ok.spice] \
        -out $out] status text
    list $status [string match {*eq10: itail_ma 2.4 is under 3 mA*} $text] [::sz::outputs $out]
} -result {1 1 {0 0}}

test sizing-run-drift {run.tcl exits 1 when the schematic differs from the inputs, before any run} -setup {
    set out [::sz::fresh_out out-drift]
} -body {
    lassign [::sz::run_step -inputs [::sz::case inputs.tcl] -schematic [::sz::case shaper_drift.spice] \
        -out $out] status text
    list $status [string match {*Xtailp ng 30 differs*} $text] [::sz::outputs $out] \
        [file exists [file join $out sizing char.log]]
} -result {1 1 {0 0} 0}

test sizing-run-cannot-run {run.tcl exits 2 on garbled inputs and writes nothing} -setup {
    set out [::sz::fresh_out out-garbled]
} -body {
    lassign [::sz::run_step -inputs [::sz::case inputs_garbled.tcl] -out $out] status text
    list $status [string match {*inputs: pair_n_ng 'twelve' is not a number*} $text] [::sz::outputs $out]
} -result {2 1 {0 0}}

test sizing-run-garbled-schematic {run.tcl exits 2 on a garbled schematic and writes nothing} -setup {
    set out [::sz::fresh_out out-garbled-schematic]
} -body {
    lassign [::sz::run_step -inputs [::sz::case inputs.tcl] -schematic [::sz::case shaper_garbled.spice] \
        -out $out] status text
    list $status [string match {*Xswn w '12O0u' is not a length*} $text] [::sz::outputs $out]
} -result {2 1 {0 0}}

test sizing-run-bad-option {run.tcl refuses an unknown option} -body {
    lindex [::sz::run_step -input x] 0
} -result 2

test sizing-run-check-fails-write {with -on_fail write, a failed check still writes both files, exits 0 and says so} -setup {
    set out [::sz::fresh_out out-fail-write]
} -body {
    lassign [::sz::run_step -inputs [::sz::case inputs_iin_100ua.tcl] -schematic [::sz::case shaper_ok.spice] \
        -out $out -on_fail write] status text
    list $status [string match {*eq10: itail_ma 2.4 is under 3 mA*} $text] \
        [string match {*a check FAILED*sizing-design-real*} $text] [::sz::outputs $out]
} -result {0 1 1 {1 1}}

test sizing-run-drift-write {with -on_fail write, a drifted schematic still writes nothing and exits 1} -setup {
    set out [::sz::fresh_out out-drift-write]
} -body {
    lassign [::sz::run_step -inputs [::sz::case inputs.tcl] -schematic [::sz::case shaper_drift.spice] \
        -out $out -on_fail write] status text
    list $status [::sz::outputs $out]
} -result {1 {0 0}}

test sizing-run-bad-on-fail {run.tcl refuses an -on_fail that is neither stop nor write} -body {
    lindex [::sz::run_step -on_fail maybe] 0
} -result 2

cleanupTests
