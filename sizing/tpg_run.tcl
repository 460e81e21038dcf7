# ==========================================================================================
# tpg_run.tcl  sizing stage for the TPG and the delay chain
# ==========================================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizing]
package require diplet::sizing

set usage "usage: tclsh sizing/tpg_run.tcl ?-inputs FILE? ?-schematic FILE? ?-extracted FILE? ?-delay FILE?\
    ?-out DIR? ?-on_fail stop|write?"
set opts [dict create \
    -inputs    [file join $root sizing inputs.tcl] \
    -schematic $diplet::sizing::tpg_schematic \
    -extracted $diplet::sizing::tpg_extracted \
    -delay     $diplet::sizing::delay_schematic \
    -out       [file join $root build] \
    -on_fail   stop]
set opts [diplet::sizing::run_options {sizing tpg} $opts $argv $usage]
set out [dict get $opts -out]
set report_file [file join $out sizing tpg.txt]
set rundir      [file join $out sizing tpg]
set delay_dir   [file join $out sizing delay]

# A report left from an earlier run would let make take a failed run for a passed one.
proc remove_stale {} {
    global report_file
    if {[file exists $report_file]} {
        file delete $report_file
        puts stderr "sizing tpg: removed stale $report_file"
    }
}

# a path as the report gives it, relative to the repository when inside it
proc shown {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# ---- run ---------------------------------------------------------------------------------
set t0 [clock milliseconds]
if {[catch {
    set inputs [diplet::sizing::inputs_load [dict get $opts -inputs]]
    set delay [diplet::sizing::delay_run $inputs $delay_dir -schematic [dict get $opts -delay] \
        -tpg [dict get $opts -schematic]]
    set figs [diplet::sizing::tpg_run $inputs $rundir -schematic [dict get $opts -schematic] \
        -extracted [dict get $opts -extracted]]
    set ev [diplet::sizing::tpg_evaluate $inputs $figs $delay]
} err]} {
    puts stderr "sizing tpg: could not run: $err"
    remove_stale
    exit 2
}
set sources [dict create \
    deck            sizing/tpg.sp \
    schematic       [shown [dict get $opts -schematic]] \
    extracted       [shown [dict get $opts -extracted]] \
    delay_deck      sizing/delay.sp \
    delay_schematic [shown [dict get $opts -delay]] \
    bias            [shown $diplet::sizing::bias_schematic] \
    mirrors         [shown $diplet::sizing::mirrors_schematic]]
set text [diplet::sizing::tpg_report $inputs $figs $delay $ev $sources]
puts $text
puts [format "TPG stage took %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]

# ---- outcome -----------------------------------------------------------------------------
set failed [expr {![dict get $ev ok]}]
if {$failed && [dict get $opts -on_fail] eq "stop"} {
    remove_stale
    puts stderr "sizing tpg: a check failed; $report_file not written"
    exit 1
}
diplet::sizing::write_file $report_file $text\n
puts "wrote $report_file"
if {$failed} {
    puts stderr "sizing tpg: a check FAILED (see the report above); the report was written because of\
        -on_fail write, and the check stays open as the failing test sizing-tpg-real-report"
}
exit 0
