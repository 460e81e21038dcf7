# ==========================================================================================
# mirrors.test  tests of the local mirrors' generator and its schematic
# ==========================================================================================

package require tcltest 2
namespace import ::tcltest::*

set mir_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $mir_root lib]
package require diplet
source [file join $mir_root cells mirrors mirrors.tcl]
set mir_spice [file join $mir_root cells mirrors mirrors.spice]
set mir_tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                 diplet-mirrors-[pid]]
file delete -force $mir_tmp
file mkdir $mir_tmp

# "1 MESSAGE" when the call fails, "0 RESULT" when it passes.
proc mir_try {args} {
    set code [catch {uplevel #0 $args} msg]
    return [list [expr {$code == 1}] $msg]
}

# The generator's parameters with KEY VALUE ... set over its defaults.
proc mir_params {args} {
    set p [diplet::cell::mirrors_defaults]
    foreach {k v} $args {dict set p $k $v}
    return $p
}

proc mir_check {args} {
    return [diplet::cell::mirrors_check [mir_params {*}$args]]
}

# A table (rows, mirrors or resistors) with the line of NAME replaced by LINE, or dropped when
# LINE is empty.
proc mir_table_with {key name line} {
    set n [dict get {rows 8 mirrors 13 resistors 5} $key]
    set table [dict get [diplet::cell::mirrors_defaults] $key]
    set out {}
    for {set i 0} {$i < [llength $table]} {incr i $n} {
        set row [lrange $table $i [expr {$i + $n - 1}]]
        if {[lindex $row 0] eq $name} {
            lappend out {*}$line
        } else {
            lappend out {*}$row
        }
    }
    return $out
}

# The plan with column COL's band BAND set to INSTS.
proc mir_plan_with {col band insts} {
    set plan [dict get [diplet::cell::mirrors_defaults] plan]
    dict set plan $col $band $insts
    return $plan
}

# ---- the schematic, read as text --------------------------------------------------------------

# A SPICE size ("0.5u", "4u", "0.13u") in um.
proc mir_um {value} {
    if {![regexp {^([0-9.]+)u$} $value -> n]} {error "mirrors.test: size '$value' is not in um"}
    return [expr {double($n)}]
}

# KEY=VALUE words as a dict.
proc mir_values {words} {
    set p [dict create m 1]
    foreach kv $words {
        lassign [split $kv =] k v
        dict set p $k $v
    }
    return $p
}

# The schematic's ports and its device lines, split at the end dummies' marker:
# {ports {...} devices {line ...} dummies {line ...}}. A missing marker or .subckt line fails.
proc mir_schematic {file} {
    set fh [open $file r]
    set lines [split [read $fh] \n]
    close $fh
    set ports {}
    set part devices
    set out [dict create devices {} dummies {}]
    set marker 0
    foreach line $lines {
        if {[regexp {^\.subckt\s+mirrors\s+(.*)$} $line -> p]} {set ports $p}
        if {[string match "* ---- end dummies*" $line]} {
            set part dummies
            set marker 1
        }
        if {[string match X* $line]} {dict lappend out $part $line}
    }
    if {$ports eq ""} {error "mirrors.test: no .subckt mirrors line in $file"}
    if {!$marker} {error "mirrors.test: no end dummies section in $file"}
    dict set out ports $ports
    return $out
}

# Each functional MOS of the schematic as {name type D G S W L}, W the device's whole width, and
# each as {name type w_finger ng}, sorted by name.
proc mir_schematic_mos {sch} {
    set whole {}
    set fingers {}
    foreach line [dict get $sch devices] {
        set f [regexp -all -inline {\S+} $line]
        lassign $f name d g s b model
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} continue
        set p [mir_values [lrange $f 6 end]]
        set type [string range $model 8 end]
        set w [mir_um [dict get $p w]]
        set ng [dict get $p ng]
        set name [string range $name 1 end]
        lappend whole [list $name $type $d $g $s [diplet::util::num $w] \
                           [diplet::util::num [mir_um [dict get $p l]]]]
        lappend fingers [list $name $type [diplet::util::num [expr {$w / $ng}]] $ng]
    }
    return [list [lsort -index 0 $whole] [lsort -index 0 $fingers]]
}

# The rows and the mirrors' input and output devices as the same whole-width records.
proc mir_table_mos {params} {
    set out {}
    dict for {name dev} [dict get $params devs] {
        lappend out [list $name [dict get $dev type] [dict get $dev D] [dict get $dev G] \
                         [dict get $dev S] [diplet::util::num [expr {[dict get $dev w_um] * [dict get $dev nf]}]] \
                         [diplet::util::num [dict get $dev l_um]]]
    }
    dict for {name mir} [dict get $params mirs] {
        set t [dict get $mir tiler]
        foreach dev [list [dict get $mir in] [dict get $mir out]] \
                d [list [dict get $mir DI] [dict get $mir DO]] k {m n} {
            lappend out [list $dev [dict get $t type] $d [dict get $mir G] [dict get $mir S] \
                             [diplet::util::num [expr {2 * [dict get $t $k] * [dict get $t w_um]}]] \
                             [diplet::util::num [dict get $t l_um]]]
        }
    }
    return [lsort -index 0 $out]
}

# The schematic's resistors as {name PLUS MINUS w l}, sorted.
proc mir_schematic_res {sch} {
    set out {}
    foreach line [dict get $sch devices] {
        set f [regexp -all -inline {\S+} $line]
        lassign $f name plus minus bulk model
        if {$model ne "rppd"} continue
        set p [mir_values [lrange $f 5 end]]
        lappend out [list [string range $name 1 end] $plus $minus \
                         [diplet::util::num [mir_um [dict get $p w]]] \
                         [diplet::util::num [mir_um [dict get $p l]]]]
    }
    return [lsort -index 0 $out]
}

# The end dummies that the layout implies, as {type net rail w l} one a finger, sorted: each
# row's left dummy on its S net and right dummy on S (an even finger count) or D, and each
# mirror's two on its S net, gate and bulk on the ring's net.
proc mir_implied_dummies {params} {
    set out {}
    dict for {name dev} [dict get $params devs] {
        set rail [expr {[dict get $dev type] eq "nmos" ? "VSS" : "VDD"}]
        set right [expr {[dict get $dev nf] % 2 ? [dict get $dev D] : [dict get $dev S]}]
        foreach net [list [dict get $dev S] $right] {
            lappend out [list [dict get $dev type] $net $rail [diplet::util::num [dict get $dev w_um]] \
                             [diplet::util::num [dict get $dev l_um]]]
        }
    }
    dict for {name mir} [dict get $params mirs] {
        set t [dict get $mir tiler]
        set rail [expr {[dict get $t type] eq "nmos" ? "VSS" : "VDD"}]
        for {set k 0} {$k < 2} {incr k} {
            lappend out [list [dict get $t type] [dict get $mir S] $rail \
                             [diplet::util::num [dict get $t w_um]] [diplet::util::num [dict get $t l_um]]]
        }
    }
    return [lsort $out]
}

# The schematic's dummies as the same records, one a finger (m copies). A dummy whose two
# diffusions differ, or whose gate is not on its bulk, is refused.
proc mir_schematic_dummies {sch} {
    set out {}
    foreach line [dict get $sch dummies] {
        set f [regexp -all -inline {\S+} $line]
        lassign $f name a g b bulk model
        if {$a ne $b} {error "mirrors.test: dummy $name joins $a and $b"}
        if {$bulk ne $g} {error "mirrors.test: $name has its gate on $g and its bulk on $bulk"}
        set p [mir_values [lrange $f 6 end]]
        for {set k 0} {$k < [dict get $p m]} {incr k} {
            lappend out [list [string range $model 8 end] $a $g [diplet::util::num [mir_um [dict get $p w]]] \
                             [diplet::util::num [mir_um [dict get $p l]]]]
        }
    }
    return [lsort $out]
}

# ---- the design ------------------------------------------------------------------------------

test mirrors-check-design {the defaults are accepted: 60 rows (12 narrow), 12 mirrors, 5 resistors} -body {
    set p [mir_check]
    set narrow [lsort [lmap {n d} [dict get $p devs] {
        if {[dict get $d kind] ne "narrow"} continue
        set n
    }]]
    list [dict size [dict get $p devs]] [dict size [dict get $p mirs]] [dict size [dict get $p res]] $narrow
} -result {60 12 5 {B1a B1b B1s B2a B2b B3a B3b B3s B5a B5b B7a B7b}}

test mirrors-schematic-devices {the tables hold the schematic's MOS devices, nets, whole widths and lengths} -body {
    lassign [mir_schematic_mos [mir_schematic $mir_spice]] want
    set have [mir_table_mos [mir_check]]
    list [llength $want] [expr {$have eq $want}]
} -result {84 1}

test mirrors-schematic-rows {every row keeps the schematic's finger width and finger count} -body {
    lassign [mir_schematic_mos [mir_schematic $mir_spice]] - fingers
    set p [mir_check]
    set bad {}
    foreach rec $fingers {
        lassign $rec name type w ng
        if {![dict exists $p devs $name]} continue
        set dev [dict get $p devs $name]
        if {[diplet::util::num [dict get $dev w_um]] ne $w || [dict get $dev nf] != $ng} {lappend bad $name}
    }
    list [dict size [dict get $p devs]] $bad
} -result {60 {}}

# The tiler draws two gates a finger, so a schematic device of one gate (each stage-1 input) or
# of an odd count (XP2s) is drawn at half the schematic's finger width with twice its gates.
test mirrors-schematic-mirror-gates {the mirrors whose gate width differs from the schematic's finger width} -body {
    lassign [mir_schematic_mos [mir_schematic $mir_spice]] - fingers
    set p [mir_check]
    set out {}
    dict for {name mir} [dict get $p mirs] {
        set w [diplet::util::num [dict get $mir tiler w_um]]
        set sch [lsort -unique [lmap rec $fingers {
            if {[lindex $rec 0] ni [list [dict get $mir in] [dict get $mir out]]} continue
            lindex $rec 2
        }]]
        if {$sch ne [list $w]} {lappend out [list $name $w $sch]}
    }
    lsort -index 0 $out
} -result {{N1a 0.5 1} {N1b 0.5 1} {N1s 0.5 1} {P1a 1 2} {P1b 1 2} {P1s 1 2}}

test mirrors-schematic-resistors {the resistor table holds the schematic's rppd resistors, nets and sizes} -body {
    set want [mir_schematic_res [mir_schematic $mir_spice]]
    set have [lsort -index 0 [lmap {n w l plus minus} [dict get [diplet::cell::mirrors_defaults] resistors] {
        list $n $plus $minus [diplet::util::num $w] [diplet::util::num $l]
    }]]
    list [llength $want] [expr {$have eq $want}]
} -result {5 1}

test mirrors-schematic-ports {the generator labels the schematic's ports in its order} -body {
    set sch [mir_schematic $mir_spice]
    list [dict get [mir_params] ports] [expr {[dict get [mir_params] ports] eq [dict get $sch ports]}]
} -result {{VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS IBNA IBPA IBNB IBPB IBNS IBPS} 1}

test mirrors-schematic-dummies {the schematic lists exactly the end dummies of the rows and mirrors} -body {
    set want [mir_implied_dummies [mir_check]]
    set have [mir_schematic_dummies [mir_schematic $mir_spice]]
    list [llength $want] [expr {$have eq $want}]
} -result {144 1}

test mirrors-schematic-dummies-miss {a schematic with one dummy line fewer does not agree} -body {
    set sch [mir_schematic $mir_spice]
    dict set sch dummies [lrange [dict get $sch dummies] 1 end]
    expr {[mir_schematic_dummies $sch] eq [mir_implied_dummies [mir_check]]}
} -result 0

test mirrors-schematic-garbled {a schematic without its end dummies section is refused} -body {
    set tmp [file join $mir_tmp nomarker.spice]
    set fh [open $mir_spice r]
    set text [string map {"---- end dummies" "---- dummies"} [read $fh]]
    close $fh
    set fh [open $tmp w]
    puts -nonewline $fh $text
    close $fh
    mir_try mir_schematic $tmp
} -match glob -result {1 {mirrors.test: no end dummies section in *}}

test mirrors-schematic-missing {a missing schematic is refused} -body {
    lindex [mir_try mir_schematic [file join $mir_tmp no-such.spice]] 0
} -result 1

# ---- narrow rows ----------------------------------------------------------------------------

test mirrors-narrow-w-past {a channel one grid step under Act.a is refused} -body {
    mir_try diplet::cell::mirrors_narrow_check {type nmos w_um 0.145 l_um 0.5 nf 1 name {}}
} -result {1 {narrow: w_um 0.145 is under Act.a minimum 0.15}}

test mirrors-narrow-w-inside {a channel at Act.a and one at one contact's width are accepted} -body {
    list [dict get [diplet::cell::mirrors_narrow_check {type nmos w_um 0.15 l_um 0.5 nf 1 name {}}] name] \
         [dict get [diplet::cell::mirrors_narrow_check {type pmos w_um 0.3 l_um 0.13 nf 2 name {}}] name]
} -result {narrow_n_w0p15_l0p5_nf1 narrow_p_w0p3_l0p13_nf2}

test mirrors-narrow-w-over {a channel one grid step over one contact's width is refused} -body {
    mir_try diplet::cell::mirrors_narrow_check {type pmos w_um 0.305 l_um 0.5 nf 1 name {}}
} -result {1 {narrow: w_um 0.305 is over one contact's width 0.3 (the finger leaf draws it)}}

test mirrors-narrow-garbled {a garbled width, length or count is refused} -body {
    list [mir_try diplet::cell::mirrors_narrow_check {type nmos w_um 0.2u l_um 0.5 nf 1 name {}}] \
         [mir_try diplet::cell::mirrors_narrow_check {type nmos w_um 0.2 l_um 0.125 nf 1 name {}}] \
         [mir_try diplet::cell::mirrors_narrow_check {type nmos w_um 0.2 l_um 0.5 nf 0 name {}}]
} -result {{1 {narrow: w_um '0.2u' is not a number in um}} {1 {narrow: l_um 0.125 is under Gat.a1 minimum 0.13}} {1 {narrow: nf 0 is under the minimum 1 active finger}}}

# The channel's width is the Activ under each gate, and the G and S bars (and their twins) keep
# Mn.b from the D bar, at both ends of the range and for both types.
test mirrors-narrow-shapes {the channel is w_um wide and the bars keep Mn.b from the D bar} -body {
    set out {}
    foreach {type w} {nmos 0.15 nmos 0.2 pmos 0.22 nmos 0.3} {
        set p [diplet::cell::mirrors_narrow_check [dict create type $type w_um $w l_um 0.5 nf 1 name {}]]
        set geo [diplet::cell::mirrors_narrow_shapes $p]
        set bars [dict create]
        foreach l [dict get $geo labels] {dict set bars [lindex $l 0] [lrange $l 2 end]}
        set gate {}
        foreach s [dict get $geo shapes] {
            lassign $s layer x1 y1 x2 y2
            if {$layer eq "poly" && $gate eq "" && $y2 > [lindex [dict get $bars G] 1]} {
                set gate [list $x1 $x2]
            }
        }
        set chan {}
        foreach s [dict get $geo shapes] {
            lassign $s layer x1 y1 x2 y2
            if {$layer in {ndiff pdiff} && $x1 <= [lindex $gate 0] && $x2 >= [lindex $gate 1]} {
                lappend chan [diplet::util::num [diplet::rules::iu_to_um [expr {$y2 - $y1}]]]
            }
        }
        set up [expr {[lindex [dict get $bars G] 1] - [lindex [dict get $bars D] 3]}]
        set down [expr {[lindex [dict get $bars D] 1] - [lindex [dict get $bars S] 3]}]
        set m2s [diplet::rules::iu mn_space]
        lappend out [list $type $w $chan [expr {$up >= $m2s && $down >= $m2s}]]
    }
    set out
} -result {{nmos 0.15 0.15 1} {nmos 0.2 0.2 1} {pmos 0.22 0.22 1} {nmos 0.3 0.3 1}}

# ---- the tables and the plan --------------------------------------------------------------------

test mirrors-check-row-garbled {a garbled row width is refused by the finger leaf's check} -body {
    mir_try mir_check rows [mir_table_with rows Z1a {Z1a nmos 0.5x 0.13 1 VSS SRCA ENB}]
} -result {1 {finger: w_um '0.5x' is not a number in um}}

# The finger leaf's G and S bars reach Mn.b from its D bar at 0.39 um.
test mirrors-check-row-twins-past {a finger row one grid step under 0.39 um, whose twins would lie under Mn.b from its D bar, is refused} -body {
    mir_try mir_check rows [mir_table_with rows Z1a {Z1a nmos 0.385 0.13 1 VSS SRCA ENB}]
} -result {1 {mirrors: row Z1a's G and S bars lie under Mn.b from its D bar at w_um 0.385, so their twins would short to it}}

test mirrors-check-row-twins-inside {a finger row of 0.39 um keeps its twins Mn.b from its D bar} -body {
    lindex [mir_try mir_check rows [mir_table_with rows Z1a {Z1a nmos 0.39 0.13 1 VSS SRCA ENB}]] 0
} -result 0

test mirrors-check-row-short {a rows table with a field missing is refused} -body {
    mir_try mir_check rows [lrange [dict get [mir_params] rows] 0 end-1]
} -result {1 {mirrors: the rows table does not hold rows of eight fields}}

test mirrors-check-diode {a diode mirror whose DI net is not its G net is refused} -body {
    mir_try mir_check mirrors [mir_table_with mirrors N1a {N1a N1a N2a nmos 0.5 0.25 1 6 1 SRCA VSS pca pca}]
} -result {1 {mirrors: mirror N1a has a diode, so its DI net pca must be its G net SRCA}}

test mirrors-check-mirror-count {a mirror of no output finger is refused by the tiler's check} -body {
    mir_try mir_check mirrors [mir_table_with mirrors PMa {PMa PMa POa pmos 7 0.2 1 0 0 pga VDD pxa pya}]
} -result {1 {mirror: n 0 is under the minimum 1 output finger}}

test mirrors-check-resistor {a resistor one grid step under Rppd.e is refused by the segment's check} -body {
    mir_try mir_check resistors [mir_table_with resistors Rs {Rs 0.5 0.495 pgs pcs}]
} -result {1 {mirrors: l_um 0.495 is under Rppd.e minimum 0.5}}

test mirrors-check-unplaced {a row that the plan leaves out is refused} -body {
    mir_try mir_check plan [mir_plan_with a PS {P1a Z4a B1a Z3a Z2a}]
} -result {1 {mirrors: B4a is placed 0 times in the plan (once is needed)}}

test mirrors-check-twice {a row that the plan places twice is refused} -body {
    mir_try mir_check plan [mir_plan_with b PS {P1b Z4b B1b Z3b Z2b B4b B4a}]
} -result {1 {mirrors: B4a is placed 2 times in the plan (once is needed)}}

test mirrors-check-stranger {a plan that places no such device is refused} -body {
    mir_try mir_check plan [mir_plan_with s NB {NMs NKs}]
} -result {1 {mirrors: the plan places NKs, which is no row, mirror or resistor}}

test mirrors-check-band {a PMOS row in an NMOS band is refused} -body {
    mir_try mir_check plan [mir_plan_with a NS {N1a Z1a B3a B2a Z5a Z6a Z4a}]
} -result {1 {mirrors: Z4a does not belong in band NS (PMOS in PT and PS, NMOS in NS and NB, resistors in R)}}

test mirrors-check-band-name {a band the floorplan does not know is refused} -body {
    mir_try mir_check plan [mir_plan_with s PX {}]
} -result {1 {mirrors: column s has a band PX (the bands are PT, PS, NS, NB and R)}}

test mirrors-check-quiet-loud {a net both quiet and loud is refused} -body {
    mir_try mir_check loud {EN ENB WK WKB pga}
} -result {1 {mirrors: net pga is both quiet and loud}}

# ---- spacings and widths ----------------------------------------------------------------------

foreach {key past inside rule} {
    ptap_gap_um 0.365 0.37 {pSD.b + 2 x pSD.c1}
    np_gap_um   0.995 1.0  NBL.e
    res_gap_um  0.335 0.34 {EXTB.c + pSD.c1}
    col_gap_um  1.495 1.5  NBL.b
    wire_w_um   0.285 0.29 {Vn.a + 2 x Mn.c1}
    space_um    0.235 0.24 Mn.e
    quiet_um    0.235 0.24 Mn.e
} {
    test mirrors-check-$key-past "$key one grid step under $rule is refused" -body {
        mir_try mir_check $key $past
    } -match glob -result "1 {mirrors: $key $past is under $rule minimum*}"

    test mirrors-check-$key-inside "$key at $rule is accepted" -body {
        lindex [mir_try mir_check $key $inside] 0
    } -result 0
}

test mirrors-check-drop-past {a drop pitch under one wide line and its space is refused} -body {
    mir_try mir_check drop_um 1.235
} -result {1 {mirrors: drop_um 1.235 is under one wide line and Mn.e minimum 1.24}}

test mirrors-check-garbled {a garbled spacing is refused} -body {
    mir_try mir_check res_gap_um 1.5um
} -result {1 {mirrors: res_gap_um '1.5um' is not a number in um}}

test mirrors-check-missing {an empty spacing is refused} -body {
    mir_try mir_check np_gap_um {}
} -result {1 {mirrors: np_gap_um '' is not a number in um}}

test mirrors-check-unknown {an unknown parameter is refused, naming it} -body {
    mir_try diplet::util::parse_params mirrors [diplet::cell::mirrors_defaults] {gap_um 0.4}
} -match glob -result {1 {mirrors: unknown parameter 'gap_um' *}}

# ---- drawing in Magic ------------------------------------------------------------------------

set mir_pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set mir_rc [file join $mir_pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# One Magic session: refusals at the check and at the floorplan first, then the cell as the build
# draws it. Each "MIRRORS key value" line it prints becomes an entry of mir_seen. The generator's
# file draws the cell when it is sourced inside Magic, so getcell is hidden while it is sourced.
set mir_script [file join $mir_tmp draw.tcl]
set mir_abut [mir_plan_with a PT {PMa P1a PCa PKa}]
dict set mir_abut a PS {Z4a B1a Z3a Z2a B4a B6a B8a}
set fh [open $mir_script w]
puts $fh [string map [list @LIB@ [file join $mir_root lib] @CELL@ [file join $mir_root cells mirrors mirrors.tcl] \
                          @ABUT@ [list $mir_abut]] {
lappend auto_path @LIB@
package require diplet
proc say {key value} {puts "MIRRORS [list $key $value]"}
proc attempt {key args} {
    set code [catch {uplevel #0 $args} msg]
    say $key [list $code $msg]
}
rename getcell diplet_hidden_getcell
source @CELL@
rename diplet_hidden_getcell getcell
attempt refuse_param diplet::cell::mirrors wire_w_um 0.285
attempt refuse_abut diplet::cell::mirrors plan @ABUT@
say left_nothing [cellname list exists mirrors]
attempt draw diplet::cell::mirrors
diplet::util::focus mirrors
say ports [diplet::util::cell_ports]
quit -noprompt
}]
close $fh

set mir_run {-1 {}}
if {[auto_execok magic] ne ""} {
    set cwd [pwd]
    cd $mir_tmp
    try {
        set mir_run [list 0 [exec -- timeout 300 magic -dnull -noconsole -rcfile $mir_rc \
                                 $mir_script < /dev/null 2>> [file join $mir_tmp magic.stderr]]]
    } trap CHILDSTATUS {out opts} {
        set mir_run [list [lindex [dict get $opts -errorcode] 2] $out]
    } on error {out} {
        set mir_run [list -1 $out]
    } finally {
        cd $cwd
    }
}
set mir_seen [dict create]
foreach line [split [lindex $mir_run 1] \n] {
    if {[string match "MIRRORS *" $line]} {
        dict set mir_seen [lindex [string range $line 8 end] 0] [lindex [string range $line 8 end] 1]
    }
}
proc mir_saw {key} {
    global mir_seen
    if {![dict exists $mir_seen $key]} {
        return -code error "Magic printed no $key (exit [lindex $::mir_run 0])"
    }
    return [dict get $mir_seen $key]
}

test mirrors-magic-run {the Magic session ran to its end} -body {
    list [lindex $mir_run 0] [dict exists $mir_seen ports]
} -result {0 1}

test mirrors-magic-refuse-param {a refused parameter in Magic names it} -body {
    mir_saw refuse_param
} -match glob -result {1 {mirrors: wire_w_um 0.285 is under Vn.a + 2 x Mn.c1*}}

test mirrors-magic-refuse-abut {two mirrors side by side in a band are refused at the floorplan} -body {
    mir_saw refuse_abut
} -result {1 {mirrors: mirrors PMa and P1a would abut, and their Metal2 terminals reach their cells' sides}}

test mirrors-magic-nothing-made {the refused draws leave no cell behind} -body {
    mir_saw left_nothing
} -result 0

test mirrors-magic-draw {the defaults draw} -body {
    lindex [mir_saw draw] 0
} -result 0

test mirrors-magic-ports {the labelled ports are the schematic's ports in its order, each on metal} -body {
    set sch [mir_schematic $mir_spice]
    set ports [mir_saw ports]
    list [expr {[lmap p $ports {lindex $p 0}] eq [dict get $sch ports]}] \
        [lsort -unique [lmap p $ports {string match metal* [lindex $p 1]}]]
} -result {1 1}

file delete -force $mir_tmp
cleanupTests
