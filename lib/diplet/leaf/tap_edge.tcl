# tap_edge: a straight substrate tie (ptap) or NWell tie (ntap) of any length, horizontal or
# vertical: Activ one Cont wide (Cnt.a + 2 Cnt.c), a row of Conts, Metal1 over all of it, and
# for ntap its own NWell (NW.e around the tie, and NBL.a across: the kit's Magic technology
# writes nBuLay over tied NWell). Conts stop Cnt.b - Cnt.c short of both ends, so
# a tap_corner (or another edge) may abut either end. The tilers label the net; the edge has no
# port of its own.
#
#   diplet::leaf::tap_edge type ptap len_um 5 dir h ?name CELL?
# returns a dict: cell, type, dir, len_um, width_um, bbox_um (lower left at 0 0), tap_um (the
# Activ rectangle), terminals {TAP {layer metal1 rect_um {...}}}.

namespace eval diplet::leaf {}

proc diplet::leaf::tap_edge_defaults {} {
    return {type ptap len_um 1.0 dir h name {}}
}

# Shortest edge of TYPE, in um, and the rule that sets it: one Cont between the end insets,
# Act.d of Activ, and for ptap pSD.k of the pSD that Magic draws pSD.c1 around the tie.
proc diplet::leaf::tap_edge_len_min {type} {
    set R ::diplet::rules::iu
    set t [expr {[$R cont_size] + 2 * [$R diff_enc_cont]}]
    set e [expr {[$R cont_space] - [$R diff_enc_cont]}]
    set need [list [expr {2 * $e + [$R cont_size]}] Cnt.b]
    set by_area [expr {int(ceil([diplet::rules::area_iu2 diff_area_min] / $t - 1e-9))}]
    lappend need $by_area Act.d
    if {$type eq "ptap"} {
        set ps [$R psd_enc_pw]
        set by_psd [expr {int(ceil([diplet::rules::area_iu2 psd_area_min] / ($t + 2 * $ps) - 1e-9)) - 2 * $ps}]
        lappend need $by_psd pSD.k
    }
    set best 0
    set rule ""
    foreach {n why} $need {
        if {$n > $best} {set best $n; set rule $why}
    }
    return [list [diplet::rules::iu_to_um $best] $rule]
}

# NWell around an NWell tie: NW.e, and NBL.a across for the nBuLay that Magic writes there.
proc diplet::leaf::tap_nwell_enc {} {
    set R ::diplet::rules::iu
    set t [expr {[$R cont_size] + 2 * [$R diff_enc_cont]}]
    set by_nbl [expr {([$R nbl_w_min] - $t + 1) / 2}]
    return [expr {max([$R nwell_enc_ntap], $by_nbl)}]
}

proc diplet::leaf::tap_edge_check {params} {
    set who tap_edge
    set type [diplet::util::check_choice $who type [dict get $params type] {ptap ntap}]
    set dir  [diplet::util::check_choice $who dir [dict get $params dir] {h v}]
    lassign [tap_edge_len_min $type] lmin lrule
    set len  [diplet::util::check_um $who len_um [dict get $params len_um] $lmin $lrule \
                  "one Cont between end insets of Cnt.b - Cnt.c, Act.d of Activ, pSD.k of pSD"]
    set name [dict get $params name]
    if {$name eq ""} {
        set name "tap_edge_${type}_${dir}_[diplet::util::tag $len]"
    }
    diplet::util::check_name $who name $name
    return [dict create type $type dir $dir len_um $len name $name]
}

proc diplet::leaf::tap_edge_shapes {params} {
    set R ::diplet::rules::iu
    dict with params {}
    set n  [diplet::rules::um_to_iu $len_um]
    set cw [$R cont_size]
    set cc [$R diff_enc_cont]
    set t  [expr {$cw + 2 * $cc}]
    set e  [expr {[$R cont_space] - $cc}]
    set cont [expr {$type eq "ptap" ? "ptapc" : "ntapc"}]
    # Drawn horizontal, then turned for dir v.
    set shapes {}
    if {$type eq "ntap"} {
        set ne [tap_nwell_enc]
        lappend shapes [list nwell [expr {-$ne}] [expr {-$ne}] [expr {$n + $ne}] [expr {$t + $ne}]]
    }
    lappend shapes [list $type 0 0 $n $t]
    lappend shapes [list $cont $e $cc [expr {$n - $e}] [expr {$cc + $cw}]]
    lappend shapes [list m1 0 0 $n $t]
    set tap [list 0 0 $n $t]
    if {$dir eq "v"} {
        set turned {}
        foreach s $shapes {
            lassign $s layer x1 y1 x2 y2
            lappend turned [list $layer $y1 $x1 $y2 $x2]
        }
        set shapes $turned
        set tap [list 0 0 $t $n]
    }
    lassign [diplet::util::bbox_of $shapes] bx1 by1
    set shapes [diplet::util::shift $shapes [expr {-$bx1}] [expr {-$by1}]]
    set tap [lindex [diplet::util::shift [list [list tap {*}$tap]] [expr {-$bx1}] [expr {-$by1}]] 0]
    return [dict create shapes $shapes tap [lrange $tap 1 end] width $t]
}

proc diplet::leaf::tap_edge_describe {params geo} {
    set tap_um [diplet::util::rect_um [dict get $geo tap]]
    return [dict create \
        cell     [dict get $params name] \
        type     [dict get $params type] \
        dir      [dict get $params dir] \
        len_um   [dict get $params len_um] \
        width_um [diplet::rules::iu_to_um [dict get $geo width]] \
        bbox_um  [diplet::util::rect_um [diplet::util::bbox_of [dict get $geo shapes]]] \
        tap_um   $tap_um \
        terminals [dict create TAP [dict create layer metal1 rect_um $tap_um]]]
}

proc diplet::leaf::tap_edge_draw {params} {
    set geo [tap_edge_shapes $params]
    diplet::util::open_cell [dict get $params name]
    diplet::util::paint_shapes [dict get $geo shapes]
    return [tap_edge_describe $params $geo]
}

proc diplet::leaf::tap_edge {args} {
    return [diplet::util::generate tap_edge diplet::leaf $args]
}
