# Tests of docs/shaper_table.tcl, the table of the shaper bench's figures: a complete set of run logs
# gives one row per corner point with both lobes' tail Vds; a missing corner point, a missing figure
# and a garbled value each fail and write nothing. The logs are made here, in a temporary folder.

package require tcltest 2
namespace import ::tcltest::*

set tt_root [file dirname [file dirname [file normalize [info script]]]]
set tt_script [file join $tt_root docs shaper_table.tcl]

# Write run logs for every corner point under DIR; EDIT is applied to the tt -20 C log's lines.
proc tt_logs {dir {edit {}}} {
    set figs {vpp_mv 800 t0_ps 415 lobe_ratio 0.7 vcm_mv 700 vds_tail_n_mv 140 vds_tail_n_mv 150
              vds_tail_p_mv 240 vds_tail_p_mv 200 iawake_ua 5700 isleep_ua 0.02 wake_ns 0.4
              bias_drift_mv_per_ns 20 cin_c_ff 440}
    foreach c {tt ss ff sf fs} {
        foreach t {-20 27 85} {
            file mkdir [file join $dir ${c}_temp_$t]
            set lines [list "Circuit: shaper bench"]
            foreach {n v} $figs {lappend lines "$n = $v"}
            if {$c eq "tt" && $t == -20 && $edit ne ""} {set lines [{*}$edit $lines]}
            set fh [open [file join $dir ${c}_temp_$t run.log] w]
            puts $fh [join $lines \n]
            close $fh
        }
    }
}

# Run the script in a child tclsh from the repository root; returns {status output}.
proc tt_run {dir out} {
    set status [catch {exec [info nameofexecutable] $::tt_script $dir "test logs" $out 2>@1} text]
    return [list $status $text]
}

# a folder of this run's own outside the repository, removed at the end
set tt_base [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] diplet-table-[pid]]

proc tt_fresh {name} {
    set d [file join $::tt_base $name]
    file delete -force $d
    file mkdir $d
    return $d
}

test table-complete {a complete set gives 15 rows, both lobes shown} -setup {
    set d [tt_fresh tt-complete]; tt_logs $d
    set out [file join $d table.md]
} -body {
    cd $tt_root
    lassign [tt_run $d $out] status text
    set fh [open $out r]; set t [read $fh]; close $fh
    list $status [regexp -all -line {^\| (tt|ss|ff|sf|fs) \|} $t] [string match {*| 140 / 150 |*} $t]
} -result {0 15 1}

test table-missing-corner {a missing corner point fails and writes nothing} -setup {
    set d [tt_fresh tt-corner]; tt_logs $d
    file delete -force [file join $d fs_temp_85]
    set out [file join $d table.md]
} -body {
    cd $tt_root
    lassign [tt_run $d $out] status text
    list $status [string match {*fs_temp_85*missing*} $text] [file exists $out]
} -result {1 1 0}

test table-missing-figure {a run log without one figure fails} -setup {
    set d [tt_fresh tt-figure]
    tt_logs $d {apply {{lines} {lsearch -all -inline -not -glob $lines {wake_ns = *}}}}
    set out [file join $d table.md]
} -body {
    cd $tt_root
    lassign [tt_run $d $out] status text
    list $status [string match {*figure wake_ns is missing*} $text] [file exists $out]
} -result {1 1 0}

test table-garbled {a value that is not a number fails} -setup {
    set d [tt_fresh tt-garbled]
    tt_logs $d {apply {{lines} {lmap l $lines {string map {{vpp_mv = 800} {vpp_mv = 8o0}} $l}}}}
    set out [file join $d table.md]
} -body {
    cd $tt_root
    lassign [tt_run $d $out] status text
    list $status [string match {*vpp_mv '8o0' is not a number*} $text] [file exists $out]
} -result {1 1 0}

file delete -force $tt_base
cleanupTests
