# ==========================================================================================
# mirror.test  the interdigitated mirror tiler, its instance and its bench
# ==========================================================================================

package require tcltest 2
namespace import ::tcltest::*

set mir_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $mir_root lib]
package require diplet

# "1 MESSAGE" when the call fails, "0 RESULT" when it passes.
proc mir_try {args} {
    set code [catch {uplevel #0 $args} msg]
    return [list [expr {$code == 1}] $msg]
}

# The tiler's check on KEY VALUE ... over its defaults, as the public proc runs it.
proc mir_check {argv} {
    set params [diplet::util::parse_params mirror [diplet::tile::mirror_defaults] $argv]
    return [diplet::tile::mirror_check $params]
}

proc mir_plan {argv} {
    return [diplet::tile::mirror_plan [mir_check $argv]]
}

# Mean slot of each device in an order string, counted apart from the tiler's own code.
proc mir_centroids {order} {
    set slots [lsearch -all -inline -not -exact [split $order { }] D]
    set sum [dict create I 0 O 0]
    set count [dict create I 0 O 0]
    set k 0
    foreach s $slots {
        dict incr sum $s $k
        dict incr count $s
        incr k
    }
    return [list [expr {double([dict get $sum I]) / [dict get $count I]}] \
                 [expr {double([dict get $sum O]) / [dict get $count O]}]]
}

# ---- refusals (plain tclsh: the public proc fails before any Magic command) ------------------

test mirror-refuse-type {a device type other than nmos or pmos} -body {
    list [mir_try diplet::tile::mirror type nfet] [mir_try diplet::tile::mirror type rppd]
} -result {{1 {mirror: type 'nfet' is not one of nmos, pmos}} {1 {mirror: type 'rppd' is not one of nmos, pmos}}}

test mirror-refuse-m {no, a negative or a fractional count of input fingers} -body {
    list [mir_try diplet::tile::mirror m 0] [mir_try diplet::tile::mirror m -1] \
         [mir_try diplet::tile::mirror m 1.5] [mir_try diplet::tile::mirror m one]
} -result {{1 {mirror: m 0 is under the minimum 1 input finger}} {1 {mirror: m -1 is under the minimum 1 input finger}} {1 {mirror: m '1.5' is not a whole number}} {1 {mirror: m 'one' is not a whole number}}}

test mirror-refuse-n {no, a negative or a fractional count of output fingers} -body {
    list [mir_try diplet::tile::mirror n 0] [mir_try diplet::tile::mirror n -6] \
         [mir_try diplet::tile::mirror n 6.0] [mir_try diplet::tile::mirror n {}]
} -result {{1 {mirror: n 0 is under the minimum 1 output finger}} {1 {mirror: n -6 is under the minimum 1 output finger}} {1 {mirror: n '6.0' is not a whole number}} {1 {mirror: n '' is not a whole number}}}

test mirror-refuse-w {w_um one grid step under the contacted-finger minimum, for both types} -body {
    list [mir_try diplet::tile::mirror type nmos w_um 0.295] [mir_try diplet::tile::mirror type pmos w_um 0.295]
} -match glob -result {{1 {mirror: w_um 0.295 is under Cnt.a + 2 x Cnt.c minimum 0.3 (*Act.a*)}} {1 {mirror: w_um 0.295 is under Cnt.a + 2 x Cnt.c minimum 0.3 (*)}}}

test mirror-refuse-l {l_um one grid step under Gat.a1 (nmos) and Gat.a2 (pmos)} -body {
    list [mir_try diplet::tile::mirror type nmos l_um 0.125] [mir_try diplet::tile::mirror type pmos l_um 0.125]
} -result {{1 {mirror: l_um 0.125 is under Gat.a1 minimum 0.13}} {1 {mirror: l_um 0.125 is under Gat.a2 minimum 0.13}}}

test mirror-accept-min {w_um and l_um just at their minimum pass, for both types} -body {
    list [mir_check {type nmos w_um 0.3 l_um 0.13}] [mir_check {type pmos w_um 0.3 l_um 0.13 diode 0}]
} -result {{type nmos w_um 0.3 l_um 0.13 m 1 n 1 dummies 1 diode 1 name mirror_n_1x1_w0p3_l0p13_d1_dio} {type pmos w_um 0.3 l_um 0.13 m 1 n 1 dummies 1 diode 0 name mirror_p_1x1_w0p3_l0p13_d1}}

test mirror-refuse-size-garbled {a garbled, grid-less, negative or NaN size} -body {
    list [mir_try diplet::tile::mirror w_um 2um] [mir_try diplet::tile::mirror l_um 0.5001] \
         [mir_try diplet::tile::mirror w_um -2] [mir_try diplet::tile::mirror l_um NaN]
} -result {{1 {mirror: w_um '2um' is not a number in um}} {1 {mirror: l_um 0.5001 is off the 5 nm grid (SG13G2 Layout Rules Rev. 0.4, section 3.1)}} {1 {mirror: w_um -2 must be positive}} {1 {mirror: l_um 'NaN' is not a number in um}}}

test mirror-refuse-dummies {no dummy, a negative or a garbled count of dummies} -body {
    list [mir_try diplet::tile::mirror dummies 0] [mir_try diplet::tile::mirror dummies -1] \
         [mir_try diplet::tile::mirror dummies two]
} -result {{1 {mirror: dummies 0 is under the minimum 1 dummy at each end}} {1 {mirror: dummies -1 is under the minimum 1 dummy at each end}} {1 {mirror: dummies 'two' is not a whole number}}}

test mirror-refuse-diode {diode other than 0 or 1} -body {
    list [mir_try diplet::tile::mirror diode 2] [mir_try diplet::tile::mirror diode yes]
} -result {{1 {mirror: diode '2' is not one of 0, 1}} {1 {mirror: diode 'yes' is not one of 0, 1}}}

test mirror-refuse-name {a garbled cell name} -body {
    list [mir_try diplet::tile::mirror name 1x6] [mir_try diplet::tile::mirror name mirror-1x6] \
         [mir_try diplet::tile::mirror name {mirror 1x6}]
} -result {{1 {mirror: name '1x6' is not a name (a letter, then letters, digits or _)}} {1 {mirror: name 'mirror-1x6' is not a name (a letter, then letters, digits or _)}} {1 {mirror: name 'mirror 1x6' is not a name (a letter, then letters, digits or _)}}}

test mirror-refuse-missing {a parameter without its value, and one the tiler does not have} -body {
    list [mir_try diplet::tile::mirror m 1 n] [mir_try diplet::tile::mirror nf 2]
} -result {{1 {mirror: n has no value (parameters are given as key value pairs)}} {1 {mirror: unknown parameter 'nf' (known: type, w_um, l_um, m, n, dummies, diode, name)}}}

# A row of 4:20 fingers at l 0.5 um is about 44 um long, so the height sets the reach. The Activ
# at w_um 38.085 lies exactly LU.b (or LU.a) from the ring, and one grid step more is too far.
test mirror-refuse-reach {latch-up: a row reaching one grid step past LU.b and LU.a from the ring} -body {
    list [mir_try diplet::tile::mirror type nmos m 4 n 20 w_um 38.09 l_um 0.5] \
         [mir_try diplet::tile::mirror type pmos m 4 n 20 w_um 38.09 l_um 0.5]
} -result {{1 {mirror: the row's Activ reaches 20.005 um from the ring, over LU.b 20 um (fewer fingers or a narrower w_um)}} {1 {mirror: the row's Activ reaches 20.005 um from the ring, over LU.a 20 um (fewer fingers or a narrower w_um)}}}

test mirror-accept-reach {latch-up: a row reaching exactly LU.b passes} -body {
    set p [mir_check {type nmos m 4 n 20 w_um 38.085 l_um 0.5 name t}]
    list [dict get $p w_um] [diplet::rules::iu_to_um [dict get [diplet::tile::mirror_plan $p] reach]]
} -result {38.085 20.0}

# ---- finger order and centroids (pure Tcl) ------------------------------------------------------

# The orders below are written by hand. The fewer device's fingers are spread evenly and mirrored
# about the centre, with one dummy at each end.
foreach {case expect} {
    1:1  {D I O D}
    1:6  {D O O O I O O O D}
    2:10 {D O O O I O O O O I O O O D}
    3:7  {D O I O O I O O O I O D}
    6:1  {D I I I O I I I D}
    2:2  {D O I I O D}
} {
    lassign [split $case :] m n
    test mirror-order-$m-$n "finger order of $m:$n" -body {
        dict get [mir_plan [list m $m n $n dummies 1 name t]] order
    } -result $expect
}

test mirror-order-dummies {three dummies at each end, and two gates a finger} -body {
    set p [mir_plan {m 1 n 2 dummies 3 name t}]
    list [dict get $p order] [join [dict get $p gates] {}]
} -result {{D D D O I O D D D} DDDOOIIOODDD}

test mirror-centroid-zero {equal centroids where the counts allow (not both odd)} -body {
    lmap case {1:6 2:10 6:1 2:2 4:4 2:3 3:4 1:20} {
        lassign [split $case :] m n
        lassign [mir_centroids [join [diplet::tile::mirror_order $m $n] { }]] ci co
        expr {$ci - $co}
    }
} -result {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0}

# With m and n both odd the slots' sums can't match, and the least offset is half a slot over m
# plus half a slot over n (1 slot for 1:1).
test mirror-centroid-odd {both odd: the least offset, in either order of the counts} -body {
    lmap case {1:1 3:7 7:3 5:5} {
        lassign [split $case :] m n
        lassign [mir_centroids [join [diplet::tile::mirror_order $m $n] { }]] ci co
        expr {abs(abs($ci - $co) - 0.5 * (1.0 / $m + 1.0 / $n)) < 1e-9}
    }
} -result {1 1 1 1}

test mirror-centroid-gates {the gates' own centres agree where the order's do} -body {
    lmap case {1:6 2:10 3:7} {
        lassign [split $case :] m n
        set c [dict get [mir_plan [list m $m n $n name t]] centres]
        set mean {{xs} {expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}}}
        format %.3f [diplet::rules::iu_to_um [expr {[apply $mean [dict get $c O]] - [apply $mean [dict get $c I]]}]]
    }
} -result {0.000 0.000 0.419}

# ---- plan geometry (pure Tcl) --------------------------------------------------------------------

# The Via1 count on a drain bar, found by the bar's centre height. Each finger has one drain
# column, which lands on its own device's bar.
proc mir_bar_vias {plan bar} {
    set cy {}
    foreach l [dict get $plan labels] {
        lassign $l name - - y1 - y2
        if {$name eq $bar} {set cy [expr {($y1 + $y2) / 2}]}
    }
    if {$cy eq ""} {error "plan: no label $bar"}
    set n 0
    foreach s [dict get $plan shapes] {
        lassign $s layer - y1 - y2
        if {$layer eq "via1" && ($y1 + $y2) / 2 == $cy} {incr n}
    }
    return $n
}

test mirror-plan-ports {ports: G S DI DO on Metal2 and R on Metal1; a diode has no DI port} -body {
    list [lmap l [dict get [mir_plan {m 2 n 10 diode 0 name t}] labels] {lrange $l 0 1}] \
         [lmap l [dict get [mir_plan {m 2 n 10 diode 1 name t}] labels] {lindex $l 0}]
} -result {{{G metal2} {S metal2} {DI metal2} {DO metal2} {R metal1}} {G S DO R}}

test mirror-plan-drains {one Via1 on DI for each input finger and on DO for each output finger} -body {
    set p [mir_plan {m 2 n 10 diode 0 w_um 2 name t}]
    list [mir_bar_vias $p DI] [mir_bar_vias $p DO]
} -result {2 10}

test mirror-plan-narrow {at w_um 0.3 the straps are lengthened for both drain bars (Mn.b apart)} -body {
    set p [mir_plan {w_um 0.3 l_um 0.13 m 1 n 2 diode 0 name t}]
    foreach l [dict get $p labels] {dict set y [lindex $l 0] [lrange $l 3 5]}
    lassign [dict get $y DI] a - b
    lassign [dict get $y DO] c - d
    list [diplet::rules::iu_to_um [expr {$a - $d}]] [diplet::rules::iu_to_um [expr {$b - $a}]]
} -result {0.21 0.29}

# ---- drawing in Magic ------------------------------------------------------------------------------

set mir_pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set mir_rc [file join $mir_pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set mir_tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] diplet-mirror-[pid]]
file delete -force $mir_tmp
file mkdir $mir_tmp

# One Magic session: each "MIRROR key value" line it prints becomes an entry of mir_seen.
set f [open [file join $mir_tmp draw.tcl] w]
puts $f [string map [list @LIB@ [file join $mir_root lib]] {
lappend auto_path @LIB@
package require diplet
proc say {key value} {puts "MIRROR [list $key $value]"}
proc attempt {key args} {
    set code [catch {uplevel #0 $args} msg]
    say $key [list $code $msg]
    return $msg
}
set before [lsort [cellname list allcells]]
attempt bad_m diplet::tile::mirror m 0 name t_bad
attempt bad_d diplet::tile::mirror dummies 0 name t_bad
say after_refusals [expr {[lsort [cellname list allcells]] eq $before}]
set pm [attempt pm diplet::tile::mirror type pmos w_um 0.3 l_um 0.13 m 2 n 10 dummies 2 diode 0 name t_pm]
set nm [attempt nm diplet::tile::mirror type nmos w_um 2 l_um 0.5 m 1 n 6 diode 1 name t_nm]
foreach c {t_pm t_nm} {
    diplet::util::focus $c
    say ports_$c [lmap p [diplet::util::cell_ports] {lrange $p 0 1}]
}
attempt same_again diplet::tile::mirror type nmos w_um 2 l_um 0.5 m 1 n 6 diode 1 name t_nm
attempt same_name diplet::tile::mirror type nmos w_um 2 l_um 0.5 m 1 n 5 diode 1 name t_nm
quit -noprompt
}]
close $f
set mir_run [list 0 {}]
set cwd [pwd]
cd $mir_tmp
try {
    lset mir_run 1 [exec -- timeout 300 magic -dnull -noconsole -rcfile $mir_rc draw.tcl \
                        < /dev/null 2>> [file join $mir_tmp magic.stderr]]
} trap CHILDSTATUS {out opts} {
    lset mir_run 0 [lindex [dict get $opts -errorcode] 2]
} on error {out} {
    lset mir_run 0 -1
} finally {
    cd $cwd
}
set mir_seen [dict create]
foreach line [split [lindex $mir_run 1] \n] {
    if {[string match "MIRROR *" $line]} {
        dict set mir_seen [lindex [string range $line 7 end] 0] [lindex [string range $line 7 end] 1]
    }
}
proc seen {key} {
    global mir_seen
    if {![dict exists $mir_seen $key]} {
        return -code error "Magic printed no $key (exit [lindex $::mir_run 0])"
    }
    return [dict get $mir_seen $key]
}

test mirror-magic-refusals {refusals in Magic name the parameter and leave no cell} -body {
    list [seen bad_m] [seen bad_d] [seen after_refusals]
} -result {{1 {mirror: m 0 is under the minimum 1 input finger}} {1 {mirror: dummies 0 is under the minimum 1 dummy at each end}} 1}

test mirror-magic-pmos {a pmos 2:10 at the minimum size: ntap ring on B, Metal2 ports to both sides} -body {
    lassign [seen pm] code d
    set t [dict get $d terminals]
    set x2 [lindex [dict get $d bbox_um] 2]
    list $code [dict get $d order] [dict get $d tap] [dict get $d ports] \
        [lmap p {G S DI DO} {expr {[dict get $t $p layer] eq "metal2" && [lindex [dict get $t $p rect_um] 0] == 0
                                   && [lindex [dict get $t $p rect_um] 2] == $x2}}] \
        [dict get $d centroid_offset_um] [dict get $d gates_in] [dict get $d gates_out]
} -result {0 {D D O O O I O O O O I O O O D D} ntap {G S DI DO B} {1 1 1 1} 0.0 4 20}

test mirror-magic-nmos {the nmos 1:6 diode: ptap ring, ports G S DO B in the cell's own order} -body {
    lassign [seen nm] code d
    list $code [dict get $d order] [dict get $d tap] [seen ports_t_nm] [dict get $d w_in_um] \
        [dict get $d w_out_um] [dict get $d pitch_um] [dict get $d finger_pitch_um]
} -result {0 {D O O O I O O O D} ptap {{G metal2} {S metal2} {DO metal2} {B metal1}} 4.0 24.0 0.88 1.76}

test mirror-magic-again {the same parameters give the same cell; other ones under its name are refused} -body {
    list [expr {[seen same_again] eq [list 0 [lindex [seen nm] 1]]}] [seen same_name]
} -result {1 {1 {mirror: cell t_nm was already made with other parameters}}}

# ---- the instance, its schematic and its bench ----------------------------------------------------

# The parameters of the case script's one diplet::tile::mirror call, checked by the tiler.
proc mir_case {} {
    global mir_root
    set fh [open [file join $mir_root tests cases prims mirror_n1x6.tcl]]
    set text [read $fh]
    close $fh
    set calls [regexp -all -inline -line {^diplet::tile::mirror\s.*$} $text]
    if {[llength $calls] != 1} {error "case: mirror_n1x6.tcl holds [llength $calls] mirror calls"}
    return [mir_check [lrange [lindex $calls 0] 1 end]]
}

# The schematic's device lines as {name {d g s b} w ng m}.
proc mir_devices {text} {
    set out {}
    foreach line [split $text \n] {
        set t [regexp -all -inline {\S+} $line]
        if {![string match -nocase X* [lindex $t 0]]} continue
        foreach key {w ng m} {
            if {![regexp "(?:^|\\s)$key=(\[0-9.\]+)u?(?:\\s|$)" $line -> $key]} {
                error "schematic: [lindex $t 0] has no $key"
            }
        }
        lappend out [list [lindex $t 0] [lrange $t 1 4] $w $ng $m]
    }
    return $out
}

test mirror-case-schematic {the schematic's devices are the tiler's: 2 gates a finger, dummies on S and B} -body {
    set p [mir_case]
    set fh [open [file join $mir_root tests cases prims mirror_n1x6.spice]]
    set devs [mir_devices [read $fh]]
    close $fh
    set w [dict get $p w_um]
    set want [list \
        [list XMI {G G S B} [expr {2 * [dict get $p m] * $w}] [expr {2 * [dict get $p m]}] 1] \
        [list XMO {DO G S B} [expr {2 * [dict get $p n] * $w}] [expr {2 * [dict get $p n]}] 1] \
        [list XMD {S B S B} $w 1 [expr {2 * [dict get $p dummies]}]]]
    set got [lmap d $devs {lassign $d name nets dw ng m; list $name $nets [expr {double($dw)}] $ng $m}]
    expr {$got eq [lmap d $want {lassign $d name nets dw ng m; list $name $nets [expr {double($dw)}] $ng $m}]}
} -result 1

# The ratio the bench divides by, from its .param line.
proc mir_bench_ratio {text} {
    if {![regexp -line {^\.param\s.*\mratio_nm=([0-9.]+)(?:\s|$)} $text -> r]} {
        error "bench: .param ratio_nm is not in the deck"
    }
    return $r
}

test mirror-bench-ratio {the bench's ratio_nm is n/m of the instance} -body {
    set p [mir_case]
    set fh [open [file join $mir_root benches mirror.sp]]
    set r [mir_bench_ratio [read $fh]]
    close $fh
    expr {$r == double([dict get $p n]) / [dict get $p m]}
} -result 1

test mirror-bench-ratio-missing {a deck without ratio_nm fails} -body {
    list [catch {mir_bench_ratio ".param iin=10u ratio=6\n"} msg] $msg
} -result {1 {bench: .param ratio_nm is not in the deck}}

# ---- hand check of the bench on the schematic at tt 27 C ------------------------------------------

# The figures a log echoes as "name = number", first value of each name. Every name in WANT must
# be there as a finite number, and an ngspice error line fails the run.
proc mir_figures {text want} {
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

test mirror-parse-missing {a log without the ratio figure fails} -body {
    list [catch {mir_figures "i_out_ua = 60\n" {i_out_ua ratio_err_pct}} msg] $msg
} -result {1 {bench: figure ratio_err_pct is missing}}

test mirror-parse-garbled {a garbled or NaN figure fails} -body {
    list [catch {mir_figures "i_out_ua = 6O\n" {i_out_ua}} msg] $msg \
         [catch {mir_figures "i_out_ua = nan\n" {i_out_ua}} msg] $msg
} -result {1 {bench: figure i_out_ua '6O' is not a number} 1 {bench: figure i_out_ua 'nan' is not a number}}

test mirror-parse-error {an ngspice error line fails the run} -body {
    list [catch {mir_figures "Error: no such vector vdo\ni_out_ua = 60\n" {i_out_ua}} msg] $msg
} -result {1 {bench: ngspice error: Error: no such vector vdo}}

# Run DECK as NAME.sp in DIR beside the kit's .spiceinit and return the log.
proc mir_spice {dir name deck} {
    if {![info exists ::env(PDK)] || $::env(PDK) ne {ihp-sg13g2}} {
        error "bench: PDK must be ihp-sg13g2 (export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2)"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {error "bench: $init is missing"}
    if {[auto_execok ngspice] eq {}} {error "bench: ngspice is not on PATH"}
    file mkdir $dir
    file copy -force $init [file join $dir .spiceinit]
    set fh [open [file join $dir $name.sp] w]
    puts $fh $deck
    close $fh
    set here [pwd]
    set ::env(OMP_NUM_THREADS) 1
    cd $dir
    try {
        set rc [catch {exec ngspice -b $name.sp 2>@1} out]
    } finally {
        cd $here
    }
    if {$rc} {error "bench: ngspice failed on $name.sp: [string range $out end-400 end]"}
    return $out
}

proc mir_header {title} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set deck "* $title\n"
    foreach {lib section} {cornerMOSlv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        append deck ".lib [file join $models $lib] $section\n"
    }
    append deck ".temp 27\n.param vdd=1.2\n"
    return $deck
}

# First the bench on the schematic. Then a second deck drives a lone input device and a lone output
# device, each sized from the tiler's plan, at the input voltage that the bench printed, with both
# drains there. The lone input must carry the bench's 10 uA and the lone output its output current.
# The ratio itself must lie within 2% of n/m, and the printed error must follow from the printed
# currents. A factor of 2 (ratio 3 or 12) or a swapped input and output (ratio 1/6) misses by far.
set mir_dir [file join $mir_root build tests mirror_tt]
test mirror-bench-hand {the bench's ratio at tt 27 C against lone devices and n/m} -body {
    set p [mir_case]
    set fh [open [file join $mir_root benches mirror.sp]]
    set body [read $fh]
    close $fh
    set fh [open [file join $mir_root tests cases prims mirror_n1x6.spice]]
    set schematic [read $fh]
    close $fh
    set deck [mir_header "mirror bench on the schematic at tt 27 C for a hand check"]
    append deck $schematic\n [join [lrange [split $body \n] 1 end] \n]
    set f1 [mir_figures [mir_spice $mir_dir bench $deck] {i_in_ua i_out_ua v_in_v v_out_v ratio_err_pct}]

    set plan [diplet::tile::mirror_plan $p]
    set gates [dict get $plan gates]
    set w [dict get $p w_um]
    set wi [expr {[llength [lsearch -all -exact $gates I]] * $w}]
    set wo [expr {[llength [lsearch -all -exact $gates O]] * $w}]
    set ni [llength [lsearch -all -exact $gates I]]
    set no [llength [lsearch -all -exact $gates O]]
    set v [dict get $f1 v_in_v]
    set deck [mir_header "lone input and output devices at the bench's input voltage"]
    append deck "
Vg  g  0 $v
Vdi di 0 $v
Vdo do 0 $v
XMI di g 0 0 sg13_lv_nmos w=${wi}u l=[dict get $p l_um]u ng=$ni m=1
XMO do g 0 0 sg13_lv_nmos w=${wo}u l=[dict get $p l_um]u ng=$no m=1
.control
set num_threads = 1
op
let i_in_ua = -i(vdi) * 1e6
let i_out_ua = -i(vdo) * 1e6
echo \"i_in_ua = \$&i_in_ua\"
echo \"i_out_ua = \$&i_out_ua\"
.endc
.end
"
    set f2 [mir_figures [mir_spice $mir_dir lone $deck] {i_in_ua i_out_ua}]

    set ratio [expr {[dict get $f1 i_out_ua] / [dict get $f1 i_in_ua]}]
    set nm [expr {double([dict get $p n]) / [dict get $p m]}]
    set err [expr {($ratio / $nm - 1) * 100}]
    puts "  bench: [dict get $f1 i_in_ua] uA in, [dict get $f1 i_out_ua] uA out at [dict get $f1 v_in_v] V,\
          ratio_err_pct [dict get $f1 ratio_err_pct]; lone devices: [dict get $f2 i_in_ua] and\
          [dict get $f2 i_out_ua] uA"
    list \
        [expr {abs([dict get $f2 i_in_ua] / [dict get $f1 i_in_ua] - 1) < 0.002}] \
        [expr {abs([dict get $f2 i_out_ua] / [dict get $f1 i_out_ua] - 1) < 0.002}] \
        [expr {abs($ratio / $nm - 1) < 0.02}] \
        [expr {abs([dict get $f1 ratio_err_pct] - $err) < 0.01}] \
        [expr {abs([dict get $f1 v_out_v] - [dict get $f1 v_in_v]) < 1e-6}]
} -result {1 1 1 1 1}

file delete -force $mir_tmp
cleanupTests
