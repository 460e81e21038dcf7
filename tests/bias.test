# ==========================================================================================
# bias.test  tests of the bias block's generator and its schematic
# ==========================================================================================

package require tcltest 2
namespace import ::tcltest::*

set bias_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $bias_root lib]
package require diplet
source [file join $bias_root cells bias bias.tcl]
set bias_spice [file join $bias_root cells bias bias.spice]
set bias_tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                  diplet-bias-[pid]]
file delete -force $bias_tmp
file mkdir $bias_tmp

# "1 MESSAGE" when the call fails, "0 RESULT" when it passes.
proc bias_try {args} {
    set code [catch {uplevel #0 $args} msg]
    return [list [expr {$code == 1}] $msg]
}

# The generator's parameters with KEY VALUE ... set over its defaults.
proc bias_params {args} {
    set p [diplet::cell::bias_defaults]
    foreach {k v} $args {dict set p $k $v}
    return $p
}

# The plan with KEY set to VALUE.
proc bias_plan_set {key value} {
    set plan [dict get [diplet::cell::bias_defaults] plan]
    dict set plan $key $value
    return $plan
}

# The device table with one device's line replaced.
proc bias_devices_with {name line} {
    set out {}
    foreach {n type w l nf rows s d g} [dict get [diplet::cell::bias_defaults] devices] {
        if {$n eq $name} {
            lappend out {*}$line
        } else {
            lappend out $n $type $w $l $nf $rows $s $d $g
        }
    }
    return $out
}

# The serpentines with one serpentine's KEY set to VALUE.
proc bias_serps_with {name key value} {
    set serps [dict get [diplet::cell::bias_defaults] serps]
    dict set serps $name $key $value
    return $serps
}

# ---- the schematic, read as text --------------------------------------------------------------

# A SPICE size ("0.5u", "4u", "0.13u") in um.
proc bias_um {value} {
    if {![regexp {^([0-9.]+)u$} $value -> n]} {error "bias.test: size '$value' is not in um"}
    return [expr {double($n)}]
}

# The schematic's ports and its device lines, split at the end dummies' marker:
# {ports {...} devices {line ...} dummies {line ...}}. A missing marker or .subckt line fails.
proc bias_schematic {file} {
    set fh [open $file r]
    set lines [split [read $fh] \n]
    close $fh
    set ports {}
    set part devices
    set out [dict create devices {} dummies {}]
    set marker 0
    foreach line $lines {
        if {[regexp {^\.subckt\s+bias\s+(.*)$} $line -> p]} {set ports $p}
        if {[string match "* ---- end dummies*" $line]} {
            set part dummies
            set marker 1
        }
        if {[string match X* $line]} {dict lappend out $part $line}
    }
    if {$ports eq ""} {error "bias.test: no .subckt bias line in $file"}
    if {!$marker} {error "bias.test: no end dummies section in $file"}
    dict set out ports $ports
    return $out
}

# Each functional MOS of the schematic as {name type D G S w_finger l ng}, sorted.
proc bias_schematic_mos {sch} {
    set out {}
    foreach line [dict get $sch devices] {
        set f [regexp -all -inline {\S+} $line]
        lassign $f name d g s b model
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} continue
        set p [dict create]
        foreach kv [lrange $f 6 end] {
            lassign [split $kv =] k v
            dict set p $k $v
        }
        set ng [dict get $p ng]
        set w [expr {[bias_um [dict get $p w]] / $ng}]
        lappend out [list [string range $name 1 end] [string range $model 8 end] $d $g $s \
                         [diplet::util::num $w] [diplet::util::num [bias_um [dict get $p l]]] $ng]
    }
    return [lsort -index 0 $out]
}

# The device table as the same records.
proc bias_table_mos {params} {
    set out {}
    dict for {name dev} [dict get $params devs] {
        lappend out [list $name [dict get $dev type] [dict get $dev D] [dict get $dev G] \
                         [dict get $dev S] [diplet::util::num [dict get $dev w_um]] \
                         [diplet::util::num [dict get $dev l_um]] [dict get $dev nf]]
    }
    return [lsort -index 0 $out]
}

# The end dummies that the rows imply: each row's left dummy on its S net and right dummy on S
# (an even finger count) or D, gate and bulk on the ring's net, as {type net rail w l} one a
# finger, sorted. The serpentine's dummy segments are shorted, which LVS drops, and the schematic
# does not list them.
proc bias_implied_dummies {params} {
    set out {}
    dict for {name dev} [dict get $params devs] {
        set rail [expr {[dict get $dev type] eq "nmos" ? "VSS" : "VDD"}]
        set right [expr {[dict get $dev nf] / [dict get $dev rows] % 2 ? [dict get $dev D] : [dict get $dev S]}]
        for {set k 0} {$k < [dict get $dev rows]} {incr k} {
            foreach net [list [dict get $dev S] $right] {
                lappend out [list [dict get $dev type] $net $rail \
                                 [diplet::util::num [dict get $dev w_um]] \
                                 [diplet::util::num [dict get $dev l_um]]]
            }
        }
    }
    return [lsort $out]
}

# The schematic's dummies as the same records, one a finger (m copies). A dummy whose two
# diffusions differ is refused.
proc bias_schematic_dummies {sch} {
    set out {}
    foreach line [dict get $sch dummies] {
        set f [regexp -all -inline {\S+} $line]
        set p [dict create m 1]
        if {[lindex $f 4] eq "rhigh"} {
            lassign $f name a b bulk model
            set params [lrange $f 5 end]
            set type rhigh
            set rail $bulk
        } else {
            lassign $f name a g b bulk model
            set params [lrange $f 6 end]
            set type [string range $model 8 end]
            set rail $g
            if {$bulk ne $g} {error "bias.test: $name has its gate on $g and its bulk on $bulk"}
        }
        if {$a ne $b} {error "bias.test: dummy $name joins $a and $b"}
        foreach kv $params {
            lassign [split $kv =] k v
            dict set p $k $v
        }
        for {set k 0} {$k < [dict get $p m]} {incr k} {
            lappend out [list $type $a $rail [diplet::util::num [bias_um [dict get $p w]]] \
                             [diplet::util::num [bias_um [dict get $p l]]]]
        }
    }
    return [lsort $out]
}

# ---- the design ------------------------------------------------------------------------------

test bias-check-design {the defaults are accepted: 33 devices, QF in two rows} -body {
    set p [diplet::cell::bias_check [bias_params]]
    list [dict size [dict get $p devs]] [dict get $p devs QF rows] [dict get $p devs QF nf]
} -result {33 2 32}

test bias-schematic-devices {the device table holds the schematic's devices, nets and sizes} -body {
    set sch [bias_schematic $bias_spice]
    set table [bias_table_mos [diplet::cell::bias_check [bias_params]]]
    set want [bias_schematic_mos $sch]
    list [llength $want] [expr {$table eq $want}]
} -result {33 1}

test bias-schematic-ports {the generator labels the schematic's ports in its order} -body {
    set sch [bias_schematic $bias_spice]
    list [dict get [bias_params] ports] [expr {[dict get [bias_params] ports] eq [dict get $sch ports]}]
} -result {{VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS} 1}

test bias-schematic-dummies {the schematic lists exactly the end dummies of the rows} -body {
    set sch [bias_schematic $bias_spice]
    set want [bias_implied_dummies [diplet::cell::bias_check [bias_params]]]
    set have [bias_schematic_dummies $sch]
    list [llength $want] [expr {$have eq $want}]
} -result {68 1}

test bias-schematic-dummies-miss {a schematic with one dummy line fewer does not agree} -body {
    set sch [bias_schematic $bias_spice]
    dict set sch dummies [lrange [dict get $sch dummies] 1 end]
    expr {[bias_schematic_dummies $sch] eq [bias_implied_dummies [diplet::cell::bias_check [bias_params]]]}
} -result 0

test bias-schematic-garbled {a schematic without its end dummies section is refused} -body {
    set tmp [file join $bias_tmp nomarker.spice]
    set fh [open $bias_spice r]
    set text [string map {"---- end dummies" "---- dummies"} [read $fh]]
    close $fh
    set fh [open $tmp w]
    puts -nonewline $fh $text
    close $fh
    bias_try bias_schematic $tmp
} -match glob -result {1 {bias.test: no end dummies section in *}}

test bias-schematic-missing {a missing schematic is refused} -body {
    lindex [bias_try bias_schematic [file join $bias_tmp no-such.spice]] 0
} -result 1

# ---- the device table and the plan ------------------------------------------------------------

test bias-check-finger-w {a finger one grid step under the leaf's minimum width is refused by the leaf's check} -body {
    bias_try diplet::cell::bias_check [bias_params devices \
        [bias_devices_with S4 {S4 pmos 0.295 8 1 1 VDD t t}]]
} -match glob -result {1 {finger: w_um 0.295 is under Cnt.a + 2 x Cnt.c minimum 0.3*}}

test bias-check-split {a finger count that does not split into the rows is refused} -body {
    bias_try diplet::cell::bias_check [bias_params devices \
        [bias_devices_with DF {DF pmos 0.5 4 11 2 EN EN b}]]
} -result {1 {bias: DF nf 11 does not split into 2 equal rows}}

test bias-check-unplaced {a row that the plan leaves out is refused} -body {
    set hang [dict get [diplet::cell::bias_defaults] plan hang]
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set hang [lrange $hang 0 1]]]
} -result {1 {bias: row CP is placed 0 times in the plan (once is needed)}}

test bias-check-twice {a row that the plan places twice is refused} -body {
    set hang [dict get [diplet::cell::bias_defaults] plan hang]
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set hang [concat $hang {{80 0 right CB}}]]]
} -result {1 {bias: row CB is placed 2 times in the plan (once is needed)}}

test bias-check-stranger {a plan that places a row which is no device is refused} -body {
    set nmos [dict get [diplet::cell::bias_defaults] plan nmos]
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set nmos [concat $nmos {{90 NX}}]]]
} -result {1 {bias: the plan places NX, which is no row}}

test bias-check-pin-row {a pin that stops on a row which is no device is refused} -body {
    set pins [dict get [diplet::cell::bias_defaults] plan pins_um]
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set pins_um [concat $pins {{a 1 {d QX}}}]]]
} -result {1 {bias: the plan names QX, which is no row}}

test bias-check-serp {a serpentine of no segment is refused by the tiler's check} -body {
    bias_try diplet::cell::bias_check [bias_params serps [bias_serps_with RH n 0]]
} -result {1 {serpentine: n 0 is under the minimum 1 segment}}

test bias-check-serp-garbled {a serpentine without its end nets is refused} -body {
    set serps [dict get [diplet::cell::bias_defaults] serps]
    dict unset serps RP minus
    bias_try diplet::cell::bias_check [bias_params serps $serps]
} -result {1 {bias: serpentine RP 'type rppd w_um 0.5 l_um 25 n 22 dummies 1 plus y' is not {type ... w_um ... l_um ... n ... dummies ... plus ... minus ...}}}

test bias-check-serp-unplaced {a serpentine that the plan leaves out is refused} -body {
    set at [dict get [diplet::cell::bias_defaults] plan serps_um]
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set serps_um [lrange $at 0 1]]]
} -result {1 {bias: serpentine RP is placed 0 times in the plan (once is needed)}}

test bias-check-serp-twice {a serpentine that the plan places twice is refused} -body {
    set at [dict get [diplet::cell::bias_defaults] plan serps_um]
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set serps_um [concat $at {{RC 0 60 v}}]]]
} -result {1 {bias: serpentine RC is placed 2 times in the plan (once is needed)}}

test bias-check-serp-stranger {a plan that places a serpentine which is not in the table is refused} -body {
    set at [dict get [diplet::cell::bias_defaults] plan serps_um]
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set serps_um [concat $at {{RX 0 60 v}}]]]
} -result {1 {bias: the plan places RX, which is no serpentine}}

test bias-check-serp-turned {a serpentine turned by a quarter is refused} -body {
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set serps_um {{RC -0.1 0.2 vh} {RH 50.06 13.7 90} {RP 54.02 0.2 v}}]]
} -result {1 {bias: serpentine placement 'RH 50.06 13.7 90' is not {NAME x y 0|v|h|vh}}}

test bias-check-strap-nets {a strap between serpentine ends of two nets is refused} -body {
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set serp_straps {{RC PLUS RP PLUS}}]]
} -result {1 {bias: the strap 'RC PLUS RP PLUS' joins h and y}}

test bias-check-strap-end {a strap on an end that is neither PLUS nor MINUS is refused} -body {
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set serp_straps {{RC TOP RH MINUS}}]]
} -result {1 {bias: serpentine RC has no end 'TOP' (PLUS or MINUS)}}

test bias-check-strap-garbled {a strap that names three ends' worth of words is refused} -body {
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set serp_straps {{RC PLUS RH}}]]
} -result {1 {bias: serpentine strap 'RC PLUS RH' is not {NAME END NAME END}}}

test bias-check-serp-unwired {a serpentine end off the rail's net that no strap or pin takes is refused} -body {
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set serp_straps {}]]
} -result {1 {bias: the serpentine RH's MINUS end (h) is wired by nothing (no strap, no pin, and it is not the rail's net VSS)}}

test bias-check-serp-rail {a serpentine end on the rail's net needs no strap or pin} -body {
    set serps [bias_serps_with RP plus VSS]
    set pins [lsearch -all -inline -not -index 0 [dict get [diplet::cell::bias_defaults] plan pins_um] y]
    lindex [bias_try diplet::cell::bias_check [bias_params serps $serps plan [bias_plan_set pins_um $pins]]] 0
} -result 0

test bias-check-cap {a capacitor under MIM.f is refused by the unit's check} -body {
    bias_try diplet::cell::bias_check [bias_params cap {CA 1.14 1.14 a VSS}]
} -match glob -result {1 {cmim_unit: area 1.2996 um2 * MIM.f *}}

test bias-check-hang {a hanging group that is turned sideways is refused} -body {
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set hang {{1.14 h down S4 S1} {28.98 v right VF VS VB VA} {45.9 0 right CP CB} {86.34 0 right S7}}]]
} -result {1 {bias: hanging group '1.14 h down S4 S1' is not {x 0|v down|right ROW ...}}}

test bias-check-cap-turned {a capacitor turned over (which the placement does not follow) is refused} -body {
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set cap_um {76.53 14.86 v}]]
} -result {1 {bias: capacitor placement '76.53 14.86 v' is not {x y 0|h}}}

test bias-check-cap-garbled {a capacitor placement without its height is refused} -body {
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set cap_um {76.53 h}]]
} -result {1 {bias: capacitor placement '76.53 h' is not {x y 0|h}}}

test bias-check-rail {a capacitor whose bottom plate is not on the rail's net is refused} -body {
    bias_try diplet::cell::bias_check [bias_params cap {CA 10 10 a VDD}]
} -result {1 {bias: the CA bottom net VDD is not the rail's net VSS, to which it is drawn}}

test bias-check-serp-end {a pin on a serpentine's end under another net is refused} -body {
    bias_try diplet::cell::bias_check [bias_params serps [bias_serps_with RH plus a]]
} -result {1 {bias: the x pin stops on the serpentine RH's PLUS end, which is a}}

test bias-check-serp-pin-end {a pin on a serpentine end that is neither PLUS nor MINUS is refused} -body {
    set pins [dict get [diplet::cell::bias_defaults] plan pins_um]
    bias_try diplet::cell::bias_check [bias_params plan [bias_plan_set pins_um [concat $pins {{y 1 {serp RP MID}}}]]]
} -result {1 {bias: serpentine RP has no end 'MID' (PLUS or MINUS)}}

# ---- spacings and widths ---------------------------------------------------------------------

test bias-check-ptap-gap-past {a ptap ring gap one grid step under pSD.b + 2 x pSD.c1 (0.37) is refused} -body {
    bias_try diplet::cell::bias_check [bias_params ptap_gap_um 0.365]
} -match glob -result {1 {bias: ptap_gap_um 0.365 is under pSD.b + 2 x pSD.c1*}}

test bias-check-ptap-gap-inside {a ptap ring gap at pSD.b + 2 x pSD.c1 is accepted} -body {
    lindex [bias_try diplet::cell::bias_check [bias_params ptap_gap_um 0.37]] 0
} -result 0

test bias-check-np-gap-past {a gap between NMOS and PMOS rings one grid step under NBL.f is refused} -body {
    bias_try diplet::cell::bias_check [bias_params np_gap_um 0.495]
} -match glob -result {1 {bias: np_gap_um 0.495 is under NBL.f*}}

test bias-check-np-gap-inside {a gap between NMOS and PMOS rings at NBL.f is accepted} -body {
    lindex [bias_try diplet::cell::bias_check [bias_params np_gap_um 0.5]] 0
} -result 0

test bias-check-res-gap-past {a resistor gap one grid step under EXTB.c + pSD.c1 (0.34) is refused} -body {
    bias_try diplet::cell::bias_check [bias_params res_gap_um 0.335]
} -match glob -result {1 {bias: res_gap_um 0.335 is under EXTB.c + pSD.c1*}}

test bias-check-res-gap-inside {a resistor gap at EXTB.c + pSD.c1 is accepted} -body {
    lindex [bias_try diplet::cell::bias_check [bias_params res_gap_um 0.34]] 0
} -result 0

test bias-check-pin-past {a pin one grid step narrower than Vn.a + 2 x Mn.c1 (0.29) is refused} -body {
    bias_try diplet::cell::bias_check [bias_params pin_w_um 0.285]
} -match glob -result {1 {bias: pin_w_um 0.285 is under Vn.a + 2 x Mn.c1*}}

test bias-check-pin-inside {a pin at Vn.a + 2 x Mn.c1 is accepted} -body {
    lindex [bias_try diplet::cell::bias_check [bias_params pin_w_um 0.29]] 0
} -result 0

test bias-check-bus-past {a bus one grid step narrower than Mn.a is refused} -body {
    bias_try diplet::cell::bias_check [bias_params bus_w_um 0.195]
} -match glob -result {1 {bias: bus_w_um 0.195 is under Mn.a*}}

test bias-check-bus-inside {a bus at Mn.a is accepted} -body {
    lindex [bias_try diplet::cell::bias_check [bias_params bus_w_um 0.2]] 0
} -result 0

test bias-check-garbled {a garbled spacing is refused} -body {
    bias_try diplet::cell::bias_check [bias_params np_gap_um 1.0x]
} -result {1 {bias: np_gap_um '1.0x' is not a number in um}}

test bias-check-missing {an empty spacing is refused} -body {
    bias_try diplet::cell::bias_check [bias_params res_gap_um {}]
} -result {1 {bias: res_gap_um '' is not a number in um}}

test bias-check-unknown {an unknown parameter is refused, naming it} -body {
    bias_try diplet::util::parse_params bias [diplet::cell::bias_defaults] {ptap_gap 0.4}
} -match glob -result {1 {bias: unknown parameter 'ptap_gap' *}}

# ---- drawing in Magic ------------------------------------------------------------------------

set bias_pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set bias_rc [file join $bias_pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# One Magic session: refusals at the check and at the floorplan first, then the cell as the build
# draws it. Each "BIAS key value" line it prints becomes an entry of bias_seen. The generator's
# file draws the cell when it is sourced inside Magic, so getcell is hidden while it is sourced.
set bias_script [file join $bias_tmp draw.tcl]
set fh [open $bias_script w]
puts $fh [string map [list @LIB@ [file join $bias_root lib] @CELL@ [file join $bias_root cells bias bias.tcl]] {
lappend auto_path @LIB@
package require diplet
proc say {key value} {puts "BIAS [list $key $value]"}
proc attempt {key args} {
    set code [catch {uplevel #0 $args} msg]
    say $key [list $code $msg]
}
rename getcell diplet_hidden_getcell
source @CELL@
rename diplet_hidden_getcell getcell
attempt refuse_param diplet::cell::bias pin_w_um 0.285
attempt refuse_np diplet::cell::bias np_gap_um 1.365
attempt refuse_res diplet::cell::bias res_gap_um 1.505
set plan [dict get [diplet::cell::bias_defaults] plan]
dict set plan serps_um {{RC -0.1 0.2 vh} {RH 50.055 13.7 h} {RP 54.02 0.2 v}}
attempt refuse_serps diplet::cell::bias plan $plan
dict set plan serps_um {{RC -0.1 0.2 vh} {RH 50.06 13.695 h} {RP 54.02 0.2 v}}
attempt refuse_strap diplet::cell::bias plan $plan
say left_nothing [cellname list exists bias]
attempt draw diplet::cell::bias
diplet::util::focus bias
say ports [diplet::util::cell_ports]
quit -noprompt
}]
close $fh

set bias_run {-1 {}}
if {[auto_execok magic] ne ""} {
    set cwd [pwd]
    cd $bias_tmp
    try {
        set bias_run [list 0 [exec -- timeout 300 magic -dnull -noconsole -rcfile $bias_rc \
                                  $bias_script < /dev/null 2>> [file join $bias_tmp magic.stderr]]]
    } trap CHILDSTATUS {out opts} {
        set bias_run [list [lindex [dict get $opts -errorcode] 2] $out]
    } on error {out} {
        set bias_run [list -1 $out]
    } finally {
        cd $cwd
    }
}
set bias_seen [dict create]
foreach line [split [lindex $bias_run 1] \n] {
    if {[string match "BIAS *" $line]} {
        dict set bias_seen [lindex [string range $line 5 end] 0] [lindex [string range $line 5 end] 1]
    }
}
proc bias_saw {key} {
    global bias_seen
    if {![dict exists $bias_seen $key]} {
        return -code error "Magic printed no $key (exit [lindex $::bias_run 0])"
    }
    return [dict get $bias_seen $key]
}

test bias-magic-run {the Magic session ran to its end} -body {
    list [lindex $bias_run 0] [dict exists $bias_seen ports]
} -result {0 1}

test bias-magic-refuse-param {a refused parameter in Magic names it} -body {
    bias_saw refuse_param
} -match glob -result {1 {bias: pin_w_um 0.285 is under Vn.a + 2 x Mn.c1*}}

test bias-magic-refuse-np {rings one grid step closer than np_gap_um are refused at the floorplan, naming the rows} -body {
    bias_saw refuse_np
} -result {1 {bias: M2 and S7 lie 1.36 um apart, under np_gap_um 1.365}}

test bias-magic-refuse-res {a serpentine one grid step closer to a ring than res_gap_um is refused} -body {
    bias_saw refuse_res
} -result {1 {bias: M1 and RP lie 1.5 um apart, under res_gap_um 1.505}}

test bias-magic-refuse-serps {two serpentines one grid step closer than their segments' spacing (the defaults keep it exactly) are refused} -body {
    bias_saw refuse_serps
} -result {1 {bias: serpentines RC and RH lie closer than their segments' spacing (0.82 um across, 0.67 um along)}}

test bias-magic-refuse-strap {a strap between serpentine ends one grid step apart in height is refused} -body {
    bias_saw refuse_strap
} -result {1 {bias: the strap 'RC PLUS RH MINUS' joins ends at different heights}}

test bias-magic-nothing-made {the refused draws leave no cell behind} -body {
    bias_saw left_nothing
} -result 0

test bias-magic-draw {the defaults draw} -body {
    lindex [bias_saw draw] 0
} -result 0

test bias-magic-ports {the labelled ports are the schematic's ports in its order, each on metal} -body {
    set sch [bias_schematic $bias_spice]
    set ports [bias_saw ports]
    list [expr {[lmap p $ports {lindex $p 0}] eq [dict get $sch ports]}] \
        [lsort -unique [lmap p $ports {string match metal* [lindex $p 1]}]]
} -result {1 1}

file delete -force $bias_tmp
cleanupTests
