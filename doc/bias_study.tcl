# ==========================================================================================
# bias_study.tcl  corner table of a reference study deck
# ==========================================================================================

namespace eval bias_study {
    variable corners   {tt ss ff sf fs}
    variable crossings {ss_bcs ff_wcs}
    variable temps     {-20 27 85}
}

# ---- corner files ------------------------------------------------------------------------
# The five corners take the kit's pairing of passives; the crossings turn it round.
proc bias_study::passives {corner} {
    switch -- $corner {
        ss      { return {res_wcs cap_wcs} }
        ff      { return {res_bcs cap_bcs} }
        ss_bcs  { return {res_bcs cap_bcs} }
        ff_wcs  { return {res_wcs cap_wcs} }
        default { return {res_typ cap_typ} }
    }
}

proc bias_study::mos {corner} {
    return [lindex [split $corner _] 0]
}

# ---- one figure from an ngspice log ------------------------------------------------------
proc bias_study::parse {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice error: [string trim $line]"
        }
        if {[regexp {^iout_ua = (\S+)\s*$} $line -> v]} {
            if {![string is double -strict $v]} {
                error "iout_ua is not a number: '$v'"
            }
            lappend found $v
        }
    }
    if {[llength $found] != 1} {
        error "expected one iout_ua line, found [llength $found]"
    }
    return [lindex $found 0]
}

# ---- one run -----------------------------------------------------------------------------
proc bias_study::run {deck dir corner temp} {
    lassign [passives $corner] res cap
    set fd [open $deck]
    set text [read $fd]
    close $fd
    set text [string map [list @MOS@ mos_[mos $corner] @RES@ $res @CAP@ $cap @TEMP@ $temp] $text]
    set path [file join $dir ${corner}_$temp.sp]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    set log [exec ngspice -b $path 2>@1]
    return [parse $log]
}

# ---- table -------------------------------------------------------------------------------
# One row a corner, then one a crossing; the last line gives the range of each group.
proc bias_study::table {values} {
    variable corners
    variable crossings
    variable temps
    set nom [dict get $values tt,27]
    if {$nom <= 0} {
        error "tt 27 C current is not positive: $nom"
    }
    set lines [list "| corner | -20 C | 27 C | 85 C |" "|---|---|---|---|"]
    set range [dict create corners {} crossings {}]
    foreach group {corners crossings} {
        foreach c [set $group] {
            lassign [passives $c] res
            set label [expr {$group eq "corners" ? $c : "[mos $c], [string range $res 4 end] passives"}]
            set row "| $label |"
            foreach t $temps {
                set r [expr {[dict get $values $c,$t] / $nom}]
                dict lappend range $group $r
                append row [format " %.3f |" $r]
            }
            lappend lines $row
        }
    }
    set c [dict get $range corners]
    set x [dict get $range crossings]
    lappend lines "" [format "Nominal %.4g uA at tt 27 C; %.3f to %.3f of nominal at the 15 points,\
        %.3f to %.3f at the crossings." $nom [tcl::mathfunc::min {*}$c] [tcl::mathfunc::max {*}$c] \
        [tcl::mathfunc::min {*}$x] [tcl::mathfunc::max {*}$x]]
    return [join $lines \n]
}

proc bias_study::main {argv} {
    variable corners
    variable crossings
    variable temps
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "usage: tclsh doc/bias_study.tcl DECK ?RUNDIR?"
    }
    set deck [lindex $argv 0]
    if {![file readable $deck]} {
        error "deck $deck is not readable"
    }
    set dir [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join build study [file rootname [file tail $deck]]]}]
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set here [pwd]
    set deck [file normalize $deck]
    cd $dir
    set values [dict create]
    foreach c [concat $corners $crossings] {
        foreach t $temps {
            dict set values $c,$t [run $deck . $c $t]
        }
    }
    cd $here
    return [table $values]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    set ::env(PDK) ihp-sg13g2
    if {[catch {puts [bias_study::main $argv]} err]} {
        puts stderr "bias_study: $err"
        exit 1
    }
}
