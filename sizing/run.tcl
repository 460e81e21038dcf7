# Diplet sizing step: characterise the shaper's devices at ss -20 C, evaluate equations 9, 10, 12,
# the stack and the TPG load, print the report, and write build/sizing.tcl and build/sizing.param
# only when every check passes (a failed run also removes stale ones, so make cannot reuse them).
# Usage (from the repository root, plain tclsh):
#   tclsh sizing/run.tcl ?-inputs sizing/inputs.tcl? ?-out build?
# The run folder is OUT/sizing/ (kit .spiceinit, sizing.param, char.sp, char.log).
# Exit status: 0 all checks pass; 1 a check fails; 2 the step could not run.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizing]
package require diplet::sizing

set opts [dict create -inputs [file join $root sizing inputs.tcl] -out [file join $root build]]
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh sizing/run.tcl ?-inputs FILE? ?-out DIR?"
    exit 2
}
foreach {key value} $argv {
    if {![dict exists $opts $key]} {
        puts stderr "sizing: unknown option $key (usage: tclsh sizing/run.tcl ?-inputs FILE? ?-out DIR?)"
        exit 2
    }
    dict set opts $key $value
}
set out [dict get $opts -out]
set dict_file  [file join $out sizing.tcl]
set param_file [file join $out sizing.param]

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
    set figs [diplet::sizing::char_run $inputs [file join $out sizing]]
    set ev [diplet::sizing::evaluate $inputs $figs]
} err]} {
    puts stderr "sizing: could not run: $err"
    remove_stale
    exit 2
}
puts [diplet::sizing::report $inputs $figs $ev]
puts [format "sizing step took %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {![dict get $ev ok]} {
    remove_stale
    puts stderr "sizing: a check failed; build/sizing.tcl and build/sizing.param not written"
    exit 1
}
file mkdir $out
diplet::sizing::write_file $param_file [diplet::sizing::param_text $inputs sizing/run.tcl]
diplet::sizing::write_file $dict_file [diplet::sizing::dict_text $inputs $figs $ev sizing/run.tcl]
puts "wrote $dict_file and $param_file"
exit 0
