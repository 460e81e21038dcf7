# tap_corner: the square piece where two tap edges of a ring meet: Activ one Cont wide on both
# sides (Cnt.a + 2 Cnt.c), one Cont, Metal1 over it, and for ntap its own NWell (as a
# tap_edge's). Alone it is under Act.d and (ptap) pSD.k: it is legal only with edges at its sides.
# Edges keep their Conts Cnt.b - Cnt.c from their ends, so the corner's Cont keeps Cnt.b.
#
#   diplet::leaf::tap_corner type ptap ?name CELL?
# returns a dict: cell, type, width_um, bbox_um (lower left at 0 0), tap_um,
# terminals {TAP {layer metal1 rect_um {...}}}.

namespace eval diplet::leaf {}

proc diplet::leaf::tap_corner_defaults {} {
    return {type ptap name {}}
}

proc diplet::leaf::tap_corner_check {params} {
    set who tap_corner
    set type [diplet::util::check_choice $who type [dict get $params type] {ptap ntap}]
    set name [dict get $params name]
    if {$name eq ""} {
        set name "tap_corner_$type"
    }
    diplet::util::check_name $who name $name
    return [dict create type $type name $name]
}

proc diplet::leaf::tap_corner_shapes {params} {
    set R ::diplet::rules::iu
    set type [dict get $params type]
    set cw [$R cont_size]
    set cc [$R diff_enc_cont]
    set t  [expr {$cw + 2 * $cc}]
    set cont [expr {$type eq "ptap" ? "ptapc" : "ntapc"}]
    set shapes {}
    if {$type eq "ntap"} {
        set ne [tap_nwell_enc]
        lappend shapes [list nwell [expr {-$ne}] [expr {-$ne}] [expr {$t + $ne}] [expr {$t + $ne}]]
    }
    lappend shapes [list $type 0 0 $t $t]
    lappend shapes [list $cont $cc $cc [expr {$cc + $cw}] [expr {$cc + $cw}]]
    lappend shapes [list m1 0 0 $t $t]
    lassign [diplet::util::bbox_of $shapes] bx1 by1
    set shapes [diplet::util::shift $shapes [expr {-$bx1}] [expr {-$by1}]]
    set tap [list [expr {-$bx1}] [expr {-$by1}] [expr {$t - $bx1}] [expr {$t - $by1}]]
    return [dict create shapes $shapes tap $tap width $t]
}

proc diplet::leaf::tap_corner_describe {params geo} {
    set tap_um [diplet::util::rect_um [dict get $geo tap]]
    return [dict create \
        cell     [dict get $params name] \
        type     [dict get $params type] \
        width_um [diplet::rules::iu_to_um [dict get $geo width]] \
        bbox_um  [diplet::util::rect_um [diplet::util::bbox_of [dict get $geo shapes]]] \
        tap_um   $tap_um \
        terminals [dict create TAP [dict create layer metal1 rect_um $tap_um]]]
}

proc diplet::leaf::tap_corner_draw {params} {
    set geo [tap_corner_shapes $params]
    diplet::util::open_cell [dict get $params name]
    diplet::util::paint_shapes [dict get $geo shapes]
    return [tap_corner_describe $params $geo]
}

proc diplet::leaf::tap_corner {args} {
    return [diplet::util::generate tap_corner diplet::leaf $args]
}
