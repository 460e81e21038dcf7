# finger: a horizontal row of MOS fingers (sg13_lv_nmos or sg13_lv_pmos) with vertical poly,
# one dummy finger at each end, and four terminals that span the row:
#   G  Metal1 bar above the diffusion, on a poly contact of every active gate
#   S  Metal1 bar below the diffusion, joined to every source column by a Metal1 strap
#   D  Metal2 bar over the diffusion, on a Via1 over every drain column
#   R  Metal1 bar under S, on a poly contact of both dummy gates (the rail terminal)
# Source and drain columns alternate from the left, the first active column being a source.
# Each dummy shares its inner diffusion with the row and has its outer diffusion tied to the
# same net as the inner one (S on the left; S or D on the right), so a dummy is a device whose
# source and drain are one net and whose gate is R.
# A pmos row draws its NWell (NW.c around the diffusion); Magic's GDS output draws pSD around
# P+ diffusion by itself, and nSD is the complement of pSD (SG13G2 Layout Rules Rev. 0.4, 5.11).
#
#   diplet::leaf::finger type nmos w_um 1 l_um 0.13 nf 4 ?name CELL?
# returns a dict: cell, type, device, w_um, l_um, nf, pitch_um (gate pitch), bbox_um
# {x1 y1 x2 y2} (lower left at 0 0), terminals {G|S|D|R {layer LAYER rect_um {x1 y1 x2 y2}}}.

namespace eval diplet::leaf {}

proc diplet::leaf::finger_defaults {} {
    return {type nmos w_um 1.0 l_um 0.13 nf 2 name {}}
}

# Refuse a size that the row cannot draw legally; return the parameters normalised.
# Pure Tcl: runs in tclsh.
proc diplet::leaf::finger_check {params} {
    set who finger
    set type [diplet::util::check_choice $who type [dict get $params type] {nmos pmos}]
    # A diffusion column holds a Cont with Activ around it (Cnt.a + 2 Cnt.c); Act.a alone
    # would allow a narrower finger, which this row does not draw.
    set wmin [expr {[diplet::rules::rule cont_size] + 2 * [diplet::rules::rule diff_enc_cont]}]
    set w [diplet::util::check_um $who w_um [dict get $params w_um] $wmin "Cnt.a + 2 x Cnt.c" \
               "one Cont across the finger; Act.a alone would allow [diplet::rules::rule diff_w_min]"]
    set lrule [expr {$type eq "nmos" ? "gate_l_min_n" : "gate_l_min_p"}]
    set l [diplet::util::check_um $who l_um [dict get $params l_um] \
               [diplet::rules::rule $lrule] [lindex [diplet::rules::cite $lrule] 0]]
    set nf [diplet::util::check_count $who nf [dict get $params nf] 1 " active finger"]
    set name [dict get $params name]
    if {$name eq ""} {
        set name "finger_[string index $type 0]_w[diplet::util::tag $w]_l[diplet::util::tag $l]_nf$nf"
    }
    diplet::util::check_name $who name $name
    return [dict create type $type w_um $w l_um $l nf $nf name $name]
}

# Shapes {layer x1 y1 x2 y2}, port labels {name layer x1 y1 x2 y2} and the gate pitch, all in
# internal units with the cell's lower left at 0 0. Pure Tcl.
proc diplet::leaf::finger_shapes {params} {
    set R ::diplet::rules::iu
    dict with params {}
    set W [diplet::rules::um_to_iu $w_um]
    set L [diplet::rules::um_to_iu $l_um]
    if {$type eq "nmos"} {
        lassign {ndiff ndc} diff dcont
    } else {
        lassign {pdiff pdc} diff dcont
    }
    set cw   [$R cont_size]
    set cc   [$R diff_enc_cont]
    set cf   [$R dcont_sp_gate]
    set pe   [$R poly_enc_cont]
    set m1e  [$R m1_endcap_cont]
    set m1s  [$R m1_space]
    set m1sw [$R m1_space_wide]
    set va   [$R magic_via_area]
    # A Metal1 strap or Metal2 bar of a via plus an endcap on both sides (V1.c1, Mn.c1).
    set sw [expr {[$R via1_size] + 2 * [$R m1_endcap_via1]}]
    set hd [expr {[$R via1_size] + 2 * [$R mn_endcap_via]}]
    # Bars are as tall as a poly contact pad (Cnt.a + 2 Cnt.d): not wider than M1.e's 0.3 um.
    set hb [expr {$cw + 2 * $pe}]
    set pw [expr {max($L, $hb)}]

    # Gate pitch: gate, then Cnt.f, Cont, Cnt.f. End columns: Cnt.c, Cont, Cnt.f (>= Act.c).
    set p   [expr {$L + 2 * $cf + $cw}]
    set ext [expr {$cc + $cw + $cf}]
    if {$ext < [$R diff_ext_gate]} {error "finger: end diffusion under Act.c"}
    if {$p - $sw < $m1s} {error "finger: Metal1 straps closer than M1.b"}
    if {$p - $pw < [$R poly_space]} {error "finger: poly pads closer than Gat.b"}
    set ng [expr {$nf + 2}]
    set X  [expr {2 * $ext + $ng * $L + ($ng - 1) * ($p - $L)}]

    # Vertical plan, diffusion from 0 to W: straps end M1.c1 past the contacts; G bar M1.b
    # above them; S bar M1.b below; R bar M1.e under S (R may join wide ring metal).
    set st1 [expr {$cc - $m1e}]
    set st2 [expr {$W - $cc + $m1e}]
    # A drain strap alone keeps M1.d of area (narrow rows): lengthen it evenly past the Activ.
    set stmin [expr {int(ceil([diplet::rules::area_iu2 m1_area_min] / $sw - 1e-9))}]
    if {$st2 - $st1 < $stmin} {
        set pad [expr {($stmin - ($st2 - $st1) + 1) / 2}]
        set st1 [expr {$st1 - $pad}]
        set st2 [expr {$st2 + $pad}]
    }
    set g1  [expr {$st2 + $m1s}]
    set g2  [expr {$g1 + $hb}]
    set s2  [expr {$st1 - $m1s}]
    set s1  [expr {$s2 - $hb}]
    set r2  [expr {$s1 - $m1sw}]
    set r1  [expr {$r2 - $hb}]
    if {$g1 + $pe - $W < [$R pcont_sp_diff]} {error "finger: gate contact closer than Cnt.e"}
    set yc  [expr {$W / 2}]

    set shapes {}
    if {$type eq "pmos"} {
        set nw [$R nwell_enc_pdiff]
        lappend shapes [list nwell [expr {-$nw}] [expr {-$nw}] [expr {$X + $nw}] [expr {$W + $nw}]]
    }
    lappend shapes [list $diff 0 0 $X $W]

    # Gates: active ones run up into the G bar; dummies (k = 0 and ng-1) run down into R.
    for {set k 0} {$k < $ng} {incr k} {
        set gx [expr {$ext + $k * $p}]
        set px1 [expr {$gx - ($pw - $L) / 2}]
        set px2 [expr {$px1 + $pw}]
        set cx1 [expr {$px1 + ($pw - $cw) / 2}]
        if {$k == 0 || $k == $ng - 1} {
            lappend shapes [list poly $gx $r1 [expr {$gx + $L}] [expr {$W + [$R poly_endcap]}]]
            lappend shapes [list poly $px1 $r1 $px2 $r2]
            lappend shapes [list pc $cx1 [expr {$r1 + $pe}] [expr {$cx1 + $cw}] [expr {$r1 + $pe + $cw}]]
        } else {
            lappend shapes [list poly $gx [expr {-[$R poly_endcap]}] [expr {$gx + $L}] $g2]
            lappend shapes [list poly $px1 $g1 $px2 $g2]
            lappend shapes [list pc $cx1 [expr {$g1 + $pe}] [expr {$cx1 + $cw}] [expr {$g1 + $pe + $cw}]]
        }
    }

    # Diffusion columns j = 0 .. ng; nets: 1..nf+1 alternate S, D; the outer ones copy their
    # inner neighbour.
    for {set j 0} {$j <= $ng} {incr j} {
        if {$j == 0} {
            set c1 $cc
        } else {
            set c1 [expr {$ext + ($j - 1) * $p + $L + $cf}]
        }
        set jn [expr {$j == 0 ? 1 : ($j == $ng ? $ng - 1 : $j)}]
        set net [expr {$jn % 2 == 1 ? "S" : "D"}]
        set cx [expr {$c1 + $cw / 2}]
        lappend shapes [list $dcont $c1 $cc [expr {$c1 + $cw}] [expr {$W - $cc}]]
        set sx1 [expr {$cx - $sw / 2}]
        set sx2 [expr {$sx1 + $sw}]
        if {$net eq "S"} {
            lappend shapes [list m1 $sx1 $s1 $sx2 $st2]
        } else {
            lappend shapes [list m1 $sx1 $st1 $sx2 $st2]
            lappend shapes [list via1 [expr {$cx - $va / 2}] [expr {$yc - $va / 2}] \
                                [expr {$cx - $va / 2 + $va}] [expr {$yc - $va / 2 + $va}]]
        }
    }

    # Bars span the whole row.
    set dy1 [expr {$yc - $hd / 2}]
    set bars [list \
        [list G m1 0 $g1 $X $g2] \
        [list S m1 0 $s1 $X $s2] \
        [list D m2 0 $dy1 $X [expr {$dy1 + $hd}]] \
        [list R m1 0 $r1 $X $r2]]
    set labels {}
    foreach b $bars {
        lassign $b name layer x1 y1 x2 y2
        lappend shapes [list $layer $x1 $y1 $x2 $y2]
        lappend labels [list $name [expr {$layer eq "m1" ? "metal1" : "metal2"}] $x1 $y1 $x2 $y2]
    }

    lassign [diplet::util::bbox_of $shapes] bx1 by1
    set shapes [diplet::util::shift $shapes [expr {-$bx1}] [expr {-$by1}]]
    set labels [diplet::util::shift $labels [expr {-$bx1}] [expr {-$by1}] 2]
    return [dict create shapes $shapes labels $labels pitch $p]
}

# The dict that describes a row for routing (um). Pure Tcl.
proc diplet::leaf::finger_describe {params geo} {
    set terms [dict create]
    foreach l [dict get $geo labels] {
        lassign $l name layer x1 y1 x2 y2
        dict set terms $name [dict create layer $layer rect_um [diplet::util::rect_um [list $x1 $y1 $x2 $y2]]]
    }
    return [dict create \
        cell     [dict get $params name] \
        type     [dict get $params type] \
        device   [expr {[dict get $params type] eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}] \
        w_um     [dict get $params w_um] \
        l_um     [dict get $params l_um] \
        nf       [dict get $params nf] \
        pitch_um [diplet::rules::iu_to_um [dict get $geo pitch]] \
        bbox_um  [diplet::util::rect_um [diplet::util::bbox_of [dict get $geo shapes]]] \
        terminals $terms]
}

# Paint the row into a new cell (Magic). PARAMS come from finger_check.
proc diplet::leaf::finger_draw {params} {
    set geo [finger_shapes $params]
    set name [dict get $params name]
    diplet::util::open_cell $name
    diplet::util::paint_shapes [dict get $geo shapes]
    diplet::util::label_ports [dict get $geo labels]
    return [finger_describe $params $geo]
}

proc diplet::leaf::finger {args} {
    return [diplet::util::generate finger diplet::leaf $args]
}
