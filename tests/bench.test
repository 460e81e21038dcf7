# ==========================================================================================
# bench.test  hand check of the shaper testbench's charge figure
# ==========================================================================================

package require tcltest 2
namespace import ::tcltest::*

set bench_root [file dirname [file dirname [file normalize [info script]]]]

# ---- run folder and log parsing ------------------------------------------------------------

# The figures a bench log echoes as "name = number", first value of each name. Every name in
# WANT must be there as a finite decimal number, and an ngspice error line fails the run.
proc bench_figures {text want} {
    set figs [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*Error} $line]} {
            error "bench: ngspice error: [string trim $line]"
        }
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![dict exists $figs $name]} {dict set figs $name $value}
        }
    }
    foreach name $want {
        if {![dict exists $figs $name]} {
            error "bench: figure $name is missing"
        }
        set value [dict get $figs $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "bench: figure $name '$value' is not a number"
        }
    }
    return $figs
}

# A .param value of the testbench in seconds ("3.9n", "50p", "1n").
proc bench_param_s {text name} {
    if {![regexp "(?:^|\\s)$name=(\[0-9.\]+)(\[np\]?)" $text -> value unit]} {
        error "bench: .param $name is not in the testbench"
    }
    return [expr {$value * [dict get {n 1e-9 p 1e-12 {} 1.0} $unit]}]
}

# Run benches/shaper.sp on the shaper schematic at tt 27 C in a folder of its own, as signoff
# puts a deck together: the kit's corner libraries, the sizing parameters, the cell.
proc bench_run_tt {dir} {
    global bench_root
    set pdk [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    foreach need [list [file join $pdk .spiceinit] [file join $bench_root build sizing.param]] {
        if {![file readable $need]} {error "bench: $need is missing"}
    }
    if {[auto_execok ngspice] eq {}} {error "bench: ngspice is not on PATH"}
    file mkdir $dir
    file copy -force [file join $pdk .spiceinit] [file join $dir .spiceinit]
    set models [file join $pdk models]
    set fh [open [file join $bench_root benches shaper.sp]]
    set body [read $fh]
    close $fh
    set deck "* shaper testbench at tt 27 C for the charge hand check\n"
    foreach {lib section} {cornerMOSlv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        append deck ".lib [file join $models $lib] $section\n"
    }
    append deck ".temp 27\n.param vdd=1.2\n"
    append deck ".include [file join $bench_root build sizing.param]\n"
    append deck ".include [file join $bench_root cells shaper shaper.spice]\n"
    append deck [join [lrange [split $body \n] 1 end] \n]
    set fh [open [file join $dir run.sp] w]
    puts $fh $deck
    close $fh
    set here [pwd]
    cd $dir
    try {
        set rc [catch {exec ngspice -b run.sp 2>@1} out]
    } finally {
        cd $here
    }
    if {$rc} {error "bench: ngspice failed: [string range $out end-400 end]"}
    return [list $out $body]
}

# ---- parsing -----------------------------------------------------------------------------------

test bench-parse-missing {a log without the charge figure fails} -body {
    list [catch {bench_figures "iawake_ua = 5900\n" {iawake_ua q_pulse_pc}} msg] $msg
} -result {1 {bench: figure q_pulse_pc is missing}}

test bench-parse-garbled {a garbled charge figure fails} -body {
    list [catch {bench_figures "q_pulse_pc = 2x6\n" {q_pulse_pc}} msg] $msg
} -result {1 {bench: figure q_pulse_pc '2x6' is not a number}}

test bench-parse-error {an ngspice error line fails the run} -body {
    list [catch {bench_figures "Error: no such vector q\nq_pulse_pc = 26\n" {q_pulse_pc}} msg] $msg
} -result {1 {bench: ngspice error: Error: no such vector q}}

test bench-param-missing {a window parameter missing from the testbench fails} -body {
    list [catch {bench_param_s ".param ten=1n" tsettle} msg] $msg
} -result {1 {bench: .param tsettle is not in the testbench}}

# ---- hand check at tt 27 C -------------------------------------------------------------------
# The charge from EN to the end of the drive is about the awake current times that window;
# the wake transient adds a little. A window from GO instead of EN, or half the current, misses
# by far more than the 15% allowed.

set bench_dir [file join $bench_root build tests bench_tt]
test bench-q-pulse-hand {q_pulse_pc is the awake current times the window within 15% at tt 27 C} -body {
    lassign [bench_run_tt $bench_dir] out body
    set f [bench_figures $out {q_pulse_pc iawake_ua}]
    set fh [open [file join $bench_root build sizing.param]]
    set sizing [read $fh]
    close $fh
    regexp {ttri_ps = ([0-9.]+)} $sizing -> ttri_ps
    set window [expr {[bench_param_s $body tsettle] + [bench_param_s $body tlead]
                      + 2 * $ttri_ps * 1e-12 - [bench_param_s $body tedge] / 2}]
    set hand_pc [expr {[dict get $f iawake_ua] * 1e-6 * $window * 1e12}]
    set ratio [expr {[dict get $f q_pulse_pc] / $hand_pc}]
    puts "  q_pulse_pc [dict get $f q_pulse_pc], iawake_ua [dict get $f iawake_ua] x\
          [format %.3f [expr {$window * 1e9}]] ns = [format %.2f $hand_pc] pC, ratio [format %.3f $ratio]"
    expr {$ratio > 0.85 && $ratio < 1.15}
} -result 1

cleanupTests
