# ==========================================================================================
# delay.tcl  current-starved inverter delay chain
# ==========================================================================================

# The row helpers of lib/diplet/place.tcl are called by their plain names.
namespace eval diplet::cell {
    namespace path ::diplet::place
}

# The stage table describes one stage (schematic name without its stage number, type, finger
# width, length, fingers, rows, and the nets on the row's S, D and G), from the top of its column
# to the bottom. In its nets A is the stage's input, Y its output, and vp and vn take the stage
# number. The pass table holds the four devices that set NB and PB, top to bottom in their own
# column at the left end.
proc diplet::cell::delay_defaults {} {
    return [dict create \
        stages 4 \
        stage {
            sp pmos 4.5 0.5  4 1  VDD vp  PB
            ip pmos 2   0.13 2 1  vp  Y   A
            in nmos 1   0.13 2 1  vn  Y   A
            sn nmos 4.5 0.5  2 1  VSS vn  NB
        } \
        pass {
            qp pmos 2   0.13 1 1  IBP PB  ENB
            pu pmos 1   0.13 1 1  VDD NB  EN
            pn nmos 2   0.13 1 1  IBN NB  EN
            qd nmos 1   0.13 1 1  VSS PB  ENB
        } \
        ports       {VDD VSS IN OUT EN ENB IBN IBP} \
        ptap_gap_um 0.4 \
        np_gap_um   0.5 \
        wire_w_um   0.3]
}

# ---- device table (pure Tcl) -----------------------------------------------------------------

# The net of a stage table's net NET in stage K of N.
proc diplet::cell::delay_net {net k n} {
    switch -- $net {
        A  {return [expr {$k == 1 ? "IN" : "s[expr {$k - 1}]"}]}
        Y  {return [expr {$k == $n ? "OUT" : "s$k"}]}
        vp - vn {return $net$k}
        default {return $net}
    }
}

# The whole device table: the pass devices, then every stage's devices named NAME1, NAME2, ...
proc diplet::cell::delay_table {params} {
    set n [dict get $params stages]
    set table [dict get $params pass]
    for {set k 1} {$k <= $n} {incr k} {
        foreach {name type w l nf rows s d g} [dict get $params stage] {
            lappend table $name$k $type $w $l $nf $rows \
                [delay_net $s $k $n] [delay_net $d $k $n] [delay_net $g $k $n]
        }
    }
    return $table
}

# Refuse a stage count, table or spacing that cannot be drawn legally, and return the parameters
# with the device table parsed into a dict (pure Tcl).
proc diplet::cell::delay_check {params} {
    set who delay
    set um ::diplet::rules::rule

    # An odd count would make OUT the inverse of IN.
    set n [diplet::util::check_count $who stages [dict get $params stages] 2 " stages"]
    if {$n % 2} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: stages $n is odd, so OUT would be the inverse of IN (an even count is needed)"
    }
    dict set params stages $n

    # column tables: four rows each, two PMOS over two NMOS
    foreach key {stage pass} {
        set table [dict get $params $key]
        if {[catch {llength $table} len] || $len != 36} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: the $key table does not hold four rows of nine fields"
        }
        set types [lmap {name type w l nf rows s d g} $table {set type}]
        if {$types ne {pmos pmos nmos nmos}} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: the $key table's types are '$types', not pmos pmos nmos nmos from the top"
        }
        foreach {name type w l nf rows s d g} $table {
            if {$rows ne "1"} {
                return -code error -errorcode {DIPLET PARAM} \
                    "$who: $name rows '$rows' is not 1 (each device is one row of its column)"
            }
        }
    }
    dict set params devs [devices $who [delay_table $params]]

    # spacings and widths
    set need [expr {[$um psd_space] + 2 * [$um psd_enc_pw]}]
    diplet::util::check_um $who ptap_gap_um [dict get $params ptap_gap_um] $need "pSD.b + 2 x pSD.c1"
    diplet::util::check_um $who np_gap_um [dict get $params np_gap_um] [$um nbl_sp_pdiff] NBL.f
    diplet::util::check_um $who wire_w_um [dict get $params wire_w_um] \
        [expr {[$um vian_size] + 2 * [$um mn_endcap_via]}] "Vn.a + 2 x Mn.c1"
    return $params
}

# ---- floorplan ------------------------------------------------------------------------------

# Column 0 holds the pass devices, columns 1 to N one stage each, left to right from IN to OUT.
# In every column the NMOS rows stack up from the bottom edge and the PMOS rows hang from the top
# edge, so that one gap between the two bands runs along the whole chain. Orientations put the
# facing gate bars of the inner rows across that gap:
#   sp  G up      qp  G down      PB along the sp gate bars, over qp's rail bar
#   ip  G down    pu  G down
#   in  G up      pn  G up        the stage inputs cross the gap on Metal2
#   sn  G down    qd  G up        NB along the sn gate bars, over qd's rail bar
# Rows are centred in their column, so all the bars of a column are centred on one line.
proc diplet::cell::delay_floorplan {params} {
    set gp  [to_iu [dict get $params ptap_gap_um]]
    set gnp [to_iu [dict get $params np_gap_um]]
    set n [dict get $params stages]
    set stage [lmap {name type w l nf rows s d g} [dict get $params stage] {set name}]
    set cols [list [lmap {name type w l nf rows s d g} [dict get $params pass] {set name}]]
    for {set k 1} {$k <= $n} {incr k} {
        lappend cols [lmap name $stage {string cat $name $k}]
    }
    set orients [list {v v 0 0}]
    for {set k 1} {$k <= $n} {incr k} {lappend orients {0 v 0 v}}

    # band heights over every column
    set ntop 0
    set phgt 0
    foreach col $cols {
        lassign [lmap inst $col {row $inst hgt}] h0 h1 h2 h3
        set ntop [expr {max($ntop, $h3 + $gp + $h2)}]
        set phgt [expr {max($phgt, $h0 + $h1)}]
    }
    set top [expr {$ntop + $gnp + $phgt}]

    # columns
    set x 0
    foreach col $cols orient $orients {
        set cw [tcl::mathfunc::max {*}[lmap inst $col {row $inst wid}]]
        lassign $col r0 r1 r2 r3
        set ys [list \
            [expr {$top - [row $r0 hgt]}] \
            [expr {$top - [row $r0 hgt] - [row $r1 hgt]}] \
            [expr {[row $r3 hgt] + $gp}] \
            0]
        foreach inst $col o $orient y $ys {
            place $inst $o [expr {$x + ($cw - [row $inst wid]) / 2}] $y
        }
        incr x $cw
    }

    # Neighbours in a band: ptap rings keep the ring gap, and ntap rings abut or keep NBL.b
    # between the nBuLay that Magic writes over their NWells.
    set nbl [rule_iu nbl_space]
    for {set k 0} {$k < 4} {incr k} {
        set band [lmap col $cols {lindex $col $k}]
        foreach a [lrange $band 0 end-1] b [lrange $band 1 end] {
            set gap [expr {[row $b x0] - [row $a x0] - [row $a wid]}]
            if {[row $a tap] eq "ptap" || [row $b tap] eq "ptap"} {
                set bad [expr {$gap < $gp}]
            } else {
                set bad [expr {$gap != 0 && $gap < $nbl}]
            }
            if {$bad} {
                error "delay: rows $a and $b lie [diplet::route::um $gap] um apart, which their\
                       rings do not allow (ptap gap [dict get $params ptap_gap_um],\
                       NBL.b [diplet::rules::rule nbl_space])"
            }
        }
    }
    foreach inst [row_names] {row_holes $inst}
    return [dict create cols $cols right $x mid [expr {$ntop + $gnp / 2}]]
}

# ---- supplies -------------------------------------------------------------------------------

# Source jumpers of the rows whose source is their ring's net, and Metal1 rails along the rings'
# outer sides: VSS on the bottom sides of the lowest rows (which the bridges do not reach across
# the columns) and VDD on the top sides of the highest. Returns the rails.
proc diplet::cell::delay_supplies {fp} {
    foreach inst [row_names] {
        if {[row $inst S] eq [row $inst ring_net]} {slab $inst}
    }
    set out [dict create]
    foreach net {VSS VDD} k {3 0} {
        set sides {}
        foreach col [dict get $fp cols] {
            set inst [lindex $col $k]
            foreach side [row $inst ring ring_rects_um] {
                lassign [ring2blk $inst [lmap v $side {to_iu $v}]] x1 y1 x2 y2
                if {$x2 - $x1 > $y2 - $y1} {lappend sides [list $x1 $y1 $x2 $y2]}
            }
        }
        set sides [lsort -integer -index 1 $sides]
        set edge [expr {$net eq "VSS" ? [lindex $sides 0] : [lindex $sides end]}]
        lassign $edge - y1 - y2
        set x1 [tcl::mathfunc::min {*}[lmap s $sides {lindex $s 0}]]
        set x2 [tcl::mathfunc::max {*}[lmap s $sides {lindex $s 2}]]
        dict set out $net [diplet::route::wire m1 $net [list $x1 $y1 $x2 $y2]]
    }
    return $out
}

# ---- stages ---------------------------------------------------------------------------------

# Every stage's column on Metal2: vp from sp's D bar to ip's S bar and vn from in's S bar to sn's
# D bar at the column's centre, the input pin across the gap at the left end of the inner rows'
# bars, and the output strap from ip's D bar to in's at their right end, from which the output
# runs along the gap to the next stage's pin (to the right edge for OUT). Returns the rectangles
# that the labels need.
proc diplet::cell::delay_stages {params fp} {
    set w [to_iu [dict get $params wire_w_um]]
    set room [expr {$w + [rule_iu mn_space]}]
    set mid [dict get $fp mid]
    set h [expr {$w / 2}]
    set out [dict create]
    set from 0
    foreach col [lrange [dict get $fp cols] 1 end] {
        lassign $col rsp rip rin rsn
        set input [row $rin G]
        set output [row $rin D]

        # span of the inner rows' bars
        lassign [term $rin G] ax1 - ax2
        lassign [term $rip G] bx1 - bx2
        set lo [expr {max($ax1, $bx1) + $h}]
        set hi [expr {min($ax2, $bx2) - $h}]
        if {$hi - $lo < $room} {
            error "delay: the bars of $rip and $rin leave no room for the input pin and the\
                   output strap"
        }
        set cx [expr {($lo + $hi) / 2}]

        # input pin and the wire from the previous output
        diplet::route::pin $input m2 $lo $w [list [list m1 [term $rip G]] [list m1 [term $rin G]]]
        set y1 [expr {$mid - $h}]
        set y2 [expr {$y1 + $w}]
        diplet::route::wire m2 $input [list $from $y1 [expr {$lo + $h}] $y2]
        if {$input eq "IN"} {dict set out IN [list 0 $y1 [expr {2 * $w}] $y2]}

        # output strap
        lassign [term $rin D] - y1
        lassign [term $rip D] - - - y2
        dict set out $output [diplet::route::wire m2 $output [diplet::route::vline $hi $y1 $y2 $w]]
        set from [expr {$hi - $h}]

        # virtual rails
        foreach {a ta b tb} [list $rsp D $rip S $rin S $rsn D] {
            set ra [term $a $ta]
            set rb [term $b $tb]
            set v [expr {$ta eq "S" ? $ra : $rb}]
            set vnet [row $a $ta]
            set y1 [expr {min([lindex $ra 1], [lindex $rb 1])}]
            set y2 [expr {max([lindex $ra 3], [lindex $rb 3])}]
            dict set out $vnet [diplet::route::wire m2 $vnet [diplet::route::vline $cx $y1 $y2 $w]]
            set cy [expr {([lindex $v 1] + [lindex $v 3]) / 2}]
            diplet::route::via via1 $vnet [diplet::route::cut $cx $cy]
        }
    }

    # OUT to the right edge
    set right [dict get $fp right]
    set y1 [expr {$mid - $h}]
    set y2 [expr {$y1 + $w}]
    diplet::route::wire m2 OUT [list $from $y1 $right $y2]
    dict set out OUT [list [expr {$right - 2 * $w}] $y1 $right $y2]
    return $out
}

# ---- pass devices ---------------------------------------------------------------------------

# Column 0: four Metal3 verticals side by side over the column's bars (PB, ENB, NB, EN from the
# left), NB and PB segments stretched over the column to their lines, and Metal2 to the left
# edge for EN, ENB, IBN and IBP. Returns the label rectangles and the segments.
proc diplet::cell::delay_pass {params fp} {
    set w [to_iu [dict get $params wire_w_um]]
    set h [expr {$w / 2}]
    set pitch [expr {$w + [rule_iu mn_space]}]
    lassign [lindex [dict get $fp cols] 0] qp pu pn qd
    set sp [lmap col [lrange [dict get $fp cols] 1 end] {lindex $col 0}]
    set sn [lmap col [lrange [dict get $fp cols] 1 end] {lindex $col 3}]

    # four verticals on the bars' common span
    set bars [lmap inst [list $qp $pu $pn $qd] {term $inst D}]
    set lo [expr {[tcl::mathfunc::max {*}[lmap r $bars {lindex $r 0}]] + $h}]
    set hi [expr {[tcl::mathfunc::min {*}[lmap r $bars {lindex $r 2}]] - $h}]
    if {$hi - $lo < 3 * $pitch} {
        error "delay: the pass devices' bars leave no room for four verticals\
               [diplet::route::um $pitch] um apart"
    }
    set x0 [expr {($lo + $hi) / 2 - 3 * $pitch / 2}]
    lassign [lmap k {0 1 2 3} {expr {$x0 + $k * $pitch}}] xpb xenb xnb xen
    set out [dict create]

    # bias lines
    set pbnet [row $qp D]
    set nbnet [row $pu D]
    set pb [gseg $sp [expr {$xpb - $h}]]
    set nb [gseg $sn [expr {$xnb - $h}]]
    diplet::route::line $pbnet m3 $xpb $w [list $pbnet $pb $pbnet [term $qp D] $pbnet [term $qd D]]
    diplet::route::line $nbnet m3 $xnb $w [list $nbnet [term $pu D] $nbnet [term $pn D] $nbnet $nb]
    dict set out $pbnet $pb
    dict set out $nbnet $nb

    # Each enable's pin lands on both gate bars through Metal2 pads, which grow towards the
    # diffusion to keep clear of IN in the gap.
    foreach x [list $xenb $xen] a [list $qp $pu] b [list $qd $pn] {
        set net [row $a G]
        set stops {}
        foreach inst [list $a $b] {
            lassign [term $inst G] - y1 - y2
            set cy [expr {($y1 + $y2) / 2}]
            lappend stops [list m1 [term $inst G] [expr {2 * $cy - [dcy $inst]}]]
        }
        diplet::route::pin $net m3 $x $w $stops
        lassign [term $a G] - y1 - y2
        diplet::route::wire m2 $net [list 0 $y1 [expr {$x + $h}] $y2]
        dict set out $net [list 0 $y1 [expr {2 * $w}] $y2]
    }

    # bias inputs
    foreach inst [list $qp $pn] {
        set net [row $inst S]
        lassign [term $inst S] x1 y1 - y2
        set cx [expr {$x1 + $h}]
        diplet::route::wire m2 $net [list 0 $y1 [expr {$cx + $h}] $y2]
        diplet::route::via via1 $net [diplet::route::cut $cx [expr {($y1 + $y2) / 2}]]
        dict set out $net [list 0 $y1 [expr {2 * $w}] $y2]
    }
    return $out
}

# ---- the cell -------------------------------------------------------------------------------

proc diplet::cell::delay_draw {params} {
    diplet::place::reset
    diplet::route::reset
    rows [dict get $params devs]
    diplet::util::open_cell delay
    set fp [delay_floorplan $params]
    bridges [bridge_reach [dict get $params ptap_gap_um]]
    set rails [delay_supplies $fp]
    set chain [delay_stages $params $fp]
    set pass [delay_pass $params $fp]

    # ports on the edges, then the inner nets as probes
    set where [dict create VDD [list m1 [dict get $rails VDD]] VSS [list m1 [dict get $rails VSS]]]
    dict for {net rect} [dict merge $chain $pass] {
        dict set where $net [list m2 $rect]
    }
    set probes [lsort -dictionary [lmap net [dict keys $where] {
        if {$net in [dict get $params ports]} continue
        set net
    }]]
    labels [dict get $params ports] $probes $where
    diplet::route::paint_vias
    return [dict create fp $fp]
}

proc diplet::cell::delay {args} {
    diplet::util::draw_block delay $args
}

# Inside Magic (the build driver) the cell is drawn, and plain tclsh only loads the procs.
if {[info commands getcell] ne ""} {
    diplet::cell::delay
}
