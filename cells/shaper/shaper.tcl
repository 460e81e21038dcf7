# ==========================================================================================
# shaper.tcl  complementary source-coupled pair with replica-biased tails
# ==========================================================================================

# The row helpers of lib/diplet/place.tcl are called by their plain names.
namespace eval diplet::cell {
    namespace path ::diplet::place
}

# Devices (schematic name, type, finger width, length, fingers, rows, and which schematic nets go
# on the row's S, D and G) and the floorplan's spacings. Rows of a split device are named _a (left)
# and _b (right). Fingers are 5 um wherever two devices must match (the schematic's rule).
proc diplet::cell::shaper_defaults {} {
    return [dict create \
        devices {
            tailn     nmos 5 0.5  24 2  VSS  tn    IBN
            swn       nmos 5 0.13 24 2  tn   csn   EN
            n1        nmos 5 0.13 12 1  csn  OUTN  gn1
            n2        nmos 5 0.13 12 1  csn  OUTP  gn2
            repn_pair nmos 5 0.13 4  1  rn1  IBN   IBN
            repn_sw   nmos 5 0.13 4  1  rn2  rn1   EN
            repn_tail nmos 5 0.5  4  1  VSS  rn2   IBN
            sen1      nmos 2 0.13 1  1  VCM  OUTN  FEED
            sen2      nmos 2 0.13 1  1  VCM  OUTP  FEED
            bp1       nmos 4 0.13 1  1  VSS  gp1   FEED
            bp2       nmos 4 0.13 1  1  VSS  gp2   FEED
            slgp1     nmos 1 0.13 1  1  VSS  gp1   ENB
            slgp2     nmos 1 0.13 1  1  VSS  gp2   ENB
            slibn     nmos 1 0.13 1  1  VSS  IBN   ENB
            slibp     nmos 1 0.13 1  1  VSS  IBP   ENB
            fn1       nmos 2 0.13 1  1  VSS  FEED  ENB
            fn2       nmos 6 0.13 2  1  VSS  FEED  GO
            fin       nmos 4 0.13 2  1  VSS  FEEDB FEED
            tailp     pmos 5 0.5  24 2  VDD  tp    IBP
            swp       pmos 5 0.13 48 2  tp   csp   ENB
            cmfb      pmos 5 0.13 60 2  VDD  csp   VCM
            p1        pmos 5 0.13 24 1  csp  OUTN  gp1
            p2        pmos 5 0.13 24 1  csp  OUTP  gp2
            repp_pair pmos 5 0.13 2  1  rp1  IBP   IBP
            repp_sw   pmos 5 0.13 2  1  rp2  rp1   ENB
            repp_tail pmos 5 0.5  2  1  VDD  rp2   IBP
            sep1      pmos 2 0.13 1  1  VCM  OUTN  FEEDB
            sep2      pmos 2 0.13 1  1  VCM  OUTP  FEEDB
            bn1       pmos 8 0.13 2  1  IBN  gn1   FEEDB
            bn2       pmos 8 0.13 2  1  IBN  gn2   FEEDB
            cbn1      pmos 8 0.13 1  1  gn1  gn1   FEED
            cbn2      pmos 8 0.13 1  1  gn2  gn2   FEED
            slgn1     pmos 1 0.13 1  1  VDD  gn1   EN
            slgn2     pmos 1 0.13 1  1  VDD  gn2   EN
            slop      pmos 1 0.13 1  1  VDD  OUTP  EN
            slon      pmos 1 0.13 1  1  VDD  OUTN  EN
            slcm      pmos 1 0.13 1  1  VDD  VCM   EN
            fp1       pmos 4 0.13 1  1  VDD  f1    ENB
            fp2       pmos 4 0.13 1  1  f1   FEED  GO
            fip       pmos 8 0.13 4  1  VDD  FEEDB FEED
        } \
        caps {
            Ccn1 20 20 gn1 C
            Ccn2 20 20 gn2 D
            Ccp1 28 28 gp1 C
            Ccp2 28 28 gp2 D
            Ccm1 14 14 VCM OUTN
            Ccm2 14 14 VCM OUTP
        } \
        ports {VDD VSS C D OUTP OUTN IBN IBP EN ENB GO} \
        probes {tn tp csn csp gn1 gn2 gp1 gp2 FEED FEEDB VCM} \
        corridor_um   2.1 \
        side_um       16.85 \
        logic_um      29.2 \
        slgp_gap_um   0.7 \
        ptap_gap_um   0.4 \
        np_gap_um     1.0 \
        main_bars_um  {S 0.10 1.05 D 1.29 2.645 S 2.885 3.835 D 4.075 4.90} \
        main_w_um     1.0 \
        pin_w_um      0.3 \
        bus_w_um      0.4 \
        gate_w_um     0.6 \
        twin_grow_um  0.5 \
        trunk_w_um    1.4 \
        plan {
            cap_rows_um {
                {{Ccn1 Ccn2 PLUS} {Ccm1 Ccm2 MINUS}}
                {{Ccp1 Ccp2 PLUS}}
            }
            vdd_m4_x_um    {21.4 24.6 27.8 34.5}
            swp_d_reach_um 26.9
            twin_reach_um  {ENB 29.65 EN 13.3 VCM 31.2 pair 1.25}
            out_strap_x_um {4.75 9.25}
            out_strap_y_um {0.76 0.26}
            island_um      {0.9 0.6 0.95}
            input_pad_um   {30.0 1.24 4.26}
            lines_um {
                tn   1.3 {5.4 8.6}                                  {tailn swn}
                csn  1.0 {3.8 7.0 10.2}                             {swn n}
                OUT  1.3 {5.4 8.6}                                  {n p}
                csp  1.0 {3.8 7.0 10.2 13.4 16.6 19.8 23.0 26.2}    {swp p cmfb}
                tp   1.0 {5.4 8.6 11.8}                             {tailp swp}
            }
            bus_y_um {
                IBP 9.0  IBN 12.0  EN 12.7  FEED 13.4  FEEDB 14.1  gp 16.1  VCM 16.8  ENB 17.9
                OUT 19.0
            }
            bus_x_um {
                IBP   -0.5   17.0
                IBN   -27.2  29.1
                EN    -31.2  -13.0
                FEED  -34.8  38.5
                FEEDB -35.6  37.4
                VCM   -41.83 41.83
                ENB   -28.0  31.2
            }
            lobe_bus_x_um {gp%n 15.0 24.6 %OUT 8.6 25.77 EN 13.0 17.7}
            segs_um {
                ENB1    slgp1         -28.15 {}
                ENB2    {slgp2 slibn} {}     {}
                EN1     slgn1         {}     {}
                EN2     slgn2         {}     {}
                ENo1    slon          {}     {}
                ENo2    slop          {}     {}
                ENcm    slcm          {}     {}
                FEEDBn1 {sep1 bn1}    {}     {}
                FEEDBn2 {sep2 bn2}    {}     {}
                FEEDs1  {sen1 bp1}    {}     -16.45
                FEEDs2  {sen2 bp2}    16.45  {}
                FEEDc1  cbn1          -16.75 {}
                FEEDc2  cbn2          {}     16.75
                repn_sw repn_sw       {}     {}
                repp_sw repp_sw       {}     {}
                slibp   slibp         {}     20.15
                ENBf    fn1           {}     {}
                ENBp    fp1           {}     {}
                GOn     fn2           {}     {}
                GOp     fp2           {}     {}
                FEEDi   fin           {}     {}
                FEEDp   fip           {}     {}
            }
            tracks_um {
                rn1 2.1   2.7   repn_pair S repn_sw   D
                rn2 4.6   5.2   repn_sw   S repn_tail D
                rp2 42.55 43.15 repp_sw   S repp_tail D
                rp1 45.85 46.45 repp_pair S repp_sw   D
                f1  19.6  20.2  fp1       D fp2       S
            }
            gn_reach_um 26.05
            gn_jogs_um {slgn D 17.93 cbn S 13.99 bn D 25.9}
            lobe_pins_um {
                {IBN   27.2  {m1 bn%n S} {bus IBN}}
                {FEEDB 26.4  {seg FEEDBn%n} {bus FEEDB}}
                {VCM   22.8  {m1 sep%n S} {bus VCM}}
                {%OUT  21.6  {m2 sep%n D} {bus OUT}}
                {VCM   18.9  {m1 sen%n S} {bus VCM}}
                {%OUT  18.3  {m2 sen%n D} {m2 %lo D} {bus OUT}}
                {gp%n  21.0  {m2 bp%n D} {bus gp}}
                {gp%n  24.6  {m2 slgp%n D} {bus gp}}
                {ENB   28.0  {seg ENB%n} {bus ENB}}
                {EN    17.7  {seg EN%n} {seg ENo%n} {bus EN}}
                {EN    13.0  {twin EN} {bus EN}}
                {gp%n  15.0  {twin gp%n} {bus gp}}
                {VCM   29.9  {twin VCM%n} {bus VCM}}
                {FEED  16.6  {seg FEEDs%n} {seg FEEDc%n} {bus FEED}}
                {%OUT  25.77 {cap Ccm%n MINUS} {bus OUT}}
                {VCM   41.83 {cap Ccm%n PLUS} {bus VCM}}
                {%OUT  8.6   {bus OUT}}
            }
            pins_um {
                {VCM   -30.55 {m2 slcm D} {bus VCM}}
                {EN    -31.2  {seg repn_sw} {bus EN} {seg ENcm}}
                {IBN   -24.6  {m2 repn_pair D} {twin IBN}}
                {ENB   -28.9  {twin ENB} {seg repp_sw}}
                {IBP   -23.3  {m2 repp_pair D} {twin IBP}}
                {FEED  -34.8  {seg FEEDp} {bus FEED}}
                {FEEDB -35.6  {m2 fip D} {bus FEEDB}}
                {IBN   29.1   {m2 slibn D} {bus IBN}}
                {IBP   17.0   {m2 slibp D} {bus IBP}}
                {ENB   20.0   {seg slibp} {bus ENB}}
                {ENB   31.2   {seg ENBf} {bus ENB} {seg ENBp}}
                {GO    34.9   {seg GOn} {seg GOp}}
                {FEED  30.0   {m2 fn1 D} {bus FEED}}
                {FEED  33.4   {m2 fn2 D} {bus FEED}}
                {FEED  35.8   {m2 fp2 D} {bus FEED}}
                {FEED  38.5   {seg FEEDi} {bus FEED}}
                {FEEDB 37.4   {m2 fin D} {bus FEEDB}}
                {IBP   -0.5   {twin IBP} {bus IBP}}
                {IBN   0.5    {twin IBN} {bus IBN}}
            }
            enb_x_um 0.5
        }]
}

# Refuse a table or a spacing that cannot be drawn legally, and return the parameters with the
# device table parsed into a dict. Every row goes through the finger leaf's own check (pure Tcl).
proc diplet::cell::shaper_check {params} {
    set who shaper
    set um ::diplet::rules::rule
    dict set params devs [devices $who [dict get $params devices]]
    # Rows of two ptap rings keep their pSD apart (pSD.b, Magic draws pSD.c1 around each tie).
    set need [expr {[$um psd_space] + 2 * [$um psd_enc_pw]}]
    diplet::util::check_um $who ptap_gap_um [dict get $params ptap_gap_um] $need "pSD.b + 2 x pSD.c1"
    # A ptap ring keeps NBL.f from an ntap ring, whose NWell carries nBuLay.
    diplet::util::check_um $who np_gap_um [dict get $params np_gap_um] [$um nbl_sp_pdiff] NBL.f
    # The ENB-gated NMOS rows reach VSS only through the Metal1 bridge to their neighbour's ring.
    set gap [diplet::util::check_um $who slgp_gap_um [dict get $params slgp_gap_um] $need \
                 "pSD.b + 2 x pSD.c1"]
    set reach [diplet::rules::iu_to_um [bridge_reach [dict get $params ptap_gap_um]]]
    if {$gap > $reach + 1e-9} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: slgp_gap_um [diplet::util::num $gap] is over the ring bridges' reach\
             [diplet::util::num $reach] (two ntap rings' NWell margins)"
    }
    foreach key {side_um logic_um} {diplet::util::check_um $who $key [dict get $params $key]}
    diplet::util::check_um $who pin_w_um [dict get $params pin_w_um] \
        [expr {[$um vian_size] + 2 * [$um mn_endcap_via]}] "Vn.a + 2 x Mn.c1"
    foreach key {main_w_um bus_w_um gate_w_um trunk_w_um} {
        diplet::util::check_um $who $key [dict get $params $key] [$um mn_w_min] Mn.a
    }
    diplet::util::check_um $who corridor_um [dict get $params corridor_um] [$um mn_w_min] Mn.a
    foreach {name w l top bottom} [dict get $params caps] {
        diplet::leaf::cmim_unit_check [dict create w_um $w l_um $l name {}]
    }
    return $params
}

# ---- floorplan ---------------------------------------------------------------------------------------

# Place every row, and return the bands' heights and the rows' half width.
# The shaper is the complementary source-coupled pair with replica-biased tails of the shaper
# schematic (UWB CMOS Monocycle Pulse Generator, sections III and IV-C), placed from Diplet's leaf
# cells and tilers and routed with metal and vias. Nothing here paints a device. The floorplan
# below has y up and x = 0 as the axis of symmetry. Lobe 1 (C, gn1, gp1, OUTN) is on the left and
# lobe 2 on the right, mirrored. The block is 85 x 51 um.
#   PA  PMOS replica (switch, pair, tail) | tailp | tailp     VDD trunk along the top edge
#   PB  swp | corridor | swp                                 (its D bars run on over cmfb)
#   PC  cmfb | p1 | corridor | p2 | cmfb                      rows turned over, sources up
#   --  NBL.e and NBL.f gap (small PMOS rows hang from PC at the sides)
#   NA  n1 | corridor | n2
#   NB  small NMOS rows | swn | corridor | swn | small NMOS rows
#   NC  NMOS replica | tailn | corridor | tailn | slibp, feed logic   VSS trunk along the bottom
# The six cap_cmim lie over the rows, because MIM is Metal5 and TopMetal1 and the rows use Metal1
# to Metal4. The coupling caps' top plates (the gates) are in the middle, so that the corridor at
# x = 0 brings them down to the pairs. The two caps of one input share their bottom plate, and the
# input lands on it at the PMOS gate's cap. The common-mode caps sit beside the NMOS gates' caps
# with their outputs' plates inward.
# Each row is one finger leaf in its own tap ring, which gives the body, ties the end dummies'
# gates (R) and keeps LU.a and LU.b. Main rows carry extra Metal2 bars over the diffusion and meet
# their neighbours through Metal3 lines at several points along the row. Small rows reach Metal4
# buses through Metal3 pins. Where the wires go is data, in the plan of shaper_defaults.
proc diplet::cell::sh_floorplan {params} {
    set cor [to_iu [dict get $params corridor_um]]
    set gp  [to_iu [dict get $params ptap_gap_um]]
    set gnp [to_iu [dict get $params np_gap_um]]
    set hn [row tailn_a hgt]
    set hp [row tailp_a hgt]
    set fp [dict create]
    # NMOS bands from the bottom edge
    set yNC 0
    set yNB [expr {$yNC + $hn + $gp}]
    set yNA [expr {$yNB + $hn + $gp}]
    set yPC [expr {$yNA + $hn + $gnp}]
    set yPB [expr {$yPC + $hp}]
    set yPA [expr {$yPB + $hp}]
    foreach {dir side} {-1 1 1 2} {
        set c [expr {$dir * $cor}]
        set L [expr {$side == 1 ? "a" : "b"}]
        set n [expr {$side == 1 ? "1" : "2"}]
        # NC, the tail with its replica on the left and the feed logic's NMOS rows on the right
        if {$side == 1} {
            row_out {tailn_a repn_tail repn_pair repn_sw} $c $dir $yNC 0 $gp
        } else {
            set x [row_out tailn_b $c $dir $yNC 0 $gp]
            row_out slibp [expr {$x + $gp}] $dir $yNC 0 $gp
            row_out {fn1 fn2 fin} [to_iu [dict get $params logic_um]] $dir $yNC 0 $gp
        }
        # NB, the switch with the FEED-gated rows hanging and the ENB-gated ones standing. The
        # FEED-gated rows hang np_gap_um below the outputs' sleep row (slon or slop).
        set lo [expr {$side == 1 ? "slon" : "slop"}]
        set ylo [expr {$yPC - [row slgn$n hgt]}]
        set yfeed [expr {$ylo - [row $lo hgt] - $gnp}]
        row_out swn_$L $c $dir $yNB 0 $gp
        set x [row_out [list sen$n bp$n] [expr {$dir * [to_iu [dict get $params side_um]]}] \
                   $dir $yfeed 0 $gp top]
        set x [expr {$x + $dir * [to_iu [dict get $params slgp_gap_um]]}]
        row_out [expr {$side == 1 ? "slgp1" : "slgp2 slibn"}] $x $dir $yNB 0 $gp
        # NA, the pair with the small PMOS rows hanging from PC. The tall cbn row goes next to
        # the pair, where no NMOS row lies below it.
        set x [row_out n$n $c $dir $yNA 0 $gp]
        set x [row_out cbn$n [expr {$x + $dir * $gnp}] $dir $yPC 0 0 top]
        set xs $x
        set x [row_out slgn$n $x $dir $yPC v 0 top]
        set x [row_out [list sep$n bn$n] $x $dir $yPC 0 0 top]
        # The FEEDB inverter's PMOS row goes on the left beyond slcm, so that the rows stay
        # within the width of the caps.
        if {$side == 1} {
            set x [row_out slcm $x $dir $yPC v 0 top]
            row_out fip $x $dir $yPC 0 0 top
        } else {
            row_out {fp1 fp2} $x $dir $yPC 0 0 top
        }
        row_out $lo $xs $dir $ylo 0 0 top
        # PC and PB, turned over
        row_out [list p$n cmfb_$L] $c $dir $yPC v 0
        row_out swp_$L $c $dir $yPB v 0
    }
    # PA, the tail about x = 0 and the PMOS replica
    row_out {tailp_a repp_tail repp_pair repp_sw} 0 -1 $yPA v 0
    row_out tailp_b 0 1 $yPA v 0
    foreach inst [row_names] {row_holes $inst}
    # half width of the rows
    set half 0
    foreach inst [row_names] {
        set x0 [row $inst x0]
        set half [expr {max($half, -$x0, $x0 + [row $inst wid])}]
    }
    dict set fp bands [dict create NC $yNC NB $yNB NA $yNA PC $yPC PB $yPB PA $yPA top [expr {$yPA + $hp}]]
    dict set fp half $half
    return $fp
}

# The capacitors over the rows, placed in the plan's rows of pairs from x = 0 outward with TM1.b
# between the TopMetal1 straps. Each pair turns the named plate (PLUS or MINUS) towards x = 0. The
# two coupling caps of one input share their bottom plate (Metal5), which is the input itself.
# Returns {NAME {PLUS rect MINUS rect mim rect top NET bottom NET}} in block coordinates, the
# terminals being Metal2 pads.
proc diplet::cell::sh_caps {params} {
    set tm [rule_iu tm1_space]
    # Metal5 plates apart by TM1.b between the MIMs' TopMetal1 (MIM.c each side), at least Mn.e.
    set cgap [expr {max([rule_iu mn_space_wide], $tm - 2 * [rule_iu m5_enc_mim])}]
    set out [dict create]
    set y 0
    set caps [dict get $params caps]
    foreach row [dict get $params plan cap_rows_um] {
        set h 0
        set inner [expr {$tm / 2}]
        foreach pair $row {
            lassign $pair left right inward
            foreach name [list $left $right] side {-1 1} {
                set i [lsearch -exact $caps $name]
                lassign [lrange $caps $i [expr {$i + 4}]] - w l top bottom
                set cd [diplet::leaf::cmim_unit w_um $w l_um $l]
                lassign [lmap v [dict get $cd bbox_um] {to_iu $v}] - - bw bh
                set h [expr {max($h, $bh)}]
                # mirror the unit where its PLUS (on its right) would face the wrong way
                set x0 [expr {$side < 0 ? -$inner - $bw : $inner}]
                set o [expr {($side < 0) == ($inward eq "PLUS") ? "0" : "h"}]
                set t [cap $cd $x0 $y $o]
                dict set out $name [dict merge $t [dict create top $top bottom $bottom]]
            }
            set inner [expr {$inner + $bw + $tm}]
        }
        set y [expr {$y + $h + $cgap}]
    }
    # one bottom plate per input
    set e [rule_iu m5_enc_mim]
    foreach {lo hi} {Ccn1 Ccp1 Ccn2 Ccp2} {
        set a [diplet::route::grow [dict get $out $lo mim] $e]
        set b [diplet::route::grow [dict get $out $hi mim] $e]
        set x1 [expr {max([lindex $a 0], [lindex $b 0])}]
        set x2 [expr {min([lindex $a 2], [lindex $b 2])}]
        diplet::route::wire m5 [dict get $out $lo bottom] [list $x1 [lindex $a 3] $x2 [lindex $b 1]]
    }
    return $out
}

# ---- main rows: the tail current's path -----------------------------------------------------------

# Supplies, extra bars, gate twins and the Metal3 lines between main rows. Returns the bars,
# twins and trunks that the small rows and the labels need.
proc diplet::cell::sh_route_main {params fp} {
    set half [dict get $fp half]
    set mw [to_iu [dict get $params main_w_um]]
    set tw [to_iu [dict get $params trunk_w_um]]
    set out [dict create]
    # source jumpers of the rail-side rows
    set slab [dict create]
    foreach inst [row_names] {
        if {[row $inst S] eq [row $inst ring_net]} {dict set slab $inst [slab $inst]}
    }
    # extra bars over the main rows
    set plan [dict get $params main_bars_um]
    set bars [dict create]
    foreach inst {tailn_a tailn_b swn_a swn_b n1 n2 p1 p2 cmfb_a cmfb_b swp_a swp_b tailp_a tailp_b} {
        dict set bars $inst [main_bars $inst $plan]
    }
    # The switch rows are shorter than the band, so their D bars run on outward over the
    # common-mode device, where csp lines come up from it.
    foreach inst {swp_a swp_b} side {-1 1} {
        set list [dict get $bars $inst]
        foreach k {1 3} {
            set r [lindex $list [expr {2 * $k + 1}]]
            set far [expr {$side * [to_iu [dict get $params plan swp_d_reach_um]]}]
            set ext [diplet::route::norm [list [expr {$side < 0 ? $far : [lindex $r 2]}] [lindex $r 1] \
                                   [expr {$side < 0 ? [lindex $r 0] : $far}] [lindex $r 3]]]
            diplet::route::wire m2 csp $ext
            lappend list csp $ext
        }
        dict set bars $inst $list
    }
    dict set out bars $bars
    # The bars of the left and right rows of one net are joined across the corridor on the bars
    # that clear the capacitors' Metal2 pads (bar k of the plan). The pair devices' sources are
    # joined too, because the differential current runs from one source to the other and a long
    # way round would degenerate the pair.
    foreach {a b ks} {tailn_a tailn_b {0 1 2 3} swn_a swn_b {2 3} swp_a swp_b {0 3} tailp_a tailp_b {0 1 2 3}
                      n1 n2 {0 2} p1 p2 {0 2}} {
        foreach k $ks {
            set ra [lindex [dict get $bars $a] [expr {2 * $k + 1}]]
            set rb [lindex [dict get $bars $b] [expr {2 * $k + 1}]]
            set net [lindex [dict get $bars $a] [expr {2 * $k}]]
            set x1 [expr {min([lindex $ra 2], [lindex $rb 2])}]
            set x2 [expr {max([lindex $ra 0], [lindex $rb 0])}]
            diplet::route::wire m2 $net [list $x1 [lindex $ra 1] $x2 [lindex $ra 3]]
        }
    }
    # VSS trunk over the bottom band's jumpers and the tails' first S bar
    set s0 [lindex [dict get $slab tailn_a] 0]
    set vy1 [expr {[lindex $s0 1] - [rule_iu m1_endcap_via1]}]
    set vy2 [expr {[lindex $s0 3] + [rule_iu m1_endcap_via1]}]
    set vss [list [expr {-$half}] $vy1 $half $vy2]
    diplet::route::wire m2 VSS $vss
    foreach inst {tailn_a tailn_b repn_tail slibp fn1 fn2 fin} {
        foreach v [dict get $slab $inst] {diplet::route::via via1 VSS $v}
    }
    set sb [lindex [dict get $bars tailn_a] 1]
    set tb [lindex [dict get $bars tailn_b] 1]
    diplet::route::wire m2 VSS [list [lindex $sb 0] $vy1 [lindex $tb 2] [lindex $sb 3]]
    dict set out VSS $vss
    # The small rows at the right of the switch have no ptap ring next to them that reaches VSS,
    # so Metal2 runs from one row's source jumpers down to the trunk.
    set vs [dict get $slab slibn]
    set x1 [tcl::mathfunc::min {*}[lmap v $vs {lindex $v 0}]]
    set x2 [tcl::mathfunc::max {*}[lmap v $vs {lindex $v 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap v $vs {lindex $v 3}]]
    set em [rule_iu mn_endcap_via]
    diplet::route::wire m2 VSS [list [expr {$x1 - $em}] [lindex $vss 3] [expr {$x2 + $em}] [expr {$y2 + $em}]]
    foreach v $vs {diplet::route::via via1 VSS $v}
    # VDD trunk over the top band's jumpers
    set s0 [lindex [dict get $slab tailp_a] 0]
    set top [dict get $fp bands top]
    set ty1 [expr {$top + [rule_iu mn_space_wide]}]
    set ty2 [expr {$ty1 + $tw}]
    set wy1 [expr {[lindex $s0 1] - [rule_iu m1_endcap_via1]}]
    diplet::route::wire m2 VDD [list [expr {-$half}] $wy1 $half $ty2]
    set vdd [list [expr {-$half}] $ty1 $half $ty2]
    diplet::route::stack VDD $vdd m2 m3
    foreach inst {tailp_a tailp_b repp_tail} {
        foreach v [dict get $slab $inst] {diplet::route::via via1 VDD $v}
    }
    foreach inst {tailp_a tailp_b} {
        set sb [lindex [dict get $bars $inst] 1]
        diplet::route::wire m2 VDD [list [lindex $sb 0] [lindex $sb 1] [lindex $sb 2] $wy1]
    }
    dict set out VDD $vdd
    # Metal4 lines take the common-mode device's source up to the trunk, because Metal3 there
    # carries the tail's nets.
    foreach inst {cmfb_a cmfb_b} side {-1 1} {
        set sl [dict get $slab $inst]
        set sb [lindex [dict get $bars $inst] 1]
        set m2 [list [lindex $sb 0] [lindex $sb 1] [lindex $sb 2] [expr {[lindex $sl 0 3] + [rule_iu m1_endcap_via1]}]]
        diplet::route::wire m2 VDD $m2
        foreach v $sl {diplet::route::via via1 VDD $v}
        foreach xu [dict get $params plan vdd_m4_x_um] {
            set x [expr {$side * [to_iu $xu]}]
            set pad [diplet::route::vline $x [lindex $m2 1] [lindex $m2 3] $mw]
            diplet::route::stack VDD $pad m2 m4
            set line [diplet::route::wire m4 VDD [diplet::route::vline $x [lindex $m2 1] $ty2 $mw]]
            diplet::route::stack VDD [diplet::route::isect $line $vdd] m3 m4
        }
    }
    # gate twins
    set tw [dict create]
    dict set tw IBN [twin tailn_a [lindex [term repn_pair G] 0] [lindex [term tailn_b G] 2]]
    foreach inst {tailn_b repn_tail repn_pair} {gate_vias $inst}
    dict set tw IBP [twin tailp_a [lindex [term repp_pair G] 0] [lindex [term tailp_b G] 2]]
    foreach inst {tailp_b repp_tail repp_pair} {gate_vias $inst}
    set reach [dict get $params plan twin_reach_um]
    set R [list apply {{r k} {diplet::rules::um_to_iu [dict get $r $k]}} $reach]
    dict set tw ENB [twin swp_a [expr {-[{*}$R ENB]}] [{*}$R ENB]]
    gate_vias swp_b
    dict set tw EN [twin swn_a [expr {-[{*}$R EN]}] [{*}$R EN]]
    gate_vias swn_b 1
    # The pairs' gates get a Via1 on every column and a twin grown over the ring side (away from
    # the diffusion) to carry the gate current of the coupled pulse.
    set gw [to_iu [dict get $params twin_grow_um]]
    set pr [{*}$R pair]
    foreach {net inst x1 x2} [list gn1 n1 {} [expr {-$pr}] gn2 n2 $pr {} gp1 p1 {} [expr {-$pr}] gp2 p2 $pr {}] {
        set t [twin $inst $x1 $x2 1]
        dict set tw $net $t
        lassign $t a b c d
        lassign [term $inst D] - dy1 - dy2
        if {$b > $dy2} {
            diplet::route::wire m2 $net [list $a $d $c [expr {$d + $gw}]]
        } else {
            diplet::route::wire m2 $net [list $a [expr {$b - $gw}] $c $b]
        }
    }
    dict set tw VCM1 [twin cmfb_a [expr {-[{*}$R VCM]}]]
    dict set tw VCM2 [twin cmfb_b {} [{*}$R VCM]]
    dict set out twins $tw
    # Metal3 lines between main rows, mirrored about x = 0. The tail's node and the outputs get
    # wider lines, because only two fit between the csn lines.
    set lines [dict get $params plan lines_um]
    set probes [dict create]
    foreach side {-1 1} L {a b} n {1 2} {
        foreach {net lw xs rows} $lines {
            set nn [expr {$net eq "OUT" ? ($n == 1 ? "OUTN" : "OUTP") : $net}]
            set b {}
            foreach row $rows {
                set inst [expr {$row in {n p} ? "$row$n" : "${row}_$L"}]
                lappend b {*}[dict get $bars $inst]
            }
            foreach xu $xs {
                set l [diplet::route::line $nn m3 [expr {$side * [to_iu $xu]}] [to_iu $lw] $b]
                if {![dict exists $probes $nn]} {dict set probes $nn $l}
            }
        }
    }
    dict set out probes $probes
    # the two output lines of each side joined in the gap between the NMOS and PMOS bands
    set bands [dict get $fp bands]
    lassign [dict get $params plan out_strap_y_um] d1 d2
    lassign [dict get $params plan out_strap_x_um] sx1 sx2
    set y1 [expr {[dict get $bands PC] - [to_iu $d1]}]
    set y2 [expr {[dict get $bands PC] - [to_iu $d2]}]
    set i [lsearch -exact $lines OUT]
    lassign [lrange $lines [expr {$i + 1}] [expr {$i + 2}]] lw xs
    foreach side {-1 1} net {OUTN OUTP} {
        set strap [diplet::route::norm [list [expr {$side * [to_iu $sx1]}] $y1 [expr {$side * [to_iu $sx2]}] $y2]]
        diplet::route::wire m2 $net $strap
        foreach xu $xs {
            diplet::route::via via2 $net [diplet::route::via_in [diplet::route::vline [expr {$side * [to_iu $xu]}] 0 [expr {2 * $y2}] [to_iu $lw]] $strap]
        }
    }
    return $out
}

# ---- small rows: Metal2 at the rows, Metal3 pins up and down, Metal4 buses across --------------------

# A Metal3 pin's stops from the plan's words, which are {m1 INST T} and {m2 INST T} (a row's
# terminal), {seg NAME} (a gate segment), {twin NAME}, {bus NAME} (a Metal4 bus's height) and
# {cap NAME T} (a capacitor's Metal2 pad). A Metal1 stop's pad grows away from the row's D bar.
proc diplet::cell::sh_stops {words seg tw bus caps} {
    set stops {}
    foreach w $words {
        lassign $w kind a b
        switch $kind {
            m1   {lappend stops [list m1 [term $a $b] [dcy $a]]}
            m2   {lappend stops [list m2 [term $a $b]]}
            seg  {lappend stops [list m2 [dict get $seg $a]]}
            twin {lappend stops [list m2 [dict get $tw $a]]}
            bus  {lappend stops [list m4 [dict get $bus $a]]}
            cap  {lappend stops [list m2 [dict get $caps $a $b]]}
            default {error "shaper: pin stop '$w' is no stop"}
        }
    }
    return $stops
}

# Every connection of the small rows and the replicas, and the corridor's shared nets, as the
# plan in shaper_defaults lays them out. Returns the buses and the pins by net.
proc diplet::cell::sh_route_small {params main caps} {
    set plan [dict get $params plan]
    set pw [to_iu [dict get $params pin_w_um]]
    set bw [to_iu [dict get $params bus_w_um]]
    set tw [dict get $main twins]
    set bus [dict create]
    dict for {k y} [dict get $plan bus_y_um] {dict set bus $k [to_iu $y]}
    set pins [dict create]
    set buses [dict create]
    # gate segments of small rows, stretched to X1 or X2 where the plan gives them
    set seg [dict create]
    foreach {name insts x1 x2} [dict get $plan segs_um] {
        set x1 [expr {$x1 eq "" ? "" : [to_iu $x1]}]
        set x2 [expr {$x2 eq "" ? "" : [to_iu $x2]}]
        dict set seg $name [gseg $insts $x1 $x2]
    }
    # inner nodes: Metal2 tracks over the diffusion from strap to strap
    foreach {net y1 y2 a ta b tb} [dict get $plan tracks_um] {
        track $net [to_iu $y1] [to_iu $y2] $a $ta $b $tb
    }
    # the NMOS gates' nodes reach their small PMOS rows along the pair's twin, stretched, with a
    # Metal2 jog down to each row's bar (a Via1 where the bar is Metal1)
    foreach {n side} {1 -1 2 1} {
        set t [dict get $tw gn$n]
        lassign $t tx1 ty1 tx2 ty2
        set far [expr {$side * [to_iu [dict get $plan gn_reach_um]]}]
        diplet::route::wire m2 gn$n [diplet::route::norm [list [expr {$side < 0 ? $far : $tx2}] $ty1 [expr {$side < 0 ? $tx1 : $far}] $ty2]]
        foreach {row t xu} [dict get $plan gn_jogs_um] {
            lassign [term $row$n $t] - by1 - by2
            set x [expr {$side * [to_iu $xu]}]
            diplet::route::wire m2 gn$n [list [expr {$x - $pw / 2}] $by1 [expr {$x + $pw / 2}] $ty2]
            if {$t eq "S"} {
                diplet::route::via via1 gn$n [diplet::route::cut $x [expr {($by1 + $by2) / 2}]]
            }
        }
    }
    # pins of one lobe, lobe 1 on the left (x < 0) and mirrored for lobe 2
    foreach side {-1 1} n {1 2} {
        set map [list %n $n %OUT [expr {$n == 1 ? "OUTN" : "OUTP"}] %lo [expr {$n == 1 ? "slon" : "slop"}]]
        foreach pin [dict get $plan lobe_pins_um] {
            set pin [string map $map $pin]
            set net [lindex $pin 0]
            set rect [diplet::route::pin $net m3 [expr {$side * [to_iu [lindex $pin 1]]}] $pw \
                          [sh_stops [lrange $pin 2 end] $seg $tw $bus $caps]]
            dict lappend pins $net $rect
        }
        foreach {net x1 x2} [string map $map [dict get $plan lobe_bus_x_um]] {
            set b [expr {[string match gp* $net] ? "gp" : ([string match OUT* $net] ? "OUT" : $net)}]
            diplet::route::bus $net m4 [dict get $bus $b] [expr {$side * [to_iu $x1]}] \
                [expr {$side * [to_iu $x2]}] $bw
        }
    }
    # pins of the rows that serve both lobes or one side only, and the corridor's IBP and IBN
    foreach pin [dict get $plan pins_um] {
        set net [lindex $pin 0]
        set rect [diplet::route::pin $net m3 [to_iu [lindex $pin 1]] $pw \
                      [sh_stops [lrange $pin 2 end] $seg $tw $bus $caps]]
        dict lappend pins $net $rect
    }
    # ENB down the corridor on Metal4 (Metal3 there carries IBP, IBN and the gates)
    set x [to_iu [dict get $plan enb_x_um]]
    set ty [expr {([lindex [dict get $tw ENB] 1] + [lindex [dict get $tw ENB] 3]) / 2}]
    diplet::route::pin ENB m3 $x $pw [list [list m2 [dict get $tw ENB]] [list m4 $ty]]
    set va [rule_iu magic_via_area]
    diplet::route::wire m4 ENB [diplet::route::vline $x [expr {[dict get $bus ENB] - $bw / 2}] \
                        [expr {$ty + $va / 2 + [rule_iu mn_endcap_via]}] $bw]
    foreach {net x1 x2} [dict get $plan bus_x_um] {
        dict set buses $net [diplet::route::bus $net m4 [dict get $bus $net] [to_iu $x1] [to_iu $x2] \
                                 $bw]
    }
    return [dict create buses $buses pins $pins]
}

# ---- the corridor at x = 0: gates to their capacitors, and the shared nets down to the sides ------

# Metal3 from each top plate's pad to its pair's gate twin. Returns the lines.
proc diplet::cell::sh_corridor {params fp main caps} {
    set bw [to_iu [dict get $params gate_w_um]]
    set e [rule_iu mn_endcap_via]
    set va [rule_iu magic_via_area]
    set tw [dict get $main twins]
    set out [dict create]
    foreach {cap twin} {Ccn1 gn1 Ccn2 gn2 Ccp1 gp1 Ccp2 gp2} {
        set pad [dict get $caps $cap PLUS]
        lassign $pad px1 py1 px2 py2
        set cx [expr {($px1 + $px2) / 2}]
        set cy [expr {($py1 + $py2) / 2}]
        set t [dict get $tw $twin]
        set ty [expr {([lindex $t 1] + [lindex $t 3]) / 2}]
        set line [diplet::route::vline $cx [expr {min($cy, $ty) - $va / 2 - $e}] [expr {max($cy, $ty) + $va / 2 + $e}] $bw]
        diplet::route::wire m3 $twin $line
        diplet::route::via via2 $twin [diplet::route::via_in $line $t]
        dict set out $twin $line
        # The top plate's island has one cut of each via down to Metal2, so Metal5, Metal4 and
        # Metal3 grown towards x = 0 carry an array of Via4 and Via3 onto the gate line. The
        # island's own edge keeps Mn.e from the bottom plate. Metal4 stays clear of the buses at
        # the sides' heights (Mn.e), and Metal3 of the corridor's Metal3 at x = +-0.5.
        set side [expr {$cx < 0 ? -1 : 1}]
        lassign [dict get $params plan island_um] hu m4u m3u
        set h [to_iu $hu]
        set inner [expr {$side * [to_iu $m4u]}]
        set ext [diplet::route::norm [list [expr {$side < 0 ? $px1 : $px2}] [expr {$cy - $h}] $inner [expr {$cy + $h}]]]
        diplet::route::stack $twin $ext m4 m5
        set m3 [diplet::route::norm [list [expr {$side < 0 ? $px1 : $px2}] [expr {$cy - $h}] \
                             [expr {$side * [to_iu $m3u]}] [expr {$cy + $h}]]]
        diplet::route::stack $twin $m3 m3 m4
    }
    return $out
}

# The inputs C and D. The caps' own tabs reach Metal2 through one cut of each via, so a landing
# beside the PMOS gate's cap (Metal2 to Metal5, arrays of cuts, Metal5 joined to the bottom plate)
# takes the input current instead, and carries the port label.
proc diplet::cell::sh_inputs {params caps} {
    set out [dict create]
    foreach cap {Ccp1 Ccp2} side {-1 1} {
        set net [dict get $caps $cap bottom]
        set tab [dict get $caps $cap MINUS]
        set mim [dict get $caps $cap mim]
        set edge [expr {$side < 0 ? [lindex $tab 0] : [lindex $tab 2]}]
        set cy [expr {([lindex $tab 1] + [lindex $tab 3]) / 2}]
        set x1 $edge
        lassign [dict get $params plan input_pad_um] xu below above
        set x2 [expr {$side * [to_iu $xu]}]
        set pad [diplet::route::norm [list $x1 [expr {$cy - [to_iu $below]}] $x2 [expr {$cy + [to_iu $above]}]]]
        diplet::route::stack $net $pad m2 m5
        dict set out $net $pad
    }
    return $out
}

# ---- the cell ------------------------------------------------------------------------------------

proc diplet::cell::shaper_draw {params} {
    diplet::place::reset
    diplet::route::reset
    rows [dict get $params devs]
    # the capacitor units are made before the block cell is opened (each opens its own)
    foreach {name w l top bottom} [dict get $params caps] {diplet::leaf::cmim_unit w_um $w l_um $l}
    diplet::util::open_cell shaper
    set fp [sh_floorplan $params]
    set caps [sh_caps $params]
    bridges [bridge_reach [dict get $params ptap_gap_um]]
    set main [sh_route_main $params $fp]
    sh_corridor $params $fp $main $caps
    set inp [sh_inputs $params $caps]
    set small [sh_route_small $params $main $caps]
    set pr [dict get $main probes]
    set tw [dict get $main twins]
    set buses [dict get $small buses]
    labels [dict get $params ports] [dict get $params probes] [dict create \
        VDD [list m3 [dict get $main VDD]] VSS [list m2 [dict get $main VSS]] \
        C [list m2 [dict get $inp C]] D [list m2 [dict get $inp D]] \
        OUTP [list m3 [dict get $pr OUTP]] OUTN [list m3 [dict get $pr OUTN]] \
        IBN [list m2 [dict get $tw IBN]] IBP [list m2 [dict get $tw IBP]] \
        EN [list m2 [dict get $tw EN]] ENB [list m2 [dict get $tw ENB]] \
        GO [list m3 [lindex [dict get $small pins GO] 0]] \
        tn [list m3 [dict get $pr tn]] tp [list m3 [dict get $pr tp]] \
        csn [list m3 [dict get $pr csn]] csp [list m3 [dict get $pr csp]] \
        gn1 [list m2 [dict get $tw gn1]] gn2 [list m2 [dict get $tw gn2]] \
        gp1 [list m2 [dict get $tw gp1]] gp2 [list m2 [dict get $tw gp2]] \
        FEED [list m4 [dict get $buses FEED]] FEEDB [list m4 [dict get $buses FEEDB]] \
        VCM [list m4 [dict get $buses VCM]]]
    diplet::route::paint_vias
    return [dict create fp $fp caps $caps]
}

proc diplet::cell::shaper {args} {
    diplet::util::draw_block shaper $args
}

# Inside Magic (the build driver) the cell is drawn, and plain tclsh only loads the procs.
if {[info commands getcell] ne ""} {
    diplet::cell::shaper
}
