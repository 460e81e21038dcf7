# ==========================================================================================
# serpentine.tcl  resistor serpentine of straight strapped segments
# ==========================================================================================

namespace eval diplet::tile {}

proc diplet::tile::serpentine_defaults {} {
    return {type rppd w_um 0.5 l_um 2.0 n 2 dummies 0 name {}}
}

# Pure Tcl: every size and count is checked before anything is drawn.
proc diplet::tile::serpentine_check {params} {
    set who serpentine
    set type [diplet::util::check_choice $who type [dict get $params type] {rppd rhigh}]
    set seg [diplet::leaf::polyres_check $who $type \
                 [dict create w_um [dict get $params w_um] l_um [dict get $params l_um] name {}]]
    set n [diplet::util::check_count $who n [dict get $params n] 1 " segment"]
    set d [diplet::util::check_count $who dummies [dict get $params dummies] 0 " dummy at each end"]
    set w [dict get $seg w_um]
    set l [dict get $seg l_um]
    set name [dict get $params name]
    if {$name eq ""} {
        set name "serp_${type}_w[diplet::util::tag $w]_l[diplet::util::tag $l]_n${n}_d${d}"
    }
    diplet::util::check_name $who name $name
    if {$name eq [dict get $seg name]} {
        return -code error -errorcode {DIPLET PARAM} "serpentine: name '$name' is the segment's own name"
    }
    return [dict create type $type w_um $w l_um $l n $n dummies $d name $name]
}

# The plan in internal units: the segment's own dict (as its generator returns it), the x of each
# segment, the Metal1 straps {m1 x1 y1 x2 y2} and the port labels. Pure Tcl.
# Segments are never bent: a bent body that no PCell drew may extract apart from its
# schematic, so straight segments are strapped in Metal1 and LVS merges them in series.
proc diplet::tile::serpentine_plan {params} {
    set type [dict get $params type]
    set sp [dict create w_um [dict get $params w_um] l_um [dict get $params l_um] name {}]
    set sp [diplet::leaf::polyres_check serpentine $type $sp]
    set seg [diplet::leaf::polyres_describe $type $sp [diplet::leaf::polyres_shapes $type $sp]]
    set n [dict get $params n]
    set d [dict get $params dummies]
    set px [diplet::rules::um_to_iu [lindex [dict get $seg pitch_um] 0]]
    set pads [dict create]
    foreach t {PLUS MINUS} {
        dict set pads $t [lmap v [dict get $seg terminals $t rect_um] {diplet::rules::um_to_iu $v}]
    }
    # Columns 0 .. d-1 are the left dummies, d .. d+n-1 the resistor, then the right dummies.
    set total [expr {$n + 2 * $d}]
    set xs {}
    for {set j 0} {$j < $total} {incr j} {lappend xs [expr {$j * $px}]}
    # Pad of column J at head H (b = bottom, PLUS; t = top, MINUS), shifted to its column.
    set pad {{j h} {
        upvar pads pads xs xs
        lassign [dict get $pads [expr {$h eq "b" ? "PLUS" : "MINUS"}]] x1 y1 x2 y2
        set x [lindex $xs $j]
        list [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2
    }}
    set straps {}
    # Series straps: from segment k to k+1 at the top for an even k, at the bottom for an odd one.
    for {set k 0} {$k < $n - 1} {incr k} {
        set h [expr {$k % 2 == 0 ? "t" : "b"}]
        lassign [apply $pad [expr {$d + $k}] $h] a1 b1
        lassign [apply $pad [expr {$d + $k + 1}] $h] - - a2 b2
        lappend straps [list m1 $a1 $b1 $a2 $b2]
    }
    set last_h [expr {($n - 1) % 2 == 0 ? "t" : "b"}]
    if {$d > 0} {
        # Each dummy's heads joined over its body; the left dummies strapped at the bottom to
        # PLUS, the right ones to MINUS at the last segment's free head.
        for {set j 0} {$j < $total} {incr j} {
            if {$j >= $d && $j < $d + $n} continue
            lassign [apply $pad $j b] a1 b1
            lassign [apply $pad $j t] - - a2 b2
            lappend straps [list m1 $a1 $b1 $a2 $b2]
        }
        lassign [apply $pad 0 b] a1 b1
        lassign [apply $pad $d b] - - a2 b2
        lappend straps [list m1 $a1 $b1 $a2 $b2]
        lassign [apply $pad [expr {$d + $n - 1}] $last_h] a1 b1
        lassign [apply $pad [expr {$total - 1}] $last_h] - - a2 b2
        lappend straps [list m1 $a1 $b1 $a2 $b2]
    }
    set labels [list \
        [list PLUS metal1 {*}[apply $pad $d b]] \
        [list MINUS metal1 {*}[apply $pad [expr {$d + $n - 1}] $last_h]]]
    lassign [lmap v [dict get $seg bbox_um] {diplet::rules::um_to_iu $v}] sx1 sy1 sx2 sy2
    set bbox [list 0 0 [expr {[lindex $xs end] + $sx2}] $sy2]
    return [dict create seg $seg xs $xs straps $straps labels $labels bbox $bbox px $px]
}

proc diplet::tile::serpentine_describe {params plan} {
    set seg [dict get $plan seg]
    set terms [dict create]
    foreach l [dict get $plan labels] {
        lassign $l name layer x1 y1 x2 y2
        dict set terms $name [dict create layer $layer rect_um [diplet::util::rect_um [list $x1 $y1 $x2 $y2]]]
    }
    set n [dict get $params n]
    return [dict create \
        cell          [dict get $params name] \
        device        [dict get $params type] \
        segment       [dict get $seg cell] \
        w_um          [dict get $params w_um] \
        l_um          [dict get $params l_um] \
        n             $n \
        dummies       [dict get $params dummies] \
        r_ohm         [expr {$n * [dict get $seg r_ohm]}] \
        r_segment_ohm [dict get $seg r_ohm] \
        pitch_um      [diplet::rules::iu_to_um [dict get $plan px]] \
        segments_um   [lmap x [dict get $plan xs] {diplet::rules::iu_to_um $x}] \
        bbox_um       [diplet::util::rect_um [dict get $plan bbox]] \
        halo_um       [dict get $seg halo_um] \
        terminals     $terms]
}

proc diplet::tile::serpentine_draw {params} {
    set plan [serpentine_plan $params]
    set type [dict get $params type]
    # The segment first (it opens its own cell), then the serpentine's cell.
    set seg [diplet::leaf::${type}_segment w_um [dict get $params w_um] l_um [dict get $params l_um]]
    if {[dict get $seg bbox_um] ne [dict get $plan seg bbox_um]} {
        error "serpentine: segment [dict get $seg cell] is not the segment planned"
    }
    diplet::util::open_cell [dict get $params name]
    foreach x [dict get $plan xs] {
        diplet::util::place [dict get $seg cell] 0 0 $x 0
    }
    set shapes [dict get $plan straps]
    # Port labels lie on Metal1 of the serpentine's own cell.
    foreach l [dict get $plan labels] {
        lappend shapes [list m1 {*}[lrange $l 2 end]]
    }
    diplet::util::paint_shapes $shapes
    diplet::util::label_ports [dict get $plan labels]
    return [serpentine_describe $params $plan]
}

proc diplet::tile::serpentine {args} {
    set params [diplet::util::parse_params serpentine [serpentine_defaults] $args]
    set params [serpentine_check $params]
    set name [dict get $params name]
    if {[diplet::util::claim serpentine $name $params]} {
        return [diplet::util::recorded $name]
    }
    if {[catch {serpentine_draw $params} result opts]} {
        diplet::util::drop_cell $name
        return -options $opts $result
    }
    diplet::util::close_cell $name $params $result
    return $result
}
