# ==========================================================================================
# bias.tcl  always-on reference, start-up and switched branches
# ==========================================================================================

# The row helpers of lib/diplet/place.tcl are called by their plain names.
namespace eval diplet::cell {
    namespace path ::diplet::place
}

# Devices (schematic name, type, finger width, length, fingers, rows, and which schematic nets go
# on the row's S, D and G), the serpentines (segment size and count, dummies, the nets of their
# PLUS and MINUS ends) and the capacitor, and the floorplan's spacings. Rows of a split device are
# named _a and _b. The plan places the rows (x in um of each group's first row), the serpentines
# and the capacitor (lower left in um, and how each is turned) and routes them: Metal2 gate
# segments, links and twins, the diodes' Metal2, the ENB gate bus, Metal1 straps between
# serpentine ends, Metal4 buses at their heights, and Metal3 jogs and pins at their x through
# their stops (d, g, gm, s: a row's D bar, gate twin, G bar or S bar; bus; serp: a serpentine's
# end).
proc diplet::cell::bias_defaults {} {
    return [dict create \
        devices {
            M1 nmos 2   2    1  1  VSS  a     x
            M2 nmos 4   1    1  1  x    b     a
            MK nmos 2   2    8  1  y    p     x
            M5 nmos 2   2    1  1  VSS  b     x
            P1 pmos 0.5 4    1  1  VDD  a     p
            P2 pmos 0.5 4    1  1  VDD  p     p
            PB pmos 0.5 4    1  1  VDD  b     b
            CP pmos 2.5 4    2  1  VDD  VDD   p
            CB pmos 2.5 4    2  1  VDD  VDD   b
            CS pmos 0.5 4    4  1  VDD  VDD   s
            S4 pmos 0.3 8    1  1  VDD  t     t
            S1 pmos 0.3 8    1  1  t    s     s
            S2 nmos 5   0.5  1  1  VSS  s     x
            S3 nmos 1   0.5  1  1  VSS  p     s
            S7 pmos 4   0.5  1  1  b    k     k
            S5 nmos 2   0.5  1  1  VSS  k     s
            QA pmos 0.5 4    12 1  VDD  ua    b
            VA pmos 2   0.13 1  1  ua   SRCA  ENB
            DA pmos 0.5 4    4  1  EN   EN    b
            QB pmos 0.5 4    12 1  VDD  ub    b
            VB pmos 2   0.13 1  1  ub   SRCB  ENB
            DB pmos 0.5 4    4  1  EN   EN    b
            QS pmos 0.5 4    12 1  VDD  us    b
            VS pmos 2   0.13 1  1  us   SRCS  ENB
            DS pmos 0.5 4    4  1  EN   EN    b
            QF pmos 0.5 4    32 2  VDD  uf    b
            VF pmos 4   0.13 1  1  uf   f     ENB
            DF pmos 0.5 4    9  1  EN   EN    b
            NF nmos 2   1    3  1  VSS  f     f
            ZF nmos 0.5 0.13 1  1  VSS  f     ENB
            NA nmos 2   1    1  1  VSS  SINKA f
            NB nmos 2   1    1  1  VSS  SINKB f
            NS nmos 2   1    1  1  VSS  SINKS f
        } \
        serps {
            RH {type rhigh w_um 0.5 l_um 11.5 n 1  dummies 1 plus x minus h}
            RC {type rppd  w_um 0.5 l_um 25   n 36 dummies 1 plus h minus VSS}
            RP {type rppd  w_um 0.5 l_um 25   n 22 dummies 1 plus y minus VSS}
        } \
        cap         {CA 10 10 a VSS} \
        ports       {VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS} \
        probes      {a b x s t f ua ub us uf p y h k} \
        ptap_gap_um 0.4 \
        np_gap_um   1.0 \
        res_gap_um  1.5 \
        pin_w_um    0.3 \
        bus_w_um    0.4 \
        plan {
            nmos_y_um   27.74
            pmos_y_um   42.84
            bands {
                B0 {{14.0 CS} {50.0 P2 P1}}
                B1 {{0 DS QS}}
                B2 {{0 DA QA}}
                B3 {{8.76 DF PB}}
                B4 {{0 DB QB}}
                B5 {{0 QF_a}}
                B6 {{0 QF_b}}
            }
            hang {
                {1.14  0 down  S4 S1}
                {28.98 v right VF VS VB VA}
                {45.9  0 right CP CB}
                {86.34 0 right S7}
            }
            nmos        {{0 ZF NA NF NB NS} {31.2 MK S3 S2 M5 M1 M2 S5}}
            serps_um    {{RC -0.1 0.2 vh} {RH 50.06 13.7 h} {RP 54.02 0.2 v}}
            serp_straps {{RC PLUS RH MINUS}}
            cap_um      {76.53 14.86 0}
            gate_segs   {{NA NF NB NS} {M5 M1}}
            gate_links  {{DS QS} {DA QA} {DF PB} {DB QB} {P2 P1}}
            twins       {VF VS VB VA ZF MK S3 S2 M2 S5}
            diodes      {P2 PB NF S4 S1 S7}
            gate_bus    {ENB 34.94 {VF VS VB VA}}
            rail        VSS
            buses_um    {x 32.74 s 28.74 b 33.94}
            jogs_um {
                ENB -0.5 {{gate_bus ENB} {g ZF}}
                f   30.6 {{d VF} {g NA}}
                f   1.45 {{d ZF} {g NA}}
            }
            pins_um {
                {uf  31.6  {s VF} {d QF_b} {d QF_a}}
                {us  35.3  {s VS} {d QS}}
                {ub  39.55 {s VB} {d QB}}
                {ua  43.8  {s VA} {d QA}}
                {EN  15.0  {d DS} {d DA} {d DF} {d DB}}
                {b   72.0  {gm QS} {gm QA} {d PB} {gm QB} {gm QF_a} {gm QF_b} {gm CB} {d M5} {bus b}}
                {b   88.0  {s S7} {d M2} {bus b}}
                {a   78.0  {d P1} {d M1} {bus a}}
                {a   86.2  {g M2} {bus a}}
                {p   53.9  {d P2} {gm CP} {d MK}}
                {p   59.5  {gm CP} {d S3}}
                {x   51.63 {g MK} {bus x} {serp RH PLUS}}
                {x   62.2  {g S2} {bus x}}
                {x   66.8  {g M5} {bus x}}
                {x   84.4  {s M2} {bus x}}
                {y   55.59 {s MK} {serp RP PLUS}}
                {s   57.8  {g S3} {bus s}}
                {s   64.1  {d S2} {bus s}}
                {s   92.4  {g S5} {bus s}}
                {s   27.0  {d S1} {gm CS} {bus s}}
                {k   90.2  {d S7} {d S5}}
                {t   14.0  {d S4} {s S1}}
            }
        }]
}

# ---- parameter check (pure Tcl) ---------------------------------------------------------------

# Refuse a table, a plan or a spacing that cannot be drawn legally, and return the parameters
# with the device table parsed into a dict.
proc diplet::cell::bias_check {params} {
    set who bias
    set um ::diplet::rules::rule
    set devs [devices $who [dict get $params devices]]
    dict set params devs $devs
    set plan [dict get $params plan]

    # every row placed once
    set want {}
    dict for {name dev} $devs {
        if {[dict get $dev rows] == 2} {lappend want ${name}_a ${name}_b} else {lappend want $name}
    }
    set placed {}
    foreach group [dict get $plan hang] {
        lassign $group - orient dir
        if {$orient ni {0 v} || $dir ni {down right}} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: hanging group '$group' is not {x 0|v down|right ROW ...}"
        }
        lappend placed {*}[lrange $group 3 end]
    }
    dict for {band groups} [dict get $plan bands] {
        foreach group $groups {lappend placed {*}[lrange $group 1 end]}
    }
    foreach group [dict get $plan nmos] {lappend placed {*}[lrange $group 1 end]}
    foreach inst $want {
        set n [llength [lsearch -all -exact $placed $inst]]
        if {$n != 1} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: row $inst is placed $n times in the plan (once is needed)"
        }
    }
    foreach inst $placed {
        if {$inst ni $want} {
            return -code error -errorcode {DIPLET PARAM} "$who: the plan places $inst, which is no row"
        }
    }

    # serpentines: sizes through the tiler's own check, nets, and each placed once
    set serps [dict create]
    dict for {name s} [dict get $params serps] {
        diplet::util::check_name $who "serpentine name" $name
        set keys {type w_um l_um n dummies plus minus}
        if {[catch {dict size $s}] || [lsort [dict keys $s]] ne [lsort $keys]} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: serpentine $name '$s' is not {[join $keys { ... }] ...}"
        }
        set sp [diplet::tile::serpentine_check [dict create type [dict get $s type] \
            w_um [dict get $s w_um] l_um [dict get $s l_um] n [dict get $s n] \
            dummies [dict get $s dummies] name {}]]
        foreach end {plus minus} {diplet::util::check_name $who "$name $end net" [dict get $s $end]}
        dict set serps $name [dict merge $s [dict remove $sp name]]
    }
    dict set params serps $serps
    set seen {}
    foreach item [dict get $plan serps_um] {
        lassign $item name - - orient
        if {[llength $item] != 4 || $orient ni {0 v h vh}} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: serpentine placement '$item' is not {NAME x y 0|v|h|vh}"
        }
        if {![dict exists $serps $name]} {
            return -code error -errorcode {DIPLET PARAM} "$who: the plan places $name, which is no serpentine"
        }
        lappend seen $name
    }
    foreach name [dict keys $serps] {
        set n [llength [lsearch -all -exact $seen $name]]
        if {$n != 1} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: serpentine $name is placed $n times in the plan (once is needed)"
        }
    }

    # rows named elsewhere in the plan; the serpentine ends that pins stop on
    set named [concat {*}[dict get $plan gate_segs] {*}[dict get $plan gate_links] \
                   [dict get $plan twins] [dict get $plan diodes] \
                   [lindex [dict get $plan gate_bus] 2]]
    set wired {}
    foreach pin [dict get $plan pins_um] {
        foreach stop [lrange $pin 2 end] {
            lassign $stop kind what end
            if {$kind in {s d g gm}} {lappend named $what}
            if {$kind eq "serp"} {
                set net [bias_serp_end $who $serps $what $end]
                if {$net ne [lindex $pin 0]} {
                    return -code error -errorcode {DIPLET PARAM} \
                        "$who: the [lindex $pin 0] pin stops on the serpentine $what's $end end, which is $net"
                }
                lappend wired [list $what $end]
            }
        }
    }
    foreach inst $named {
        if {$inst ni $want} {
            return -code error -errorcode {DIPLET PARAM} "$who: the plan names $inst, which is no row"
        }
    }

    # Metal1 straps join two serpentine ends of one net
    foreach strap [dict get $plan serp_straps] {
        if {[llength $strap] != 4} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: serpentine strap '$strap' is not {NAME END NAME END}"
        }
        lassign $strap a ea b eb
        set na [bias_serp_end $who $serps $a $ea]
        set nb [bias_serp_end $who $serps $b $eb]
        if {$na ne $nb} {
            return -code error -errorcode {DIPLET PARAM} "$who: the strap '$strap' joins $na and $nb"
        }
        lappend wired [list $a $ea] [list $b $eb]
    }

    # spacings and widths
    set need [expr {[$um psd_space] + 2 * [$um psd_enc_pw]}]
    diplet::util::check_um $who ptap_gap_um [dict get $params ptap_gap_um] $need "pSD.b + 2 x pSD.c1"
    diplet::util::check_um $who np_gap_um [dict get $params np_gap_um] [$um nbl_sp_pdiff] NBL.f
    diplet::util::check_um $who res_gap_um [dict get $params res_gap_um] \
        [expr {[$um extb_sp_psd] + [$um psd_enc_pw]}] "EXTB.c + pSD.c1"
    diplet::util::check_um $who pin_w_um [dict get $params pin_w_um] \
        [expr {[$um vian_size] + 2 * [$um mn_endcap_via]}] "Vn.a + 2 x Mn.c1"
    diplet::util::check_um $who bus_w_um [dict get $params bus_w_um] [$um mn_w_min] Mn.a

    # capacitor, placed as it is drawn or mirrored
    lassign [dict get $params cap] name w l top bottom
    diplet::util::check_name $who "cap name" $name
    foreach net [list $top $bottom] {diplet::util::check_name $who "$name net" $net}
    diplet::leaf::cmim_unit_check [dict create w_um $w l_um $l name {}]
    set at [dict get $plan cap_um]
    if {[llength $at] != 3 || [lindex $at 2] ni {0 h}
            || ![string is double -strict [lindex $at 0]] || ![string is double -strict [lindex $at 1]]} {
        return -code error -errorcode {DIPLET PARAM} "$who: capacitor placement '$at' is not {x y 0|h}"
    }

    # The serpentine ends on the rail's net and the capacitor's bottom plate are drawn to the
    # rail; every other serpentine end needs a strap or a pin.
    set rail [dict get $plan rail]
    if {$bottom ne $rail} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: the $name bottom net $bottom is not the rail's net $rail, to which it is drawn"
    }
    dict for {sname s} $serps {
        foreach end {PLUS MINUS} {
            set net [dict get $s [string tolower $end]]
            if {$net ne $rail && [list $sname $end] ni $wired} {
                return -code error -errorcode {DIPLET PARAM} \
                    "$who: the serpentine $sname's $end end ($net) is wired by nothing (no strap,\
                     no pin, and it is not the rail's net $rail)"
            }
        }
    }
    return $params
}

# The net of serpentine NAME's end END (PLUS or MINUS); an unknown serpentine or end is refused.
proc diplet::cell::bias_serp_end {who serps name end} {
    if {![dict exists $serps $name]} {
        return -code error -errorcode {DIPLET PARAM} "$who: the plan names $name, which is no serpentine"
    }
    if {$end ni {PLUS MINUS}} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: serpentine $name has no end '$end' (PLUS or MINUS)"
    }
    return [dict get $serps $name [string tolower $end]]
}

# ---- floorplan ------------------------------------------------------------------------------

# PMOS bands stack up from pmos_y_um, each band's rows abutting (ntap rings share their NWell).
# Under the lowest band hang the start-up diodes (one under the other), the switches (turned over,
# so that their gates face the ENB bus below them), the holding capacitors CP and CB, all abutting
# it, and past its end the start-up diode S7, abutting CB; the NMOS groups stand at nmos_y_um on
# the rail, and the serpentines stand under the rail, turned so that their ends face it, with the
# capacitor over them:
#   B0  CS        P2 P1        the start-up's ramp capacitor, the mirror of the PTAT branch
#   B1  DS QS                  each band: the dummy on EN, then its copy
#   B2  DA QA
#   B3  DF PB                  the copies' diode PB between the A and B copies
#   B4  DB QB
#   B5  QF_a                   the fold copy in two rows
#   B6  QF_b
#   S4/S1  VF VS VB VA  CP CB  S7
#   ZF NA NF NB NS   MK S3 S2 M5 M1 M2 S5
#   ------------------------------------------------ rail (VSS)
#   RC (R2's rppd, h to VSS)   RH (rhigh, x to h)   RP (R1, y to VSS)   capacitor over RP
proc diplet::cell::bias_floorplan {params sds} {
    set plan [dict get $params plan]
    set gp [to_iu [dict get $params ptap_gap_um]]

    # PMOS bands from the bottom up
    set y0 [to_iu [dict get $plan pmos_y_um]]
    set y $y0
    set bands [dict get $plan bands]
    foreach band [lreverse [dict keys $bands]] {
        set h 0
        foreach group [dict get $bands $band] {
            foreach inst [lrange $group 1 end] {set h [expr {max($h, [row $inst hgt])}]}
        }
        foreach group [dict get $bands $band] {
            set x [to_iu [lindex $group 0]]
            foreach inst [lrange $group 1 end] {
                if {[row $inst hgt] != $h} {
                    error "bias: row $inst is not as tall as band $band, so its NWell would not\
                           meet the next band"
                }
                place $inst 0 $x $y
                incr x [row $inst wid]
            }
        }
        incr y $h
    }

    # rows hanging from the lowest band
    foreach group [dict get $plan hang] {
        lassign $group xu orient dir
        set x [to_iu $xu]
        set top $y0
        foreach inst [lrange $group 3 end] {
            place $inst $orient $x [expr {$top - [row $inst hgt]}]
            if {$dir eq "down"} {
                set top [expr {$top - [row $inst hgt]}]
            } else {
                incr x [row $inst wid]
            }
        }
    }

    # NMOS groups on the rail
    set ny [to_iu [dict get $plan nmos_y_um]]
    foreach group [dict get $plan nmos] {
        set x [to_iu [lindex $group 0]]
        foreach inst [lrange $group 1 end] {
            place $inst 0 $x $ny
            incr x [expr {[row $inst wid] + $gp}]
        }
    }

    # serpentines: each placed box (drawn shapes) and its halo, the reach of the layers that the
    # completed GDS adds, and its ends in block coordinates
    set boxes [dict create]
    set halos [dict create]
    set terms [dict create]
    foreach item [dict get $plan serps_um] {
        lassign $item name xu yu orient
        set sd [dict get $sds $name]
        set sx [to_iu $xu]
        set sy [to_iu $yu]
        lassign [lmap v [dict get $sd bbox_um] {to_iu $v}] - - sw sh
        lassign [lmap v [dict get $sd halo_um] {to_iu $v}] hx hy
        box values ${sx}i ${sy}i ${sx}i ${sy}i
        getcell [dict get $sd cell] [dict get {0 0 v v h h vh 180} $orient]
        select clear
        dict set boxes $name [list $sx $sy [expr {$sx + $sw}] [expr {$sy + $sh}]]
        dict set halos $name [list [expr {$sx - $hx}] [expr {$sy - $hy}] \
                                   [expr {$sx + $sw + $hx}] [expr {$sy + $sh + $hy}]]
        foreach t {PLUS MINUS} {
            lassign [lmap v [dict get $sd terminals $t rect_um] {to_iu $v}] x1 y1 x2 y2
            if {[string match *h* $orient]} {lassign [list [expr {$sw - $x2}] [expr {$sw - $x1}]] x1 x2}
            if {[string match *v* $orient]} {lassign [list [expr {$sh - $y2}] [expr {$sh - $y1}]] y1 y2}
            dict set terms $name $t [list [expr {$sx + $x1}] [expr {$sy + $y1}] \
                                          [expr {$sx + $x2}] [expr {$sy + $y2}]]
        }
    }

    bias_spacing $params $boxes $halos
    foreach inst [row_names] {row_holes $inst}
    return [dict create serps $boxes serp_terms $terms nmos_y $ny]
}

# Every pair of rings keeps its gap: ptap rings the ptap gap, ntap rings touch (their NWells
# merge) or keep NBL.b between the nBuLay that Magic writes over their NWells, and rings of the two
# types np_gap_um.
# Each serpentine's implant and block layers (its halo) keep res_gap_um from every ring, and two
# serpentines' drawn boxes keep the segments' own spacing across or along them.
proc diplet::cell::bias_spacing {params boxes halos} {
    set gp  [to_iu [dict get $params ptap_gap_um]]
    set gnp [to_iu [dict get $params np_gap_um]]
    set gr  [to_iu [dict get $params res_gap_um]]
    set nbl [rule_iu nbl_space]
    set rows [dict create]
    foreach inst [row_names] {
        set x0 [row $inst x0]
        set y0 [row $inst y0]
        dict set rows $inst [list $x0 $y0 [expr {$x0 + [row $inst wid]}] [expr {$y0 + [row $inst hgt]}]]
    }
    set gap {{a b} {
        lassign $a ax1 ay1 ax2 ay2
        lassign $b bx1 by1 bx2 by2
        list [expr {max($bx1 - $ax2, $ax1 - $bx2)}] [expr {max($by1 - $ay2, $ay1 - $by2)}]
    }}
    set insts [dict keys $rows]
    foreach a $insts {
        set others [concat [lrange $insts [expr {[lsearch -exact $insts $a] + 1}] end] [dict keys $halos]]
        foreach b $others {
            set serp [dict exists $halos $b]
            lassign [apply $gap [dict get $rows $a] [expr {$serp ? [dict get $halos $b] : [dict get $rows $b]}]] dx dy
            if {$dx < 0 && $dy < 0} {error "bias: [expr {$serp ? "row $a and serpentine" : "rows $a and"}] $b overlap"}
            set d [expr {hypot(max($dx, 0), max($dy, 0))}]
            if {$serp} {
                set bad [expr {$d < $gr}]
                set what "res_gap_um [dict get $params res_gap_um]"
            } elseif {[row $a tap] ne [row $b tap]} {
                set bad [expr {$d < $gnp}]
                set what "np_gap_um [dict get $params np_gap_um]"
            } elseif {[row $a tap] eq "ptap"} {
                set bad [expr {$d < $gp}]
                set what "ptap_gap_um [dict get $params ptap_gap_um]"
            } else {
                set bad [expr {$d > 0 && $d < $nbl}]
                set what "NBL.b [diplet::rules::rule nbl_space] or abutment"
            }
            if {$bad} {
                error "bias: $a and $b lie [diplet::util::num [diplet::rules::iu_to_um $d]] um\
                       apart, under $what"
            }
        }
    }
    set names [dict keys $boxes]
    foreach a $names {
        foreach b [lrange $names [expr {[lsearch -exact $names $a] + 1}] end] {
            lassign [apply $gap [dict get $boxes $a] [dict get $boxes $b]] dx dy
            set sa [diplet::leaf::polyres_space [dict get $params serps $a type]]
            set sb [diplet::leaf::polyres_space [dict get $params serps $b type]]
            set sx [expr {max([lindex $sa 0], [lindex $sb 0])}]
            set sy [expr {max([lindex $sa 1], [lindex $sb 1])}]
            if {$dx < $sx && $dy < $sy} {
                error "bias: serpentines $a and $b lie closer than their segments' spacing\
                       ([diplet::util::num [diplet::rules::iu_to_um $sx]] um across,\
                       [diplet::util::num [diplet::rules::iu_to_um $sy]] um along)"
            }
        }
    }
}

# ---- supplies -------------------------------------------------------------------------------

# Source jumpers of the rows whose source is their ring's net, Via1 from the S straps onto the D
# bar of the rows whose source and drain are one net, the rail along the NMOS rings' bottom edge,
# the serpentine ends on the rail's net up to it in Metal1 and the capacitor's bottom plate in
# Metal2, and the Metal1 straps between serpentine ends. Returns the rail and the straps by net.
proc diplet::cell::bias_supplies {params fp caps} {
    foreach inst [row_names] {
        if {[row $inst S] eq [row $inst ring_net]} {slab $inst}
        if {[row $inst S] eq [row $inst D]} {
            set cy [dcy $inst]
            foreach cx [columns $inst S] {
                diplet::route::via via1 [row $inst D] [diplet::route::cut $cx $cy]
            }
        }
    }

    # rail, under every ptap ring and over every end that it takes
    set net [dict get $params plan rail]
    set t [expr {[rule_iu cont_size] + 2 * [rule_iu diff_enc_cont]}]
    set ny [dict get $fp nmos_y]
    set ends {}
    dict for {name s} [dict get $params serps] {
        foreach end {PLUS MINUS} {
            if {[dict get $s [string tolower $end]] eq $net} {
                lappend ends [dict get $fp serp_terms $name $end]
            }
        }
    }
    set xs1 {}
    set xs2 {}
    foreach inst [row_names] {
        if {[row $inst tap] ne "ptap"} continue
        lappend xs1 [row $inst x0]
        lappend xs2 [expr {[row $inst x0] + [row $inst wid]}]
    }
    lassign [dict get $caps MINUS] cx1 cy1 cx2 cy2
    foreach r [concat $ends [list [dict get $caps MINUS]]] {
        lappend xs1 [lindex $r 0]
        lappend xs2 [lindex $r 2]
    }
    set rail [diplet::route::wire m1 $net [list [tcl::mathfunc::min {*}$xs1] $ny \
                                            [tcl::mathfunc::max {*}$xs2] [expr {$ny + $t}]]]

    # serpentine ends on the rail's net
    foreach r $ends {
        lassign $r x1 y1 x2 y2
        diplet::route::wire m1 $net [list $x1 [expr {min($y1, $ny)}] $x2 [expr {max($y2, $ny + $t)}]]
    }

    # capacitor's bottom plate: its Metal2 pad straight to the rail
    diplet::route::wire m2 $net [list $cx1 [expr {min($cy1, $ny)}] $cx2 [expr {max($cy2, $ny + $t)}]]
    diplet::route::via via1 $net [diplet::route::via_in [list $cx1 $ny $cx2 [expr {$ny + $t}]] $rail]

    # straps between serpentine ends, which lie at one height
    set straps [dict create]
    foreach strap [dict get $params plan serp_straps] {
        lassign $strap a ea b eb
        lassign [dict get $fp serp_terms $a $ea] ax1 ay1 ax2 ay2
        lassign [dict get $fp serp_terms $b $eb] bx1 by1 bx2 by2
        if {$ay1 != $by1 || $ay2 != $by2} {
            error "bias: the strap '$strap' joins ends at different heights"
        }
        set snet [dict get $params serps $a [string tolower $ea]]
        dict lappend straps $snet [diplet::route::wire m1 $snet \
            [list [expr {min($ax1, $bx1)}] $ay1 [expr {max($ax2, $bx2)}] $ay2]]
    }
    return [dict create rail $rail straps $straps]
}

# ---- gates ----------------------------------------------------------------------------------

# Metal2 segments over the G bars of each gate group and twins over the rows that the plan names,
# short Metal2 links between the G bars of neighbours in a band, Metal2 from D bar to G bar on the
# diodes, and the ENB gate bus with a stub from each twin. Elsewhere a gate net runs on its Metal1 G bars, so
# that the wide gate net b does not run beside the D bars in Metal2. Returns the twins by row and
# the gate bus.
proc diplet::cell::bias_gates {params} {
    set plan [dict get $params plan]
    set tw [dict create]
    foreach group [dict get $plan gate_segs] {
        set seg [gseg $group]
        foreach inst $group {dict set tw $inst $seg}
    }
    foreach inst [dict get $plan twins] {
        dict set tw $inst [twin $inst {} {} 1]
    }

    # links between neighbours
    foreach group [dict get $plan gate_links] {
        foreach left [lrange $group 0 end-1] right [lrange $group 1 end] {
            set net [row $left G]
            lassign [term $left G] - y1 - y2
            set cy [expr {($y1 + $y2) / 2}]
            set xa [lindex [lsort -integer [concat [columns $left S] [columns $left D]]] end-1]
            set xb [lindex [lsort -integer [concat [columns $right S] [columns $right D]]] 1]
            set h [expr {[rule_iu magic_via_area] / 2 + [rule_iu mn_endcap_via]}]
            diplet::route::wire m2 $net [list [expr {$xa - $h}] $y1 [expr {$xb + $h}] $y2]
            foreach x [list $xa $xb] {diplet::route::via via1 $net [diplet::route::cut $x $cy]}
        }
    }

    # diodes
    foreach inst [dict get $plan diodes] {
        lassign [term $inst D] x1 dy1 x2 dy2
        lassign [term $inst G] - gy1 - gy2
        diplet::route::wire m2 [row $inst D] [list $x1 [expr {min($dy1, $gy1)}] $x2 [expr {max($dy2, $gy2)}]]
        if {![dict exists $tw $inst]} {gate_vias $inst 1}
    }

    # gate bus
    lassign [dict get $plan gate_bus] net yu insts
    set w [to_iu [dict get $params bus_w_um]]
    set y1 [to_iu $yu]
    set xs {}
    foreach inst $insts {
        lassign [dict get $tw $inst] x1 ty1 x2 ty2
        set cx [expr {($x1 + $x2) / 2}]
        set ends [list $ty1 $ty2 $y1 [expr {$y1 + $w}]]
        diplet::route::wire m2 $net [diplet::route::vline $cx [tcl::mathfunc::min {*}$ends] \
            [tcl::mathfunc::max {*}$ends] $w]
        lappend xs $cx
    }
    set bus [list [expr {[tcl::mathfunc::min {*}$xs] - $w / 2}] $y1 \
                  [expr {[tcl::mathfunc::max {*}$xs] + $w / 2}] [expr {$y1 + $w}]]
    diplet::route::wire m2 $net $bus
    return [dict create twins $tw gate_bus [dict create $net $bus]]
}

# ---- lines ----------------------------------------------------------------------------------

# The stop of a pin at X as route::pin takes it: a row's D bar or gate twin (Metal2), its G bar
# (Metal1, the pad grown away from the D bar), its S bar (a Metal2 pad of its own), a
# serpentine's end pad ({serp NAME END}, the Metal2 pad grown down from it), or a bus (Metal4).
proc diplet::cell::bias_stop {params fp gates buses x stop} {
    lassign $stop kind what
    switch -- $kind {
        d    {return [list m2 [term $what D]]}
        g    {return [list m2 [dict get $gates twins $what]]}
        gm   {return [list m1 [term $what G] [dcy $what]]}
        s    {return [list m2 [bias_source_pad $params $what $x]]}
        bus  {return [list m4 [dict get $buses $what]]}
        serp {
            set r [dict get $fp serp_terms $what [lindex $stop 2]]
            return [list m1 $r [expr {[lindex $r 3] + 1}]]
        }
    }
    error "bias: pin stop '$stop' is no stop"
}

# A Metal2 pad on row INST's S bar at X with a Via1 at the bar's centre. The pad keeps only the
# via's enclosure on the side of the D bar and grows away from it: in a 0.3 um finger the S bar
# lies 0.195 um from the D bar, under Mn.b, so a pad as tall as the bar would short them.
proc diplet::cell::bias_source_pad {params inst x} {
    set pw [to_iu [dict get $params pin_w_um]]
    set net [row $inst S]
    lassign [term $inst S] - y1 - y2
    set cy [expr {($y1 + $y2) / 2}]
    set v [diplet::route::cut $x $cy]
    set need [diplet::route::min_length $pw]
    set x1 [expr {$x - $pw / 2}]
    if {$cy < [dcy $inst]} {
        set top [expr {[lindex $v 3] + 1}]
        set pad [list $x1 [expr {$top - $need}] [expr {$x1 + $pw}] $top]
    } else {
        set bottom [expr {[lindex $v 1] - 1}]
        set pad [list $x1 $bottom [expr {$x1 + $pw}] [expr {$bottom + $need}]]
    }
    diplet::route::wire m2 $net $pad
    diplet::route::via via1 $net $v
    return $pad
}

# Jogs: each net's Metal3 pin at its x, joined to its Metal2 stops, which are stretched out to it
# where they end short of it. Returns the pins by net and the gate twins as stretched.
proc diplet::cell::bias_jogs {params gates} {
    set pw [to_iu [dict get $params pin_w_um]]
    set h [expr {$pw / 2}]
    set out [dict create]
    foreach {net xu stops} [dict get $params plan jogs_um] {
        set x [to_iu $xu]
        set bars {}
        foreach stop $stops {
            lassign $stop kind what
            switch -- $kind {
                d        {set r [term $what D]}
                g        {set r [dict get $gates twins $what]}
                gate_bus {set r [dict get $gates gate_bus $what]}
                default  {error "bias: jog stop '$stop' is no stop"}
            }
            lassign $r x1 y1 x2 y2
            set long [list [expr {min($x1, $x - $h)}] $y1 [expr {max($x2, $x + $h)}] $y2]
            if {$long ne $r} {diplet::route::wire m2 $net $long}
            lappend bars [list m2 $long]

            # a stretched gate segment stands for every row under it
            if {$kind eq "g"} {
                dict for {inst rect} [dict get $gates twins] {
                    if {$rect eq $r} {dict set gates twins $inst $long}
                }
            }
        }
        dict lappend out $net [diplet::route::pin $net m3 $x $pw $bars]
    }
    return [dict create pins $out gates $gates]
}

# Metal3 pins from the rows' terminals to the Metal4 buses, as the plan lists them, then the buses
# across their pins. The capacitor's top plate lies on its net's bus. Returns the pins and buses.
proc diplet::cell::bias_lines {params fp gates caps} {
    set plan [dict get $params plan]
    set pw [to_iu [dict get $params pin_w_um]]
    set bw [to_iu [dict get $params bus_w_um]]
    set buses [dict create]
    dict for {net yu} [dict get $plan buses_um] {dict set buses $net [to_iu $yu]}
    lassign [dict get $caps PLUS] px1 py1 px2 py2
    set capnet [lindex [dict get $params cap] 3]
    dict set buses $capnet [expr {($py1 + $py2) / 2}]
    set xs [dict create $capnet [list [expr {($px1 + $px2) / 2}]]]
    set pins [dict create]
    foreach pin [dict get $plan pins_um] {
        set net [lindex $pin 0]
        set x [to_iu [lindex $pin 1]]
        set stops [lmap s [lrange $pin 2 end] {bias_stop $params $fp $gates $buses $x $s}]
        dict lappend pins $net [diplet::route::pin $net m3 $x $pw $stops]
        foreach s [lrange $pin 2 end] {
            if {[lindex $s 0] eq "bus"} {dict lappend xs [lindex $s 1] $x}
        }
    }
    set rects [dict create]
    dict for {net list} $xs {
        dict set rects $net [diplet::route::bus $net m4 [dict get $buses $net] \
            [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] $bw]
    }
    return [dict create pins $pins buses $rects]
}

# ---- the cell -------------------------------------------------------------------------------

proc diplet::cell::bias_draw {params} {
    diplet::place::reset
    diplet::route::reset
    rows [dict get $params devs]
    set sds [dict create]
    dict for {name s} [dict get $params serps] {
        dict set sds $name [diplet::tile::serpentine type [dict get $s type] w_um [dict get $s w_um] \
                                l_um [dict get $s l_um] n [dict get $s n] dummies [dict get $s dummies]]
    }
    lassign [dict get $params cap] name w l
    set cd [diplet::leaf::cmim_unit w_um $w l_um $l]
    diplet::util::open_cell bias
    set fp [bias_floorplan $params $sds]

    # the capacitor over the serpentines
    lassign [dict get $params plan cap_um] cx cy corient
    set caps [cap $cd [to_iu $cx] [to_iu $cy] $corient]

    bridges [bridge_reach [dict get $params ptap_gap_um]]
    set sup [bias_supplies $params $fp $caps]
    set rail [dict get $sup rail]
    set gates [bias_gates $params]
    set jogs [bias_jogs $params $gates]
    set gates [dict get $jogs gates]
    set lines [bias_lines $params $fp $gates $caps]

    # ports (VDD on the top band's first ring), then the inner nets as probes
    set pins [dict get $lines pins]
    set buses [dict get $lines buses]
    set first [lindex [dict get $params plan bands] 1 0 1]
    set vdd {}
    foreach side [row $first ring ring_rects_um] {
        set r [ring2blk $first [lmap v $side {to_iu $v}]]
        if {$vdd eq "" || [lindex $r 3] > [lindex $vdd 3]} {set vdd $r}
    }
    set where [dict create \
        VDD   [list m1 $vdd] \
        VSS   [list m1 $rail] \
        EN    [list m3 [lindex [dict get $pins EN] 0]] \
        ENB   [list m2 [dict get $gates gate_bus ENB]] \
        SINKA [list m2 [term NA D]] \
        SINKB [list m2 [term NB D]] \
        SINKS [list m2 [term NS D]] \
        SRCA  [list m2 [term VA D]] \
        SRCB  [list m2 [term VB D]] \
        SRCS  [list m2 [term VS D]] \
        a     [list m3 [lindex [dict get $pins a] 0]] \
        b     [list m3 [lindex [dict get $pins b] 0]] \
        x     [list m4 [dict get $buses x]] \
        s     [list m4 [dict get $buses s]] \
        t     [list m3 [lindex [dict get $pins t] 0]] \
        f     [list m3 [lindex [dict get $jogs pins f] 0]] \
        ua    [list m3 [lindex [dict get $pins ua] 0]] \
        ub    [list m3 [lindex [dict get $pins ub] 0]] \
        us    [list m3 [lindex [dict get $pins us] 0]] \
        uf    [list m3 [lindex [dict get $pins uf] 0]] \
        p     [list m3 [lindex [dict get $pins p] 0]] \
        y     [list m3 [lindex [dict get $pins y] 0]] \
        h     [list m1 [lindex [dict get $sup straps h] 0]] \
        k     [list m3 [lindex [dict get $pins k] 0]]]
    labels [dict get $params ports] [dict get $params probes] $where
    diplet::route::paint_vias
    return [dict create fp $fp]
}

proc diplet::cell::bias {args} {
    diplet::util::draw_block bias $args
}

# Inside Magic (the build driver) the cell is drawn, and plain tclsh only loads the procs.
if {[info commands getcell] ne ""} {
    diplet::cell::bias
}
