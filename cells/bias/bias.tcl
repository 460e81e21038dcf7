# ==========================================================================================
# bias.tcl  always-on reference, start-up and switched branches
# ==========================================================================================

# The row helpers of lib/diplet/place.tcl are called by their plain names.
namespace eval diplet::cell {
    namespace path ::diplet::place
}

# Devices (schematic name, type, finger width, length, fingers, rows, and which schematic nets go
# on the row's S, D and G), the serpentine and the capacitor, and the floorplan's spacings. Rows of
# a split device are named _a and _b. The plan places the rows (x in um of each group's first
# row) and routes them: Metal2 gate segments, links and twins, the diodes' Metal2, the ENB gate
# bus, Metal4 buses at their heights, and Metal3 jogs and pins at their x through their stops
# (d, g, gm, s: a row's D bar, gate twin, G bar or S bar; bus; serp: the serpentine's end).
proc diplet::cell::bias_defaults {} {
    return [dict create \
        devices {
            M1 nmos 2   2    1  1  VSS  a     x
            M2 nmos 4   1    1  1  x    b     a
            P1 pmos 0.5 4    1  1  VDD  a     b
            P2 pmos 0.5 4    1  1  VDD  b     b
            CB pmos 2.5 4    4  1  VDD  VDD   b
            S4 pmos 0.3 8    1  1  VDD  t     t
            S1 pmos 0.3 8    1  1  t    s     s
            S2 nmos 1   0.5  1  1  VSS  s     a
            S3 nmos 1   0.5  1  1  VSS  b     s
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
        serp        {w_um 0.5 l_um 11.5 n 10 dummies 1 plus x minus VSS} \
        cap         {CA 10 10 a VSS} \
        ports       {VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS} \
        probes      {a b x s t f ua ub us uf} \
        ptap_gap_um 0.4 \
        np_gap_um   1.0 \
        res_gap_um  1.5 \
        pin_w_um    0.3 \
        bus_w_um    0.4 \
        plan {
            pmos_y_um 15.1
            bands {
                B1 {{0 DS QS}}
                B2 {{0 DA QA}}
                B3 {{8.76 DF P1 P2}}
                B4 {{0 DB QB}}
                B5 {{0 QF_a}}
                B6 {{0 QF_b}}
            }
            hang {
                {1.14  0 down  S4 S1}
                {28.98 v right VF VS VB VA}
                {45.9  0 right CB}
            }
            nmos        {{0 ZF NA NF NB NS} {52.8 S3 S2 M1 M2}}
            serp_um     {77.78 1.0}
            cap_um      {1.0 1.4}
            gate_segs   {{NA NF NB NS}}
            gate_links  {{DS QS} {DA QA} {DF P1 P2} {DB QB}}
            twins       {VF VS VB VA ZF M1 M2 S2 S3}
            diodes      {P2 NF S4 S1}
            gate_bus    {ENB 7.2 {VF VS VB VA}}
            rail        VSS
            buses_um    {x 5.0 s 1.0 b 6.2}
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
                {b   72.0  {gm QS} {gm QA} {gm P1} {gm QB} {gm QF_a} {gm QF_b} {gm CB} {d M2} {bus b}}
                {a   63.0  {d P1} {d M1} {bus a}}
                {a   59.0  {g S2} {bus a}}
                {a   74.7  {g M2} {bus a}}
                {x   66.0  {g M1} {bus x}}
                {x   73.35 {s M2} {bus x}}
                {x   79.35 {serp PLUS} {bus x}}
                {s   60.2  {d S2} {bus s}}
                {s   55.8  {g S3} {bus s}}
                {s   27.0  {d S1} {bus s}}
                {b   54.0  {d S3} {bus b}}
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

    # rows named elsewhere in the plan
    set named [concat {*}[dict get $plan gate_segs] {*}[dict get $plan gate_links] \
                   [dict get $plan twins] [dict get $plan diodes] \
                   [lindex [dict get $plan gate_bus] 2]]
    set serp [dict get $params serp]
    foreach pin [dict get $plan pins_um] {
        foreach stop [lrange $pin 2 end] {
            lassign $stop kind what
            if {$kind in {s d g gm}} {lappend named $what}
            if {$kind eq "serp" && [dict get $serp [string tolower $what]] ne [lindex $pin 0]} {
                return -code error -errorcode {DIPLET PARAM} \
                    "$who: the [lindex $pin 0] pin stops on the serpentine's $what end, which is\
                     [dict get $serp [string tolower $what]]"
            }
        }
    }
    foreach inst $named {
        if {$inst ni $want} {
            return -code error -errorcode {DIPLET PARAM} "$who: the plan names $inst, which is no row"
        }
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

    # serpentine and capacitor
    diplet::tile::serpentine_check [dict create type rhigh w_um [dict get $serp w_um] \
        l_um [dict get $serp l_um] n [dict get $serp n] dummies [dict get $serp dummies] name {}]
    lassign [dict get $params cap] name w l top bottom
    diplet::util::check_name $who "cap name" $name
    foreach net [list $top $bottom] {diplet::util::check_name $who "$name net" $net}
    diplet::leaf::cmim_unit_check [dict create w_um $w l_um $l name {}]

    # The serpentine's MINUS end and the capacitor's bottom plate are drawn down to the rail.
    set rail [dict get $plan rail]
    foreach {what net} [list "serpentine's minus" [dict get $serp minus] "$name bottom" $bottom] {
        if {$net ne $rail} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: the $what net $net is not the rail's net $rail, to which it is drawn"
        }
    }
    return $params
}

# ---- floorplan ------------------------------------------------------------------------------

# PMOS bands stack up from pmos_y_um, each band's rows abutting (ntap rings share their NWell).
# Under the lowest band hang the start-up diodes (one under the other), the switches (turned over,
# so that their gates face the ENB bus below them) and the holding capacitor CB, all abutting it;
# the NMOS groups stand on the bottom edge, and the serpentine stands at the right with the
# capacitor over it:
#   B1  DS QS                  each band: the dummy on EN, then its copy
#   B2  DA QA
#   B3  DF P1 P2               the reference between the A and B copies
#   B4  DB QB
#   B5  QF_a                   the fold copy in two rows
#   B6  QF_b
#   S4/S1  VF VS VB VA  CB
#   ZF NA NF NB NS        S3 S2 M1 M2   serpentine (capacitor over it)
proc diplet::cell::bias_floorplan {params sd} {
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

    # NMOS groups on the bottom edge
    foreach group [dict get $plan nmos] {
        set x [to_iu [lindex $group 0]]
        foreach inst [lrange $group 1 end] {
            place $inst 0 $x 0
            incr x [expr {[row $inst wid] + $gp}]
        }
    }

    # serpentine
    lassign [dict get $plan serp_um] sx sy
    set sx [to_iu $sx]
    set sy [to_iu $sy]
    diplet::util::place [dict get $sd cell] 0 0 $sx $sy
    lassign [lmap v [dict get $sd bbox_um] {to_iu $v}] - - sw sh
    lassign [lmap v [dict get $sd halo_um] {to_iu $v}] hx hy
    set serp [list [expr {$sx - $hx}] [expr {$sy - $hy}] [expr {$sx + $sw + $hx}] [expr {$sy + $sh + $hy}]]

    bias_spacing $params $serp
    foreach inst [row_names] {row_holes $inst}
    return [dict create serp $serp sx $sx sy $sy]
}

# Every pair of rings keeps its gap: ptap rings the ptap gap, ntap rings touch (their NWells
# merge) or keep NBL.b between the nBuLay that Magic writes over their NWells, and rings of the two
# types np_gap_um.
# The serpentine's implant and block layers keep res_gap_um from every ring.
proc diplet::cell::bias_spacing {params serp} {
    set gp  [to_iu [dict get $params ptap_gap_um]]
    set gnp [to_iu [dict get $params np_gap_um]]
    set gr  [to_iu [dict get $params res_gap_um]]
    set nbl [rule_iu nbl_space]
    set boxes [dict create]
    foreach inst [row_names] {
        set x0 [row $inst x0]
        set y0 [row $inst y0]
        dict set boxes $inst [list $x0 $y0 [expr {$x0 + [row $inst wid]}] [expr {$y0 + [row $inst hgt]}]]
    }
    set insts [dict keys $boxes]
    foreach a $insts {
        lassign [dict get $boxes $a] ax1 ay1 ax2 ay2
        foreach b [concat [lrange $insts [expr {[lsearch -exact $insts $a] + 1}] end] serp] {
            lassign [expr {$b eq "serp" ? $serp : [dict get $boxes $b]}] bx1 by1 bx2 by2
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$dx < 0 && $dy < 0} {error "bias: rows $a and $b overlap"}
            set d [expr {hypot(max($dx, 0), max($dy, 0))}]
            if {$b eq "serp"} {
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
}

# ---- supplies -------------------------------------------------------------------------------

# Source jumpers of the rows whose source is their ring's net, Via1 from the S straps onto the D
# bar of the rows whose source and drain are one net, the rail along the bottom edge under the
# NMOS rings, and the serpentine's and the capacitor's bottom ends down to it. Returns the rail.
proc diplet::cell::bias_supplies {params fp sd caps} {
    foreach inst [row_names] {
        if {[row $inst S] eq [row $inst ring_net]} {slab $inst}
        if {[row $inst S] eq [row $inst D]} {
            set cy [dcy $inst]
            foreach cx [columns $inst S] {
                diplet::route::via via1 [row $inst D] [diplet::route::cut $cx $cy]
            }
        }
    }

    # rail
    set net [dict get $params plan rail]
    set t [expr {[rule_iu cont_size] + 2 * [rule_iu diff_enc_cont]}]
    lassign [lmap v [dict get $sd terminals MINUS rect_um] {to_iu $v}] mx1 - mx2 my2
    set sx [dict get $fp sx]
    set sy [dict get $fp sy]
    set x1 [tcl::mathfunc::min {*}[lmap inst [row_names] {
        if {[row $inst tap] ne "ptap"} continue
        row $inst x0
    }]]
    lassign [dict get $caps MINUS] cx1 - cx2 cy2
    set x2 [expr {max($sx + $mx2, $cx2)}]
    set rail [diplet::route::wire m1 $net [list $x1 0 $x2 $t]]

    # serpentine's bottom end
    diplet::route::wire m1 $net [list [expr {$sx + $mx1}] $t [expr {$sx + $mx2}] [expr {$sy + $my2}]]

    # capacitor's bottom plate: its Metal2 pad straight down over the serpentine to the rail
    diplet::route::wire m2 $net [list $cx1 0 $cx2 $cy2]
    diplet::route::via via1 $net [diplet::route::via_in [list $cx1 0 $cx2 $t] $rail]
    return $rail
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
# (Metal1, the pad grown away from the D bar), its S bar (a Metal2 pad of its own), the
# serpentine's end pad, or a bus (Metal4).
proc diplet::cell::bias_stop {params fp gates buses x stop} {
    lassign $stop kind what
    switch -- $kind {
        d    {return [list m2 [term $what D]]}
        g    {return [list m2 [dict get $gates twins $what]]}
        gm   {return [list m1 [term $what G] [dcy $what]]}
        s    {return [list m2 [bias_source_pad $params $what $x]]}
        bus  {return [list m4 [dict get $buses $what]]}
        serp {
            set r [dict get $fp serp_terms $what]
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
    set s [dict get $params serp]
    set sd [diplet::tile::serpentine type rhigh w_um [dict get $s w_um] l_um [dict get $s l_um] \
                n [dict get $s n] dummies [dict get $s dummies]]
    lassign [dict get $params cap] name w l
    set cd [diplet::leaf::cmim_unit w_um $w l_um $l]
    diplet::util::open_cell bias
    set fp [bias_floorplan $params $sd]

    # Serpentine ends in block coordinates, and the capacitor mirrored over the serpentine so that
    # its top plate lies on the side of the reference.
    set terms [dict create]
    foreach t {PLUS MINUS} {
        lassign [lmap v [dict get $sd terminals $t rect_um] {to_iu $v}] x1 y1 x2 y2
        dict set terms $t [list [expr {$x1 + [dict get $fp sx]}] [expr {$y1 + [dict get $fp sy]}] \
                               [expr {$x2 + [dict get $fp sx]}] [expr {$y2 + [dict get $fp sy]}]]
    }
    dict set fp serp_terms $terms
    lassign [dict get $params plan cap_um] dx dy
    set caps [cap $cd [expr {[dict get $fp sx] + [to_iu $dx]}] \
                  [expr {[dict get $fp sy] + [to_iu $dy]}] h]

    bridges [bridge_reach [dict get $params ptap_gap_um]]
    set rail [bias_supplies $params $fp $sd $caps]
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
        uf    [list m3 [lindex [dict get $pins uf] 0]]]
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
