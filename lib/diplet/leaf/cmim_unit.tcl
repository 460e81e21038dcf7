# cmim_unit: one cap_cmim (MIM between Metal5 and TopMetal1) with both plates brought down to
# Metal2 pads for a block to route:
#   PLUS   top plate: MIM, TopVia1 cuts over the MIM (the kit's Magic technology writes them as
#          Vmim, which SG13G2 Layout Rules Rev. 0.4, section 6.11 allows inside the MIM),
#          TopMetal1 out to the right, TopVia1 onto a Metal5 island, Via4/Via3/Via2 down to Metal2
#   MINUS  bottom plate: Metal5 (MIM.c around the MIM) with a tab on the left, Via4/Via3/Via2
#          down to Metal2
# PLUS is labelled first: the kit's cap_cmim lists its top plate first.
#
#   diplet::leaf::cmim_unit w_um 5 l_um 5 ?name CELL?
# returns a dict: cell, device (cap_cmim), w_um, l_um, area_um2, bbox_um (lower left at 0 0),
# mim_um (the MIM rectangle), terminals {PLUS|MINUS {layer metal2 rect_um {...}}},
# pitch_um {x y} (centre spacing at which units may be arrayed side by side).

namespace eval diplet::leaf {}

proc diplet::leaf::cmim_unit_defaults {} {
    return {w_um 2.0 l_um 2.0 name {}}
}

proc diplet::leaf::cmim_unit_check {params} {
    set who cmim_unit
    set wmin [diplet::rules::rule mim_w_min]
    set w [diplet::util::check_um $who w_um [dict get $params w_um] $wmin MIM.a]
    set l [diplet::util::check_um $who l_um [dict get $params l_um] $wmin MIM.a]
    set area [expr {$w * $l}]
    set amin [diplet::rules::rule mim_area_min]
    set amax [diplet::rules::rule mim_area_max]
    if {$area < $amin - 1e-9} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: area [diplet::util::num $area] um2 (w_um [diplet::util::num $w] x l_um\
             [diplet::util::num $l]) is under MIM.f minimum [diplet::util::num $amin]"
    }
    if {$area > $amax + 1e-9} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: area [diplet::util::num $area] um2 (w_um [diplet::util::num $w] x l_um\
             [diplet::util::num $l]) is over MIM.g maximum [diplet::util::num $amax]"
    }
    set name [dict get $params name]
    if {$name eq ""} {
        set name "cmim_unit_w[diplet::util::tag $w]_l[diplet::util::tag $l]"
    }
    diplet::util::check_name $who name $name
    return [dict create w_um $w l_um $l name $name]
}

# A stack of Via4, Via3 and Via2 centred at (cx, cy) from a Metal5 area down to a Metal2 pad
# of side PAD, with Metal4 and Metal3 pads of Mn.d area between.
proc diplet::leaf::cmim_unit_stack {cx cy pad} {
    set R ::diplet::rules::iu
    set va [$R magic_via_area]
    # Smallest square pad that has Mn.d of area and Mn.c1 around a via.
    set amin [diplet::rules::area_iu2 mn_area_min]
    set pm [expr {max(int(ceil(sqrt($amin) - 1e-9)), [$R vian_size] + 2 * [$R mn_endcap_vian])}]
    if {$pm % 2} {incr pm}
    set v [list [expr {$cx - $va / 2}] [expr {$cy - $va / 2}] [expr {$cx + $va / 2}] [expr {$cy + $va / 2}]]
    set m [list [expr {$cx - $pm / 2}] [expr {$cy - $pm / 2}] [expr {$cx + $pm / 2}] [expr {$cy + $pm / 2}]]
    set p [list [expr {$cx - $pad / 2}] [expr {$cy - $pad / 2}] [expr {$cx + $pad / 2}] [expr {$cy + $pad / 2}]]
    return [list [list m4 {*}$m] [list m3 {*}$m] [list m2 {*}$p] \
                 [list via4 {*}$v] [list via3 {*}$v] [list via2 {*}$v]]
}

proc diplet::leaf::cmim_unit_shapes {params} {
    set R ::diplet::rules::iu
    set w [diplet::rules::um_to_iu [dict get $params w_um]]
    set l [diplet::rules::um_to_iu [dict get $params l_um]]
    set c   [$R m5_enc_mim]
    set a   [$R magic_tv1_area]
    set s5  [$R mn_space_wide]
    set tmw [$R tm1_w_min]
    set yc  [expr {$l / 2}]

    set shapes {}
    # Bottom plate with the MINUS tab on the left.
    lappend shapes [list m5 [expr {-$c}] [expr {-$c}] [expr {$w + $c}] [expr {$l + $c}]]
    set tx2 [expr {-$c}]
    set tx1 [expr {$tx2 - $a}]
    lappend shapes [list m5 $tx1 [expr {$yc - $a / 2}] $tx2 [expr {$yc - $a / 2 + $a}]]
    set minus_c [list [expr {($tx1 + $tx2) / 2}] $yc]

    # The MIM with its TopVia1 (Vmim) cuts: Magic fills the mimcc area with cuts MIM.d inside.
    lappend shapes [list mimcc 0 0 $w $l]

    # TopMetal1 from the MIM to the PLUS island right of the plate (Mn.e to the plate).
    set x0 [expr {$w + $c + $s5}]
    set iy1 [expr {$yc - $a / 2}]
    lappend shapes [list via5 $x0 $iy1 [expr {$x0 + $a}] [expr {$iy1 + $a}]]
    set plus_c [list [expr {$x0 + $a / 2}] $yc]
    # TopMetal1 past the TopVia1 cut by TV1.d; the cut lies TV1.c inside the via5 area.
    set tx [expr {$x0 + $a - [$R m5_enc_tv1] + [$R tm1_enc_tv1]}]
    set th [expr {max($l, $tmw)}]
    set ty1 [expr {($l - $th) / 2}]
    lappend shapes [list m6 0 $ty1 $tx [expr {$ty1 + $th}]]

    # Both plates down to Metal2 pads as large as the TopVia1 island.
    foreach s [cmim_unit_stack {*}$plus_c $a] {lappend shapes $s}
    foreach s [cmim_unit_stack {*}$minus_c $a] {lappend shapes $s}
    set labels [list \
        [list PLUS  metal2 [expr {[lindex $plus_c 0] - $a / 2}] [expr {$yc - $a / 2}] \
             [expr {[lindex $plus_c 0] - $a / 2 + $a}] [expr {$yc - $a / 2 + $a}]] \
        [list MINUS metal2 [expr {[lindex $minus_c 0] - $a / 2}] [expr {$yc - $a / 2}] \
             [expr {[lindex $minus_c 0] - $a / 2 + $a}] [expr {$yc - $a / 2 + $a}]]]

    lassign [diplet::util::bbox_of $shapes] bx1 by1
    set shapes [diplet::util::shift $shapes [expr {-$bx1}] [expr {-$by1}]]
    set labels [diplet::util::shift $labels [expr {-$bx1}] [expr {-$by1}] 2]
    set mim [list [expr {-$bx1}] [expr {-$by1}] [expr {$w - $bx1}] [expr {$l - $by1}]]
    return [dict create shapes $shapes labels $labels mim $mim]
}

proc diplet::leaf::cmim_unit_describe {params geo} {
    set terms [dict create]
    foreach l [dict get $geo labels] {
        lassign $l name layer x1 y1 x2 y2
        dict set terms $name [dict create layer $layer rect_um [diplet::util::rect_um [list $x1 $y1 $x2 $y2]]]
    }
    set bbox [diplet::util::rect_um [diplet::util::bbox_of [dict get $geo shapes]]]
    lassign $bbox x1 y1 x2 y2
    # Side by side the TopMetal1 straps set the spacing (TM1.b); one above the other the
    # Metal5 plates do (Mn.e), which also keeps MIM.b.
    set pitch [list [expr {$x2 - $x1 + [diplet::rules::rule tm1_space]}] \
                    [expr {$y2 - $y1 + [diplet::rules::rule mn_space_wide]}]]
    return [dict create \
        cell     [dict get $params name] \
        device   cap_cmim \
        w_um     [dict get $params w_um] \
        l_um     [dict get $params l_um] \
        area_um2 [expr {[dict get $params w_um] * [dict get $params l_um]}] \
        bbox_um  $bbox \
        mim_um   [diplet::util::rect_um [dict get $geo mim]] \
        terminals $terms \
        pitch_um $pitch]
}

proc diplet::leaf::cmim_unit_draw {params} {
    set geo [cmim_unit_shapes $params]
    diplet::util::open_cell [dict get $params name]
    diplet::util::paint_shapes [dict get $geo shapes]
    diplet::util::label_ports [dict get $geo labels]
    return [cmim_unit_describe $params $geo]
}

proc diplet::leaf::cmim_unit {args} {
    return [diplet::util::generate cmim_unit diplet::leaf $args]
}
