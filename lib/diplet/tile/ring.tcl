# ring: a closed tap ring around any cell, built from tap_edge and tap_corner cells.
# The tiler takes a cell, not numbers: it reads the inner cell's bounding box and ports from
# Magic, places the inner cell, four edges and four corners around it at a gap that the kit's
# rules set, and labels the ring's net on Metal1. The inner cell's ports are labelled again in
# the ring's cell (ports are labelled in the top cell), in their order and before the ring's
# net, except those joined to the ring. A port named in `connect` must be on Metal1 and reach
# the inner cell's bounding box; a Metal1 strap as wide as the port joins it to that ring side.
# An inner port named like the ring's net must be joined (two rings on one name would otherwise
# meet only through the substrate).
# An ntap ring also covers itself and its inside with NWell, as far past the tie as a
# tap_edge's NWell (NW.e, NBL.a), so the inner cell must hold no N+ diffusion (an nmos): the
# tiler refuses such a cell. The kit's Magic technology writes nBuLay over that NWell, so
# unrelated N+ Activ outside an ntap ring keeps NBL.e (1.0 um) from it.
#
#   diplet::tile::ring inner CELL tap ptap net VSS connect {R} ?name CELL_ring?
# returns a dict: cell, inner, tap, net, gap_um, bbox_um (lower left at 0 0), inner_at_um
# (where the inner cell's lower left lies), terminals {NAME {layer LAYER rect_um {...}} ...}
# with the ring's net on its bottom side, and ring_rects_um (the four sides' Metal1).

namespace eval diplet::tile {}

proc diplet::tile::ring_defaults {} {
    return {inner {} tap ptap net {} connect {} name {}}
}

# Space between the inner cell's bounding box and the ring's Activ: the largest of the rules
# that any layer at the box's edge may meet (Activ, pSD of the tie to N+ Activ, NWell to a
# substrate tie, Metal1 next to wide Metal1, GatPoly to Activ).
proc diplet::tile::ring_gap {} {
    set r ::diplet::rules::rule
    set need [list \
        [$r diff_space] \
        [expr {[$r psd_sp_ndiff] + [$r psd_enc_pw]}] \
        [$r nwell_sp_ptap] \
        [$r m1_space_wide] \
        [$r poly_sp_diff]]
    return [tcl::mathfunc::max {*}$need]
}

# Pure Tcl: names and choices only; the inner cell is read when drawing.
proc diplet::tile::ring_check {params} {
    set who ring
    set inner [dict get $params inner]
    if {$inner eq ""} {
        return -code error -errorcode {DIPLET PARAM} "ring: inner '' names no cell"
    }
    diplet::util::check_name $who inner $inner
    set tap [diplet::util::check_choice $who tap [dict get $params tap] {ptap ntap}]
    set net [dict get $params net]
    if {$net eq ""} {
        set net [expr {$tap eq "ptap" ? "VSS" : "VDD"}]
    }
    diplet::util::check_name $who net $net
    set connect [dict get $params connect]
    if {[catch {llength $connect}]} {
        return -code error -errorcode {DIPLET PARAM} "ring: connect '$connect' is not a list of port names"
    }
    foreach c $connect {
        diplet::util::check_name $who connect $c
    }
    set name [dict get $params name]
    if {$name eq ""} {
        set name "${inner}_ring"
    }
    diplet::util::check_name $who name $name
    if {$name eq $inner} {
        return -code error -errorcode {DIPLET PARAM} "ring: name '$name' is the inner cell's own name"
    }
    return [dict create inner $inner tap $tap net $net connect $connect name $name]
}

# Magic's metal types by the layer names that port labels report.
proc diplet::tile::ring_metals {} {
    return {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5 metal6 m6 metal7 m7}
}

# Read the inner cell (Magic) and refuse what the ring cannot wrap; nothing is created here.
proc diplet::tile::ring_inspect {params} {
    set inner [dict get $params inner]
    if {[cellname list exists $inner] eq "0"} {
        return -code error -errorcode {DIPLET PARAM} "ring: inner cell '$inner' does not exist"
    }
    set bbox [diplet::util::cell_bbox $inner]
    set ports [diplet::util::cell_ports]
    if {[dict get $params tap] eq "ntap"} {
        # N+ diffusion or an nfet under the ring's NWell would turn into P-type parts.
        # Subcells are expanded so that their paint is selected too.
        select top cell
        expand
        box values {*}[lmap v $bbox {string cat $v i}]
        select area ndiff,nfet,ndc
        set found [lindex [what -list] 0]
        select clear
        if {[llength $found] > 0} {
            return -code error -errorcode {DIPLET PARAM} \
                "ring: tap ntap would put the N+ diffusion of '$inner' under the ring's NWell"
        }
    }
    foreach p $ports {
        lassign $p pname layer
        if {$pname eq [dict get $params net] && $pname ni [dict get $params connect]} {
            return -code error -errorcode {DIPLET PARAM} \
                "ring: port $pname of '$inner' has the ring's net name; join it (connect $pname) or\
                 name the ring's net otherwise"
        }
        if {![dict exists [ring_metals] $layer]} {
            return -code error -errorcode {DIPLET PARAM} \
                "ring: port $pname of '$inner' is on '$layer'; the ring labels ports on metal only"
        }
    }
    lassign $bbox bx1 by1 bx2 by2
    # The edges' lengths follow from the box: refuse a too short one before anything is made.
    set g [diplet::rules::um_to_iu [ring_gap]]
    foreach {dir n} [list h [expr {$bx2 - $bx1 + 2 * $g}] v [expr {$by2 - $by1 + 2 * $g}]] {
        diplet::leaf::tap_edge_check [dict create type [dict get $params tap] \
            len_um [diplet::rules::iu_to_um $n] dir $dir name {}]
    }
    set joins {}
    foreach c [dict get $params connect] {
        set hit {}
        foreach p $ports {
            if {[lindex $p 0] eq $c} {set hit $p; break}
        }
        if {$hit eq ""} {
            return -code error -errorcode {DIPLET PARAM} "ring: connect $c is no port of '$inner'"
        }
        lassign $hit - layer x1 y1 x2 y2
        if {$layer ne "metal1"} {
            return -code error -errorcode {DIPLET PARAM} \
                "ring: connect $c is on $layer; the ring joins Metal1 ports only"
        }
        if {$y1 == $by1} {
            lappend joins [list $c b $x1 $y1 $x2 $y2]
        } elseif {$y2 == $by2} {
            lappend joins [list $c t $x1 $y1 $x2 $y2]
        } elseif {$x1 == $bx1} {
            lappend joins [list $c l $x1 $y1 $x2 $y2]
        } elseif {$x2 == $bx2} {
            lappend joins [list $c r $x1 $y1 $x2 $y2]
        } else {
            return -code error -errorcode {DIPLET PARAM} \
                "ring: connect $c does not reach the bounding box of '$inner'; route it in the block"
        }
    }
    return [dict create bbox $bbox ports $ports joins $joins]
}

proc diplet::tile::ring_draw {params seen} {
    set R ::diplet::rules::iu
    set name  [dict get $params name]
    set inner [dict get $params inner]
    set tap   [dict get $params tap]
    set net   [dict get $params net]
    lassign [dict get $seen bbox] bx1 by1 bx2 by2
    set g [diplet::rules::um_to_iu [ring_gap]]
    set t [expr {[$R cont_size] + 2 * [$R diff_enc_cont]}]
    # NWell of an ntap ring reaches as far past the tie as a tap_edge's; the cell starts there.
    set m [expr {$tap eq "ntap" ? [diplet::leaf::tap_nwell_enc] : 0}]

    # Ring Activ: outer box from (m, m); inner cell's box starts at m + t + g.
    set ix [expr {$m + $t + $g}]
    set iy $ix
    set iw [expr {$bx2 - $bx1}]
    set ih [expr {$by2 - $by1}]
    set ox2 [expr {$ix + $iw + $g + $t}]
    set oy2 [expr {$iy + $ih + $g + $t}]
    set hl [diplet::rules::iu_to_um [expr {$iw + 2 * $g}]]
    set vl [diplet::rules::iu_to_um [expr {$ih + 2 * $g}]]

    # Subcells first (each opens its own cell), then the ring cell itself.
    set eh [diplet::leaf::tap_edge type $tap len_um $hl dir h]
    set ev [diplet::leaf::tap_edge type $tap len_um $vl dir v]
    set co [diplet::leaf::tap_corner type $tap]
    diplet::util::open_cell $name
    diplet::util::place $inner $bx1 $by1 $ix $iy

    # Each piece is placed by its Activ's lower left.
    set pieces [list \
        [list $co $m $m] \
        [list $co [expr {$ox2 - $t}] $m] \
        [list $co $m [expr {$oy2 - $t}]] \
        [list $co [expr {$ox2 - $t}] [expr {$oy2 - $t}]] \
        [list $eh [expr {$m + $t}] $m] \
        [list $eh [expr {$m + $t}] [expr {$oy2 - $t}]] \
        [list $ev $m [expr {$m + $t}]] \
        [list $ev [expr {$ox2 - $t}] [expr {$m + $t}]]]
    foreach p $pieces {
        lassign $p d px py
        lassign [dict get $d tap_um] tx ty
        diplet::util::place [dict get $d cell] [diplet::rules::um_to_iu $tx] \
            [diplet::rules::um_to_iu $ty] $px $py
    }

    set shapes {}
    if {$tap eq "ntap"} {
        set ne [diplet::leaf::tap_nwell_enc]
        lappend shapes [list nwell [expr {$m - $ne}] [expr {$m - $ne}] [expr {$ox2 + $ne}] [expr {$oy2 + $ne}]]
    }
    # Ring sides' Metal1 (also painted here so that the ring's label lies on paint of its cell).
    set sides [dict create \
        b [list $m $m $ox2 [expr {$m + $t}]] \
        t [list $m [expr {$oy2 - $t}] $ox2 $oy2] \
        l [list $m $m [expr {$m + $t}] $oy2] \
        r [list [expr {$ox2 - $t}] $m $ox2 $oy2]]
    dict for {side r} $sides {
        lappend shapes [list m1 {*}$r]
    }
    # Straps from joined ports to their ring side, as wide as the port.
    set dx [expr {$ix - $bx1}]
    set dy [expr {$iy - $by1}]
    set joined {}
    foreach j [dict get $seen joins] {
        lassign $j c side x1 y1 x2 y2
        lappend joined $c
        set x1 [expr {$x1 + $dx}]; set x2 [expr {$x2 + $dx}]
        set y1 [expr {$y1 + $dy}]; set y2 [expr {$y2 + $dy}]
        switch $side {
            b {lappend shapes [list m1 $x1 [expr {$m + $t}] $x2 $y1]}
            t {lappend shapes [list m1 $x1 $y2 $x2 [expr {$oy2 - $t}]]}
            l {lappend shapes [list m1 [expr {$m + $t}] $y1 $x1 $y2]}
            r {lappend shapes [list m1 $x2 $y1 [expr {$ox2 - $t}] $y2]}
        }
    }
    # Ports of the inner cell that stay ports, then the ring's net.
    set labels {}
    foreach p [dict get $seen ports] {
        lassign $p pname layer x1 y1 x2 y2
        if {$pname in $joined} continue
        set r [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        set type [dict get [ring_metals] $layer]
        lappend shapes [list $type {*}$r]
        lappend labels [list $pname $layer {*}$r]
    }
    lappend labels [list $net metal1 {*}[dict get $sides b]]
    diplet::util::paint_shapes $shapes
    diplet::util::label_ports $labels

    set terms [dict create]
    foreach l $labels {
        lassign $l pname layer x1 y1 x2 y2
        dict set terms $pname [dict create layer $layer rect_um [diplet::util::rect_um [list $x1 $y1 $x2 $y2]]]
    }
    set rects {}
    dict for {side r} $sides {lappend rects [diplet::util::rect_um $r]}
    set ne [expr {$tap eq "ntap" ? [diplet::leaf::tap_nwell_enc] : 0}]
    return [dict create \
        cell    $name \
        inner   $inner \
        tap     $tap \
        net     $net \
        gap_um  [ring_gap] \
        bbox_um [diplet::util::rect_um [list 0 0 [expr {$ox2 + $ne}] [expr {$oy2 + $ne}]]] \
        inner_at_um [diplet::util::rect_um [list $ix $iy]] \
        terminals $terms \
        ring_rects_um $rects]
}

proc diplet::tile::ring {args} {
    set params [diplet::util::parse_params ring [ring_defaults] $args]
    set params [ring_check $params]
    set name [dict get $params name]
    if {[diplet::util::claim ring $name $params]} {
        return [diplet::util::recorded $name]
    }
    set seen [ring_inspect $params]
    if {[catch {ring_draw $params $seen} result opts]} {
        diplet::util::drop_cell $name
        return -options $opts $result
    }
    diplet::util::close_cell $name $params $result
    return $result
}
