# Diplet test runner (tcltest): runs every tests/*.test from the repository root, each file in its
# own tclsh, prints each file's results and ends with exactly one line 'N passed, N failed' (totals
# over all files; 'failed' counts failed tests that are not listed misses, plus files that did not
# finish).
# Known misses: tests/misses.txt lists tests known to fail, one a line, "TEST-NAME reason"; they
# are printed and counted apart as listed misses, not in 'failed', and do not fail the run; a
# listed miss that passes is printed too.
# Skipped tests are counted apart (not passed, not failed) and printed by name; as a test that did
# not run is never a pass, an unlisted skip still makes tclsh exit 1, as does any failure that is
# not a listed miss, a file that does not finish, or a malformed misses list.
# Usage: tclsh tests/all.tcl            (the child mode, tclsh tests/all.tcl -file F, runs one file)
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# ---- child: run one file under tcltest, verbose enough to name every test's outcome ---------------
if {[lindex $argv 0] eq {-file}} {
    set file [lindex $argv 1]
    set argv {}
    set argc 0
    package require tcltest 2
    tcltest::configure -verbose {pass skip body error}
    if {[catch {uplevel #0 [list source $file]} err]} {
        puts "FILE ERROR: $err"
        exit 1
    }
    exit 0
}

# ---- the misses list -----------------------------------------------------------------------------------
proc read_misses {file} {
    set misses [dict create]
    if {![file exists $file]} { return $misses }
    set fh [open $file r]
    set n 0
    foreach line [split [read $fh] \n] {
        incr n
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq {#}} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "tests/misses.txt line $n: '$line' has no reason (TEST-NAME reason)"
        }
        if {[dict exists $misses $name]} {
            error "tests/misses.txt line $n: $name is listed twice"
        }
        dict set misses $name $reason
    }
    close $fh
    return $misses
}

if {[catch {read_misses [file join tests misses.txt]} misses]} {
    puts "misses list: $misses"
    puts "0 passed, 1 failed"
    exit 1
}

# ---- run each file ---------------------------------------------------------------------------------------
set files [lsort [glob -nocomplain -directory tests *.test]]
set total_pass 0
set total_fail 0
set unlisted 0
set seen {}
set listed_failed 0
set listed_passed 0
set total_skip 0
set unlisted_skip 0

foreach file $files {
    set cmd [list [info nameofexecutable] [file join tests all.tcl] -file $file]
    set t0 [clock milliseconds]
    set status 0
    if {[catch {exec {*}$cmd 2>@1} out opt]} {
        set code [dict get $opt -errorcode]
        set status [expr {[lindex $code 0] eq {CHILDSTATUS} ? [lindex $code 2] : -1}]
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

    set passed {}
    set failed {}
    set skipped {}
    set details [dict create]
    set current {}
    foreach line [split $out \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            lappend skipped $name
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> name]
                  || [regexp {^==== (\S+) FAILED$} $line -> name]} {
            # tcltest opens a failure with '==== NAME DESCRIPTION FAILED' and closes it with
            # '==== NAME FAILED'
            if {$name eq $current} {
                set current {}
            } else {
                if {$name ni $failed} { lappend failed $name }
                set current $name
            }
        } elseif {$current ne {}} {
            dict lappend details $current $line
        }
    }
    # tcltest's own totals must agree with the outcomes read above
    set complete [regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out \
        -> n_total n_pass n_skip n_fail]
    set file_error {}
    if {$status != 0} {
        set file_error "exited with $status"
    } elseif {!$complete} {
        set file_error "did not finish (no tcltest totals)"
    } elseif {$n_pass != [llength $passed] || $n_fail != [llength $failed] || $n_skip != [llength $skipped]} {
        set file_error "tcltest totals ($n_pass passed, $n_fail failed, $n_skip skipped) disagree with\
            the outcomes read ([llength $passed], [llength $failed], [llength $skipped])"
    }

    set f_listed 0
    set f_unlisted 0
    foreach name $failed {
        if {[dict exists $misses $name]} { incr f_listed } else { incr f_unlisted }
    }
    puts [format "%s: %d passed, %d failed, %d listed misses, %d skipped, %.1f s" $file \
        [llength $passed] $f_unlisted $f_listed [llength $skipped] $secs]
    foreach name $failed {
        lappend seen $name
        if {[dict exists $misses $name]} {
            incr listed_failed
            puts "  listed miss: $name ([dict get $misses $name])"
        } else {
            incr unlisted
            puts "  FAILED: $name"
            foreach line [lrange [dict get $details $name] 0 30] { puts "    $line" }
        }
    }
    foreach name $skipped {
        lappend seen $name
        incr total_skip
        if {[dict exists $misses $name]} {
            puts "  skipped, a listed miss: $name ([dict get $misses $name])"
        } else {
            incr unlisted_skip
            puts "  SKIPPED (did not run, not a pass): $name"
        }
    }
    foreach name $passed {
        lappend seen $name
        if {[dict exists $misses $name]} {
            incr listed_passed
            puts "  listed miss now passes: $name (listed: [dict get $misses $name])"
        }
    }
    incr total_pass [llength $passed]
    incr total_fail $f_unlisted
    if {$file_error ne {}} {
        incr unlisted
        incr total_fail
        puts "  FILE ERROR: $file $file_error"
        foreach line [lrange [split [string trim $out] \n] end-15 end] { puts "    $line" }
    }
}

foreach name [dict keys $misses] {
    if {$name ni $seen} {
        puts "listed miss not run: $name (no test of that name ran)"
    }
}
if {![llength $files]} {
    puts "no tests/*.test files"
    incr unlisted
    incr total_fail
}
puts "listed misses: $listed_failed failed as listed (not in the failed total), $listed_passed now pass;\
    skipped: $total_skip ($unlisted_skip not listed)"
puts "$total_pass passed, $total_fail failed"
exit [expr {($unlisted || $unlisted_skip) ? 1 : 0}]
