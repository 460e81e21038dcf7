# ==========================================================================================
# run.tcl  sizing step: characterise, check, write the parameters
# ==========================================================================================

# Exit 0 when every check passes, 1 when a check fails or the shaper schematic differs from the
# inputs, 2 when the step could not run. Only a passing run writes build/sizing.tcl and
# build/sizing.param, and a failing one removes stale copies, so that make cannot reuse them. With
# -on_fail write, a run whose only failures are sizing checks still writes both files, because every
# testbench includes the parameters; the check then stays open as the failing test
# sizing-design-real.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizing]
package require diplet::sizing

set usage "usage: tclsh sizing/run.tcl ?-inputs FILE? ?-schematic FILE? ?-bias FILE? ?-out DIR?\
    ?-on_fail stop|write?"
set opts [dict create -inputs [file join $root sizing inputs.tcl] \
    -schematic $diplet::sizing::schematic -bias $diplet::sizing::bias_schematic \
    -out [file join $root build] -on_fail stop]
set opts [diplet::sizing::run_options {sizing} $opts $argv $usage]
set out [dict get $opts -out]
set dict_file  [file join $out sizing.tcl]
set param_file [file join $out sizing.param]

# a path as the report gives it, relative to the repository when inside it
proc shown {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc remove_stale {} {
    global dict_file param_file
    foreach f [list $dict_file $param_file] {
        if {[file exists $f]} {
            file delete $f
            puts stderr "sizing: removed stale $f"
        }
    }
}

set t0 [clock milliseconds]
if {[catch {
    set inputs [diplet::sizing::inputs_load [dict get $opts -inputs]]
    set drift [diplet::sizing::schematic_check $inputs [dict get $opts -schematic]]
} err]} {
    puts stderr "sizing: could not run: $err"
    remove_stale
    exit 2
}
if {[llength $drift]} {
    puts stderr [join $drift \n]
    remove_stale
    puts stderr "sizing: the schematic [dict get $opts -schematic] differs from\
        [dict get $opts -inputs]; nothing characterised, build/sizing.tcl and build/sizing.param not written"
    exit 1
}
if {[catch {
    set figs [diplet::sizing::char_run $inputs [file join $out sizing]]
    set ev [diplet::sizing::evaluate $inputs $figs]
    # A bias run without a usable iref_nom_ua stops the step even with -on_fail write, because
    # the testbenches take the reference's nominal from sizing.param.
    set bias [diplet::sizing::bias_run $inputs [file join $out sizing bias] -schematic [dict get $opts -bias]]
} err]} {
    puts stderr "sizing: could not run: $err"
    remove_stale
    exit 2
}
puts "schematic: [dict get $opts -schematic] matches [dict get $opts -inputs] (every sized device)"
puts [diplet::sizing::report $inputs $figs $ev]
puts [diplet::sizing::bias_report $bias [shown [dict get $opts -bias]]]
puts [format "sizing step took %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
set failed [expr {![dict get $ev ok]}]
if {$failed && [dict get $opts -on_fail] eq "stop"} {
    remove_stale
    puts stderr "sizing: a check failed; build/sizing.tcl and build/sizing.param not written"
    exit 1
}
file mkdir $out
set nominal [diplet::sizing::bias_nominal $bias]
diplet::sizing::write_file $param_file \
    [diplet::sizing::param_text $inputs [diplet::sizing::param_derived $ev] sizing/run.tcl $nominal]
diplet::sizing::write_file $dict_file \
    [diplet::sizing::dict_text $inputs $figs $ev sizing/run.tcl $nominal]
puts "wrote $dict_file and $param_file"
if {$failed} {
    puts stderr "sizing: a check FAILED (see the report above); the files were written because of\
        -on_fail write, and the check stays open as the failing test sizing-design-real"
}
exit 0
