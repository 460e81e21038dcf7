# ==========================================================================================
# place.tcl  device rows in tap rings, placed and joined
# ==========================================================================================

# A block's rows are one finger leaf each, wrapped in its own tap ring. Rows are recorded by
# instance name; geometry is in internal units (5 nm) and block coordinates unless a proc says
# finger coordinates.
namespace eval diplet::place {
    variable rows [dict create]
}

proc diplet::place::reset {} {
    variable rows
    set rows [dict create]
}

# ---- units ----------------------------------------------------------------------------------

proc diplet::place::to_iu {um} {
    return [diplet::rules::um_to_iu $um]
}

proc diplet::place::rule_iu {name} {
    return [diplet::rules::iu $name]
}

# ---- device table (pure Tcl) --------------------------------------------------------------------

# Parse a device table {name type w_um l_um nf rows S D G ...} into a dict by name. Every row
# goes through the finger leaf's own check.
proc diplet::place::devices {who table} {
    set devs [dict create]
    foreach {name type w l nf rows s d g} $table {
        set nf [diplet::util::check_count $who "$name nf" $nf 1 " finger"]
        if {$rows ni {1 2}} {
            return -code error -errorcode {DIPLET PARAM} "$who: $name rows '$rows' is not 1 or 2"
        }
        if {$nf % $rows != 0} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: $name nf $nf does not split into $rows equal rows"
        }
        foreach net [list $s $d $g] {diplet::util::check_name $who "$name net" $net}
        set f [diplet::leaf::finger_check [dict create type $type w_um $w l_um $l \
                   nf [expr {$nf / $rows}] name {}]]
        dict set devs $name [dict create type $type w_um $w l_um $l nf $nf rows $rows \
                                 S $s D $d G $g finger $f]
    }
    return $devs
}

# ---- rows -------------------------------------------------------------------------------------

# Make the finger and ring cells of every device in DEVS (Magic). An instance takes the device's
# name, or NAME_a and NAME_b for a device drawn as two rows.
proc diplet::place::rows {devs} {
    variable rows
    dict for {name dev} $devs {
        set f [dict get $dev finger]
        set fd [diplet::leaf::finger type [dict get $f type] w_um [dict get $f w_um] \
                    l_um [dict get $f l_um] nf [dict get $f nf]]
        set tap [expr {[dict get $dev type] eq "nmos" ? "ptap" : "ntap"}]
        set net [expr {$tap eq "ptap" ? "VSS" : "VDD"}]
        set rd [diplet::tile::ring inner [dict get $fd cell] tap $tap net $net connect R]
        set geo [diplet::leaf::finger_shapes $f]
        set insts [expr {[dict get $dev rows] == 2 ? [list ${name}_a ${name}_b] : [list $name]}]
        foreach inst $insts {
            lassign [dict get $rd bbox_um] - - bw bh
            dict set rows $inst [dict create dev $name type [dict get $dev type] tap $tap \
                ring_net $net S [dict get $dev S] D [dict get $dev D] G [dict get $dev G] \
                w_um [dict get $f w_um] finger $fd ring $rd geo $geo \
                wid [to_iu $bw] hgt [to_iu $bh] \
                inner [lmap v [dict get $rd inner_at_um] {to_iu $v}]]
        }
    }
}

# The record of row INST, or one of its values.
proc diplet::place::row {inst args} {
    variable rows
    return [dict get $rows $inst {*}$args]
}

proc diplet::place::row_names {} {
    variable rows
    return [dict keys $rows]
}

# Place row INST with its bounding box's lower left at (x, y), turned over (v), mirrored (h) or
# both (vh) (Magic).
proc diplet::place::place {inst orient x y} {
    variable rows
    set r [dict get $rows $inst]
    set o [dict get {0 0 v v h h vh 180} $orient]
    box values ${x}i ${y}i ${x}i ${y}i
    getcell [dict get $r ring cell] $o
    select clear
    dict set rows $inst orient $orient
    dict set rows $inst x0 $x
    dict set rows $inst y0 $y
}

# Place rows INSTS side by side from X outward (DIR -1 to the left, 1 to the right) at height Y,
# GAP apart (ptap rings) or abutting (ntap rings, whose NWells merge). ALIGN top puts the rows'
# tops at Y instead. Rows placed to the right are mirrored. Returns the outer x reached.
proc diplet::place::row_out {insts x dir y orient gap {align bottom}} {
    variable rows
    foreach inst $insts {
        set w [dict get $rows $inst wid]
        set h [dict get $rows $inst hgt]
        set yy [expr {$align eq "top" ? $y - $h : $y}]
        if {$dir < 0} {
            set x0 [expr {$x - $w}]
            set o $orient
        } else {
            set x0 $x
            set o [expr {$orient eq "v" ? "vh" : ($orient eq "0" ? "h" : $orient)}]
        }
        place $inst $o $x0 $yy
        set x [expr {$dir < 0 ? $x0 - $gap : $x0 + $w + $gap}]
    }
    return [expr {$dir < 0 ? $x + $gap : $x - $gap}]
}

# ---- coordinates --------------------------------------------------------------------------------

# A rectangle of the ring cell of INST in block coordinates.
proc diplet::place::ring2blk {inst rect} {
    variable rows
    set r [dict get $rows $inst]
    lassign $rect a b c d
    set W [dict get $r wid]; set H [dict get $r hgt]
    set o [dict get $r orient]
    if {[string match *h* $o]} {lassign [list [expr {$W - $c}] [expr {$W - $a}]] a c}
    if {[string match *v* $o]} {lassign [list [expr {$H - $d}] [expr {$H - $b}]] b d}
    set x0 [dict get $r x0]; set y0 [dict get $r y0]
    return [list [expr {$x0 + $a}] [expr {$y0 + $b}] [expr {$x0 + $c}] [expr {$y0 + $d}]]
}

# A rectangle of the finger cell of INST in block coordinates.
proc diplet::place::fin2blk {inst rect} {
    variable rows
    lassign [dict get $rows $inst inner] ix iy
    lassign $rect a b c d
    return [ring2blk $inst [list [expr {$a + $ix}] [expr {$b + $iy}] [expr {$c + $ix}] [expr {$d + $iy}]]]
}

# The finger's terminal bar T (G S D R) of INST, in finger coordinates (term_local) or in block
# coordinates (term).
proc diplet::place::term_local {inst t} {
    variable rows
    foreach l [dict get $rows $inst geo labels] {
        lassign $l name layer x1 y1 x2 y2
        if {$name eq $t} {return [list $x1 $y1 $x2 $y2]}
    }
    error "place: row $inst has no terminal $t"
}

proc diplet::place::term {inst t} {
    return [fin2blk $inst [term_local $inst $t]]
}

# Middle height of the row's D bar.
proc diplet::place::dcy {inst} {
    lassign [term $inst D] - y1 - y2
    return [expr {($y1 + $y2) / 2}]
}

# Metal1 straps of the row's S or D columns, left to right in the finger, in finger coordinates
# (straps_local) or in block coordinates (straps).
proc diplet::place::straps_local {inst net} {
    variable rows
    set geo [dict get $rows $inst geo]
    set sw [expr {[rule_iu via1_size] + 2 * [rule_iu m1_endcap_via1]}]
    set sbar [lindex [term_local $inst S] 1]
    set out {}
    foreach s [dict get $geo shapes] {
        lassign $s layer x1 y1 x2 y2
        if {$layer ne "m1" || $x2 - $x1 != $sw || $y2 - $y1 <= $sw} continue
        set isS [expr {$y1 == $sbar}]
        if {($net eq "S") == $isS} {lappend out [list $x1 $y1 $x2 $y2]}
    }
    return [lsort -integer -index 0 $out]
}

proc diplet::place::straps {inst net} {
    return [lmap s [straps_local $inst $net] {fin2blk $inst $s}]
}

# Centres (x) of the row's S or D straps.
proc diplet::place::columns {inst net} {
    return [lmap s [straps $inst $net] {expr {([lindex $s 0] + [lindex $s 2]) / 2}}]
}

# Record the Via1 of row INST's finger, so that new Via1 areas keep the via space from them.
proc diplet::place::row_holes {inst} {
    variable rows
    foreach s [dict get $rows $inst geo shapes] {
        lassign $s layer x1 y1 x2 y2
        if {$layer eq "via1"} {
            diplet::route::hole via1 [fin2blk $inst [list $x1 $y1 $x2 $y2]]
        }
    }
}

# ---- row wiring ---------------------------------------------------------------------------------

# In a row whose source is its ring's net, each S column's strap goes on down to R (which the ring
# joins to its side), so that the source meets the ring all along the row. Narrow jumpers are used
# rather than one slab, because a slab would make the S bar wide metal, which the D straps' ends
# may not near (M1.e). Returns the Via1 areas on the jumpers, clear of R's poly contacts.
proc diplet::place::slab {inst} {
    set S [term_local $inst S]
    set R [term_local $inst R]
    set net [row $inst S]
    set vias {}
    foreach st [straps_local $inst S] {
        lassign $st x1 - x2
        diplet::route::wire m1 $net [fin2blk $inst [list $x1 [lindex $R 1] $x2 [lindex $S 3]]]
        set cx [expr {($x1 + $x2) / 2}]
        lappend vias [fin2blk $inst [diplet::route::column $cx [lindex $R 1] [lindex $S 3]]]
    }
    return $vias
}

# Extra Metal2 bars over a row's diffusion (S and D in turn, PLAN in um from the diffusion's
# edge on the S side), each on a Via1 per strap of its net. The finger's own D bar lies inside a
# D bar of the plan. Returns {net rect ...}.
proc diplet::place::main_bars {inst plan} {
    set r [row $inst]
    set D [term_local $inst D]
    lassign $D bx1 - bx2
    foreach s [dict get $r geo shapes] {
        if {[lindex $s 0] in {ndiff pdiff}} {set dy1 [lindex $s 2]}
    }
    set out {}
    foreach {t u1 u2} $plan {
        set net [dict get $r $t]
        set rect [fin2blk $inst [list $bx1 [expr {$dy1 + [to_iu $u1]}] $bx2 [expr {$dy1 + [to_iu $u2]}]]]
        diplet::route::track $net m2 $rect [columns $inst $t]
        lappend out $net $rect
    }
    return $out
}

# Via1 from a row's G bar up to Metal2, between its gate contacts (at the columns), on every
# EVERY-th one.
proc diplet::place::gate_vias {inst {every 2}} {
    set net [row $inst G]
    lassign [term $inst G] - gy1 - gy2
    set cols [lsort -integer [concat [columns $inst S] [columns $inst D]]]
    set cy [expr {($gy1 + $gy2) / 2}]
    set k 0
    foreach cx [lrange $cols 1 end-1] {
        if {$k % $every == 0} {
            diplet::route::via via1 $net [diplet::route::cut $cx $cy]
        }
        incr k
    }
}

# A Metal2 twin over a row's G bar with a Via1 on every second column; X1 X2 stretch it.
# Returns the twin's rectangle.
proc diplet::place::twin {inst {x1 {}} {x2 {}} {every 2}} {
    set net [row $inst G]
    lassign [term $inst G] gx1 gy1 gx2 gy2
    if {$x1 ne ""} {set gx1 [expr {min($gx1, $x1)}]}
    if {$x2 ne ""} {set gx2 [expr {max($gx2, $x2)}]}
    set rect [list $gx1 $gy1 $gx2 $gy2]
    diplet::route::wire m2 $net $rect
    gate_vias $inst $every
    return $rect
}

# A Metal2 segment over the G bars of rows INSTS (one gate net), stretched to X1 X2 when given,
# with a Via1 at every column of each row.
proc diplet::place::gseg {insts {x1 {}} {x2 {}}} {
    set rects [lmap i $insts {term $i G}]
    set net [row [lindex $insts 0] G]
    set a [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]]
    set c [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]]
    if {$x1 ne ""} {set a [expr {min($a, $x1)}]}
    if {$x2 ne ""} {set c [expr {max($c, $x2)}]}
    lassign [lindex $rects 0] - y1 - y2
    set seg [list $a $y1 $c $y2]
    diplet::route::wire m2 $net $seg
    foreach i $insts {gate_vias $i 1}
    return $seg
}

# A Metal2 track at height Y1 Y2 from row A's straps of one net to row B's of the same net (Via1 on
# every strap of both that the track crosses), passing over the rows between without a via.
proc diplet::place::track {net y1 y2 a ta b tb} {
    set ra [term $a D]; set rb [term $b D]
    set x1 [expr {min([lindex $ra 0], [lindex $rb 0])}]
    set x2 [expr {max([lindex $ra 2], [lindex $rb 2])}]
    return [diplet::route::track $net m2 [list $x1 $y1 $x2 $y2] \
                [concat [columns $a $ta] [columns $b $tb]]]
}

# ---- ring bridges -------------------------------------------------------------------------------

# The widest gap between facing ring sides that a bridge spans, which is the ptap rings' gap or
# two ntap rings' NWell margins (pure Tcl).
proc diplet::place::bridge_reach {ptap_gap_um} {
    return [expr {max([to_iu $ptap_gap_um], 2 * [diplet::leaf::tap_nwell_enc])}]
}

# Metal1 bridges between facing sides of rings of one tap type that lie at most REACH apart, so
# that the rings' nets become one mesh.
proc diplet::place::bridges {reach} {
    variable rows
    set sides [dict create]
    dict for {inst r} $rows {
        set list {}
        foreach side [dict get $r ring ring_rects_um] {
            lappend list [ring2blk $inst [lmap v $side {to_iu $v}]]
        }
        dict set sides $inst $list
    }
    set min [rule_iu m1_w_min]
    set insts [dict keys $rows]
    set n [llength $insts]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $insts $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set b [lindex $insts $j]
            if {[dict get $rows $a tap] ne [dict get $rows $b tap]} continue
            set net [dict get $rows $a ring_net]
            foreach sa [dict get $sides $a] {
                foreach sb [dict get $sides $b] {
                    lassign $sa ax1 ay1 ax2 ay2
                    lassign $sb bx1 by1 bx2 by2
                    # side by side (vertical sides facing across x)
                    set yo1 [expr {max($ay1, $by1)}]; set yo2 [expr {min($ay2, $by2)}]
                    set xo1 [expr {max($ax1, $bx1)}]; set xo2 [expr {min($ax2, $bx2)}]
                    if {$yo2 - $yo1 >= $min && $ay2 - $ay1 > $ax2 - $ax1 && $by2 - $by1 > $bx2 - $bx1} {
                        set g1 [expr {min($ax2, $bx2)}]; set g2 [expr {max($ax1, $bx1)}]
                        if {$g2 > $g1 && $g2 - $g1 <= $reach} {
                            diplet::route::wire m1 $net [list $g1 $yo1 $g2 $yo2]
                        }
                    }
                    # one above the other
                    if {$xo2 - $xo1 >= $min && $ax2 - $ax1 > $ay2 - $ay1 && $bx2 - $bx1 > $by2 - $by1} {
                        set g1 [expr {min($ay2, $by2)}]; set g2 [expr {max($ay1, $by1)}]
                        if {$g2 > $g1 && $g2 - $g1 <= $reach} {
                            diplet::route::wire m1 $net [list $xo1 $g1 $xo2 $g2]
                        }
                    }
                }
            }
        }
    }
}

# ---- capacitor units ----------------------------------------------------------------------------

# Place the cmim_unit cell CD (its generator's dict) with its bounding box's lower left at
# (x0, y), mirrored when ORIENT is h, and record its Via2 to Via4 as holes. Returns
# {PLUS rect MINUS rect mim rect}, the terminals being Metal2 pads.
proc diplet::place::cap {cd x0 y orient} {
    set geo [diplet::leaf::cmim_unit_shapes [dict create w_um [dict get $cd w_um] \
                 l_um [dict get $cd l_um] name {}]]
    lassign [lmap v [dict get $cd bbox_um] {to_iu $v}] - - bw
    box values ${x0}i ${y}i ${x0}i ${y}i
    getcell [dict get $cd cell] $orient
    select clear
    set xf [list apply {{x0 y o bw r} {
        lassign $r a b c d
        if {$o eq "h"} {lassign [list [expr {$bw - $c}] [expr {$bw - $a}]] a c}
        list [expr {$x0 + $a}] [expr {$y + $b}] [expr {$x0 + $c}] [expr {$y + $d}]
    }} $x0 $y $orient $bw]
    set out [dict create]
    foreach t {PLUS MINUS} {
        dict set out $t [{*}$xf [lmap v [dict get $cd terminals $t rect_um] {to_iu $v}]]
    }
    foreach s [dict get $geo shapes] {
        lassign $s layer x1 y1 x2 y2
        if {$layer in {via2 via3 via4}} {
            diplet::route::hole $layer [{*}$xf [list $x1 $y1 $x2 $y2]]
        }
    }
    dict set out mim [{*}$xf [lmap v [dict get $cd mim_um] {to_iu $v}]]
    return $out
}

# ---- labels -------------------------------------------------------------------------------------

# Label PORTS (in the schematic's order) and then PROBES (inner nets) on their metal, in this
# cell. WHERE gives each net's {layer rect}.
proc diplet::place::labels {ports probes where} {
    foreach key {ports probes} kind {port probe} {
        foreach net [set $key] {
            lassign [dict get $where $net] layer rect
            diplet::route::port_label $net $layer $rect $kind
        }
    }
}
