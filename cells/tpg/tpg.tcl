# ==========================================================================================
# tpg.tcl  triangle pulse generator with its comparator and start logic
# ==========================================================================================

# The row helpers of lib/diplet/place.tcl are called by their plain names.
namespace eval diplet::cell {
    namespace path ::diplet::place
}

# Devices (schematic name, type, finger width, length, fingers, rows, and which schematic nets go
# on the row's S, D and G) and the floorplan's spacings. Rows of a split device are named _a and _b.
# A bar plan lists the Metal2 bars over a row's diffusion, in um from its S edge. The fast nets
# (OUT, A, nd) get few bars with wide gaps, which keeps their coupling low.
proc diplet::cell::tpg_defaults {} {
    return [dict create \
        devices {
            po    pmos 5 0.5  48 2  VDD ps  IBP
            pd    pmos 5 0.5  2  1  VDD IBP IBP
            ms    pmos 5 0.13 16 1  ps  A   RST
            c1p   pmos 6 0.13 4  1  VDD a1  A
            c1bp  pmos 6 0.13 4  1  VDD a1b A
            c2p   pmos 6 0.13 4  1  VDD U   a1b
            g1p   pmos 2 0.13 1  1  VDD g1  GO
            g2p   pmos 4 0.13 1  1  VDD g2  g1
            r1p   pmos 4 0.13 2  1  VDD RST g2
            r2p   pmos 4 0.13 2  1  VDD RST EN
            slibp pmos 1 0.13 1  1  VDD IBP EN
            no    nmos 5 0.5  64 2  VSS nd  IBN
            nd    nmos 5 0.5  2  1  VSS IBN IBN
            chg   nmos 5 0.13 12 1  OUT A   a1
            dis   nmos 5 0.13 12 1  nd  OUT U
            clo   nmos 5 0.13 2  1  VSS OUT RST
            c1n   nmos 3 0.13 4  1  VSS a1  A
            c1bn  nmos 3 0.13 4  1  VSS a1b A
            c2n   nmos 3 0.13 4  1  VSS U   a1b
            rsa   nmos 2 0.13 1  1  VSS A   RST
            g1n   nmos 1 0.13 1  1  VSS g1  GO
            g2n   nmos 2 0.13 1  1  VSS g2  g1
            r1n   nmos 4 0.13 2  1  r1  RST g2
            r2n   nmos 4 0.13 2  1  VSS r1  EN
            slibn nmos 1 0.13 1  1  VSS IBN ENB
        } \
        cap           {Ct 8.1 8.1 OUT VSS} \
        ports         {VDD VSS OUT GO EN ENB IBN IBP} \
        probes        {A a1 a1b U RST ps nd} \
        ptap_gap_um   0.4 \
        np_gap_um     1.0 \
        line_w_um     1.0 \
        pin_w_um      0.3 \
        bus_w_um      0.4 \
        trunk_w_um    1.4 \
        plan {
            bands {
                NC {{no_b r2n r1n}}
                NB {{no_a nd} {slibn g1n}}
                NA {{dis chg clo c1n c1bn rsa c2n g2n}}
                PC {{ms c1p c1bp c2p r2p r1p}}
                PB {{po_b pd}}
                PA {{po_a g2p g1p slibp}}
            }
            band_x_um {PC -1.28}
            bars_um {
                mirror  {S 0.10 1.05 D 1.75 3.00}
                chg     {D 1.75 3.00 S 3.70 4.90}
                dis     {S 0.10 1.20 D 1.90 4.30}
                clo     {D 3.70 4.90}
            }
            bar_rows {
                po_a mirror  po_b mirror  ms mirror  no_a mirror  no_b mirror
                chg  chg     dis  dis     clo clo
            }
            lines_um {
                VDD {-22.6 -20.6 -17.6 -15.1 -11.0 -7.0 -4.0 -1.1}  {po_a po_b VDD}
                ps  {-19.1 -13.6 -8.5 -5.5 -2.5}                    {po_a po_b ms}
                A   {-12.1 -10.0}                                   {ms chg}
                A   {-4.0}                                          {ms}
                nd  {-5.2 -1.2}                                     {dis no_a no_b}
                nd  {-26.4 -14.4}                                   {no_a no_b}
                VSS {-30.3 -24.9 -18.9 -12.9 -6.9 -3.2}             {no_a no_b VSS}
            }
            cap_plus_um {-3.0 0.5}
            r1_track_um {0.3 0.8}
            bus_y_um {
                IBN 7.72  ENB 10.75  A 20.4  a1 25.1  U 25.8  RST 26.5  a1b 27.2  EN 27.9
                IBP 43.0  g1 44.0  g2 45.3  GO 46.6
            }
            edge_buses {GO EN ENB IBN IBP}
            pins_um {
                {IBN -29.1  {g no_b} {bus IBN} {g no_a}}
                {IBN -35.44 {d nd} {g nd}}
                {IBN -38.44 {d slibn} {bus IBN}}
                {ENB -38.44 {g slibn} {bus ENB}}
                {GO  -39.14 {g g1n} {bus GO}}
                {g1  -38.34 {d g1n} {bus g1}}
                {g2  -37.64 {g r1n} {g r1p} {bus g2}}
                {RST -36.74 {d r1n} {d r1p} {bus RST}}
                {g1  -41.38 {g g2n} {bus g1}}
                {g2  -40.58 {d g2n} {bus g2}}
                {EN  -33.34 {g r2n} {g r2p} {bus EN}}
                {EN  -36.04 {g slibp} {bus EN}}
                {IBP -35.49 {d slibp} {bus IBP}}
                {GO  -31.94 {g g1p} {bus GO}}
                {g1  -31.94 {d g1p} {bus g1}}
                {g1  -27.74 {g g2p} {bus g1}}
                {g2  -27.04 {d g2p} {bus g2}}
                {IBP -28.54 {d pd} {g pd} {bus IBP}}
                {IBP -24.4  {g po_a} {bus IBP}}
                {a1  -14.5  {g chg} {bus a1}}
                {a1  -22.5  {d c1n} {bus a1}}
                {A   -24.0  {g c1n} {bus A}}
                {a1  -16.0  {d c1p} {bus a1}}
                {A   -17.5  {g c1p} {bus A}}
                {a1b -28.0  {d c1bn} {bus a1b}}
                {A   -29.5  {g c1bn} {bus A}}
                {a1b -21.0  {d c1bp} {bus a1b}}
                {A   -22.5  {g c1bp} {bus A}}
                {RST -19.5  {g clo} {bus RST}}
                {A   -32.8  {d rsa} {bus A}}
                {RST -32.8  {g rsa} {bus RST}}
                {a1b -36.5  {g c2n} {bus a1b}}
                {U   -37.5  {d c2n} {bus U}}
                {a1b -27.5  {g c2p} {bus a1b}}
                {U   -26.0  {d c2p} {bus U}}
                {U   -1.5   {g dis} {bus U}}
                {RST -32.0  {d r2p} {bus RST}}
                {RST -7.0   {g ms} {bus RST}}
            }
            bus_line_um {A -10.0}
        }]
}

# Refuse a table or a spacing that cannot be drawn legally, and return the parameters with the
# device table parsed into a dict (pure Tcl).
proc diplet::cell::tpg_check {params} {
    set who tpg
    set um ::diplet::rules::rule
    set devs [devices $who [dict get $params devices]]
    dict set params devs $devs

    # rows named in the plan
    set placed {}
    dict for {band groups} [dict get $params plan bands] {
        foreach group $groups {lappend placed {*}$group}
    }
    set want {}
    dict for {name dev} $devs {
        if {[dict get $dev rows] == 2} {lappend want ${name}_a ${name}_b} else {lappend want $name}
    }
    foreach inst $want {
        if {$inst ni $placed} {
            return -code error -errorcode {DIPLET PARAM} "$who: row $inst has no place in the plan"
        }
    }
    foreach inst $placed {
        if {$inst ni $want} {
            return -code error -errorcode {DIPLET PARAM} "$who: the plan places $inst, which is no row"
        }
    }

    # band offsets
    dict for {band xu} [dict get $params plan band_x_um] {
        if {![dict exists $params plan bands $band]} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: band_x_um names $band, which is no band"
        }
        if {![string is double -strict $xu] || $xu > 0 || ![diplet::rules::on_grid $xu]} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: band_x_um $band '$xu' is not a grid point at or left of 0 um"
        }
    }

    # Bar plans. An S bar near the finger's own Metal2 D bar would short S to D, so it must
    # keep Mn.e from it.
    set gap [diplet::rules::um_to_iu [$um mn_space_wide]]
    dict for {inst plan} [dict get $params plan bar_rows] {
        if {$inst ni $placed} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: bar_rows names $inst, which is no placed row"
        }
        if {![dict exists $params plan bars_um $plan]} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: $inst takes bar plan '$plan', which is not in bars_um"
        }
        set name [expr {[dict exists $devs $inst] ? $inst : [string range $inst 0 end-2]}]
        set geo [diplet::leaf::finger_shapes [dict get $devs $name finger]]
        foreach l [dict get $geo labels] {
            if {[lindex $l 0] eq "D"} {lassign [lrange $l 2 5] - d1 - d2}
        }
        foreach shape [dict get $geo shapes] {
            if {[lindex $shape 0] in {ndiff pdiff}} {set base [lindex $shape 2]}
        }
        foreach {t u1 u2} [dict get $params plan bars_um $plan] {
            if {$t ni {S D} || ![string is double -strict $u1] || ![string is double -strict $u2]
                    || $u1 >= $u2} {
                return -code error -errorcode {DIPLET PARAM} \
                    "$who: bar plan $plan has a bar '$t $u1 $u2' that is no bar"
            }
            set y1 [expr {$base + [diplet::rules::um_to_iu $u1]}]
            set y2 [expr {$base + [diplet::rules::um_to_iu $u2]}]
            if {$t eq "S" && $y1 < $d2 + $gap && $y2 > $d1 - $gap} {
                set msg "the S bar $u1 to $u2 um of bar plan $plan comes within Mn.e"
                return -code error -errorcode {DIPLET PARAM} \
                    "$who: $msg [$um mn_space_wide] of $inst's D bar"
            }
        }
    }

    # spacings
    set need [expr {[$um psd_space] + 2 * [$um psd_enc_pw]}]
    diplet::util::check_um $who ptap_gap_um [dict get $params ptap_gap_um] $need "pSD.b + 2 x pSD.c1"
    diplet::util::check_um $who np_gap_um [dict get $params np_gap_um] [$um nbl_sp_pdiff] NBL.f
    diplet::util::check_um $who pin_w_um [dict get $params pin_w_um] \
        [expr {[$um vian_size] + 2 * [$um mn_endcap_via]}] "Vn.a + 2 x Mn.c1"
    foreach key {line_w_um bus_w_um trunk_w_um} {
        diplet::util::check_um $who $key [dict get $params $key] [$um mn_w_min] Mn.a
    }

    # capacitor
    lassign [dict get $params cap] name w l top bottom
    diplet::util::check_name $who "cap name" $name
    foreach net [list $top $bottom] {diplet::util::check_name $who "$name net" $net}
    diplet::leaf::cmim_unit_check [dict create w_um $w l_um $l name {}]
    return $params
}

# ---- floorplan ------------------------------------------------------------------------------

# The generator's rows in six bands, with x = 0 at the right edge. From the bottom: the discharge
# mirror's output in two rows (NC and NB) with its diode, the switches and the comparator's NMOS
# rows (NA), then the PMOS rows turned over (PC: start switch and comparator), and the charge
# mirror's output in two rows with its diode (PB and PA). The current path runs down the right
# side, so its Metal3 lines stay short, and the logic fills the left side.
#   PA  slibp g1p g2p | po_a                     VDD trunk along the top edge
#   PB            pd  | po_b
#   PC  r1p r2p c2p c1bp c1p | ms                gates down, facing NA
#   NA  g2n c2n rsa c1bn c1n clo | chg | dis     gates up; OUT runs along chg into clo and dis
#   NB  slibn/g1n nd  | no_a
#   NC  r1n r2n       | no_b                     VSS trunk along the bottom edge
# Band PC starts left of the edge (band_x_um), so that ms lies over chg and the A lines between
# them stay short. The capacitor lies over NA and PC, its plates brought down in the gap between
# them.
proc diplet::cell::tpg_floorplan {params} {
    set gp  [to_iu [dict get $params ptap_gap_um]]
    set gnp [to_iu [dict get $params np_gap_um]]
    set bands [dict get $params plan bands]
    set hmax [dict create]
    dict for {band groups} $bands {
        set h 0
        foreach inst [lindex $groups 0] {set h [expr {max($h, [row $inst hgt])}]}
        dict set hmax $band $h
    }
    set y [dict create]
    dict set y NC 0
    dict set y NB [expr {[dict get $hmax NC] + $gp}]
    dict set y NA [expr {[dict get $y NB] + [dict get $hmax NB] + $gp + [dict get $hmax NA]}]
    dict set y PC [expr {[dict get $y NA] + $gnp + [dict get $hmax PC]}]
    dict set y PB [dict get $y PC]
    dict set y PA [expr {[dict get $y PB] + [dict get $hmax PB]}]
    set how {NC {0 bottom} NB {0 bottom} NA {0 top} PC {v top} PB {0 bottom} PA {0 bottom}}
    dict for {band groups} $bands {
        lassign [dict get $how $band] orient align
        set gap [expr {[string index $band 0] eq "N" ? $gp : 0}]
        set x0 0
        if {[dict exists $params plan band_x_um $band]} {
            set x0 [to_iu [dict get $params plan band_x_um $band]]
        }
        set x [row_out [lindex $groups 0] $x0 -1 [dict get $y $band] $orient $gap $align]
        # further groups are columns of small rows stacked from the band's base
        foreach column [lrange $groups 1 end] {
            set x [expr {$x - $gap}]
            set yy [dict get $y $band]
            set left $x
            foreach inst $column {
                set left [expr {min($left, [row_out $inst $x -1 $yy $orient $gap $align])}]
                set yy [expr {$align eq "top" ? $yy - [row $inst hgt] - $gap : $yy + [row $inst hgt] + $gap}]
            }
            set x $left
        }
    }
    foreach inst [row_names] {row_holes $inst}
    set x1 0; set y2 0
    foreach inst [row_names] {
        set x1 [expr {min($x1, [row $inst x0])}]
        set y2 [expr {max($y2, [row $inst y0] + [row $inst hgt])}]
    }
    return [dict create y $y left $x1 top $y2]
}

# ---- current path ---------------------------------------------------------------------------

# Bottom of row INST's diffusion in block coordinates (rows that are not turned over).
proc diplet::cell::tpg_diff_y {inst} {
    return [expr {[dcy $inst] - [to_iu [row $inst w_um]] / 2}]
}

# Supplies, the bars over the current path's rows, OUT from clo over chg to dis and on to the
# right edge, and the Metal3 lines between rows. Returns the bars, trunks and lines by net.
proc diplet::cell::tpg_route_main {params fp} {
    set left [dict get $fp left]
    set lw [to_iu [dict get $params line_w_um]]
    set tw [to_iu [dict get $params trunk_w_um]]
    set e1 [rule_iu m1_endcap_via1]
    set out [dict create]

    # source jumpers of the rail-side rows
    set slab [dict create]
    foreach inst [row_names] {
        if {[row $inst S] eq [row $inst ring_net]} {dict set slab $inst [slab $inst]}
    }

    # bars over the current path's rows
    set plans [dict get $params plan bars_um]
    set bars [dict create]
    dict for {inst plan} [dict get $params plan bar_rows] {
        dict set bars $inst [main_bars $inst [dict get $plans $plan]]
    }

    # OUT: chg's OUT bars meet those of clo and dis wherever their heights overlap
    set wmin [rule_iu mn_w_min]
    foreach inst {clo dis} {
        set joins 0
        foreach {cn c} [dict get $bars chg] {
            if {$cn ne "OUT"} continue
            foreach {rn r} [dict get $bars $inst] {
                if {$rn ne "OUT"} continue
                set y1 [expr {max([lindex $c 1], [lindex $r 1])}]
                set y2 [expr {min([lindex $c 3], [lindex $r 3])}]
                if {$y2 - $y1 < $wmin} continue
                set x1 [expr {min([lindex $c 2], [lindex $r 2])}]
                set x2 [expr {max([lindex $c 0], [lindex $r 0])}]
                diplet::route::wire m2 OUT [list $x1 $y1 $x2 $y2]
                incr joins
            }
        }
        if {!$joins} {error "tpg: no OUT bar of $inst overlaps one of chg by Mn.a"}
    }
    set edge {}
    foreach {rn r} [dict get $bars dis] {
        if {$rn ne "OUT"} continue
        set edge [diplet::route::wire m2 OUT [list [lindex $r 2] [lindex $r 1] 0 [lindex $r 3]]]
    }
    dict set out OUT $edge

    # VSS trunk over the bottom rows' jumpers
    set s0 [lindex [dict get $slab no_b] 0]
    set vss [list $left [expr {[lindex $s0 1] - $e1}] 0 [expr {[lindex $s0 3] + $e1}]]
    diplet::route::wire m2 VSS $vss
    foreach inst {no_b r2n} {
        foreach v [dict get $slab $inst] {diplet::route::via via1 VSS $v}
    }
    dict set out VSS $vss

    # VDD trunk along the top edge
    set ty1 [expr {[dict get $fp top] + [rule_iu mn_space_wide]}]
    set vdd [diplet::route::stack VDD [list $left $ty1 0 [expr {$ty1 + $tw}]] m2 m3]
    dict set out VDD $vdd
    dict set out top [lindex $vdd 3]

    # Metal3 lines between the rows
    set lines [dict create]
    foreach {net xs rows} [dict get $params plan lines_um] {
        set b {}
        foreach r $rows {
            if {$r eq "VDD"} {
                lappend b VDD $vdd
            } elseif {$r eq "VSS"} {
                lappend b VSS $vss
            } else {
                lappend b {*}[dict get $bars $r]
            }
        }
        foreach xu $xs {
            dict lappend lines $net [diplet::route::line $net m3 [to_iu $xu] $lw $b]
        }
    }
    dict set out lines $lines
    dict set out bars $bars
    return $out
}

# ---- capacitor ------------------------------------------------------------------------------

# The capacitor over NA and PC with both plates' pads in the gap between the bands. The top plate
# meets dis's uppermost OUT bar through a Metal3 line; the bottom plate's pad steps down on Metal1 to
# the ring below it. Returns the pads and the Metal3 line.
proc diplet::cell::tpg_cap {params fp main} {
    lassign [dict get $params cap] name w l top bottom
    set cd [diplet::leaf::cmim_unit w_um $w l_um $l]
    lassign [dict get $params plan cap_plus_um] xu dyu
    set yna [dict get $fp y NA]
    set xp [to_iu $xu]
    set yc [expr {$yna + [to_iu $dyu]}]
    set p [lmap v [dict get $cd terminals PLUS rect_um] {to_iu $v}]
    set x0 [expr {$xp - ([lindex $p 0] + [lindex $p 2]) / 2}]
    set y0 [expr {$yc - ([lindex $p 1] + [lindex $p 3]) / 2}]
    set t [cap $cd $x0 $y0 0]

    # bottom plate to the ring below
    lassign [dict get $t MINUS] mx1 my1 mx2 my2
    set mx [expr {($mx1 + $mx2) / 2}]
    set my [expr {($my1 + $my2) / 2}]
    set v [diplet::route::cut $mx $my]
    set m1w [expr {[rule_iu via1_size] + 2 * [rule_iu m1_endcap_via1]}]
    set over {}
    foreach inst [row_names] {
        set x0 [row $inst x0]
        if {[row $inst tap] eq "ptap" && [row $inst y0] + [row $inst hgt] == $yna
                && $x0 <= $mx - $m1w / 2 && $mx + $m1w / 2 <= $x0 + [row $inst wid]} {
            set over $inst
        }
    }
    if {$over eq ""} {
        error "tpg: the bottom plate's pad at x [diplet::route::um $mx] lies over no ring of band NA"
    }
    diplet::route::wire m1 $bottom [diplet::route::vline $mx \
        [expr {$yna - [rule_iu cont_size] - 2 * [rule_iu diff_enc_cont]}] \
        [expr {[lindex $v 3] + [rule_iu m1_endcap_via1]}] $m1w]
    diplet::route::via via1 $bottom $v

    # top plate down to dis
    set r {}
    foreach {rn rect} [dict get $main bars dis] {
        if {$rn eq $top && ($r eq "" || [lindex $rect 3] > [lindex $r 3])} {set r $rect}
    }
    set lw [to_iu [dict get $params line_w_um]]
    set line [diplet::route::wire m3 $top [diplet::route::vline $xp [lindex $r 1] \
        [expr {$my + $lw / 2}] $lw]]
    diplet::route::via via2 $top [diplet::route::via_in $line $r]
    return [dict merge $t [dict create line $line]]
}

# ---- gates and inner nodes --------------------------------------------------------------------

# A Metal2 twin over every row's G bar. The mirrors' output twins run on over their diodes.
# Returns the twins by row.
proc diplet::cell::tpg_gates {params} {
    set tw [dict create]
    foreach {out diode} {po_b pd no_a nd} {
        dict set tw $out [twin $out [lindex [term $diode G] 0]]
        gate_vias $diode 1
    }
    foreach inst [row_names] {
        if {$inst in {po_b pd no_a nd}} continue
        dict set tw $inst [twin $inst {} {} [expr {[row $inst w_um] >= 5 ? 2 : 1}]]
    }
    dict set tw pd [dict get $tw po_b]
    dict set tw nd [dict get $tw no_a]

    # r1 between r1n's sources and r2n's drains, below r1n's D bar
    lassign [dict get $params plan r1_track_um] u1 u2
    set y [tpg_diff_y r1n]
    track r1 [expr {$y + [to_iu $u1]}] [expr {$y + [to_iu $u2]}] r1n S r2n D
    return $tw
}

# ---- logic: Metal3 pins to Metal4 buses -------------------------------------------------------

# Metal3 rectangles that pins keep clear of: the current path's lines, the capacitor's plate
# stacks and the VDD trunk. Returns {net rect ...}.
proc diplet::cell::tpg_keepout {main caps} {
    set out {}
    dict for {net ls} [dict get $main lines] {
        foreach l $ls {lappend out $net $l}
    }
    lappend out OUT [dict get $caps line]
    # The plates' Metal3 pads are smaller than their Metal2 pads, which stand in for them.
    lappend out OUT [dict get $caps PLUS] VSS [dict get $caps MINUS]
    lappend out VDD [dict get $main VDD]
    return $out
}

# The first x from HINT outward (5 nm steps, within the M2 stops' common span) at which a pin of
# NET through STOPS keeps Mn.e from every rectangle in KEEP that it does not overlap on its own net.
proc diplet::cell::tpg_pin_x {net hint w stops keep} {
    set m [expr {[rule_iu magic_via_area] / 2 + [rule_iu mn_endcap_via]}]
    set lo -1000000000; set hi 1000000000
    foreach s $stops {
        if {[lindex $s 0] eq "m2"} {
            lassign [lindex $s 1] x1 - x2
            set lo [expr {max($lo, $x1 + $m)}]
            set hi [expr {min($hi, $x2 - $m)}]
        }
    }
    if {$lo > $hi} {
        return -code error "tpg: the stops of the $net pin near [diplet::route::um $hint] share no column"
    }
    set hint [expr {min(max($hint, $lo), $hi)}]
    set sp [rule_iu mn_space_wide]
    for {set k 0} {$k <= $hi - $lo} {incr k} {
        foreach x [list [expr {$hint + $k}] [expr {$hint - $k}]] {
            if {$x < $lo || $x > $hi} continue
            set line [dict get [diplet::route::pin_check $net m3 $x $w $stops] line]
            set free 1
            foreach {n r} $keep {
                if {$n eq $net && [diplet::route::isect $r $line] ne ""} continue
                if {[diplet::route::isect [diplet::route::grow $r $sp] $line] ne ""} {
                    set free 0
                    break
                }
            }
            if {$free} {return $x}
        }
    }
    return -code error "tpg: no room for the $net pin near [diplet::route::um $hint]"
}

# Pins from the rows' gate twins and D bars to the buses, as the plan lists them, then the buses
# across their pins (and to the left edge for the ports). Returns the buses by net.
proc diplet::cell::tpg_route_logic {params fp main caps tw} {
    set plan [dict get $params plan]
    set pw [to_iu [dict get $params pin_w_um]]
    set bw [to_iu [dict get $params bus_w_um]]
    set keep [tpg_keepout $main $caps]
    set ys [dict create]
    dict for {net y} [dict get $plan bus_y_um] {dict set ys $net [to_iu $y]}
    set xs [dict create]
    foreach pin [dict get $plan pins_um] {
        set net [lindex $pin 0]
        set stops {}
        foreach w [lrange $pin 2 end] {
            lassign $w kind a
            switch $kind {
                g   {lappend stops [list m2 [dict get $tw $a]]}
                d   {lappend stops [list m2 [term $a D]]}
                bus {lappend stops [list m4 [dict get $ys $a]]}
                default {error "tpg: pin stop '$w' is no stop"}
            }
        }
        set x [tpg_pin_x $net [to_iu [lindex $pin 1]] $pw $stops $keep]
        lappend keep $net [diplet::route::pin $net m3 $x $pw $stops]
        foreach w [lrange $pin 2 end] {
            if {[lindex $w 0] eq "bus"} {dict lappend xs [lindex $w 1] $x}
        }
    }
    foreach {net xu} [dict get $plan bus_line_um] {dict lappend xs $net [to_iu $xu]}
    set h [expr {[rule_iu magic_via_area] / 2 + [rule_iu mn_endcap_via]}]
    foreach net [dict get $plan edge_buses] {dict lappend xs $net [expr {[dict get $fp left] + $h}]}
    set buses [dict create]
    dict for {net list} $xs {
        dict set buses $net [diplet::route::bus $net m4 [dict get $ys $net] \
            [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] $bw]
    }
    # the A bus lands on the A line it crosses
    foreach {net xu} [dict get $plan bus_line_um] {
        foreach l [dict get $main lines $net] {
            set v [diplet::route::via_in $l [dict get $buses $net]]
            if {$v ne ""} {diplet::route::via via3 $net $v}
        }
    }
    return $buses
}

# ---- the cell -------------------------------------------------------------------------------

proc diplet::cell::tpg_draw {params} {
    diplet::place::reset
    diplet::route::reset
    rows [dict get $params devs]
    lassign [dict get $params cap] name w l
    diplet::leaf::cmim_unit w_um $w l_um $l
    diplet::util::open_cell tpg
    set fp [tpg_floorplan $params]
    bridges [bridge_reach [dict get $params ptap_gap_um]]
    set main [tpg_route_main $params $fp]
    set tw [tpg_gates $params]
    set caps [tpg_cap $params $fp $main]
    set buses [tpg_route_logic $params $fp $main $caps $tw]

    # ports on the edges, and the probed inner nets
    set left [dict get $fp left]
    set h [expr {[rule_iu magic_via_area] / 2 + [rule_iu mn_endcap_via]}]
    set where [dict create \
        VDD [list m3 [dict get $main VDD]] VSS [list m2 [dict get $main VSS]] \
        A  [list m3 [lindex [dict get $main lines A] 0]] \
        ps [list m3 [lindex [dict get $main lines ps] 0]] \
        nd [list m3 [lindex [dict get $main lines nd] 0]] \
        a1 [list m2 [dict get $tw chg]] a1b [list m2 [dict get $tw c2n]] \
        U [list m2 [dict get $tw dis]] RST [list m2 [dict get $tw ms]]]
    lassign [dict get $main OUT] - y1 x2 y2
    dict set where OUT [list m2 [list [expr {$x2 - 2 * $h}] $y1 $x2 $y2]]
    foreach net [dict get $params plan edge_buses] {
        lassign [dict get $buses $net] - y1 - y2
        dict set where $net [list m4 [list $left $y1 [expr {$left + 2 * $h}] $y2]]
    }
    labels [dict get $params ports] [dict get $params probes] $where
    diplet::route::paint_vias
    return [dict create fp $fp]
}

proc diplet::cell::tpg {args} {
    diplet::util::draw_block tpg $args
}

# Inside Magic (the build driver) the cell is drawn, and plain tclsh only loads the procs.
if {[info commands getcell] ne ""} {
    diplet::cell::tpg
}
