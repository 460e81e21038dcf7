# ==========================================================================================
# mirror.tcl  interdigitated n:m current mirror in a tap ring
# ==========================================================================================

namespace eval diplet::tile {}

# Each finger of the mirror is a pair of gates around its own drain column (S G D G S), and
# neighbouring fingers share their source columns. An input and an output gate may share a
# source column but never a drain column, so a finger of one gate could not be interleaved.
# Every gate is w_um wide, so the input device has 2 m gates and the output device 2 n gates.
proc diplet::tile::mirror_defaults {} {
    return {type nmos w_um 1.0 l_um 0.5 m 1 n 1 dummies 1 diode 1 name {}}
}

# Pure Tcl: every size, count and name is checked before anything is drawn.
proc diplet::tile::mirror_check {params} {
    set who mirror
    set type [diplet::util::check_choice $who type [dict get $params type] {nmos pmos}]
    set wmin [expr {[diplet::rules::rule cont_size] + 2 * [diplet::rules::rule diff_enc_cont]}]
    set w [diplet::util::check_um $who w_um [dict get $params w_um] $wmin "Cnt.a + 2 x Cnt.c" \
               "one Cont across the finger; Act.a alone would allow [diplet::rules::rule diff_w_min]"]
    set lrule [expr {$type eq "nmos" ? "gate_l_min_n" : "gate_l_min_p"}]
    set l [diplet::util::check_um $who l_um [dict get $params l_um] \
               [diplet::rules::rule $lrule] [lindex [diplet::rules::cite $lrule] 0]]
    set m [diplet::util::check_count $who m [dict get $params m] 1 " input finger"]
    set n [diplet::util::check_count $who n [dict get $params n] 1 " output finger"]
    set d [diplet::util::check_count $who dummies [dict get $params dummies] 1 " dummy at each end"]
    set diode [diplet::util::check_choice $who diode [dict get $params diode] {0 1}]
    set name [dict get $params name]
    if {$name eq ""} {
        set name "mirror_[string index $type 0]_${m}x${n}_w[diplet::util::tag $w]_l[diplet::util::tag $l]_d$d"
        if {$diode} {append name _dio}
    }
    diplet::util::check_name $who name $name
    set out [dict create type $type w_um $w l_um $l m $m n $n dummies $d diode $diode name $name]

    # latch-up reach to the ring
    set plan [mirror_plan $out]
    set rule [expr {$type eq "nmos" ? "lu_ptie_dist" : "lu_ntie_dist"}]
    set reach [diplet::rules::iu_to_um [dict get $plan reach]]
    if {$reach > [diplet::rules::rule $rule] + 1e-9} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: the row's Activ reaches [diplet::util::num $reach] um from the ring, over\
             [diplet::rules::cite $rule] um (fewer fingers or a narrower w_um)"
    }
    return $out
}

# ---- finger order (pure Tcl) -------------------------------------------------------------------

# The order of M input (I) and N output (O) fingers. The device with fewer fingers takes slots
# spread evenly and mirrored about the row's centre. A slot that lies half-way between two rounds
# towards the centre, so both halves match. The two centroids then agree unless M and N are both
# odd, where they differ by half a slot over M plus half a slot over N.
proc diplet::tile::mirror_order {m n} {
    set total [expr {$m + $n}]
    if {$m <= $n} {
        lassign [list $m I O] k few many
    } else {
        lassign [list $n O I] k few many
    }
    set order [lrepeat $total $many]
    set den [expr {2 * $k}]
    for {set i 0} {$i < $k} {incr i} {
        # ideal slot ((2i + 1) total - k) / 2k, kept exact
        set num [expr {(2 * $i + 1) * $total - $k}]
        set q [expr {$num / $den}]
        set r [expr {$num - $q * $den}]
        if {2 * $r > $den} {
            incr q
        } elseif {2 * $r == $den && 2 * $num < $den * ($total - 1)} {
            incr q
        }
        lset order $q $few
    }
    return $order
}

# Mean slot of each device in ORDER (a list of I and O), as {I x O x}.
proc diplet::tile::mirror_centroids {order} {
    set out [dict create]
    foreach dev {I O} {
        set slots [lsearch -all -exact $order $dev]
        set sum 0
        foreach s $slots {incr sum $s}
        dict set out $dev [expr {double($sum) / [llength $slots]}]
    }
    return $out
}

# ---- plan (pure Tcl) ----------------------------------------------------------------------------

# The row in internal units with its lower left at 0 0: shapes, port labels, gate pitch, the order
# of the gates (D, I or O each), the centres of the gates, and the reach of its Activ to the ring.
# The vertical plan is the finger leaf's, with the G bar above the diffusion, the S bar below and
# the R bar (the dummy gates) under S. Both drain bars lie on Metal2 over the drain straps, DI above
# DO, and G and S have Metal2 twins, so that every terminal can be reached over the ring.
proc diplet::tile::mirror_plan {params} {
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
    set m2s  [$R mn_space]
    set va   [$R magic_via_area]
    set sw   [expr {[$R via1_size] + 2 * [$R m1_endcap_via1]}]
    set hd   [expr {[$R via1_size] + 2 * [$R mn_endcap_via]}]
    set hb   [expr {$cw + 2 * $pe}]
    set pw   [expr {max($L, $hb)}]

    # gates: the left dummies, two gates a finger, the right dummies
    set fingers [mirror_order $m $n]
    set gates [concat [lrepeat $dummies D] {*}[lmap f $fingers {list $f $f}] [lrepeat $dummies D]]
    set ng [llength $gates]
    set order [concat [lrepeat $dummies D] $fingers [lrepeat $dummies D]]

    # gate pitch and end columns
    set p   [expr {$L + 2 * $cf + $cw}]
    set ext [expr {$cc + $cw + $cf}]
    if {$ext < [$R diff_ext_gate]} {error "mirror: end diffusion under Act.c"}
    if {$p - $sw < $m1s} {error "mirror: Metal1 straps closer than M1.b"}
    if {$p - $pw < [$R poly_space]} {error "mirror: poly pads closer than Gat.b"}
    set X [expr {2 * $ext + $ng * $L + ($ng - 1) * ($p - $L)}]

    # The straps are lengthened evenly past the Activ for M1.d and for both drain bars, which keep
    # Mn.b from the twins (the twins lie M1.b from the straps' ends).
    set st1 [expr {$cc - $m1e}]
    set st2 [expr {$W - $cc + $m1e}]
    set stmin [expr {int(ceil([diplet::rules::area_iu2 m1_area_min] / $sw - 1e-9))}]
    set stmin [expr {max($stmin, 2 * $hd + $m2s + 2 * ($m2s - $m1s))}]
    if {$st2 - $st1 < $stmin} {
        set pad [expr {($stmin - ($st2 - $st1) + 1) / 2}]
        set st1 [expr {$st1 - $pad}]
        set st2 [expr {$st2 + $pad}]
    }
    set g1 [expr {$st2 + $m1s}]
    set g2 [expr {$g1 + $hb}]
    set s2 [expr {$st1 - $m1s}]
    set s1 [expr {$s2 - $hb}]
    set r2 [expr {$s1 - $m1sw}]
    set r1 [expr {$r2 - $hb}]
    if {$g1 + $pe - $W < [$R pcont_sp_diff]} {error "mirror: gate contact closer than Cnt.e"}
    set bars [dict create \
        DI [list 0 [expr {$g1 - $m2s - $hd}] $X [expr {$g1 - $m2s}]] \
        DO [list 0 [expr {$s2 + $m2s}] $X [expr {$s2 + $m2s + $hd}]]]

    set shapes {}
    if {$type eq "pmos"} {
        set nw [$R nwell_enc_pdiff]
        lappend shapes [list nwell [expr {-$nw}] [expr {-$nw}] [expr {$X + $nw}] [expr {$W + $nw}]]
    }
    lappend shapes [list $diff 0 0 $X $W]

    # gates up to G, dummies down to R
    set centres [dict create I {} O {}]
    for {set k 0} {$k < $ng} {incr k} {
        set gx [expr {$ext + $k * $p}]
        set px1 [expr {$gx - ($pw - $L) / 2}]
        set px2 [expr {$px1 + $pw}]
        set cx1 [expr {$px1 + ($pw - $cw) / 2}]
        if {[lindex $gates $k] eq "D"} {
            lappend shapes [list poly $gx $r1 [expr {$gx + $L}] [expr {$W + [$R poly_endcap]}]]
            lappend shapes [list poly $px1 $r1 $px2 $r2]
            lappend shapes [list pc $cx1 [expr {$r1 + $pe}] [expr {$cx1 + $cw}] [expr {$r1 + $pe + $cw}]]
        } else {
            lappend shapes [list poly $gx [expr {-[$R poly_endcap]}] [expr {$gx + $L}] $g2]
            lappend shapes [list poly $px1 $g1 $px2 $g2]
            lappend shapes [list pc $cx1 [expr {$g1 + $pe}] [expr {$cx1 + $cw}] [expr {$g1 + $pe + $cw}]]
            dict lappend centres [lindex $gates $k] [expr {$gx + $L / 2.0}]
        }
    }

    # diffusion columns, drains mid-finger
    set vias {}
    set gcols {}
    set scols {}
    set icols {}
    for {set j 0} {$j <= $ng} {incr j} {
        if {$j == 0} {
            set c1 $cc
        } else {
            set c1 [expr {$ext + ($j - 1) * $p + $L + $cf}]
        }
        set k [expr {$j - $dummies}]
        if {$k > 0 && $k < 2 * ($m + $n) && $k % 2 == 1} {
            set net [expr {[lindex $fingers [expr {$k / 2}]] eq "I" ? "DI" : "DO"}]
        } else {
            set net S
        }
        set cx [expr {$c1 + $cw / 2}]
        lappend shapes [list $dcont $c1 $cc [expr {$c1 + $cw}] [expr {$W - $cc}]]
        set sx1 [expr {$cx - $sw / 2}]
        set sx2 [expr {$sx1 + $sw}]
        if {$net eq "S"} {
            lappend shapes [list m1 $sx1 $s1 $sx2 $st2]
            if {$k >= 0 && $k <= 2 * ($m + $n)} {lappend scols $cx}
        } else {
            lappend shapes [list m1 $sx1 $st1 $sx2 $st2]
            lassign [dict get $bars $net] - by1 - by2
            lappend vias [list $cx [expr {($by1 + $by2) / 2}]]
            if {$net eq "DI" && $diode} {
                lappend shapes [list m2 $sx1 $by1 $sx2 $g2]
                lappend icols $sx1 $sx2
            }
        }
        if {$k > 0 && $k < 2 * ($m + $n)} {lappend gcols $cx}
    }

    # twins and bars with their Via1
    set gy [expr {($g1 + $g2) / 2}]
    set sy [expr {($s1 + $s2) / 2}]
    foreach cx $gcols {lappend vias [list $cx $gy]}
    foreach cx $scols {lappend vias [list $cx $sy]}
    foreach v $vias {
        lassign $v cx cy
        set h [expr {$va / 2}]
        lappend shapes [list via1 [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx - $h + $va}] [expr {$cy - $h + $va}]]
    }
    # A diode's DI is no port, so its bar spans only the input fingers, away from the DO straps.
    if {$diode} {
        lassign [dict get $bars DI] - by1 - by2
        dict set bars DI [list [tcl::mathfunc::min {*}$icols] $by1 [tcl::mathfunc::max {*}$icols] $by2]
    }
    set ports [list \
        [list G  m2 0 $g1 $X $g2] \
        [list S  m2 0 $s1 $X $s2] \
        [list DI m2 {*}[dict get $bars DI]] \
        [list DO m2 {*}[dict get $bars DO]] \
        [list R  m1 0 $r1 $X $r2]]
    lappend shapes [list m1 0 $g1 $X $g2] [list m1 0 $s1 $X $s2]
    set labels {}
    foreach b $ports {
        lassign $b pname layer x1 y1 x2 y2
        lappend shapes [list $layer $x1 $y1 $x2 $y2]
        if {$pname eq "DI" && $diode} continue
        lappend labels [list $pname [expr {$layer eq "m1" ? "metal1" : "metal2"}] $x1 $y1 $x2 $y2]
    }

    # Reach: the Activ point farthest from its nearest ring side, the ring lying its gap outside
    # the row's box.
    lassign [diplet::util::bbox_of $shapes] bx1 by1 bx2 by2
    set xc [expr {min(max(($bx1 + $bx2) / 2, 0), $X)}]
    set yc [expr {min(max(($by1 + $by2) / 2, 0), $W)}]
    set dx [expr {min($xc - $bx1, $bx2 - $xc)}]
    set dy [expr {min($yc - $by1, $by2 - $yc)}]
    set reach [expr {min($dx, $dy) + [diplet::rules::um_to_iu [ring_gap]]}]

    set shapes [diplet::util::shift $shapes [expr {-$bx1}] [expr {-$by1}]]
    set labels [diplet::util::shift $labels [expr {-$bx1}] [expr {-$by1}] 2]
    dict for {dev xs} $centres {
        dict set centres $dev [lmap x $xs {expr {$x - $bx1}}]
    }
    return [dict create shapes $shapes labels $labels pitch $p gates $gates order $order \
                centres $centres reach $reach]
}

# ---- drawing (Magic) ----------------------------------------------------------------------------

proc diplet::tile::mirror_describe {params plan ring} {
    set m [dict get $params m]
    set n [dict get $params n]
    set w [dict get $params w_um]
    lassign [lmap v [dict get $ring inner_at_um] {diplet::rules::um_to_iu $v}] ix
    set centroid [dict create]
    foreach dev {I O} {
        set xs [dict get $plan centres $dev]
        set mean [expr {([tcl::mathop::+ {*}$xs]) / [llength $xs] + $ix}]
        dict set centroid $dev [diplet::rules::iu_to_um $mean]
    }
    set p [dict get $plan pitch]
    return [dict create \
        cell               [dict get $params name] \
        row                [dict get $ring inner] \
        type               [dict get $params type] \
        device             [expr {[dict get $params type] eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}] \
        w_um               $w \
        l_um               [dict get $params l_um] \
        m                  $m \
        n                  $n \
        dummies            [dict get $params dummies] \
        diode              [dict get $params diode] \
        gates_in           [expr {2 * $m}] \
        gates_out          [expr {2 * $n}] \
        w_in_um            [expr {2 * $m * $w}] \
        w_out_um           [expr {2 * $n * $w}] \
        order              [join [dict get $plan order] { }] \
        pitch_um           [diplet::rules::iu_to_um $p] \
        finger_pitch_um    [diplet::rules::iu_to_um [expr {2 * $p}]] \
        centroid_um        $centroid \
        centroid_offset_um [expr {[dict get $centroid O] - [dict get $centroid I]}] \
        tap                [dict get $ring tap] \
        net                [dict get $ring net] \
        bbox_um            [dict get $ring bbox_um] \
        ports              [dict keys [dict get $ring terminals]] \
        terminals          [dict get $ring terminals]]
}

proc diplet::tile::mirror_draw {params} {
    set plan [mirror_plan $params]
    set name [dict get $params name]
    set row ${name}_row
    diplet::util::claim mirror $row $params
    diplet::util::open_cell $row
    diplet::util::paint_shapes [dict get $plan shapes]
    diplet::util::label_ports [dict get $plan labels]

    set tap [expr {[dict get $params type] eq "nmos" ? "ptap" : "ntap"}]
    set ring [diplet::tile::ring name $name inner $row tap $tap net B connect R]

    # Metal2 terminals run on over the ring to both sides of the cell, so a block reaches them
    # there as well as from above.
    lassign [lmap v [dict get $ring bbox_um] {diplet::rules::um_to_iu $v}] - - cx2
    diplet::util::focus $name
    set terms [dict get $ring terminals]
    dict for {pname t} $terms {
        if {[dict get $t layer] ne "metal2"} continue
        lassign [lmap v [dict get $t rect_um] {diplet::rules::um_to_iu $v}] - y1 - y2
        set rect [list 0 $y1 $cx2 $y2]
        diplet::util::paint_shapes [list [list m2 {*}$rect]]
        dict set terms $pname rect_um [diplet::util::rect_um $rect]
    }
    dict set ring terminals $terms
    return [mirror_describe $params $plan $ring]
}

proc diplet::tile::mirror {args} {
    set params [diplet::util::parse_params mirror [mirror_defaults] $args]
    set params [mirror_check $params]
    set name [dict get $params name]
    if {[diplet::util::claim mirror $name $params]} {
        return [diplet::util::recorded $name]
    }
    if {[catch {mirror_draw $params} result opts]} {
        diplet::util::drop_cell $name
        diplet::util::drop_cell ${name}_row
        return -options $opts $result
    }
    diplet::util::close_cell $name $params $result
    return $result
}
