# Tests of Diplet's leaf cells and tilers (lib/diplet): every generator refuses a bad size with a
# message naming the parameter, its value and the rule, and makes nothing; a size just inside
# each limit is accepted. Checks run in plain tclsh; drawing runs in one Magic session (-dnull)
# and the build driver in two more. Run alone with `tclsh tests/leaf.test` or through
# tests/all.tcl. Magic or the kit missing is a failure, never a skip.

package require tcltest 2
namespace import ::tcltest::*

set leaf_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $leaf_root lib]
package require diplet

# "1 MESSAGE" when the call fails, "0 RESULT" when it passes.
proc leaf_try {args} {
    set code [catch {uplevel #0 $args} msg]
    return [list [expr {$code == 1}] $msg]
}

# A generator's check on KEY VALUE ... over its defaults, as the public proc runs it.
proc leaf_check {gen argv} {
    set ns [expr {$gen eq "ring" ? "diplet::tile" : "diplet::leaf"}]
    set params [diplet::util::parse_params $gen [${ns}::${gen}_defaults] $argv]
    return [${ns}::${gen}_check $params]
}

# ---- rules ----------------------------------------------------------------------------------

test rules-1 {a rule converts to 5 nm internal units} -body {
    list [diplet::rules::iu gate_l_min_n] [diplet::rules::iu cont_size] [diplet::rules::cite m5_enc_mim]
} -result {26 32 {MIM.c 0.6}}

test rules-2 {a length off the 5 nm grid is refused, not rounded} -body {
    leaf_try diplet::rules::um_to_iu 0.1234
} -result {1 {diplet::rules: 0.1234 um is off the 5 nm grid}}

test rules-3 {an unknown rule name is refused} -body {
    leaf_try diplet::rules::rule no_such_rule
} -result {1 {diplet::rules: no rule called no_such_rule}}

test util-bbox-1 {bounding box of shapes given in either order} -body {
    set a {m1 0 0 10 10}
    set b {m1 -5 3 4 20}
    list [diplet::util::bbox_of [list $a $b]] [diplet::util::bbox_of [list $b $a]]
} -result {{-5 0 10 20} {-5 0 10 20}}

# ---- finger: refusals (plain tclsh: the public proc fails before any Magic command) ----------

test finger-refuse-grid-w {w_um off the 5 nm grid} -body {
    leaf_try diplet::leaf::finger type nmos w_um 1.0025 l_um 0.13 nf 2
} -result {1 {finger: w_um 1.0025 is off the 5 nm grid (SG13G2 Layout Rules Rev. 0.4, section 3.1)}}

test finger-refuse-grid-l {l_um off the 5 nm grid} -body {
    leaf_try diplet::leaf::finger type pmos w_um 1 l_um 0.1301 nf 2
} -result {1 {finger: l_um 0.1301 is off the 5 nm grid (SG13G2 Layout Rules Rev. 0.4, section 3.1)}}

test finger-refuse-w {w_um one grid step under the contacted-finger minimum} -body {
    leaf_try diplet::leaf::finger type nmos w_um 0.295 l_um 0.13 nf 2
} -match glob -result {1 {finger: w_um 0.295 is under Cnt.a + 2 x Cnt.c minimum 0.3 (*Act.a*)}}

test finger-refuse-l-n {l_um one grid step under Gat.a1 (nmos)} -body {
    leaf_try diplet::leaf::finger type nmos w_um 1 l_um 0.125 nf 2
} -result {1 {finger: l_um 0.125 is under Gat.a1 minimum 0.13}}

test finger-refuse-l-p {l_um one grid step under Gat.a2 (pmos)} -body {
    leaf_try diplet::leaf::finger type pmos w_um 1 l_um 0.125 nf 2
} -result {1 {finger: l_um 0.125 is under Gat.a2 minimum 0.13}}

test finger-refuse-nf0 {nf 0} -body {
    leaf_try diplet::leaf::finger type nmos w_um 1 l_um 0.13 nf 0
} -result {1 {finger: nf 0 is under the minimum 1 active finger}}

test finger-refuse-nfneg {negative nf} -body {
    leaf_try diplet::leaf::finger type nmos w_um 1 l_um 0.13 nf -3
} -result {1 {finger: nf -3 is under the minimum 1 active finger}}

test finger-refuse-nf-frac {nf not whole} -body {
    leaf_try diplet::leaf::finger type nmos w_um 1 l_um 0.13 nf 2.5
} -result {1 {finger: nf '2.5' is not a whole number}}

test finger-refuse-type {unknown type} -body {
    leaf_try diplet::leaf::finger type nfet w_um 1 l_um 0.13 nf 2
} -result {1 {finger: type 'nfet' is not one of nmos, pmos}}

test finger-refuse-missing {a parameter without its value} -body {
    leaf_try diplet::leaf::finger type nmos l_um 0.13 nf 2 w_um
} -result {1 {finger: w_um has no value (parameters are given as key value pairs)}}

test finger-refuse-garbled {a garbled number} -body {
    leaf_try diplet::leaf::finger type nmos w_um 1,5 l_um 0.13 nf 2
} -result {1 {finger: w_um '1,5' is not a number in um}}

test finger-refuse-empty {an empty number} -body {
    leaf_try diplet::leaf::finger type nmos w_um {} l_um 0.13 nf 2
} -result {1 {finger: w_um '' is not a number in um}}

test finger-refuse-nan {not a number spelled as one} -body {
    list [leaf_try diplet::leaf::finger l_um NaN] [leaf_try diplet::leaf::finger l_um Inf]
} -result {{1 {finger: l_um 'NaN' is not a number in um}} {1 {finger: l_um 'Inf' is not a number in um}}}

test finger-refuse-negative {a negative width} -body {
    leaf_try diplet::leaf::finger type nmos w_um -1 l_um 0.13 nf 2
} -result {1 {finger: w_um -1 must be positive}}

test finger-refuse-key {an unknown parameter} -body {
    leaf_try diplet::leaf::finger type nmos W 1
} -match glob -result {1 {finger: unknown parameter 'W' (known: type, w_um, l_um, nf, name)}}

test finger-refuse-name {a cell name that is no name} -body {
    leaf_try diplet::leaf::finger name {a b}
} -result {1 {finger: name 'a b' is not a name (a letter, then letters, digits or _)}}

# ---- finger: just inside the limits ---------------------------------------------------------

test finger-accept-min {w_um 0.3, l_um 0.13, nf 1 pass the check} -body {
    leaf_check finger {type nmos w_um 0.3 l_um 0.13 nf 1}
} -result {type nmos w_um 0.3 l_um 0.13 nf 1 name finger_n_w0p3_l0p13_nf1}

test finger-accept-pmos {pmos at its minimum passes} -body {
    dict get [leaf_check finger {type pmos w_um 0.3 l_um 0.13 nf 1}] name
} -result {finger_p_w0p3_l0p13_nf1}

test finger-shapes-1 {a row's shapes: bars span the row, lower left at 0 0, gate pitch} -body {
    set geo [diplet::leaf::finger_shapes [leaf_check finger {type nmos w_um 1 l_um 0.13 nf 2}]]
    set bb [diplet::util::bbox_of [dict get $geo shapes]]
    set labels {}
    foreach l [dict get $geo labels] {lappend labels [lrange $l 0 1]}
    list $bb $labels [dict get $geo pitch]
} -result {{0 0 468 488} {{G metal1} {S metal1} {D metal2} {R metal1}} 102}

test finger-shapes-2 {odd nf: the right dummy's outer column is a drain (a Via1 more)} -body {
    set n 0
    foreach nf {2 3} {
        set geo [diplet::leaf::finger_shapes [leaf_check finger [list nf $nf]]]
        set v 0
        foreach s [dict get $geo shapes] {if {[lindex $s 0] eq "via1"} {incr v}}
        lappend out $v
    }
    set out
} -result {1 3}

test finger-shapes-3 {pmos draws NWell NW.c around its diffusion} -body {
    set geo [diplet::leaf::finger_shapes [leaf_check finger {type pmos}]]
    set nw [lsearch -inline -index 0 [dict get $geo shapes] nwell]
    set df [lsearch -inline -index 0 [dict get $geo shapes] pdiff]
    list [expr {[lindex $df 1] - [lindex $nw 1]}] [expr {[lindex $nw 4] - [lindex $df 4]}]
} -result {62 62}

# ---- tap_edge and tap_corner ----------------------------------------------------------------

test tap_edge-refuse-len-ptap {ptap edge one grid step under pSD.k} -body {
    leaf_try diplet::leaf::tap_edge type ptap len_um 0.63 dir h
} -match glob -result {1 {tap_edge: len_um 0.63 is under pSD.k minimum 0.635 (*)}}

test tap_edge-refuse-len-ntap {ntap edge one grid step under Act.d} -body {
    leaf_try diplet::leaf::tap_edge type ntap len_um 0.405 dir h
} -match glob -result {1 {tap_edge: len_um 0.405 is under Act.d minimum 0.41 (*)}}

test tap_edge-accept {each type just at its minimum} -body {
    list [dict get [leaf_check tap_edge {type ptap len_um 0.635 dir v}] name] \
         [dict get [leaf_check tap_edge {type ntap len_um 0.41 dir h}] name]
} -result {tap_edge_ptap_v_0p635 tap_edge_ntap_h_0p41}

test tap_edge-len-min {the binding rule differs by type} -body {
    list [diplet::leaf::tap_edge_len_min ptap] [diplet::leaf::tap_edge_len_min ntap]
} -result {{0.635 pSD.k} {0.41 Act.d}}

test tap_edge-refuse-grid {len_um off the grid} -body {
    leaf_try diplet::leaf::tap_edge type ptap len_um 1.001
} -result {1 {tap_edge: len_um 1.001 is off the 5 nm grid (SG13G2 Layout Rules Rev. 0.4, section 3.1)}}

test tap_edge-refuse-type {unknown type} -body {
    leaf_try diplet::leaf::tap_edge type ptap1 len_um 1
} -result {1 {tap_edge: type 'ptap1' is not one of ptap, ntap}}

test tap_edge-refuse-dir {unknown direction} -body {
    leaf_try diplet::leaf::tap_edge type ptap len_um 1 dir x
} -result {1 {tap_edge: dir 'x' is not one of h, v}}

test tap_edge-refuse-missing {a parameter without its value} -body {
    leaf_try diplet::leaf::tap_edge type ptap len_um
} -result {1 {tap_edge: len_um has no value (parameters are given as key value pairs)}}

test tap_edge-refuse-garbled {a garbled length} -body {
    leaf_try diplet::leaf::tap_edge type ptap len_um 2um
} -result {1 {tap_edge: len_um '2um' is not a number in um}}

test tap_edge-shapes-v {a vertical edge is the horizontal one turned} -body {
    set h [diplet::leaf::tap_edge_shapes [leaf_check tap_edge {type ntap len_um 2 dir h}]]
    set v [diplet::leaf::tap_edge_shapes [leaf_check tap_edge {type ntap len_um 2 dir v}]]
    list [diplet::util::bbox_of [dict get $h shapes]] [diplet::util::bbox_of [dict get $v shapes]] \
         [dict get $h tap] [dict get $v tap]
} -result {{0 0 540 200} {0 0 200 540} {70 70 470 130} {70 70 130 470}}

test tap-nwell-enc {NWell around an NWell tie: NBL.a across beats NW.e} -body {
    diplet::leaf::tap_nwell_enc
} -result 70

test tap_corner-refuse-type {unknown type} -body {
    leaf_try diplet::leaf::tap_corner type ntap2
} -result {1 {tap_corner: type 'ntap2' is not one of ptap, ntap}}

test tap_corner-refuse-missing {a parameter without its value} -body {
    leaf_try diplet::leaf::tap_corner type
} -result {1 {tap_corner: type has no value (parameters are given as key value pairs)}}

test tap_corner-accept {both types pass} -body {
    list [dict get [leaf_check tap_corner {type ptap}] name] [dict get [leaf_check tap_corner {type ntap}] name]
} -result {tap_corner_ptap tap_corner_ntap}

# ---- cmim_unit --------------------------------------------------------------------------------

test cmim-refuse-w {w_um one grid step under MIM.a} -body {
    leaf_try diplet::leaf::cmim_unit w_um 1.135 l_um 2
} -result {1 {cmim_unit: w_um 1.135 is under MIM.a minimum 1.14}}

test cmim-refuse-l {l_um one grid step under MIM.a} -body {
    leaf_try diplet::leaf::cmim_unit w_um 2 l_um 1.135
} -result {1 {cmim_unit: l_um 1.135 is under MIM.a minimum 1.14}}

test cmim-refuse-area {both at MIM.a is under MIM.f} -body {
    leaf_try diplet::leaf::cmim_unit w_um 1.14 l_um 1.14
} -result {1 {cmim_unit: area 1.2996 um2 (w_um 1.14 x l_um 1.14) is under MIM.f minimum 1.3}}

test cmim-accept-area {one grid step more on either side passes MIM.f} -body {
    list [dict get [leaf_check cmim_unit {w_um 1.14 l_um 1.145}] name] \
         [dict get [leaf_check cmim_unit {w_um 1.145 l_um 1.14}] name]
} -result {cmim_unit_w1p14_l1p145 cmim_unit_w1p145_l1p14}

test cmim-refuse-max {one grid step over MIM.g, either side} -body {
    list [leaf_try diplet::leaf::cmim_unit w_um 75 l_um 75.005] \
         [leaf_try diplet::leaf::cmim_unit w_um 75.005 l_um 75]
} -result {{1 {cmim_unit: area 5625.375 um2 (w_um 75 x l_um 75.005) is over MIM.g maximum 5625}} {1 {cmim_unit: area 5625.375 um2 (w_um 75.005 x l_um 75) is over MIM.g maximum 5625}}}

test cmim-accept-max {MIM.g exactly passes} -body {
    dict get [leaf_check cmim_unit {w_um 75 l_um 75}] name
} -result {cmim_unit_w75_l75}

test cmim-refuse-grid {off the grid} -body {
    leaf_try diplet::leaf::cmim_unit w_um 2.0001 l_um 2
} -result {1 {cmim_unit: w_um 2.0001 is off the 5 nm grid (SG13G2 Layout Rules Rev. 0.4, section 3.1)}}

test cmim-refuse-missing {a parameter without its value} -body {
    leaf_try diplet::leaf::cmim_unit w_um 2 l_um
} -result {1 {cmim_unit: l_um has no value (parameters are given as key value pairs)}}

test cmim-refuse-garbled {a garbled size} -body {
    leaf_try diplet::leaf::cmim_unit w_um two l_um 2
} -result {1 {cmim_unit: w_um 'two' is not a number in um}}

test cmim-refuse-type {a parameter the unit does not have} -body {
    leaf_try diplet::leaf::cmim_unit type mim
} -result {1 {cmim_unit: unknown parameter 'type' (known: w_um, l_um, name)}}

# ---- ring (names and choices; the inner cell is read in Magic below) ---------------------------

test ring-refuse-inner {no inner cell named} -body {
    leaf_try diplet::tile::ring tap ptap
} -result {1 {ring: inner '' names no cell}}

test ring-refuse-tap {unknown tap type} -body {
    leaf_try diplet::tile::ring inner x tap nwell
} -result {1 {ring: tap 'nwell' is not one of ptap, ntap}}

test ring-refuse-net {a net that is no name} -body {
    leaf_try diplet::tile::ring inner x net 1VSS
} -result {1 {ring: net '1VSS' is not a name (a letter, then letters, digits or _)}}

test ring-refuse-connect {a garbled port list} -body {
    set bad [format "R %cS" 123]
    string equal [leaf_try diplet::tile::ring inner x connect $bad] \
        [list 1 "ring: connect '$bad' is not a list of port names"]
} -result 1

test ring-refuse-missing {a parameter without its value} -body {
    leaf_try diplet::tile::ring inner x connect
} -result {1 {ring: connect has no value (parameters are given as key value pairs)}}

test ring-defaults {net defaults to VSS for ptap and VDD for ntap} -body {
    list [dict get [leaf_check ring {inner x tap ptap}] net] [dict get [leaf_check ring {inner x tap ntap}] net]
} -result {VSS VDD}

test ring-gap {the gap is the largest of its rules (NW.f here)} -body {
    diplet::tile::ring_gap
} -result 0.24

# ---- drawing in Magic --------------------------------------------------------------------------

set leaf_pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set leaf_rc [file join $leaf_pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set leaf_tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                  diplet-leaf-[pid]]
file delete -force $leaf_tmp
file mkdir $leaf_tmp

# Run Magic on SCRIPT in DIR; return {exit-code stdout}.
proc leaf_magic {dir args} {
    global leaf_rc
    set code 0
    set cwd [pwd]
    cd $dir
    try {
        set out [exec -- timeout 300 magic -dnull -noconsole -rcfile $leaf_rc {*}$args \
                     < /dev/null 2>> [file join $dir magic.stderr]]
    } trap CHILDSTATUS {out opts} {
        set code [lindex [dict get $opts -errorcode] 2]
    } on error {out} {
        set code -1
    } finally {
        cd $cwd
    }
    return [list $code $out]
}

# One Magic session: each "LEAF key value" line it prints becomes an entry of leaf_seen.
set leaf_script [file join $leaf_tmp draw.tcl]
set f [open $leaf_script w]
puts $f [string map [list @LIB@ [file join $leaf_root lib]] {
lappend auto_path @LIB@
package require diplet
proc say {key value} {puts "LEAF [list $key $value]"}
proc attempt {key args} {
    set code [catch {uplevel #0 $args} msg]
    say $key [list $code $msg]
    return $msg
}
set before [lsort [cellname list allcells]]
attempt bad_w diplet::leaf::finger type nmos w_um 0.12 l_um 0.13 nf 2 name t_bad_w
attempt bad_nf diplet::leaf::cmim_unit w_um 1.14 l_um 1.14 name t_bad_cmim
attempt bad_ring diplet::tile::ring inner no_such_cell name t_bad_ring
say after_refusals [expr {[lsort [cellname list allcells]] eq $before}]

set fn [attempt fn diplet::leaf::finger type nmos w_um 0.3 l_um 0.13 nf 1]
set fp [attempt fp diplet::leaf::finger type pmos w_um 0.3 l_um 0.13 nf 1]
attempt te diplet::leaf::tap_edge type ptap len_um 0.635 dir v
attempt tn diplet::leaf::tap_edge type ntap len_um 0.41 dir h
attempt tc diplet::leaf::tap_corner type ntap
attempt cm diplet::leaf::cmim_unit w_um 1.14 l_um 1.145
diplet::util::focus [dict get $fn cell]
say fn_ports [diplet::util::cell_ports]
attempt same_again diplet::leaf::finger type nmos w_um 0.3 l_um 0.13 nf 1
attempt same_name diplet::leaf::finger type nmos w_um 0.3 l_um 0.135 nf 1 name [dict get $fn cell]

# Rings: around a pmos row (R joined), around a cell that has no port, and refusals.
attempt rp diplet::tile::ring inner [dict get $fp cell] tap ntap connect R name t_rp
attempt rt diplet::tile::ring inner tap_edge_ptap_v_0p635 tap ptap name t_rt
attempt r_ntap_n diplet::tile::ring inner [dict get $fn cell] tap ntap name t_r1
attempt r_m2 diplet::tile::ring inner [dict get $fn cell] connect D name t_r2
attempt r_none diplet::tile::ring inner [dict get $fn cell] connect X name t_r3
attempt r_inside diplet::tile::ring inner [dict get $fp cell] tap ntap connect S name t_r4
attempt rr diplet::tile::ring inner [dict get $fn cell] connect R name t_rr
attempt r_ntap_hier diplet::tile::ring inner t_rr tap ntap name t_r6
attempt r_same_net diplet::tile::ring inner t_rr tap ptap name t_r7
attempt r_joined_net diplet::tile::ring inner t_rr tap ptap connect VSS name t_rr2
cellname create t_tiny
load t_tiny -silent
box values 0i 0i 20i 20i
paint m1
attempt r_short diplet::tile::ring inner t_tiny name t_r5
foreach c {t_r1 t_r2 t_r3 t_r4 t_r5 t_r6 t_r7} {
    say made_$c [cellname list exists $c]
}
say files [lsort [glob -nocomplain -tails -directory [pwd] *.*]]
quit -noprompt
}]
close $f
set leaf_run [leaf_magic $leaf_tmp $leaf_script]
set leaf_seen [dict create]
foreach line [split [lindex $leaf_run 1] \n] {
    if {[string match "LEAF *" $line]} {
        dict set leaf_seen [lindex [string range $line 5 end] 0] [lindex [string range $line 5 end] 1]
    }
}
proc seen {key} {
    global leaf_seen
    if {![dict exists $leaf_seen $key]} {
        return -code error "Magic printed no $key (exit [lindex $::leaf_run 0])"
    }
    return [dict get $leaf_seen $key]
}

test magic-run {the Magic session ran to its end} -body {
    list [lindex $leaf_run 0] [dict exists $leaf_seen files]
} -result {0 1}

test magic-refuse-w {a refused finger in Magic names w_um} -body {
    seen bad_w
} -match glob -result {1 {finger: w_um 0.12 is under Cnt.a + 2 x Cnt.c minimum 0.3 *}}

test magic-refuse-cmim {a refused cmim_unit in Magic names its area rule} -body {
    seen bad_nf
} -match glob -result {1 {cmim_unit: area 1.2996 um2 * MIM.f *}}

test magic-refuse-ring {a ring around no cell} -body {
    seen bad_ring
} -result {1 {ring: inner cell 'no_such_cell' does not exist}}

test magic-nothing-made {refusals leave no cell behind} -body {
    seen after_refusals
} -result 1

test magic-finger-min {nmos at the minimum draws, with its terminals} -body {
    lassign [seen fn] code d
    set t [dict get $d terminals]
    list $code [dict get $d bbox_um] [dict get $t G layer] [dict get $t S layer] \
         [dict get $t D layer] [dict get $t R layer] [dict get $t R rect_um] [dict get $d pitch_um]
} -result {0 {0.0 0.0 1.83 1.8} metal1 metal1 metal2 metal1 {0.0 0.0 1.83 0.3} 0.51}

test magic-finger-ports {the row's ports are G S D R, in that order} -body {
    lmap p [seen fn_ports] {lrange $p 0 1}
} -result {{G metal1} {S metal1} {D metal2} {R metal1}}

test magic-finger-pmos {pmos at the minimum draws; NWell widens its box} -body {
    lassign [seen fp] code d
    list $code [dict get $d bbox_um] [dict get $d device]
} -result {0 {0.0 0.0 2.45 1.8} sg13_lv_pmos}

test magic-taps {tap edges at their minimum and a corner draw} -body {
    list [lindex [seen te] 0] [dict get [lindex [seen te] 1] tap_um] \
         [lindex [seen tn] 0] [dict get [lindex [seen tn] 1] bbox_um] [lindex [seen tc] 0]
} -result {0 {0.0 0.0 0.3 0.635} 0 {0.0 0.0 1.11 1.0} 0}

test magic-cmim {the smallest cmim_unit draws, PLUS and MINUS on Metal2} -body {
    lassign [seen cm] code d
    list $code [dict get $d terminals PLUS layer] [dict get $d terminals MINUS layer] [dict get $d area_um2]
} -result {0 metal2 metal2 1.3053}

test magic-same-again {the same parameters give the same cell} -body {
    expr {[seen same_again] eq [list 0 [lindex [seen fn] 1]]}
} -result 1

test magic-same-name {a used name with other parameters is refused} -body {
    seen same_name
} -result {1 {finger: cell finger_n_w0p3_l0p13_nf1 was already made with other parameters}}

test magic-ring-pmos {ntap ring around a pmos row with R joined: ports G S D VDD} -body {
    lassign [seen rp] code d
    list $code [dict keys [dict get $d terminals]] [dict get $d net] [dict get $d inner_at_um]
} -result {0 {G S D VDD} VDD {0.89 0.89}}

test magic-ring-portless {a ring around a cell without ports has only its net} -body {
    lassign [seen rt] code d
    list $code [dict keys [dict get $d terminals]]
} -result {0 VSS}

test magic-ring-ntap-nmos {an ntap ring refuses an nmos inside} -body {
    seen r_ntap_n
} -result {1 {ring: tap ntap would put the N+ diffusion of 'finger_n_w0p3_l0p13_nf1' under the ring's NWell}}

test magic-ring-m2 {a join of a Metal2 port is refused} -body {
    seen r_m2
} -result {1 {ring: connect D is on metal2; the ring joins Metal1 ports only}}

test magic-ring-noport {a join of no port is refused} -body {
    seen r_none
} -result {1 {ring: connect X is no port of 'finger_n_w0p3_l0p13_nf1'}}

test magic-ring-inside {a join of a port that stays inside the box is refused} -body {
    seen r_inside
} -result {1 {ring: connect S does not reach the bounding box of 'finger_p_w0p3_l0p13_nf1'; route it in the block}}

test magic-ring-short {a ring too small for a tap edge is refused by the edge's rule} -body {
    seen r_short
} -match glob -result {1 {tap_edge: len_um 0.58 is under pSD.k minimum 0.635 *}}

test magic-ring-hier {an ntap ring refuses an nmos that lies in a subcell of the inner cell} -body {
    list [lindex [seen rr] 0] [seen r_ntap_hier]
} -result {0 {1 {ring: tap ntap would put the N+ diffusion of 't_rr' under the ring's NWell}}}

test magic-ring-same-net {an inner port with the ring's net name must be joined} -body {
    seen r_same_net
} -match glob -result {1 {ring: port VSS of 't_rr' has the ring's net name; join it (connect VSS) *}}

test magic-ring-joined-net {a ring around a ring joins the inner ring's net when asked} -body {
    lassign [seen r_joined_net] code d
    list $code [dict keys [dict get $d terminals]]
} -result {0 {G S D VSS}}

test magic-ring-nothing-made {refused rings leave no cell} -body {
    lmap c {t_r1 t_r2 t_r3 t_r4 t_r5 t_r6 t_r7} {seen made_$c}
} -result {0 0 0 0 0 0 0}

test magic-no-files {generators write no file (only the test's script and Magic's log are there)} -body {
    seen files
} -result {draw.tcl magic.stderr}

# ---- the build driver --------------------------------------------------------------------------

test build-fail {a cell script that errs gives a failing exit and no GDS or .mag} -setup {
    set d [file join $leaf_tmp b1]
    file mkdir [file join $d build gds]
    set f [open [file join $d bad.tcl] w]
    puts $f "diplet::leaf::finger type nmos w_um 0.12 name bad"
    close $f
    # A stale GDS of the cell must go too.
    close [open [file join $d build gds bad.gds] w]
} -body {
    set r [leaf_magic $d [file join $leaf_root lib diplet build.tcl] bad.tcl bad]
    list [expr {[lindex $r 0] != 0}] [file exists [file join $d build gds bad.gds]] \
         [file exists [file join $d build mag bad.mag]]
} -result {1 0 0}

test build-missing-cell {a script that makes another cell than named fails} -setup {
    set d [file join $leaf_tmp b2]
    file mkdir $d
    set f [open [file join $d other.tcl] w]
    puts $f "diplet::leaf::tap_corner type ptap"
    close $f
} -body {
    set r [leaf_magic $d [file join $leaf_root lib diplet build.tcl] other.tcl wanted]
    list [expr {[lindex $r 0] != 0}] [file exists [file join $d build gds wanted.gds]]
} -result {1 0}

test build-pass {a good cell script gives exit 0, the .mag and the GDS} -setup {
    set d [file join $leaf_tmp b3]
    file mkdir $d
    set f [open [file join $d good.tcl] w]
    puts $f "diplet::leaf::cmim_unit w_um 2 l_um 2 name good"
    close $f
} -body {
    set r [leaf_magic $d [file join $leaf_root lib diplet build.tcl] good.tcl good]
    list [lindex $r 0] [file size [file join $d build gds good.gds]] [file exists [file join $d build mag good.mag]]
} -match regexp -result {^0 [1-9][0-9]* 1$}

file delete -force $leaf_tmp
cleanupTests
