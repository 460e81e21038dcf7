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
} -result [list [lsort $diplet::sizing::bias_figures] 27.0 8.1431 8.25201]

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
        [regexp -line {^\* nominal at tt 27 C \(mos_tt, res_typ, cap_typ\) by an ngspice run of sizing/bias.sp\n\.param iref_nom_ua = 8.1431$} $t] \
        [::hb::param_value $t itail_ma]
} -result {8.1431 1 5.912}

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

# ---- hand check: iref_nom against the beta multiplier -------------------------------------
# The reference is a beta multiplier. M1 and MK (8 units of M1) share the gate x, and the 1:1
# PMOS mirror P1/P2 makes their currents equal (I_p), so I_p R1 = Vgs(M1 at I_p) - Vgs(unit at
# I_p / 8). The follower M2 holds x at Vgs(M1 at I_p) across R2, and R2's current I_c = x / R2
# flows in the diode PB. M5, equal to M1 on the same gate, copies I_p into PB as well. SRCA's
# copy is 12 units of PB, so the hand gives SRCA = 12 (I_p + I_c). M1 alone, its drain at 0.5 V,
# is swept in a deck of this file's own. Vgs(I) is interpolated in ln Id on that sweep, and I_p is
# bisected between the two sweep currents where I R1 - (Vgs(I) - Vgs(I / 8)) changes sign.
# R1 and R2 are taken by hand from the kit's models at 27 C, their reference temperature. The
# rhigh subcircuit passes W = w - 0.04 um to the model, and the model adds its own xw = -0.04 um,
# so the body is 1360 ohm/sq over 11.5 um by 0.42 um. Each end adds rz = 80 ohm um / w = 160 ohm.
# The rppd subcircuit passes W = w + 0.006 um, and its model adds xw = +0.006 um, so the body is
# 260 ohm/sq over 25 um by 0.512 um, and each end adds rz = 35 ohm um / w = 70 ohm. The head
# length (lhead) enters only the parasitic area and perimeter, and the model's field terms are
# left out. Three tests hold this reading to the kit (its files' lines and a run of one segment of
# each kind).
# Covered: the kinds, sizes and counts of R1's and R2's segments, M1's size, MK's unit count, M5
# as M1, the mirror and copy ratios, and the value in build/sizing.param. Not covered: MK's body
# effect, the Vds differences of M1, MK and M5, the switch, the sink fold, start-up, corners and
# layout. The sinks agree with SRCA within 2% and would pass here, so the branch that iref_nom_ua
# reads is held by sizing-bias-deck-known-currents instead.
# Note that the omissions partly cancel. An operating point of the schematic at tt 27 C (a copy of
# the working tree's schematic with ammeters in its branches, run outside the project on
# 2026-12-24) gave 0.240 uA in M1, 0.255 uA in M5 and 0.425 uA in R2, against the hand's 0.259 uA
# for I_p and 0.427 uA for I_c. MK's source sits at y = 67 mV there, and a run of MK alone at that
# bias gave 0.239 uA, against 0.316 uA with its source on VSS. The drains of M1, MK and M5 sat at
# 0.44, 0.60 and 0.53 V against the sweep's 0.5 V. The body effect raises the hand's I_p and the
# sweep's Vds lowers it, for a net 8% above M1's current, and M5's larger Vds puts its copy 6%
# above M1's current.
# On the schematic at tt 27 C (the test run of the working tree on 2026-12-24) the ratio was
# 0.990. Twice R1 and R2 gives 2.20 and half the copy ratio 1.98, both well outside the 10%
# allowed.

set ::hb::hand_dir [file join $root build tests bias_hand]

# the hand's reading of the schematic and the kit
set ::hb::m1_w_um       2.0
set ::hb::m1_l_um       2.0
set ::hb::m1_vds_v      0.5
set ::hb::mk_units      8
set ::hb::copy_ratio    12

# segment kind  w (um)  l (um)  rsh (ohm/sq)  subcircuit dW (um)  model xw (um)  rz (ohm um)
set ::hb::segment_kinds {
    rhigh {w 0.5  l 11.5  rsh 1360  dw_sub -0.04   xw -0.04   rz 80}
    rppd  {w 0.5  l 25.0  rsh 260   dw_sub  0.006  xw  0.006  rz 35}
}

# R1 and R2 from their top node to VSS, as runs of {count kind}
set ::hb::r1_runs {{22 rppd}}
set ::hb::r2_runs {{1 rhigh} {36 rppd}}

proc ::hb::segment_ohm {kind} {
    set segment [dict get $::hb::segment_kinds $kind]
    dict with segment {}
    expr {$rsh * $l / ($w + $dw_sub + $xw) + 2.0 * $rz / $w}
}
proc ::hb::chain_ohm {runs} {
    set ohm 0.0
    foreach run $runs {
        lassign $run count kind
        set ohm [expr {$ohm + $count * [segment_ohm $kind]}]
    }
    return $ohm
}
proc ::hb::r1_ohm {} { chain_ohm $::hb::r1_runs }
proc ::hb::r2_ohm {} { chain_ohm $::hb::r2_runs }

# RUNS of {count kind} as the schematic reader gives them, {count {kind w l b m}}
proc ::hb::runs_wanted {runs} {
    lmap run $runs {
        lassign $run count kind
        set segment [dict get $::hb::segment_kinds $kind]
        list $count [list $kind [dict get $segment w] [dict get $segment l] 0 1]
    }
}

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
proc ::hb::fingers {words} {
    set ng [param_word $words ng]
    if {![string is digit -strict $ng] || $ng < 1} { error "hand: [lindex $words 0] ng '$ng' is not a count" }
    return $ng
}
proc ::hb::device {instances name} {
    if {![dict exists $instances [string tolower $name]]} { error "hand: $name is missing in the schematic" }
    dict get $instances [string tolower $name]
}

# the rhigh and rppd segments from NODE to VSS, each as {kind w l b m}
proc ::hb::chain {inst node} {
    set used {}
    set segments {}
    while {$node ne {VSS}} {
        set next {}
        dict for {name words} $inst {
            if {[lindex $words 4] ni {rhigh rppd} || $name in $used} { continue }
            if {$node in [lrange $words 1 2]} { lappend next $name }
        }
        if {[llength $next] != 1} {
            error "hand: [llength $next] unused resistor segments at node $node, one wanted"
        }
        set words [dict get $inst [lindex $next 0]]
        lappend used [lindex $next 0]
        set node [lindex [lsearch -inline -all -not -exact [lrange $words 1 2] $node] 0]
        if {$node eq {}} { error "hand: [lindex $words 0] has both ends on one node" }
        lappend segments [list [lindex $words 4] [param_um $words w] [param_um $words l] \
            [param_word $words b] [param_word $words m]]
    }
    return $segments
}

# SEGMENTS as runs of {count segment}, in order
proc ::hb::runs_of {segments} {
    set runs {}
    foreach segment $segments {
        if {[llength $runs] && [lindex $runs end 1] eq $segment} {
            lset runs end 0 [expr {[lindex $runs end 0] + 1}]
        } else {
            lappend runs [list 1 $segment]
        }
    }
    return $runs
}

# What the schematic gives for the hand's inputs: M1's terminals and size, MK's terminals and unit
# count, M5's terminals, R2 from M1's gate and R1 from MK's source to VSS (each segment as
# {kind w l b m}), and the W ratios of SRCA's copy over PB and of P1 over P2 at equal L.
proc ::hb::schematic_inputs {text} {
    set inst [instances $text]
    set m1 [device $inst XM1]
    if {[fingers $m1] != 1} { error "hand: XM1 has [fingers $m1] fingers, one wanted" }
    set unit_w [param_um $m1 w]
    set unit_l [param_um $m1 l]
    set out [dict create m1 [list {*}[lrange $m1 1 5] $unit_w $unit_l]]

    # MK in units of M1
    set mk [device $inst XMK]
    set mk_w [expr {[param_um $mk w] / [fingers $mk]}]
    if {$mk_w != $unit_w || [param_um $mk l] != $unit_l} {
        error "hand: XMK's fingers (${mk_w}u by [param_um $mk l]u) differ from M1's (${unit_w}u by ${unit_l}u)"
    }
    dict set out mk [list {*}[lrange $mk 1 5] [fingers $mk]]

    # M5 as M1
    set m5 [device $inst XM5]
    if {[param_um $m5 w] != $unit_w || [param_um $m5 l] != $unit_l || [fingers $m5] != 1} {
        error "hand: XM5 ([param_um $m5 w]u by [param_um $m5 l]u) is not M1's size"
    }
    dict set out m5 [lrange $m5 1 5]

    # the chains
    dict set out r2 [chain $inst [lindex $m1 2]]
    dict set out r1 [chain $inst [lindex $mk 3]]

    # copy and mirror ratios at equal L and a shared gate
    foreach {key name base} {copy XQA XPB mirror XP1 XP2} {
        set words [device $inst $name]
        set under [device $inst $base]
        if {[lindex $words 2] ne [lindex $under 2] || [param_um $words l] != [param_um $under l]} {
            error "hand: $name does not share [string range $base 1 end]'s gate and L"
        }
        dict set out $key [expr {[param_um $words w] / [param_um $under w]}]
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
    if {![regexp {(?s)\.subckt rppd .*?\.ends rppd} $res rppd]} { error "hand: the kit has no rppd subcircuit" }
    if {![regexp {(?s)\.LIB res_typ\n.*?\.ENDL res_typ} [text_of [file join $ngspice cornerRES.lib]] typ]} {
        error "hand: the kit has no res_typ section"
    }
    set missing {}
    foreach {text pattern} [list \
        $typ   {rsh_rhigh = 1360\M} \
        $typ   {rsh_rppd\s+=\s+260\.0\M} \
        $rhigh {weff=w-0\.04e-6\M} \
        $rhigh {leff=\(b\+1\)\*l\+} \
        $rhigh {rzspec=80e-6\M} \
        $rhigh {rz=rzspec/w-\(postsim>0\)} \
        $rhigh {rmod_rhigh L=leff W=weff\M} \
        $rhigh {c1=1 c2=1\M} \
        $rhigh {rsh=rsh_rhigh\M} \
        $rhigh {xw=-0\.04\M} \
        $rhigh {rc=rz\M} \
        $rppd  {weff=w\+0\.006e-6\M} \
        $rppd  {leff=\(b\+1\)\*l\+} \
        $rppd  {rzspec=35e-6\M} \
        $rppd  {rz=rzspec/w-\(postsim>0\)} \
        $rppd  {res_rppd L=leff W=weff\M} \
        $rppd  {c1=1 c2=1\M} \
        $rppd  {rsh=rsh_rppd\M} \
        $rppd  {xw=0\.006\M} \
        $rppd  {rc=rz\M} \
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

# one segment of KIND run at tt 27 C with VOLTS across it; its resistance
proc ::hb::segment_sim {kind volts} {
    set segment [dict get $::hb::segment_kinds $kind]
    dict with segment {}
    set log [spice [file join $::hb::hand_dir $kind] $kind "* one $kind segment at tt 27 C for a hand check
.lib cornerRES.lib res_typ
.temp 27
Va  a  0  $volts
Vm  b  0  0
XR  a  b  0  $kind w=${w}u l=${l}u b=0 m=1
.control
set num_threads = 1
op
let r_ohm = $volts / i(vm)
echo \"temp_c = \$temp\"
echo \"segment_ohm = \$&r_ohm\"
.endc
.end"]
    if {![regexp -line {^temp_c = 27$} $log] || ![regexp -line {^segment_ohm = (\S+)$} $log -> sim]} {
        error "hand: the $kind segment run gave no figure at 27 C"
    }
    return $sim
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

# SWEEP refused unless its Id is positive and rises at every point
proc ::hb::sweep_rising {sweep} {
    set n 0
    set prev {}
    foreach point $sweep {
        incr n
        set i [lindex $point 1]
        if {$i <= 0} { error "hand: Id at sweep point $n is not positive" }
        if {$prev ne {} && $i <= $prev} { error "hand: Id does not rise at sweep point $n" }
        set prev $i
    }
}

# the Vgs where SWEEP carries CURRENT, interpolated in ln Id
proc ::hb::vgs_at {sweep current} {
    if {$current < [lindex $sweep 0 1] || $current > [lindex $sweep end 1]} {
        error "hand: Id $current A is outside the sweep"
    }
    set low 0
    set high [expr {[llength $sweep] - 1}]
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex $sweep $mid 1] <= $current} { set low $mid } else { set high $mid }
    }
    lassign [lindex $sweep $low] v0 i0
    lassign [lindex $sweep $high] v1 i1
    expr {$v0 + ($v1 - $v0) * log($current / $i0) / log($i1 / $i0)}
}

proc ::hb::ptat_diff {sweep r1_ohm units current} {
    expr {$current * $r1_ohm - ([vgs_at $sweep $current] - [vgs_at $sweep [expr {$current / $units}]])}
}

# The current I_p where I_p R1_OHM = Vgs(I_p) - Vgs(I_p / UNITS) on SWEEP. The difference of the
# two sides is taken at every sweep current whose UNITS-th part is on the sweep too, and it must
# change sign exactly once along them. Near zero Id the Vgs difference exceeds I R1, and at high
# Id it falls under it.
proc ::hb::ptat_solve {sweep r1_ohm units} {
    sweep_rising $sweep
    set first [expr {$units * [lindex $sweep 0 1]}]
    set changes {}
    set prev {}
    foreach point $sweep {
        set current [lindex $point 1]
        if {$current < $first} { continue }
        set diff [ptat_diff $sweep $r1_ohm $units $current]
        if {$prev ne {} && ([lindex $prev 1] < 0) != ($diff < 0)} {
            lappend changes [list [lindex $prev 0] $current]
        }
        set prev [list $current $diff]
    }
    if {[llength $changes] != 1} {
        error "hand: I R1 - (Vgs(I) - Vgs(I/K)) changes sign [llength $changes] times on the sweep, once wanted"
    }

    # bisection
    lassign [lindex $changes 0] low high
    set low_negative [expr {[ptat_diff $sweep $r1_ohm $units $low] < 0}]
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {0.5 * ($low + $high)}]
        if {([ptat_diff $sweep $r1_ohm $units $mid] < 0) == $low_negative} {
            set low $mid
        } else {
            set high $mid
        }
    }
    expr {0.5 * ($low + $high)}
}

# the hand's parts as a dict: ip_a and ic_a in A, x_v in V, the copy ratio and srca_ua
proc ::hb::hand_parts {sweep r1_ohm r2_ohm units copy} {
    set ip [ptat_solve $sweep $r1_ohm $units]
    set x  [vgs_at $sweep $ip]
    set ic [expr {$x / $r2_ohm}]
    dict create ip_a $ip x_v $x ic_a $ic copy $copy srca_ua [expr {$copy * ($ip + $ic) * 1e6}]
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

# iref_nom_ua over the hand's SRCA, printed with the hand's parts under LABEL
proc ::hb::compare {label parts} {
    set iref [iref_nom]
    set ip_ua [expr {[dict get $parts ip_a] * 1e6}]
    set ic_ua [expr {[dict get $parts ic_a] * 1e6}]
    set ratio [expr {$iref / [dict get $parts srca_ua]}]
    puts [format "  %s: I_p %.4f uA, x = Vgs(I_p) %.4f V, I_c = x / R2 %.4f uA" $label $ip_ua \
        [dict get $parts x_v] $ic_ua]
    puts [format "  iref_nom_ua %s (build/sizing.param) against %g x (%.4f + %.4f) uA = %.3f uA, ratio %.3f" \
        $iref [dict get $parts copy] $ip_ua $ic_ua [dict get $parts srca_ua] $ratio]
    return $ratio
}

# a made-up device: Id = 1 nA x exp(Vgs / 37.5 mV), on 1 mV steps to 0.6 V
proc ::hb::exp_sweep {} {
    set out {}
    for {set k 0} {$k <= 600} {incr k} {
        set v [expr {$k * 1e-3}]
        lappend out [list $v [expr {1e-9 * exp($v / 0.0375)}]]
    }
    return $out
}

test bias-hand-segment {the segments by hand: rhigh 1360 x 11.5 / 0.42 + 2 x 160 = 37558.1 ohm, rppd 260 x 25 / 0.512 + 2 x 70 = 12835.3 ohm, R1 282.377 kohm, R2 499.629 kohm} -body {
    list [format %.1f [::hb::segment_ohm rhigh]] [format %.1f [::hb::segment_ohm rppd]] \
        [format %.3f [expr {[::hb::r1_ohm] / 1e3}]] [format %.3f [expr {[::hb::r2_ohm] / 1e3}]]
} -result {37558.1 12835.3 282.377 499.629}

# The hand's reading of the model against the model itself: one segment with the voltage that
# it carries in the cell (16 mV on the rhigh segment, 5.5 mV on each rppd segment of R2).
test bias-hand-segment-sim {a run of one rhigh segment at tt 27 C agrees with the hand's 37558.1 ohm within 0.5%} -body {
    set sim [::hb::segment_sim rhigh 0.016]
    puts "  one rhigh segment: run [format %.1f $sim] ohm, hand [format %.1f [::hb::segment_ohm rhigh]] ohm"
    expr {abs($sim / [::hb::segment_ohm rhigh] - 1) < 0.005}
} -result 1

test bias-hand-segment-sim-rppd {a run of one rppd segment at tt 27 C agrees with the hand's 12835.3 ohm within 0.5%} -body {
    set sim [::hb::segment_sim rppd 0.0055]
    puts "  one rppd segment: run [format %.1f $sim] ohm, hand [format %.1f [::hb::segment_ohm rppd]] ohm"
    expr {abs($sim / [::hb::segment_ohm rppd] - 1) < 0.005}
} -result 1

test bias-hand-kit {the kit's rhigh and rppd models and res_typ corner hold the values the hand takes} -body {
    ::hb::kit_missing
} -result {}

test bias-hand-schematic {the bias schematic gives the hand's inputs: M1 2u by 2u from a to x, MK of 8 units from p to y, M5 as M1 from b, R2 one rhigh and 36 rppd segments from x to VSS, R1 22 rppd segments from y to VSS, a copy of 12 and a 1:1 mirror} -body {
    set s [::hb::schematic_inputs [::hb::text_of $diplet::sizing::bias_schematic]]
    list [dict get $s m1] [dict get $s mk] [dict get $s m5] \
        [::hb::runs_of [dict get $s r2]] [::hb::runs_of [dict get $s r1]] [dict get $s copy] [dict get $s mirror]
} -result [list [list a x VSS VSS sg13_lv_nmos $::hb::m1_w_um $::hb::m1_l_um] \
    [list p x y VSS sg13_lv_nmos $::hb::mk_units] {b x VSS VSS sg13_lv_nmos} \
    [::hb::runs_wanted $::hb::r2_runs] [::hb::runs_wanted $::hb::r1_runs] [expr {double($::hb::copy_ratio)}] 1.0]

set ::hb::small_bias {.subckt bias VDD VSS
XM1 a x VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMK p x y VSS sg13_lv_nmos w=16u l=2u ng=8
XM5 b x VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XRH x h VSS rhigh w=0.5u l=11.5u b=0 m=1
XRC1 h VSS VSS rppd w=0.5u l=25u b=0 m=1
XRP1 y VSS VSS rppd w=0.5u l=25u b=0 m=1
XP1 a p VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XP2 p p VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XPB b b VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XQA ua b VDD VDD sg13_lv_pmos w=6u l=4u ng=12
.ends bias}

test bias-hand-schematic-small {a small schematic of the same topology gives its own chains and ratios} -body {
    set s [::hb::schematic_inputs $::hb::small_bias]
    list [dict get $s mk] [dict get $s r2] [dict get $s r1] [dict get $s copy] [dict get $s mirror]
} -result {{p x y VSS sg13_lv_nmos 8} {{rhigh 0.5 11.5 0 1} {rppd 0.5 25.0 0 1}} {{rppd 0.5 25.0 0 1}} 12.0 1.0}

test bias-hand-schematic-branch {a chain that branches fails} -body {
    ::hb::schematic_inputs [string map {"XRC1 h VSS VSS rppd w=0.5u l=25u b=0 m=1"
        "XRC1 h VSS VSS rppd w=0.5u l=25u b=0 m=1\nXRC2 h VSS VSS rppd w=0.5u l=25u b=0 m=1"} $::hb::small_bias]
} -returnCodes error -result {hand: 2 unused resistor segments at node h, one wanted}

test bias-hand-schematic-open {a chain that does not reach VSS fails} -body {
    ::hb::schematic_inputs [string map {"XRP1 y VSS VSS" "XRP1 y y1 VSS"} $::hb::small_bias]
} -returnCodes error -result {hand: 0 unused resistor segments at node y1, one wanted}

test bias-hand-schematic-missing {a schematic without M1 fails} -body {
    ::hb::schematic_inputs [string map {"XM1 a x VSS VSS sg13_lv_nmos w=2u l=2u ng=1\n" {}} $::hb::small_bias]
} -returnCodes error -result {hand: XM1 is missing in the schematic}

test bias-hand-schematic-mk-fingers {an MK whose fingers are wider than M1 fails} -body {
    ::hb::schematic_inputs [string map {"w=16u l=2u ng=8" "w=16u l=2u ng=4"} $::hb::small_bias]
} -returnCodes error -result {hand: XMK's fingers (4.0u by 2.0u) differ from M1's (2.0u by 2.0u)}

test bias-hand-schematic-mk-length {an MK longer than M1 fails} -body {
    ::hb::schematic_inputs [string map {"w=16u l=2u ng=8" "w=16u l=2.5u ng=8"} $::hb::small_bias]
} -returnCodes error -result {hand: XMK's fingers (2.0u by 2.5u) differ from M1's (2.0u by 2.0u)}

test bias-hand-schematic-m1-fingers {an M1 of two fingers fails} -body {
    ::hb::schematic_inputs [string map {"XM1 a x VSS VSS sg13_lv_nmos w=2u l=2u ng=1" "XM1 a x VSS VSS sg13_lv_nmos w=2u l=2u ng=2"} $::hb::small_bias]
} -returnCodes error -result {hand: XM1 has 2 fingers, one wanted}

test bias-hand-schematic-m5 {an M5 of another size than M1 fails} -body {
    ::hb::schematic_inputs [string map {"XM5 b x VSS VSS sg13_lv_nmos w=2u" "XM5 b x VSS VSS sg13_lv_nmos w=4u"} $::hb::small_bias]
} -returnCodes error -result {hand: XM5 (4.0u by 2.0u) is not M1's size}

test bias-hand-schematic-copy-gate {a copy on another gate than PB's fails} -body {
    ::hb::schematic_inputs [string map {"XQA ua b VDD" "XQA ua p VDD"} $::hb::small_bias]
} -returnCodes error -result {hand: XQA does not share PB's gate and L}

test bias-hand-solve-known {on Id = 1 nA exp(Vgs / 37.5 mV) with R1 = 300 kohm and K = 8, I_p = 37.5 mV ln 8 / R1 = 0.259930 uA, and with R2 = 500 kohm SRCA = 12 (I_p + x / R2) = 8.12353 uA (both 1e-6)} -body {
    set parts [::hb::hand_parts [::hb::exp_sweep] 3e5 5e5 8 12]
    set ip [expr {0.0375 * log(8) / 3e5}]
    set srca [expr {12e6 * ($ip + 0.0375 * log($ip / 1e-9) / 5e5)}]
    list [::hb::near [dict get $parts ip_a] $ip [expr {1e-6 * $ip}]] \
        [::hb::near [dict get $parts srca_ua] $srca [expr {1e-6 * $srca}]] [format %.6f [expr {$ip * 1e6}]] \
        [format %.5f $srca]
} -result {1 1 0.259930 8.12353}

test bias-hand-solve-none {a sweep on which I R1 never reaches the Vgs difference fails} -body {
    ::hb::ptat_solve [::hb::exp_sweep] 1 8
} -returnCodes error -result {hand: I R1 - (Vgs(I) - Vgs(I/K)) changes sign 0 times on the sweep, once wanted}

test bias-hand-solve-twice {a sweep on which the difference changes sign twice fails} -body {
    ::hb::ptat_solve {{0.0 1e-7} {0.01 2e-7} {0.30 4e-7} {0.31 8e-7} {0.32 1.6e-6} {0.60 3.2e-6}} 1e5 2
} -returnCodes error -result {hand: I R1 - (Vgs(I) - Vgs(I/K)) changes sign 2 times on the sweep, once wanted}

test bias-hand-solve-falling {a sweep whose Id falls fails} -body {
    ::hb::ptat_solve {{0.0 1e-9} {0.1 2e-9} {0.2 1.5e-9} {0.3 4e-9}} 1e5 2
} -returnCodes error -result {hand: Id does not rise at sweep point 3}

test bias-hand-solve-zero {a sweep with an Id of zero fails} -body {
    ::hb::ptat_solve {{0.0 0.0} {0.1 2e-9} {0.2 4e-9} {0.3 8e-9}} 1e5 2
} -returnCodes error -result {hand: Id at sweep point 1 is not positive}

test bias-hand-vgs-outside {a current above the sweep fails} -body {
    ::hb::vgs_at {{0.0 1e-9} {0.1 2e-9} {0.2 4e-9}} 5e-9
} -returnCodes error -result {hand: Id 5e-9 A is outside the sweep}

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

test bias-hand-iref {iref_nom_ua of build/sizing.param is 12 (I_p + I_c) from M1's sweep within 10% at tt 27 C} -body {
    set parts [::hb::hand_parts [::hb::hand_sweep] [::hb::r1_ohm] [::hb::r2_ohm] $::hb::mk_units $::hb::copy_ratio]
    ::hb::ratio_ok [::hb::compare hand $parts]
} -result 1

test bias-hand-iref-double-r {the same comparison with twice R1 and R2 fails} -body {
    set parts [::hb::hand_parts [::hb::hand_sweep] [expr {2 * [::hb::r1_ohm]}] [expr {2 * [::hb::r2_ohm]}] \
        $::hb::mk_units $::hb::copy_ratio]
    ::hb::ratio_ok [::hb::compare "with 2 R1 and 2 R2" $parts]
} -result 0

test bias-hand-iref-half-copy {the same comparison with half the copy ratio fails} -body {
    set copy [expr {$::hb::copy_ratio / 2.0}]
    set parts [::hb::hand_parts [::hb::hand_sweep] [::hb::r1_ohm] [::hb::r2_ohm] $::hb::mk_units $copy]
    ::hb::ratio_ok [::hb::compare "with a copy of [expr {$::hb::copy_ratio / 2}]" $parts]
} -result 0

cleanupTests
