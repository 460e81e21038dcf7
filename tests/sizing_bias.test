# ==========================================================================================
# sizing_bias.test  tests of the bias stage and its hand check
# ==========================================================================================
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizing]
package require diplet::sizing
namespace eval ::hb {}
set ::hb::cases [file join $root tests cases sizing]
set ::hb::runs  [file join $root build sizing test]

proc ::hb::case {name} { file join $::hb::cases $name }
proc ::hb::inputs {} { diplet::sizing::inputs_load [case inputs.tcl] }
proc ::hb::design_inputs {} { diplet::sizing::inputs_load [file join $::root sizing inputs.tcl] }
proc ::hb::text_of {file} {
    set fh [open $file r]; set t [read $fh]; close $fh; return $t
}
proc ::hb::text {name} { text_of [case $name] }
proc ::hb::near {a b tol} { expr {abs($a - $b) <= $tol} }

# sizing/run.tcl in a child tclsh, as {exit-status output}
proc ::hb::run_step {args} {
    set cmd [list [info nameofexecutable] [file join $::root sizing run.tcl] {*}$args]
    set status 0
    if {[catch {exec {*}$cmd 2>@1} out opt]} {
        set code [dict get $opt -errorcode]
        if {[lindex $code 0] ne {CHILDSTATUS}} { error $out }
        set status [lindex $code 2]
    }
    list $status $out
}
proc ::hb::fresh_out {name} {
    set out [file join $::hb::runs $name]
    file delete -force $out
    file mkdir $out
    foreach f {sizing.tcl sizing.param} {
        set fh [open [file join $out $f] w]; puts $fh stale; close $fh
    }
    return $out
}
proc ::hb::outputs {out} {
    list [file exists [file join $out sizing.tcl]] [file exists [file join $out sizing.param]]
}

# the value of the one line '.param NAME = VALUE' of TEXT
proc ::hb::param_value {text name} {
    set found [regexp -all -inline -line "^\\.param $name = (\\S+)$" $text]
    if {[llength $found] != 2} {
        error "param: [expr {[llength $found] / 2}] lines '.param $name = ...', one wanted"
    }
    set value [lindex $found 1]
    if {![diplet::sizing::is_number $value]} {
        error "param: $name '$value' is not a number"
    }
    return $value
}

# ---- the bias run's output ----------------------------------------------------------------

test sizing-bias-parse-real {the recorded run (bias_real.txt, the whole log) gives every figure once at 27 C} -body {
    set f [diplet::sizing::bias_read [::hb::case bias_real.txt]]
    list [lsort [dict keys $f]] [dict get $f temp_c] [dict get $f iref_nom_ua] [dict get $f bias_sinka_ua]
} -result [list [lsort $diplet::sizing::bias_figures] 27.0 8.15373 8.26171]

test sizing-bias-parse-missing {a run without its iref_nom_ua line fails} -body {
    diplet::sizing::bias_read [::hb::case bias_missing.txt]
} -returnCodes error -result {bias: iref_nom_ua is missing}

test sizing-bias-parse-twice {a run with its iref_nom_ua line given twice fails} -body {
    diplet::sizing::bias_read [::hb::case bias_twice.txt]
} -returnCodes error -result {bias: iref_nom_ua given twice}

test sizing-bias-parse-garbled {a non-numeric iref_nom_ua fails} -body {
    diplet::sizing::bias_read [::hb::case bias_garbled.txt]
} -returnCodes error -result {bias: iref_nom_ua '8.l5334' is not a number}

test sizing-bias-parse-error-line {an ngspice error line fails a run whose figures all parse} -body {
    diplet::sizing::bias_read [::hb::case bias_error.txt]
} -returnCodes error -result {bias: the run has ngspice error lines
  ngspice: Error: RHS "v(xbias.xx)" invalid}

test sizing-bias-parse-node-missing {the recorded run of a deck that reads a node the schematic lacks fails} -body {
    diplet::sizing::bias_read [::hb::case bias_node_missing.txt]
} -returnCodes error -result {bias: bias_vx_v '' is not a number
  ngspice: Error: &vx_v: no such variable.
  ngspice: Error: RHS "v(xbias.xx)" invalid}

test sizing-bias-read-empty {an empty output fails} -body {
    diplet::sizing::bias_read [::hb::case bias_empty.txt]
} -returnCodes error -match glob -result {bias: output *bias_empty.txt is empty}

test sizing-bias-read-missing-file {a missing output fails} -body {
    diplet::sizing::bias_read [::hb::case no-such-bias.log]
} -returnCodes error -match glob -result {bias: output *no-such-bias.log is missing}

test sizing-bias-window-below {iref_nom_ua 0.999 uA, just under the sanity window, fails} -body {
    diplet::sizing::bias_read [::hb::case bias_below.txt]
} -returnCodes error -result {bias: iref_nom_ua 0.999 is outside the sanity window [1, 100] uA}

test sizing-bias-window-above {iref_nom_ua 100.1 uA, just over the sanity window, fails} -body {
    diplet::sizing::bias_read [::hb::case bias_above.txt]
} -returnCodes error -result {bias: iref_nom_ua 100.1 is outside the sanity window [1, 100] uA}

test sizing-bias-window-inside {iref_nom_ua 1.001 and 99.9 uA, just inside the sanity window, pass} -body {
    lmap value {1.001 99.9} {
        regsub -line {^iref_nom_ua = .*$} [::hb::text bias_real.txt] "iref_nom_ua = $value" t
        dict get [diplet::sizing::bias_parse $t] iref_nom_ua
    }
} -result {1.001 99.9}

test sizing-bias-parse-negative {a sink current of the wrong sign is out of range} -body {
    regsub -line {^bias_sinka_ua = .*$} [::hb::text bias_real.txt] {bias_sinka_ua = -8.26136} t
    diplet::sizing::bias_parse $t
} -returnCodes error -result {bias: bias_sinka_ua -8.26136 is outside (0, 1e6] uA}

test sizing-bias-parse-temp {a run at another temperature fails} -body {
    regsub -line {^temp_c = .*$} [::hb::text bias_real.txt] {temp_c = -20} t
    diplet::sizing::bias_parse $t
} -returnCodes error -result {bias: temp_c -20.0 is not the deck's 27}

test sizing-bias-parse-unexpected {a figure the parser does not know fails} -body {
    diplet::sizing::bias_parse "[::hb::text bias_real.txt]\nbias_srcx_ua = 8.1\n"
} -returnCodes error -result {bias: unexpected figure 'bias_srcx_ua = 8.1'}

# ---- the run ------------------------------------------------------------------------------

test sizing-bias-ports-design {the bias schematic has the deck's ports} -body {
    diplet::sizing::ports_check bias $diplet::sizing::bias_schematic bias
} -result {}

test sizing-bias-run-ports {a bias schematic whose ports differ from the deck's order fails before any run} -body {
    diplet::sizing::bias_run [::hb::inputs] [file join $::hb::runs bias-ports] \
        -schematic [::hb::case bias_ports.spice]
} -returnCodes error -match glob -result {bias: *bias_ports.spice: .subckt bias has ports {VDD VSS EN ENB SINKA SINKB SINKS SRCB SRCA SRCS}, the deck connects {VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS}}

test sizing-bias-run-missing {a missing bias schematic fails before any run} -body {
    diplet::sizing::bias_run [::hb::inputs] [file join $::hb::runs bias-missing] \
        -schematic [::hb::case no-such-bias.spice]
} -returnCodes error -match glob -result {bias: *no-such-bias.spice is missing or unreadable}

test sizing-bias-run-nonzero-exit {ngspice exiting non-zero fails} -body {
    diplet::sizing::bias_run [::hb::inputs] [file join $::hb::runs bias-nokit] -deck [::hb::case nokit.sp]
} -returnCodes error -match glob -result {bias: ngspice exited with 1*}

# A bias cell of ideal sources, each output on its own current, holds the deck to its branches,
# signs and units.
test sizing-bias-deck-known-currents {sizing/bias.sp gives each output's known current in its own figure, in uA and positive} -body {
    set f [diplet::sizing::bias_run [::hb::inputs] [file join $::hb::runs bias-known] \
        -schematic [::hb::case bias_known.spice]]
    lmap name {iref_nom_ua bias_srcb_ua bias_srcs_ua bias_sinka_ua bias_sinkb_ua bias_sinks_ua bias_vx_v} \
        want {5 6 7 3 4 2.5 0.3} {
        ::hb::near [dict get $f $name] $want [expr {1e-4 * $want}]
    }
} -result {1 1 1 1 1 1 1}

test sizing-bias-deck-zero-state {a reference in its zero state (20 pA an output) is refused} -body {
    diplet::sizing::bias_run [::hb::inputs] [file join $::hb::runs bias-zero] \
        -schematic [::hb::case bias_zero.spice]
} -returnCodes error -match glob -result {bias: iref_nom_ua 2e-*5 is outside the sanity window \[1, 100\] uA (log *)}

# When the bias schematic or the deck changes, bias_real.txt is recorded again from
# build/sizing/bias/bias.log.
test sizing-bias-live-matches-recorded {a live run of the design matches bias_real.txt (0.1 %, 0.5 mV)} -body {
    set live [diplet::sizing::bias_run [::hb::design_inputs] [file join $::hb::runs bias-design]]
    set rec [diplet::sizing::bias_read [::hb::case bias_real.txt]]
    set off {}
    dict for {name value} $rec {
        set tol [expr {[string match *_v $name] ? 0.5e-3 : 1e-3 * abs($value)}]
        if {![::hb::near [dict get $live $name] $value $tol]} {
            lappend off "$name live [dict get $live $name] recorded $value"
        }
    }
    set off
} -result {}

# ---- sizing.param and sizing.tcl ----------------------------------------------------------

test sizing-bias-param-text {sizing.param carries the bias run's iref_nom_ua once, after its own heading} -body {
    set in [::hb::inputs]
    set nominal [diplet::sizing::bias_nominal [diplet::sizing::bias_read [::hb::case bias_real.txt]]]
    set t [diplet::sizing::param_text $in {itail_ma 5.912} sizing/run.tcl $nominal]
    list [::hb::param_value $t iref_nom_ua] \
        [regexp -line {^\* nominal at tt 27 C \(mos_tt, res_typ, cap_typ\) by an ngspice run of sizing/bias.sp\n\.param iref_nom_ua = 8.15373$} $t] \
        [::hb::param_value $t itail_ma]
} -result {8.15373 1 5.912}

test sizing-bias-param-text-garbled {sizing.param refuses a garbled nominal} -body {
    diplet::sizing::param_text [::hb::inputs] {} sizing/run.tcl {iref_nom_ua 8.l5}
} -returnCodes error -result {param_text: iref_nom_ua '8.l5' is not a number}

test sizing-bias-param-text-twice {sizing.param refuses a nominal that is also a derived figure} -body {
    diplet::sizing::param_text [::hb::inputs] {iref_nom_ua 8} sizing/run.tcl {iref_nom_ua 8.15334}
} -returnCodes error -result {param_text: iref_nom_ua is given twice}

test sizing-bias-dict-text-twice {sizing.tcl refuses a nominal that is also a derived figure} -body {
    set in [::hb::inputs]
    set figs [diplet::sizing::char_read [::hb::case char_inside.txt]]
    diplet::sizing::dict_text $in $figs [diplet::sizing::evaluate $in $figs] sizing/run.tcl {itail_ma 5}
} -returnCodes error -result {dict_text: itail_ma is given twice}

test sizing-bias-run-step {run.tcl writes the iref_nom_ua of its own bias run into both files (a bias cell of ideal sources at 5 uA)} -setup {
    set out [::hb::fresh_out bias-step]
} -body {
    lassign [::hb::run_step -inputs [::hb::case inputs_pass.tcl] -schematic [::hb::case shaper_pass.spice] \
        -bias [::hb::case bias_known.spice] -out $out] status text
    set run [diplet::sizing::bias_read [file join $out sizing bias bias.log]]
    set param [::hb::param_value [::hb::text_of [file join $out sizing.param]] iref_nom_ua]
    list $status [::hb::outputs $out] [dict get $run iref_nom_ua] $param \
        [dict get [source [file join $out sizing.tcl]] iref_nom_ua] \
        [regexp -line {^  iref_nom_ua += 5 } $text]
} -result {0 {1 1} 5.0 5 5.0 1}

test sizing-bias-run-step-zero-state {run.tcl exits 2 on a bias run outside the sanity window, with -on_fail write too, and removes stale files} -setup {
    set out [::hb::fresh_out bias-step-zero]
} -body {
    lassign [::hb::run_step -inputs [::hb::case inputs_pass.tcl] -schematic [::hb::case shaper_pass.spice] \
        -bias [::hb::case bias_zero.spice] -out $out -on_fail write] status text
    list $status [string match {*could not run: bias: iref_nom_ua 2e-*5 is outside the sanity window*} $text] \
        [::hb::outputs $out]
} -result {2 1 {0 0}}

test sizing-bias-run-step-missing {run.tcl exits 2 without the bias schematic and removes stale files} -setup {
    set out [::hb::fresh_out bias-step-missing]
} -body {
    lassign [::hb::run_step -inputs [::hb::case inputs_pass.tcl] -schematic [::hb::case shaper_pass.spice] \
        -bias [::hb::case no-such-bias.spice] -out $out] status text
    list $status [string match {*could not run: bias: *no-such-bias.spice is missing or unreadable*} $text] \
        [::hb::outputs $out]
} -result {2 1 {0 0}}

# The files that make wrote; they are missing until make has run the sizing step.
test sizing-bias-make-outputs {build/sizing.param and build/sizing.tcl carry the iref_nom_ua of make's bias run} -body {
    set run [diplet::sizing::bias_read [file join $::root build sizing bias bias.log]]
    set param [::hb::param_value [::hb::text_of [file join $::root build sizing.param]] iref_nom_ua]
    set dict [source [file join $::root build sizing.tcl]]
    list [expr {$param == [dict get $run iref_nom_ua]}] [expr {[dict get $dict iref_nom_ua] == $param}]
} -result {1 1}

# ---- hand check: iref_nom against Vgs/R ---------------------------------------------------
# The reference forces M1's Vgs across the rhigh chain from x to VSS, and the 1:1 PMOS mirror P1/P2
# makes M1's current equal to the chain's. The loop therefore settles where M1's Id(Vgs) meets
# Vgs/R, and SRCA's copy is 12 units of P2. M1 alone, its drain at 0.5 V (0.504 V in the cell), is
# swept in a deck of this file's own, and the meeting point is interpolated on that sweep.
# R is taken by hand from the kit's rhigh model at 27 C, its reference temperature. The subcircuit
# passes W = w - 0.04 um to the model, and the model adds its own xw = -0.04 um, so the body is
# 1360 ohm/sq over 11.5 um by 0.42 um. Each end of a segment adds rz = 80 ohm um / w = 160 ohm.
# The head length (lhead) enters only the parasitic area and perimeter, and the model's field terms
# are left out. Two tests hold this reading to the kit (its files' lines and a run of one segment).
# Note that w - 0.04 um alone gives R 9% low and a ratio of 0.891.
# Covered: the chain's resistance and segment count, M1's size, the copy ratio, and the value in
# build/sizing.param. Not covered: the mirrors' Vds mismatch, the switch, the sink fold, start-up,
# corners and layout. The sinks agree with SRCA within 2% and would pass here, so the branch that
# iref_nom_ua reads is held by sizing-bias-deck-known-currents instead.
# On the schematic at tt 27 C (working tree, 2026-12-23) the ratio was 0.997. Twice R gives 2.34
# and half the copy ratio 1.99, both well outside the 10% allowed.

set ::hb::hand_dir [file join $root build tests bias_hand]

# the hand's reading of the schematic and the kit
set ::hb::m1_w_um      2
set ::hb::m1_l_um      2
set ::hb::m1_vds_v     0.5
set ::hb::segments     10
set ::hb::seg_w_um     0.5
set ::hb::seg_l_um     11.5
set ::hb::rsh_ohm      1360
set ::hb::dw_sub_um    0.04
set ::hb::dw_model_um  0.04
set ::hb::rz_ohm_um    80
set ::hb::copy_ratio   12

proc ::hb::segment_ohm {} {
    variable rsh_ohm
    variable seg_w_um
    variable seg_l_um
    variable dw_sub_um
    variable dw_model_um
    variable rz_ohm_um
    expr {$rsh_ohm * $seg_l_um / ($seg_w_um - $dw_sub_um - $dw_model_um) + 2.0 * $rz_ohm_um / $seg_w_um}
}
proc ::hb::chain_ohm {} { expr {$::hb::segments * [segment_ohm]} }

# the instance lines of the .subckt bias in TEXT, continuation lines joined, as a dict of the
# lower-case instance name to its words
proc ::hb::instances {text} {
    regsub -all {\n\+} $text { } text
    set out [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq {.subckt}} { set inside [expr {[string tolower [lindex $words 1]] eq {bias}}] }
        if {$first eq {.ends}} { set inside 0 }
        if {!$inside || [string index $first 0] ne {x}} { continue }
        if {[dict exists $out $first]} { error "hand: [lindex $words 0] is given twice in the schematic" }
        dict set out $first $words
    }
    return $out
}

# KEY of the instance WORDS in um
proc ::hb::param_um {words key} {
    foreach word $words {
        if {[regexp -nocase "^$key=(\\S+)$" $word -> value]} {
            set um [diplet::sizing::spice_um $value]
            if {$um eq {}} { error "hand: [lindex $words 0] $key '$value' is not a length" }
            return $um
        }
    }
    error "hand: [lindex $words 0] has no $key"
}
proc ::hb::param_word {words key} {
    foreach word $words {
        if {[regexp -nocase "^$key=(\\S+)$" $word -> value]} { return $value }
    }
    error "hand: [lindex $words 0] has no $key"
}
proc ::hb::device {instances name} {
    if {![dict exists $instances [string tolower $name]]} { error "hand: $name is missing in the schematic" }
    dict get $instances [string tolower $name]
}

# What the schematic gives for the hand's inputs: M1's terminals and size, the rhigh segments from
# M1's gate to VSS (each as {w l b m}), the W ratios of SRCA's copy and of P1 over P2 at equal L.
proc ::hb::schematic_inputs {text} {
    set inst [instances $text]
    set m1 [device $inst XM1]
    set out [dict create m1 [list {*}[lrange $m1 1 5] [param_um $m1 w] [param_um $m1 l]]]

    # the chain, walked from M1's gate
    set node [lindex $m1 2]
    set used {}
    set segments {}
    while {$node ne {VSS}} {
        set next {}
        dict for {name words} $inst {
            if {[lindex $words 4] ne {rhigh} || $name in $used} { continue }
            if {$node in [lrange $words 1 2]} { lappend next $name }
        }
        if {[llength $next] != 1} {
            error "hand: [llength $next] unused rhigh segments at node $node, one wanted"
        }
        set words [dict get $inst [lindex $next 0]]
        lappend used [lindex $next 0]
        set node [lindex [lsearch -inline -all -not -exact [lrange $words 1 2] $node] 0]
        if {$node eq {}} { error "hand: [lindex $words 0] has both ends on one node" }
        lappend segments [list [param_um $words w] [param_um $words l] [param_word $words b] [param_word $words m]]
    }
    dict set out segments $segments

    # mirror ratios at equal L and a shared gate
    set p2 [device $inst XP2]
    foreach {key name} {copy XQA mirror XP1} {
        set words [device $inst $name]
        if {[lindex $words 2] ne [lindex $p2 2] || [param_um $words l] != [param_um $p2 l]} {
            error "hand: $name does not share P2's gate and L"
        }
        dict set out $key [expr {[param_um $words w] / [param_um $p2 w]}]
    }
    return $out
}

# the kit's lines that the hand's R rests on, each given as {file pattern}; returns the missing ones
proc ::hb::kit_missing {} {
    set ngspice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set va [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech verilog-a r3_cmc r3_cmc.va]
    set res [text_of [file join $ngspice resistors_mod.lib]]
    regsub -all {\n\+} $res { } res
    if {![regexp {(?s)\.subckt rhigh .*?\.ends rhigh} $res rhigh]} { error "hand: the kit has no rhigh subcircuit" }
    if {![regexp {(?s)\.LIB res_typ\n.*?\.ENDL res_typ} [text_of [file join $ngspice cornerRES.lib]] typ]} {
        error "hand: the kit has no res_typ section"
    }
    set missing {}
    foreach {text pattern} [list \
        $typ   {rsh_rhigh = 1360\M} \
        $rhigh {weff=w-0\.04e-6\M} \
        $rhigh {leff=\(b\+1\)\*l\+} \
        $rhigh {rzspec=80e-6\M} \
        $rhigh {rz=rzspec/w-\(postsim>0\)} \
        $rhigh {rmod_rhigh L=leff W=weff\M} \
        $rhigh {c1=1 c2=1\M} \
        $rhigh {rsh=rsh_rhigh\M} \
        $rhigh {xw=-0\.04\M} \
        $rhigh {rc=rz\M} \
        [text_of $va] {weff_um\s*=\s*\(w_um\+xw\+} \
        [text_of $va] {r0\s*=\s*rsh\*delr_rsh\*\(leff_um/weff_um\)} \
        [text_of $va] {rc1_tnom\s*=\s*\(rc\+rcw/w_um\)/c1;} \
        [text_of $va] {tnom\s*,\s*27\.0\M}] {
        if {![regexp $pattern $text]} { lappend missing $pattern }
    }
    return $missing
}

# DECK run as NAME.sp in DIR beside the kit's .spiceinit; the log, refused on an ngspice error line
proc ::hb::spice {dir name deck} {
    if {![info exists ::env(PDK)] || $::env(PDK) ne {ihp-sg13g2} || ![info exists ::env(PDK_ROOT)]} {
        error "hand: PDK must be ihp-sg13g2 (export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2)"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} { error "hand: $init is missing" }
    if {[auto_execok ngspice] eq {}} { error "hand: ngspice is not on PATH" }
    file delete -force $dir
    file mkdir $dir
    file copy $init [file join $dir .spiceinit]
    set fh [open [file join $dir $name.sp] w]
    puts $fh $deck
    close $fh
    set here [pwd]
    set ::env(OMP_NUM_THREADS) 1
    cd $dir
    try {
        set rc [catch {exec ngspice -b $name.sp >& $name.log} out]
    } finally {
        cd $here
    }
    set log [text_of [file join $dir $name.log]]
    if {$rc} { error "hand: ngspice failed on $name.sp: [string range $log end-400 end]" }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error} $line]} { error "hand: ngspice error: [string trim $line]" }
    }
    return $log
}

proc ::hb::m1_deck {} {
    return "* M1 of the bias reference alone at tt 27 C for a hand check
.lib cornerMOSlv.lib mos_tt
.temp 27
.option klu
Vd  d  0  $::hb::m1_vds_v
Vg  g  0  0
Vs  s  0  0
XM1 d  g  s  0  sg13_lv_nmos w=${::hb::m1_w_um}u l=${::hb::m1_l_um}u ng=1
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
dc vg 0 0.6 1m
wrdata m1_sweep.txt i(vs)
echo \"temp_c = \$temp\"
.endc
.end"
}

# the sweep of TEXT (wrdata with vector names) as a list of {Vgs Id}, rising in Vgs
proc ::hb::sweep_parse {text {min_points 100}} {
    set lines [split [string trim $text] \n]
    if {![regexp {^\s*v-sweep\s+i\(vs\)\s*$} [lindex $lines 0]]} {
        error "hand: the sweep has no header 'v-sweep i(vs)'"
    }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![diplet::sizing::is_number [lindex $words 0]]
                || ![diplet::sizing::is_number [lindex $words 1]]} {
            error "hand: sweep line $n '[string trim $line]' is not two numbers"
        }
        if {[llength $out] && [lindex $words 0] <= [lindex $out end 0]} {
            error "hand: sweep line $n does not rise in Vgs"
        }
        lappend out [list [expr {double([lindex $words 0])}] [expr {double([lindex $words 1])}]]
    }
    if {[llength $out] < $min_points} {
        error "hand: the sweep has [llength $out] points, at least $min_points wanted"
    }
    return $out
}

# The Vgs where Id(Vgs) rises through Vgs/R_OHM on SWEEP, by linear interpolation. Near zero Id
# leaks above Vgs/R and then falls under it, so the one upward crossing is the reference's
# operating point.
proc ::hb::loop_solve {sweep r_ohm} {
    set up {}
    set prev {}
    foreach point $sweep {
        lassign $point v i
        set f [expr {$i - $v / $r_ohm}]
        if {$prev ne {}} {
            lassign $prev pv pf
            if {$pf < 0 && $f >= 0} {
                lappend up [expr {$pv - $pf * ($v - $pv) / ($f - $pf)}]
            }
        }
        set prev [list $v $f]
    }
    if {[llength $up] != 1} {
        error "hand: Id rises through Vgs/R [llength $up] times on the sweep, once wanted"
    }
    return [lindex $up 0]
}

proc ::hb::hand_ua {sweep r_ohm ratio} {
    expr {$ratio * [loop_solve $sweep $r_ohm] / $r_ohm * 1e6}
}
proc ::hb::ratio_ok {ratio} {
    expr {$ratio > 0.9 && $ratio < 1.1}
}

# the sweep, run once for the tests below
proc ::hb::hand_sweep {} {
    variable sweep
    if {[info exists sweep]} { return $sweep }
    set dir [file join $::hb::hand_dir m1]
    set log [spice $dir m1 [m1_deck]]
    if {![regexp -line {^temp_c = (\S+)$} $log -> temp] || $temp != 27} {
        error "hand: the sweep did not run at 27 C"
    }
    set sweep [sweep_parse [text_of [file join $dir m1_sweep.txt]] 601]
    return $sweep
}
proc ::hb::iref_nom {} {
    param_value [text_of [file join $::root build sizing.param]] iref_nom_ua
}

# a made-up device: Id = 1e-5 A/V^2 x Vgs^2 plus 1 pA of leakage, on 1 mV steps to 0.6 V
proc ::hb::square_sweep {} {
    set out {}
    for {set k 0} {$k <= 600} {incr k} {
        set v [expr {$k * 1e-3}]
        lappend out [list $v [expr {1e-5 * $v * $v + 1e-12}]]
    }
    return $out
}

test bias-hand-segment {one segment by hand: 1360 x 11.5 / 0.42 + 2 x 160 = 37558.1 ohm, the chain 375.581 kohm} -body {
    list [format %.1f [::hb::segment_ohm]] [format %.3f [expr {[::hb::chain_ohm] / 1e3}]]
} -result {37558.1 375.581}

# The hand's reading of the model against the model itself: one segment with the 25.6 mV that
# each segment carries in the cell.
test bias-hand-segment-sim {a run of one rhigh segment at tt 27 C agrees with the hand's 37558.1 ohm within 0.5%} -body {
    set log [::hb::spice [file join $::hb::hand_dir segment] segment "* one rhigh segment at tt 27 C for a hand check
.lib cornerRES.lib res_typ
.temp 27
Va  a  0  0.0256
Vm  b  0  0
XR  a  b  0  rhigh w=${::hb::seg_w_um}u l=${::hb::seg_l_um}u b=0 m=1
.control
set num_threads = 1
op
let r_ohm = 0.0256 / i(vm)
echo \"temp_c = \$temp\"
echo \"segment_ohm = \$&r_ohm\"
.endc
.end"]
    if {![regexp -line {^temp_c = 27$} $log] || ![regexp -line {^segment_ohm = (\S+)$} $log -> sim]} {
        error "hand: the segment run gave no figure at 27 C"
    }
    puts "  one segment: run [format %.1f $sim] ohm, hand [format %.1f [::hb::segment_ohm]] ohm"
    expr {abs($sim / [::hb::segment_ohm] - 1) < 0.005}
} -result 1

test bias-hand-kit {the kit's rhigh model and res_typ corner hold the values the hand takes} -body {
    ::hb::kit_missing
} -result {}

test bias-hand-schematic {the bias schematic gives the hand's inputs: M1 2u by 2u from a to x, ten 0.5u by 11.5u segments from x to VSS, a copy of 12 and a 1:1 mirror} -body {
    set s [::hb::schematic_inputs [::hb::text_of $diplet::sizing::bias_schematic]]
    list [dict get $s m1] [llength [dict get $s segments]] [lsort -unique [dict get $s segments]] \
        [dict get $s copy] [dict get $s mirror]
} -result [list {a x VSS VSS sg13_lv_nmos 2.0 2.0} $::hb::segments \
    [list [list $::hb::seg_w_um $::hb::seg_l_um 0 1]] 12.0 1.0]

test bias-hand-schematic-branch {a chain that branches fails} -body {
    ::hb::schematic_inputs ".subckt bias VDD VSS
XM1 a x VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XR1 x r1 VSS rhigh w=0.5u l=11.5u b=0 m=1
XR2 r1 VSS VSS rhigh w=0.5u l=11.5u b=0 m=1
XR3 r1 VSS VSS rhigh w=0.5u l=11.5u b=0 m=1
.ends bias"
} -returnCodes error -result {hand: 2 unused rhigh segments at node r1, one wanted}

test bias-hand-schematic-open {a chain that does not reach VSS fails} -body {
    ::hb::schematic_inputs ".subckt bias VDD VSS
XM1 a x VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XR1 x r1 VSS rhigh w=0.5u l=11.5u b=0 m=1
.ends bias"
} -returnCodes error -result {hand: 0 unused rhigh segments at node r1, one wanted}

test bias-hand-schematic-missing {a schematic without M1 fails} -body {
    ::hb::schematic_inputs ".subckt bias VDD VSS\nXM2 b a x VSS sg13_lv_nmos w=4u l=1u ng=1\n.ends bias"
} -returnCodes error -result {hand: XM1 is missing in the schematic}

test bias-hand-solve-known {on Id = 1e-5 Vgs^2 with R = 400 kohm the loop settles at 0.25 V (0.2 mV), 0.625 uA, 7.5 uA at 12:1} -body {
    set sweep [::hb::square_sweep]
    list [::hb::near [::hb::loop_solve $sweep 4e5] 0.25 0.2e-3] \
        [::hb::near [::hb::hand_ua $sweep 4e5 12] 7.5 0.01]
} -result {1 1}

test bias-hand-solve-none {a sweep on which Id never rises through Vgs/R fails} -body {
    ::hb::loop_solve [::hb::square_sweep] 100
} -returnCodes error -result {hand: Id rises through Vgs/R 0 times on the sweep, once wanted}

test bias-hand-solve-twice {a sweep on which Id rises through Vgs/R twice fails} -body {
    ::hb::loop_solve {{0.0 0.0} {0.1 -1e-6} {0.2 1e-6} {0.3 -1e-6} {0.4 2e-6}} 1e6
} -returnCodes error -result {hand: Id rises through Vgs/R 2 times on the sweep, once wanted}

test bias-hand-sweep-garbled {a garbled sweep line fails} -body {
    ::hb::sweep_parse " v-sweep  i(vs)\n 0.0 1e-10\n 1e-3 4.O2e-10\n" 2
} -returnCodes error -result {hand: sweep line 3 '1e-3 4.O2e-10' is not two numbers}

test bias-hand-sweep-short {a sweep with too few points fails} -body {
    ::hb::sweep_parse " v-sweep  i(vs)\n 0.0 1e-10\n 1e-3 4.02e-10\n" 601
} -returnCodes error -result {hand: the sweep has 2 points, at least 601 wanted}

test bias-hand-sweep-no-header {a sweep without its header fails} -body {
    ::hb::sweep_parse " 0.0 1e-10\n 1e-3 4.02e-10\n" 2
} -returnCodes error -result {hand: the sweep has no header 'v-sweep i(vs)'}

test bias-hand-ratio-limits {ratios 0.899 and 1.101 fail, 0.901 and 1.099 pass} -body {
    lmap ratio {0.899 0.901 1.099 1.101} { ::hb::ratio_ok $ratio }
} -result {0 1 1 0}

test bias-hand-iref {iref_nom_ua of build/sizing.param is 12 Vgs/R from M1's sweep within 10% at tt 27 C} -body {
    set sweep [::hb::hand_sweep]
    set r [::hb::chain_ohm]
    set vgs [::hb::loop_solve $sweep $r]
    set hand [::hb::hand_ua $sweep $r $::hb::copy_ratio]
    set iref [::hb::iref_nom]
    set ratio [expr {$iref / $hand}]
    puts "  iref_nom_ua $iref (build/sizing.param) against $::hb::copy_ratio x [format %.4f $vgs] V /\
          [format %.3f [expr {$r / 1e3}]] kohm = $::hb::copy_ratio x [format %.4f [expr {$vgs / $r * 1e6}]] uA\
          = [format %.3f $hand] uA, ratio [format %.3f $ratio]"
    ::hb::ratio_ok $ratio
} -result 1

test bias-hand-iref-double-r {the same comparison with twice the hand's R fails} -body {
    set hand [::hb::hand_ua [::hb::hand_sweep] [expr {2 * [::hb::chain_ohm]}] $::hb::copy_ratio]
    set ratio [expr {[::hb::iref_nom] / $hand}]
    puts "  with 2 R: [format %.3f $hand] uA, ratio [format %.3f $ratio]"
    ::hb::ratio_ok $ratio
} -result 0

test bias-hand-iref-half-copy {the same comparison with half the copy ratio fails} -body {
    set hand [::hb::hand_ua [::hb::hand_sweep] [::hb::chain_ohm] [expr {$::hb::copy_ratio / 2.0}]]
    set ratio [expr {[::hb::iref_nom] / $hand}]
    puts "  with a copy of [expr {$::hb::copy_ratio / 2}]: [format %.3f $hand] uA, ratio [format %.3f $ratio]"
    ::hb::ratio_ok $ratio
} -result 0

cleanupTests
