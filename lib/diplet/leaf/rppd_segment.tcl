# ==========================================================================================
# rppd_segment.tcl  straight rppd resistor segment with contact heads
# ==========================================================================================

namespace eval diplet::leaf {}

# ---- shared by rppd_segment and rhigh_segment ----------------------------------------------

# The kit's rules and constants of device DEV (rppd or rhigh), by role.
proc diplet::leaf::polyres_rules {dev} {
    switch -- $dev {
        rppd {
            return {type pres w_min rppd_w_min l_min rppd_l_min l_note {}
                    sal_cont rppd_sal_cont sd_enc rppd_psd_enc extb_enc rppd_extb_enc
                    rsh rppd_rsh rz rppd_rz dw rppd_dw}
        }
        rhigh {
            return {type xres w_min rhigh_w_min l_min rhigh_l_min
                    l_note "the kit's rhigh PCell and model; Rhi.f alone would allow 0.5"
                    sal_cont rhigh_sal_cont sd_enc rhigh_sd_enc extb_enc rhigh_extb_enc
                    rsh rhigh_rsh rz rhigh_rz dw rhigh_dw}
        }
    }
    error "polyres: no device $dev"
}

# Refuse a size that is not a legal DEV segment; return the parameters normalised. Pure Tcl.
proc diplet::leaf::polyres_check {who dev params} {
    set k [polyres_rules $dev]
    set wr [dict get $k w_min]
    set lr [dict get $k l_min]
    set w [diplet::util::check_um $who w_um [dict get $params w_um] \
               [diplet::rules::rule $wr] [lindex [diplet::rules::cite $wr] 0]]
    set l [diplet::util::check_um $who l_um [dict get $params l_um] \
               [diplet::rules::rule $lr] [lindex [diplet::rules::cite $lr] 0] [dict get $k l_note]]
    set name [dict get $params name]
    if {$name eq ""} {
        set name "${dev}_seg_w[diplet::util::tag $w]_l[diplet::util::tag $l]"
    }
    diplet::util::check_name $who name $name
    return [dict create w_um $w l_um $l name $name]
}

# Length of a head past the body: SalBlock to Cont (Rppd.c, Rhi.d), the Cont, Cnt.d.
proc diplet::leaf::polyres_head {dev} {
    set R ::diplet::rules::iu
    return [expr {[$R [dict get [polyres_rules $dev] sal_cont]] + [$R cont_size] + [$R poly_enc_cont]}]
}

# Designed resistance of a straight DEV body W x L um at tt: {total body head}, in ohm. The body
# is rsh l / (w + dw) (the model's effective width), each head rz / w (resistors_mod.lib).
proc diplet::leaf::polyres_ohm {dev w l} {
    set k [polyres_rules $dev]
    set rsh [diplet::rules::rule [dict get $k rsh]]
    set dw  [diplet::rules::rule [dict get $k dw]]
    set rz  [diplet::rules::rule [dict get $k rz]]
    set body [expr {$rsh * $l / ($w + $dw)}]
    set head [expr {$rz / $w}]
    return [list [expr {$body + 2 * $head}] $body $head]
}

# How far the layers that the completed GDS holds reach past the drawn segment: across the body
# SalBlock and EXTBlock (Sal.c), along it EXTBlock and pSD (Rppd.d, Rppd.b or Rhi.e, Rhi.c), in
# internal units {x y}.
proc diplet::leaf::polyres_halo {dev} {
    set R ::diplet::rules::iu
    set k [polyres_rules $dev]
    set x [tcl::mathfunc::max [$R sal_ext] [$R [dict get $k sd_enc]] [$R [dict get $k extb_enc]]]
    set y [tcl::mathfunc::max [$R [dict get $k sd_enc]] [$R [dict get $k extb_enc]]]
    return [list $x $y]
}

# Space between the drawn boxes of two segments side by side {x} and one above the other {y}
# (internal units): each layer's own space past both halos. Across: SalBlock (Sal.b), EXTBlock
# (EXTB.b) and pSD (pSD.b, also nSD) past their reach, and Sal.d from a SalBlock to the next
# segment's head. Along: EXTBlock and pSD past theirs, GatPoly (Gat.b), Metal1 (M1.b).
proc diplet::leaf::polyres_space {dev} {
    set R ::diplet::rules::iu
    set k [polyres_rules $dev]
    set sal [$R sal_ext]
    set sd  [$R [dict get $k sd_enc]]
    set eb  [$R [dict get $k extb_enc]]
    set x [tcl::mathfunc::max \
        [expr {2 * $sal + [$R sal_space]}] \
        [expr {2 * $sal + [$R extb_space]}] \
        [expr {2 * $sd + [$R psd_space]}] \
        [expr {$sal + [$R sal_sp_poly]}]]
    set y [tcl::mathfunc::max \
        [expr {2 * $eb + [$R extb_space]}] \
        [expr {2 * $sd + [$R psd_space]}] \
        [$R poly_space] [$R m1_space]]
    return [list $x $y]
}

# Shapes {layer x1 y1 x2 y2}, port labels {name layer x1 y1 x2 y2} and the body, in internal
# units with the segment's lower left at 0 0. Pure Tcl.
proc diplet::leaf::polyres_shapes {dev params} {
    set R ::diplet::rules::iu
    set k [polyres_rules $dev]
    set W [diplet::rules::um_to_iu [dict get $params w_um]]
    set L [diplet::rules::um_to_iu [dict get $params l_um]]
    set hl  [polyres_head $dev]
    set sc  [$R [dict get $k sal_cont]]
    set cw  [$R cont_size]
    set pe  [$R poly_enc_cont]
    set m1e [$R m1_endcap_cont]
    set top [expr {$hl + $L}]

    set shapes {}
    lappend shapes [list [dict get $k type] 0 $hl $W $top]
    lappend shapes [list poly 0 0 $W $hl]
    lappend shapes [list poly 0 $top $W [expr {$top + $hl}]]
    # Contact rows: Magic cuts as many 0.16 um squares at Cnt.b as the pc area holds.
    set b1 [expr {$hl - $sc - $cw}]
    set t1 [expr {$top + $sc}]
    lappend shapes [list pc $pe $b1 [expr {$W - $pe}] [expr {$b1 + $cw}]]
    lappend shapes [list pc $pe $t1 [expr {$W - $pe}] [expr {$t1 + $cw}]]
    set plus  [list [expr {$pe - $m1e}] [expr {$b1 - $m1e}] [expr {$W - $pe + $m1e}] [expr {$b1 + $cw + $m1e}]]
    set minus [list [expr {$pe - $m1e}] [expr {$t1 - $m1e}] [expr {$W - $pe + $m1e}] [expr {$t1 + $cw + $m1e}]]
    lappend shapes [list m1 {*}$plus] [list m1 {*}$minus]
    set labels [list [list PLUS metal1 {*}$plus] [list MINUS metal1 {*}$minus]]
    if {([lindex $plus 2] - [lindex $plus 0]) * ([lindex $plus 3] - [lindex $plus 1])
            < [diplet::rules::area_iu2 m1_area_min]} {
        error "polyres: head pad under M1.d"
    }
    return [dict create shapes $shapes labels $labels body [list 0 $hl $W $top] \
                type [dict get $k type]]
}

# The dict that describes a segment (um). Pure Tcl.
proc diplet::leaf::polyres_describe {dev params geo} {
    set terms [dict create]
    foreach l [dict get $geo labels] {
        lassign $l name layer x1 y1 x2 y2
        dict set terms $name [dict create layer $layer rect_um [diplet::util::rect_um [list $x1 $y1 $x2 $y2]]]
    }
    set bb [diplet::util::bbox_of [dict get $geo shapes]]
    lassign $bb x1 y1 x2 y2
    lassign [polyres_space $dev] sx sy
    set w [dict get $params w_um]
    set l [dict get $params l_um]
    lassign [polyres_ohm $dev $w $l] r body head
    return [dict create \
        cell     [dict get $params name] \
        device   $dev \
        w_um     $w \
        l_um     $l \
        r_ohm    $r \
        body_ohm $body \
        head_ohm $head \
        bbox_um  [diplet::util::rect_um $bb] \
        body_um  [diplet::util::rect_um [dict get $geo body]] \
        halo_um  [diplet::util::rect_um [polyres_halo $dev]] \
        terminals $terms \
        pitch_um [diplet::util::rect_um [list [expr {$x2 - $x1 + $sx}] [expr {$y2 - $y1 + $sy}]]]]
}

# Paint the segment into a new cell (Magic), with the device's name on the body.
# Magic writes the body without EXTBlock (and rhigh without nSD), so the device's name is placed
# on the body as a label: lib/diplet/gds_complete.py reads it to add those layers.
proc diplet::leaf::polyres_draw {dev params} {
    set geo [polyres_shapes $dev $params]
    diplet::util::open_cell [dict get $params name]
    diplet::util::paint_shapes [dict get $geo shapes]
    lassign [dict get $geo body] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    box values ${cx}i ${cy}i ${cx}i ${cy}i
    label $dev c [dict get $geo type]
    select clear
    diplet::util::label_ports [dict get $geo labels]
    return [polyres_describe $dev $params $geo]
}

# ---- rppd_segment ------------------------------------------------------------------------------

proc diplet::leaf::rppd_segment_defaults {} {
    return {w_um 0.5 l_um 2.0 name {}}
}

proc diplet::leaf::rppd_segment_check {params} {
    return [polyres_check rppd_segment rppd $params]
}

proc diplet::leaf::rppd_segment_shapes {params} {
    return [polyres_shapes rppd $params]
}

proc diplet::leaf::rppd_segment_draw {params} {
    return [polyres_draw rppd $params]
}

proc diplet::leaf::rppd_segment {args} {
    return [diplet::util::generate rppd_segment diplet::leaf $args]
}
