# ==========================================================================================
# mirrors.tcl  cascoded local mirrors with power-down and pre-charge
# ==========================================================================================

# The row helpers of lib/diplet/place.tcl are called by their plain names.
namespace eval diplet::cell {
    namespace path ::diplet::place
}

# Devices drawn as rows (schematic name without its X, type, finger width, length, fingers, and
# the nets on the row's S, D and G), the mirrors drawn by the mirror tiler (instance, input and
# output device, type, gate width, length, input and output fingers of two gates each, diode,
# and the nets on G, S, DI and DO), and the rppd resistors (name, width, length, the nets on
# PLUS and MINUS). The plan gives each column's bands, left to right.
# The tiler draws two gates a finger, so each stage-1 mirror, whose input is one gate in the
# schematic, has half the schematic's finger width and twice its gates (the same W and L). The
# cascodes are rows, because the tiler gives its two devices one source and a cascode pair has
# two. Quiet nets (the stage gates) keep quiet_um from loud ones (the wake and enable lines), and
# wide nets (the supplies and outputs) are drawn wide_w_um wide.
proc diplet::cell::mirrors_defaults {} {
    return [dict create \
        rows {
            o1n nmos 0.5  0.3  1  VSS  e1    EN
            o1p pmos 1    0.3  1  VDD  e1    EN
            o2n nmos 0.5  0.3  1  VSS  e2    e1
            o2p pmos 1    0.3  1  VDD  e2    e1
            o3n nmos 0.5  0.3  1  VSS  e3    e2
            o3p pmos 1    0.3  1  VDD  e3    e2
            k1n nmos 2    0.13 1  k1   WKB   EN
            k2n nmos 2    0.13 1  VSS  k1    e3
            k1p pmos 1    0.13 1  VDD  WKB   EN
            k2p pmos 1    0.13 1  VDD  WKB   e3
            kin nmos 2    0.13 1  VSS  WK    WKB
            kip pmos 4    0.13 1  VDD  WK    WKB
            PCa pmos 7    0.25 2  pxa  pga   pca
            PKa pmos 7    0.25 10 pya  IBNA  pca
            NCa nmos 5    0.13 2  nxa  nga   nca
            NKa nmos 5    0.13 10 nya  IBPA  nca
            PCb pmos 7    0.25 2  pxb  pgb   pcb
            PKb pmos 7    0.25 10 pyb  IBNB  pcb
            NCb nmos 5    0.13 2  nxb  ngb   ncb
            NKb nmos 5    0.13 10 nyb  IBPB  ncb
            PCs pmos 7    0.25 2  pxs  pgs   pcs
            PKs pmos 7    0.25 20 pys  IBNS  pcs
            B1a pmos 0.22 0.5  1  VDD  SRCA  WKB
            B1b pmos 0.22 0.5  1  VDD  SRCB  WKB
            B1s pmos 0.22 0.5  1  VDD  SRCS  WKB
            B2a nmos 0.3  0.5  1  VSS  pga   WK
            B2b nmos 0.3  0.5  1  VSS  pgb   WK
            B2s nmos 0.4  0.5  1  VSS  pgs   WK
            B3a nmos 0.2  0.5  1  VSS  SINKA WK
            B3b nmos 0.2  0.5  1  VSS  SINKB WK
            B3s nmos 0.2  0.5  1  VSS  SINKS WK
            B4a pmos 0.5  0.5  1  VDD  nga   WKB
            B4b pmos 0.5  0.5  1  VDD  ngb   WKB
            B5a nmos 0.2  0.5  1  VSS  pca   WK
            B5b nmos 0.2  0.5  1  VSS  pcb   WK
            B5s nmos 0.8  0.5  1  VSS  pcs   WK
            B6a pmos 0.5  0.5  1  VDD  nca   WKB
            B6b pmos 0.5  0.5  1  VDD  ncb   WKB
            B7a nmos 0.25 0.13  1  VSS  IBPA  WK
            B7b nmos 0.25 0.13  1  VSS  IBPB  WK
            B8a pmos 2    0.5  1  VDD  IBNA  WKB
            B8b pmos 2    0.5  1  VDD  IBNB  WKB
            B9s pmos 2    0.5  1  VDD  IBNS  WKB
            Z1a nmos 0.5  0.13 1  VSS  SRCA  ENB
            Z1b nmos 0.5  0.13 1  VSS  SRCB  ENB
            Z1s nmos 0.5  0.13 1  VSS  SRCS  ENB
            Z2a pmos 0.5  0.13 1  VDD  pca   EN
            Z2b pmos 0.5  0.13 1  VDD  pcb   EN
            Z2s pmos 0.5  0.13 1  VDD  pcs   EN
            Z3a pmos 0.5  0.13 1  VDD  pga   EN
            Z3b pmos 0.5  0.13 1  VDD  pgb   EN
            Z3s pmos 0.5  0.13 1  VDD  pgs   EN
            Z4a pmos 0.5  0.13 1  VDD  SINKA EN
            Z4b pmos 0.5  0.13 1  VDD  SINKB EN
            Z4s pmos 0.5  0.13 1  VDD  SINKS EN
            Z5a nmos 0.5  0.13 1  VSS  nca   ENB
            Z5b nmos 0.5  0.13 1  VSS  ncb   ENB
            Z5s nmos 0.5  0.13 1  VSS  ncs   ENB
            Z6a nmos 0.5  0.13 1  VSS  nga   ENB
            Z6b nmos 0.5  0.13 1  VSS  ngb   ENB
        } \
        mirrors {
            N1a N1a N2a nmos 0.5 0.25 1 7  1 SRCA  VSS SRCA  pca
            PMa PMa POa pmos 7   0.2  1 5  0 pga   VDD pxa   pya
            P1a P1a P2a pmos 1   0.2  1 7  1 SINKA VDD SINKA nca
            NMa NMa NOa nmos 5   0.13 1 5  0 nga   VSS nxa   nya
            N1b N1b N2b nmos 0.5 0.25 1 7  1 SRCB  VSS SRCB  pcb
            PMb PMb POb pmos 7   0.2  1 5  0 pgb   VDD pxb   pyb
            P1b P1b P2b pmos 1   0.2  1 7  1 SINKB VDD SINKB ncb
            NMb NMb NOb nmos 5   0.13 1 5  0 ngb   VSS nxb   nyb
            N1s N1s N2s nmos 0.5 0.25 1 11 1 SRCS  VSS SRCS  pcs
            PMs PMs POs pmos 7   0.2  1 10 0 pgs   VDD pxs   pys
            P1s P1s P2s pmos 1   0.2  1 7  1 SINKS VDD SINKS ncs
            NMs NMs NOs nmos 5   0.25 1 4  1 ncs   VSS ncs   IBPS
        } \
        resistors {
            Ra  0.5 8   pga pca
            Rna 0.5 5   nca nga
            Rb  0.5 8   pgb pcb
            Rnb 0.5 5   ncb ngb
            Rs  0.5 4   pgs pcs
        } \
        ports   {VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS IBNA IBPA IBNB IBPB IBNS IBPS} \
        quiet   {SRCA SRCB SRCS SINKA SINKB SINKS pga pgb pgs pca pcb pcs nga ngb nca ncb ncs} \
        loud    {EN ENB WK WKB} \
        wide    {VDD VSS IBNA IBPA IBNB IBPB IBNS IBPS} \
        ptap_gap_um 0.4 \
        np_gap_um   1.0 \
        res_gap_um  1.5 \
        col_gap_um  2.0 \
        wire_w_um   0.3 \
        wide_w_um   1.0 \
        drop_um     2.5 \
        space_um    0.25 \
        quiet_um    0.5 \
        plan {
            o {PT {o1p o2p o3p k1p k2p kip} NB {o1n o2n o3n k1n k2n kin}}
            a {PT {PMa PCa PKa} PS {P1a Z4a B1a Z3a Z2a B4a B6a B8a}
               NS {N1a Z1a B3a B2a Z5a Z6a B5a B7a} NB {NMa NCa NKa} R {Ra Rna}}
            b {PT {PMb PCb PKb} PS {P1b Z4b B1b Z3b Z2b B4b B6b B8b}
               NS {N1b Z1b B3b B2b Z5b Z6b B5b B7b} NB {NMb NCb NKb} R {Rb Rnb}}
            s {PT {PMs PCs PKs} PS {P1s Z4s B1s Z3s Z2s B9s}
               NS {N1s Z1s B3s B2s Z5s B5s} NB {NMs} R {Rs}}
        }]
}

# ---- parameter check (pure Tcl) ---------------------------------------------------------------

# Refuse a table, a plan or a spacing that cannot be drawn legally, and return the parameters
# with the tables parsed into dicts (rows, mirrors and resistors by name).
proc diplet::cell::mirrors_check {params} {
    set who mirrors
    set um ::diplet::rules::rule

    # rows, narrow ones at or under one contact's width
    set rows [dict create]
    set table [dict get $params rows]
    if {[catch {llength $table} n] || $n % 8} {
        return -code error -errorcode {DIPLET PARAM} "$who: the rows table does not hold rows of eight fields"
    }
    foreach {name type w l nf s d g} $table {
        diplet::util::check_name $who "row name" $name
        foreach net [list $s $d $g] {diplet::util::check_name $who "$name net" $net}
        set p [dict create type $type w_um $w l_um $l nf $nf name {}]
        if {[string is double -strict $w] && $w <= [mirrors_narrow_limit] + 1e-9} {
            set f [mirrors_narrow_check $p]
            set kind narrow
        } else {
            set f [diplet::leaf::finger_check $p]
            set kind finger
            mirrors_twins_clear $who $name $f
        }
        if {[dict exists $rows $name]} {
            return -code error -errorcode {DIPLET PARAM} "$who: row $name is listed twice"
        }
        dict set rows $name [dict create kind $kind type [dict get $f type] w_um [dict get $f w_um] \
            l_um [dict get $f l_um] nf [dict get $f nf] S $s D $d G $g finger $f]
    }
    dict set params devs $rows

    # mirrors, by the tiler's own check
    set mirrors [dict create]
    set table [dict get $params mirrors]
    if {[catch {llength $table} n] || $n % 13} {
        return -code error -errorcode {DIPLET PARAM} "$who: the mirrors table does not hold rows of thirteen fields"
    }
    foreach {name in out type w l m nn diode g s di do} $table {
        diplet::util::check_name $who "mirror name" $name
        foreach dev [list $in $out] {diplet::util::check_name $who "$name device" $dev}
        foreach net [list $g $s $di $do] {diplet::util::check_name $who "$name net" $net}
        set p [diplet::tile::mirror_check [dict create type $type w_um $w l_um $l m $m n $nn \
                   dummies 1 diode $diode name {}]]
        if {[dict get $p diode] && $di ne $g} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: mirror $name has a diode, so its DI net $di must be its G net $g"
        }
        if {[dict exists $mirrors $name] || [dict exists $rows $name]} {
            return -code error -errorcode {DIPLET PARAM} "$who: $name is listed twice"
        }
        dict set mirrors $name [dict create in $in out $out G $g S $s DI $di DO $do tiler $p]
    }
    dict set params mirs $mirrors

    # resistors, by the segment's own check
    set res [dict create]
    set table [dict get $params resistors]
    if {[catch {llength $table} n] || $n % 5} {
        return -code error -errorcode {DIPLET PARAM} "$who: the resistors table does not hold rows of five fields"
    }
    foreach {name w l plus minus} $table {
        diplet::util::check_name $who "resistor name" $name
        foreach net [list $plus $minus] {diplet::util::check_name $who "$name net" $net}
        set p [diplet::leaf::polyres_check $who rppd [dict create w_um $w l_um $l name {}]]
        dict set res $name [dict create w_um [dict get $p w_um] l_um [dict get $p l_um] \
                                PLUS $plus MINUS $minus]
    }
    dict set params res $res

    # every row, mirror and resistor placed once, each in a band of its kind
    set placed {}
    dict for {col bands} [dict get $params plan] {
        dict for {band insts} $bands {
            if {$band ni {PT PS NS NB R}} {
                return -code error -errorcode {DIPLET PARAM} \
                    "$who: column $col has a band $band (the bands are PT, PS, NS, NB and R)"
            }
            foreach inst $insts {
                lappend placed $inst
                if {$band eq "R"} {
                    set ok [dict exists $res $inst]
                } elseif {[dict exists $rows $inst]} {
                    set ok [expr {([dict get $rows $inst type] eq "pmos") == ($band in {PT PS})}]
                } elseif {[dict exists $mirrors $inst]} {
                    set ok [expr {([dict get $mirrors $inst tiler type] eq "pmos") == ($band in {PT PS})}]
                } else {
                    return -code error -errorcode {DIPLET PARAM} \
                        "$who: the plan places $inst, which is no row, mirror or resistor"
                }
                if {!$ok} {
                    return -code error -errorcode {DIPLET PARAM} \
                        "$who: $inst does not belong in band $band (PMOS in PT and PS, NMOS in NS\
                         and NB, resistors in R)"
                }
            }
        }
    }
    foreach inst [concat [dict keys $rows] [dict keys $mirrors] [dict keys $res]] {
        set n [llength [lsearch -all -exact $placed $inst]]
        if {$n != 1} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: $inst is placed $n times in the plan (once is needed)"
        }
    }

    # net classes
    foreach key {ports quiet loud wide} {
        foreach net [dict get $params $key] {diplet::util::check_name $who "$key net" $net}
    }
    foreach net [dict get $params quiet] {
        if {$net in [dict get $params loud]} {
            return -code error -errorcode {DIPLET PARAM} "$who: net $net is both quiet and loud"
        }
    }

    # spacings and widths
    set need [expr {[$um psd_space] + 2 * [$um psd_enc_pw]}]
    diplet::util::check_um $who ptap_gap_um [dict get $params ptap_gap_um] $need "pSD.b + 2 x pSD.c1"
    diplet::util::check_um $who np_gap_um [dict get $params np_gap_um] [$um nbl_sp_ndiff] NBL.e
    diplet::util::check_um $who res_gap_um [dict get $params res_gap_um] \
        [expr {[$um extb_sp_psd] + [$um psd_enc_pw]}] "EXTB.c + pSD.c1"
    diplet::util::check_um $who col_gap_um [dict get $params col_gap_um] [$um nbl_space] NBL.b
    set vw [expr {[$um vian_size] + 2 * [$um mn_endcap_via]}]
    diplet::util::check_um $who wire_w_um [dict get $params wire_w_um] $vw "Vn.a + 2 x Mn.c1"
    diplet::util::check_um $who wide_w_um [dict get $params wide_w_um] $vw "Vn.a + 2 x Mn.c1"
    diplet::util::check_um $who space_um [dict get $params space_um] [$um mn_space_wide] Mn.e
    diplet::util::check_um $who quiet_um [dict get $params quiet_um] [$um mn_space_wide] Mn.e
    diplet::util::check_um $who drop_um [dict get $params drop_um] \
        [expr {[dict get $params wide_w_um] + [$um mn_space_wide]}] "one wide line and Mn.e"
    return $params
}

# Refuse a finger row whose G or S bar lies under Mn.b from its D bar, where their Metal2 twins
# would short to it (the finger leaf's rows under 0.39 um).
proc diplet::cell::mirrors_twins_clear {who name f} {
    set bars [dict create]
    foreach l [dict get [diplet::leaf::finger_shapes $f] labels] {
        dict set bars [lindex $l 0] [lrange $l 2 end]
    }
    set up [expr {[lindex [dict get $bars G] 1] - [lindex [dict get $bars D] 3]}]
    set down [expr {[lindex [dict get $bars D] 1] - [lindex [dict get $bars S] 3]}]
    if {min($up, $down) < [diplet::rules::iu mn_space]} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: row $name's G and S bars lie under Mn.b from its D bar at w_um\
             [dict get $f w_um], so their twins would short to it"
    }
}

# ---- narrow rows --------------------------------------------------------------------------------

# The finger leaf draws no channel under one contact's width (Cnt.a + 2 x Cnt.c), and at that
# width its G and S bars lie under Mn.b from the D bar, so their Metal2 twins would short. A
# narrow row is the leaf's row with the channel narrowed under the gates and the diffusion kept
# one contact wide at each column, and its straps lengthened until the twins keep Mn.b.
proc diplet::cell::mirrors_narrow_limit {} {
    return [expr {[diplet::rules::rule cont_size] + 2 * [diplet::rules::rule diff_enc_cont]}]
}

proc diplet::cell::mirrors_narrow_defaults {} {
    return {type nmos w_um 0.3 l_um 0.5 nf 1 name {}}
}

proc diplet::cell::mirrors_narrow_check {params} {
    set who narrow
    set type [diplet::util::check_choice $who type [dict get $params type] {nmos pmos}]
    set w [diplet::util::check_um $who w_um [dict get $params w_um] \
               [diplet::rules::rule diff_w_min] Act.a]
    if {$w > [mirrors_narrow_limit] + 1e-9} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: w_um $w is over one contact's width [diplet::util::num [mirrors_narrow_limit]]\
             (the finger leaf draws it)"
    }
    set lrule [expr {$type eq "nmos" ? "gate_l_min_n" : "gate_l_min_p"}]
    set l [diplet::util::check_um $who l_um [dict get $params l_um] \
               [diplet::rules::rule $lrule] [lindex [diplet::rules::cite $lrule] 0]]
    set nf [diplet::util::check_count $who nf [dict get $params nf] 1 " active finger"]
    set name [dict get $params name]
    if {$name eq ""} {
        set name "narrow_[string index $type 0]_w[diplet::util::tag $w]_l[diplet::util::tag $l]_nf$nf"
    }
    diplet::util::check_name $who name $name
    return [dict create type $type w_um $w l_um $l nf $nf name $name]
}

# Shapes, labels and gate pitch as the finger leaf returns them (finger_shapes), so that the row
# helpers serve narrow rows too. The channel of width w_um lies across the middle of the column
# pads, which keep Gat.d from the gates, so a contact lies Cnt.c + Gat.d from its gate. Pure Tcl.
proc diplet::cell::mirrors_narrow_shapes {params} {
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
    set pe   [$R poly_enc_cont]
    set m1e  [$R m1_endcap_cont]
    set m1s  [$R m1_space]
    set m1sw [$R m1_space_wide]
    set m2s  [$R mn_space]
    set va   [$R magic_via_area]
    set sw [expr {[$R via1_size] + 2 * [$R m1_endcap_via1]}]
    set hd [expr {[$R via1_size] + 2 * [$R mn_endcap_via]}]
    set hb [expr {$cw + 2 * $pe}]
    set pw [expr {max($L, $hb)}]
    set wc [expr {$cw + 2 * $cc}]
    set cf [expr {$W < $wc ? max([$R dcont_sp_gate], $cc + [$R poly_sp_diff]) : [$R dcont_sp_gate]}]

    # gate pitch and end columns
    set p   [expr {$L + 2 * $cf + $cw}]
    set ext [expr {$cc + $cw + $cf}]
    if {$ext < [$R diff_ext_gate]} {error "narrow: end diffusion under Act.c"}
    if {$p - $sw < $m1s} {error "narrow: Metal1 straps closer than M1.b"}
    if {$p - $pw < [$R poly_space]} {error "narrow: poly pads closer than Gat.b"}
    set ng [expr {$nf + 2}]
    set X  [expr {2 * $ext + $ng * $L + ($ng - 1) * ($p - $L)}]

    # vertical plan
    # The straps are lengthened for M1.d and until the twins keep Mn.b from the D bar.
    set yc  [expr {$wc / 2}]
    set cy1 [expr {$yc - $W / 2}]
    set cy2 [expr {$cy1 + $W}]
    set st1 [expr {min($cc - $m1e, $yc - $hd / 2 - $m2s + $m1s)}]
    set st2 [expr {max($wc - $cc + $m1e, $yc - $hd / 2 + $hd + $m2s - $m1s)}]
    set stmin [expr {int(ceil([diplet::rules::area_iu2 m1_area_min] / $sw - 1e-9))}]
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
    if {$g1 + $pe - $wc < [$R pcont_sp_diff]} {error "narrow: gate contact closer than Cnt.e"}

    set shapes {}
    if {$type eq "pmos"} {
        set nw [$R nwell_enc_pdiff]
        lappend shapes [list nwell [expr {-$nw}] [expr {-$nw}] [expr {$X + $nw}] [expr {$wc + $nw}]]
    }
    lappend shapes [list $diff 0 $cy1 $X $cy2]

    # gates up into G, dummies down into R
    set ec [$R poly_endcap]
    for {set k 0} {$k < $ng} {incr k} {
        set gx [expr {$ext + $k * $p}]
        set px1 [expr {$gx - ($pw - $L) / 2}]
        set px2 [expr {$px1 + $pw}]
        set cx1 [expr {$px1 + ($pw - $cw) / 2}]
        if {$k == 0 || $k == $ng - 1} {
            lappend shapes [list poly $gx $r1 [expr {$gx + $L}] [expr {$cy2 + $ec}]]
            lappend shapes [list poly $px1 $r1 $px2 $r2]
            lappend shapes [list pc $cx1 [expr {$r1 + $pe}] [expr {$cx1 + $cw}] [expr {$r1 + $pe + $cw}]]
        } else {
            lappend shapes [list poly $gx [expr {$cy1 - $ec}] [expr {$gx + $L}] $g2]
            lappend shapes [list poly $px1 $g1 $px2 $g2]
            lappend shapes [list pc $cx1 [expr {$g1 + $pe}] [expr {$cx1 + $cw}] [expr {$g1 + $pe + $cw}]]
        }
    }

    # columns, each a pad one contact wide with its contact and strap
    for {set j 0} {$j <= $ng} {incr j} {
        if {$j == 0} {
            set c1 $cc
        } else {
            set c1 [expr {$ext + ($j - 1) * $p + $L + $cf}]
        }
        set jn [expr {$j == 0 ? 1 : ($j == $ng ? $ng - 1 : $j)}]
        set net [expr {$jn % 2 == 1 ? "S" : "D"}]
        set cx [expr {$c1 + $cw / 2}]
        lappend shapes [list $diff [expr {$c1 - $cc}] 0 [expr {$c1 + $cw + $cc}] $wc]
        lappend shapes [list $dcont $c1 $cc [expr {$c1 + $cw}] [expr {$wc - $cc}]]
        set sx1 [expr {$cx - $sw / 2}]
        set sx2 [expr {$sx1 + $sw}]
        if {$net eq "S"} {
            lappend shapes [list m1 $sx1 $s1 $sx2 $st2]
        } else {
            lappend shapes [list m1 $sx1 $st1 $sx2 $st2]
            lappend shapes [list via1 [expr {$cx - $va / 2}] [expr {$yc - $va / 2}] \
                                [expr {$cx - $va / 2 + $va}] [expr {$yc - $va / 2 + $va}]]
        }
    }

    # bars span the row
    set dy1 [expr {$yc - $hd / 2}]
    set bars [list \
        [list G m1 0 $g1 $X $g2] \
        [list S m1 0 $s1 $X $s2] \
        [list D m2 0 $dy1 $X [expr {$dy1 + $hd}]] \
        [list R m1 0 $r1 $X $r2]]
    set labels {}
    foreach b $bars {
        lassign $b name layer x1 y1 x2 y2
        lappend shapes [list $layer $x1 $y1 $x2 $y2]
        lappend labels [list $name [expr {$layer eq "m1" ? "metal1" : "metal2"}] $x1 $y1 $x2 $y2]
    }
    lassign [diplet::util::bbox_of $shapes] bx1 by1
    set shapes [diplet::util::shift $shapes [expr {-$bx1}] [expr {-$by1}]]
    set labels [diplet::util::shift $labels [expr {-$bx1}] [expr {-$by1}] 2]
    return [dict create shapes $shapes labels $labels pitch $p]
}

proc diplet::cell::mirrors_narrow_draw {params} {
    set geo [mirrors_narrow_shapes $params]
    diplet::util::open_cell [dict get $params name]
    diplet::util::paint_shapes [dict get $geo shapes]
    diplet::util::label_ports [dict get $geo labels]
    return [diplet::leaf::finger_describe $params $geo]
}

proc diplet::cell::mirrors_narrow {args} {
    return [diplet::util::generate mirrors_narrow diplet::cell $args]
}

# ---- cells ----------------------------------------------------------------------------------

# Make every row in its tap ring, every mirror and every resistor segment (Magic). Rows and
# mirrors are recorded as lib/diplet/place.tcl records its rows, so that its placing, ring,
# bridge and row helpers serve them. A mirror's record carries its terminals (ring cell
# coordinates, internal units) and its ring sides, which the tiler does not return. They are the
# bottom side (its B terminal) turned over and stood up at both ends. Returns the resistors'
# segment dicts by name.
proc diplet::cell::mirrors_cells {params} {
    namespace upvar ::diplet::place rows rows
    dict for {name dev} [dict get $params devs] {
        set f [dict get $dev finger]
        set size [list type [dict get $f type] w_um [dict get $f w_um] l_um [dict get $f l_um] \
                      nf [dict get $f nf]]
        if {[dict get $dev kind] eq "narrow"} {
            set fd [mirrors_narrow {*}$size]
            set geo [mirrors_narrow_shapes [mirrors_narrow_check [dict create {*}$size name {}]]]
        } else {
            set fd [diplet::leaf::finger {*}$size]
            set geo [diplet::leaf::finger_shapes $f]
        }
        set tap [expr {[dict get $dev type] eq "nmos" ? "ptap" : "ntap"}]
        set net [expr {$tap eq "ptap" ? "VSS" : "VDD"}]
        set rd [diplet::tile::ring inner [dict get $fd cell] tap $tap net $net connect R]
        lassign [dict get $rd bbox_um] - - bw bh
        dict set rows $name [dict create kind row dev $name type [dict get $dev type] tap $tap \
            ring_net $net S [dict get $dev S] D [dict get $dev D] G [dict get $dev G] \
            w_um [dict get $dev w_um] finger $fd ring $rd geo $geo \
            wid [to_iu $bw] hgt [to_iu $bh] inner [lmap v [dict get $rd inner_at_um] {to_iu $v}]]
    }

    dict for {name mir} [dict get $params mirs] {
        set p [dict get $mir tiler]
        set md [diplet::tile::mirror {*}$p]
        set tap [expr {[dict get $p type] eq "nmos" ? "ptap" : "ntap"}]
        set net [expr {$tap eq "ptap" ? "VSS" : "VDD"}]
        lassign [lmap v [dict get $md bbox_um] {to_iu $v}] - - bw bh
        set terms [dict create]
        dict for {t v} [dict get $md terminals] {
            dict set terms $t [lmap u [dict get $v rect_um] {to_iu $u}]
        }
        lassign [dict get $terms B] x1 y1 x2 y2
        set sides [list [list $x1 $y1 $x2 $y2] [list $x1 [expr {$bh - $y2}] $x2 [expr {$bh - $y1}]] \
                       [list $x1 $y1 [expr {$x1 + $y2 - $y1}] [expr {$bh - $y1}]] \
                       [list [expr {$x2 - $y2 + $y1}] $y1 $x2 [expr {$bh - $y1}]]]
        dict set rows $name [dict create kind mirror dev $name type [dict get $p type] tap $tap \
            ring_net $net G [dict get $mir G] S [dict get $mir S] DI [dict get $mir DI] \
            DO [dict get $mir DO] diode [dict get $p diode] wid $bw hgt $bh terms $terms \
            ring [dict create cell [dict get $md cell] \
                      ring_rects_um [lmap s $sides {diplet::util::rect_um $s}]]]
    }

    set segs [dict create]
    dict for {name r} [dict get $params res] {
        dict set segs $name [diplet::leaf::rppd_segment w_um [dict get $r w_um] l_um [dict get $r l_um]]
    }
    return $segs
}

# Terminal T of a mirror (G S DI DO B) in block coordinates.
proc diplet::cell::mirrors_mterm {inst t} {
    return [ring2blk $inst [row $inst terms $t]]
}

# ---- floorplan ------------------------------------------------------------------------------

# Each column of the plan holds one path (o the wake one-shot), its bands stacked as follows:
#   PT  the stage-2 PMOS mirror and its cascodes, rings abutting (their NWells merge)
#   PS  the stage-1 PMOS mirror and the PMOS switches, hanging from PT and abutting
#       np_gap_um
#   NS  the stage-1 NMOS mirror and the NMOS switches, standing on NB
#   NB  the stage-2 NMOS mirror and its cascodes, on the bottom edge
# Bands line up across the columns. The one-shot's column holds its PMOS rows at the level of PT
# and its NMOS rows at the level of NB, so that its tallest row does not set the height of PS. A
# column's resistors stand at its right, res_gap_um from the rings, and the next column starts
# res_gap_um (col_gap_um where there is no resistor) further. Returns the resistors' places by
# name and the block's box.
proc diplet::cell::mirrors_floorplan {params segs} {
    set gp  [to_iu [dict get $params ptap_gap_um]]
    set gnp [to_iu [dict get $params np_gap_um]]
    set gr  [to_iu [dict get $params res_gap_um]]
    set gc  [to_iu [dict get $params col_gap_um]]
    set plan [dict get $params plan]

    # band heights over every column
    set h [dict create PT 0 PS 0 NS 0 NB 0]
    dict for {col bands} $plan {
        dict for {band insts} $bands {
            if {$band eq "R"} continue
            foreach inst $insts {dict set h $band [expr {max([dict get $h $band], [row $inst hgt])}]}
        }
    }
    set y [dict create NB 0 NS [expr {[dict get $h NB] + $gp}]]
    set top [expr {[dict get $y NS] + [dict get $h NS] + $gnp + [dict get $h PS]}]
    dict set y PT $top

    # columns
    set x0 0
    set places [dict create]
    dict for {col bands} $plan {
        set right $x0
        foreach band {PT PS NS NB} {
            if {![dict exists $bands $band]} continue
            set x $x0
            set last {}
            foreach inst [dict get $bands $band] {
                if {$last ne ""} {
                    if {[row $inst tap] eq "ptap"} {
                        incr x $gp
                    } elseif {[row $last kind] eq "mirror" && [row $inst kind] eq "mirror"} {
                        error "mirrors: mirrors $last and $inst would abut, and their Metal2\
                               terminals reach their cells' sides"
                    }
                }
                set yy [expr {$band eq "PS" ? $top - [row $inst hgt] : [dict get $y $band]}]
                place $inst 0 $x $yy
                incr x [row $inst wid]
                set last $inst
            }
            set right [expr {max($right, $x)}]
        }
        set next [expr {$right + $gc}]
        if {[dict exists $bands R]} {
            set x [expr {$right + $gr}]
            set dir -1
            foreach name [dict get $bands R] {
                set sd [dict get $segs $name]
                lassign [lmap v [dict get $sd halo_um] {to_iu $v}] hx hy
                lassign [lmap v [dict get $sd bbox_um] {to_iu $v}] - - sw
                lassign [lmap v [dict get $sd pitch_um] {to_iu $v}] px
                set sx [expr {$x + $hx}]
                set sy [expr {[dict get $y NS] + $hy}]
                diplet::util::place [dict get $sd cell] 0 0 $sx $sy
                dict set places $name [list $sx $sy $dir]
                set x [expr {$sx + $px - $hx}]
                set dir 1
            }
            set next [expr {$x - $px + $sw + 2 * $hx + $gr}]
        }
        set x0 $next
    }

    mirrors_spacing $params $segs $places
    foreach inst [row_names] {
        if {[row $inst kind] eq "row"} {row_holes $inst}
    }
    set H [expr {$top + [dict get $h PT]}]
    return [dict create res $places box [list 0 0 [expr {$x0 - $gc}] $H] top $top]
}

# Every pair of rings keeps its gap: ptap rings the ptap gap, ntap rings touch (their NWells
# merge) or keep NBL.b between the nBuLay that Magic writes over their NWells (unless both belong
# to one NWell through rings that touch), and rings of the two types np_gap_um. The resistors' implant and block layers keep res_gap_um from every ring.
proc diplet::cell::mirrors_spacing {params segs places} {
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
    set rings [dict keys $boxes]
    dict for {name at} $places {
        lassign $at sx sy
        set sd [dict get $segs $name]
        lassign [lmap v [dict get $sd halo_um] {to_iu $v}] hx hy
        lassign [lmap v [dict get $sd bbox_um] {to_iu $v}] - - sw sh
        dict set boxes $name [list [expr {$sx - $hx}] [expr {$sy - $hy}] \
                                   [expr {$sx + $sw + $hx}] [expr {$sy + $sh + $hy}]]
    }
    set all [dict keys $boxes]

    # ntap rings that touch form one NWell; a corner of one may lie near another of its rings
    set well [dict create]
    foreach a $rings {dict set well $a $a}
    set root {{well a} {while {[dict get $well $a] ne $a} {set a [dict get $well $a]}; return $a}}
    foreach a $rings {
        if {[row $a tap] ne "ntap"} continue
        foreach b $rings {
            if {$b eq $a || [row $b tap] ne "ntap"} continue
            if {[mirrors_gap [dict get $boxes $a] [dict get $boxes $b]] == 0} {
                dict set well [apply $root $well $a] [apply $root $well $b]
            }
        }
    }

    foreach a $all {
        lassign [dict get $boxes $a] ax1 ay1 ax2 ay2
        foreach b [lrange $all [expr {[lsearch -exact $all $a] + 1}] end] {
            lassign [dict get $boxes $b] bx1 by1 bx2 by2
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$dx < 0 && $dy < 0} {error "mirrors: $a and $b overlap"}
            set d [expr {hypot(max($dx, 0), max($dy, 0))}]
            set ra [expr {$a ni $rings}]
            set rb [expr {$b ni $rings}]
            if {$ra && $rb} {
                continue
            } elseif {$ra || $rb} {
                set bad [expr {$d < $gr}]
                set what "res_gap_um [dict get $params res_gap_um]"
            } elseif {[row $a tap] ne [row $b tap]} {
                set bad [expr {$d < $gnp}]
                set what "np_gap_um [dict get $params np_gap_um]"
            } elseif {[row $a tap] eq "ptap"} {
                set bad [expr {$d < $gp}]
                set what "ptap_gap_um [dict get $params ptap_gap_um]"
            } else {
                set one [expr {[apply $root $well $a] eq [apply $root $well $b]}]
                set bad [expr {$d > 0 && $d < $nbl && !$one}]
                set what "NBL.b [diplet::rules::rule nbl_space] or abutment"
            }
            if {$bad} {
                error "mirrors: $a and $b lie [diplet::util::num [diplet::rules::iu_to_um $d]] um\
                       apart, under $what"
            }
        }
    }
}

# ---- terminals ------------------------------------------------------------------------------

# The Metal2 bars that the wiring lands on, drawn where the cells have none, as stops
# {net NET rect RECT main 0|1}: a row's D bar and Metal2 twins over its G and S bars, all three
# stretched over its ring to space_um inside its cell (to its side in a ptap ring, whose
# neighbours keep the ptap gap), a mirror's G, S, DI and DO bars, and a bar from each resistor
# head. A ring joins its rail through the source where that is the rail (the rows' jumpers, Via1
# where a mirror's S bar crosses its ring's sides), and otherwise through a Metal2 bar on its
# bottom side. Main stops (drains and a mirror's sources) carry the current of a wide net.
proc diplet::cell::mirrors_stops {params fp segs} {
    set out {}
    foreach inst [row_names] {
        set net [row $inst ring_net]
        if {[row $inst kind] eq "row"} {
            if {[row $inst S] eq $net} {slab $inst}
            set m [expr {[row $inst tap] eq "ntap" ? [to_iu [dict get $params space_um]] : 0}]
            set xa [expr {[row $inst x0] + $m}]
            set xb [expr {[row $inst x0] + [row $inst wid] - $m}]
            lappend out [dict create net [row $inst G] rect [twin $inst $xa $xb 2] main 0]
            lassign [term $inst D] - y1 - y2
            set d [diplet::route::wire m2 [row $inst D] [list $xa $y1 $xb $y2]]
            lappend out [dict create net [row $inst D] rect $d main 1]
            lassign [term $inst S] - y1 - y2
            set s [diplet::route::wire m2 [row $inst S] [list $xa $y1 $xb $y2]]
            set cy [expr {([lindex $s 1] + [lindex $s 3]) / 2}]
            foreach cx [columns $inst S] {
                diplet::route::via via1 [row $inst S] [diplet::route::cut $cx $cy]
            }
            lappend out [dict create net [row $inst S] rect $s main 0]
            set joined [expr {[row $inst S] eq $net}]
        } else {
            foreach t {G S DI DO} {
                if {$t eq "DI" && [row $inst diode]} continue
                set main [expr {$t in {S DO}}]
                lappend out [dict create net [row $inst $t] rect [mirrors_mterm $inst $t] \
                                 main $main]
            }
            set joined [expr {[row $inst S] eq $net}]
            if {$joined} {
                set s [mirrors_mterm $inst S]
                foreach side [lrange [row $inst ring ring_rects_um] 2 3] {
                    set v [diplet::route::via_in $s [ring2blk $inst [lmap u $side {to_iu $u}]]]
                    if {$v eq ""} {error "mirrors: $inst's S bar holds no Via1 over its ring's side"}
                    diplet::route::via via1 $net $v
                }
            }
        }
        if {!$joined} {
            set side [ring2blk $inst [lmap u [lindex [row $inst ring ring_rects_um] 0] {to_iu $u}]]
            diplet::route::wire m2 $net $side
            diplet::route::via via1 $net [diplet::route::via_in $side $side]
            lappend out [dict create net $net rect $side main 0]
        }
    }

    # resistor heads
    # Each head has a Metal2 bar from a cut at its centre outward, away from the column's other
    # resistor, so that the two drops of one resistor need not share its centre line.
    set w [to_iu [dict get $params wire_w_um]]
    set reach [expr {[to_iu [dict get $params res_gap_um]] - [to_iu [dict get $params space_um]]}]
    dict for {name at} [dict get $fp res] {
        lassign $at sx sy dir
        set sd [dict get $segs $name]
        foreach t {PLUS MINUS} {
            set net [dict get $params res $name $t]
            lassign [lmap v [dict get $sd terminals $t rect_um] {to_iu $v}] x1 y1 x2 y2
            set cx [expr {$sx + ($x1 + $x2) / 2}]
            set cy [expr {$sy + ($y1 + $y2) / 2}]
            set far [expr {$cx + $dir * ($reach - $w / 2)}]
            set bar [list [expr {min($cx - $w / 2, $far)}] [expr {$cy - $w / 2}] \
                          [expr {max($cx + $w / 2, $far)}] [expr {$cy - $w / 2 + $w}]]
            diplet::route::wire m2 $net $bar
            diplet::route::via via1 $net [diplet::route::cut $cx $cy]
            lappend out [dict create net $net rect $bar main 0]
        }
    }
    return $out
}

# ---- wiring ---------------------------------------------------------------------------------

# Wires are kept by layer in bins of BIN internal units along x (Metal3) or y (Metal4).
namespace eval diplet::cell {
    variable mirrors_bin 400
}

# The space that wires of nets A and B keep: quiet_um between a quiet and a loud net, space_um
# otherwise.
proc diplet::cell::mirrors_clear {params a b} {
    set quiet [dict get $params quiet]
    set loud [dict get $params loud]
    if {($a in $quiet && $b in $loud) || ($a in $loud && $b in $quiet)} {
        return [to_iu [dict get $params quiet_um]]
    }
    return [to_iu [dict get $params space_um]]
}

# The distance between two rectangles (negative when they overlap).
proc diplet::cell::mirrors_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {$dx < 0 && $dy < 0} {return -1}
    return [expr {hypot(max($dx, 0), max($dy, 0))}]
}

# The bins that a rectangle grown by G covers, along index K of its corners (0 for x, 1 for y).
proc diplet::cell::mirrors_bins {rect k g} {
    variable mirrors_bin
    set lo [expr {([lindex $rect $k] - $g) / $mirrors_bin}]
    set hi [expr {([lindex $rect [expr {$k + 2}]] + $g) / $mirrors_bin}]
    set out {}
    for {set b $lo} {$b <= $hi} {incr b} {lappend out $b}
    return $out
}

# True when a wire RECT of NET keeps its space from every wire in WIRES (a dict of bins). Two
# pieces of one net overlap or keep space_um.
proc diplet::cell::mirrors_free {params wires k net rect} {
    set g [to_iu [dict get $params quiet_um]]
    set seen [dict create]
    foreach b [mirrors_bins $rect $k $g] {
        if {![dict exists $wires $b]} continue
        foreach w [dict get $wires $b] {
            lassign $w n r
            set d [mirrors_gap $rect $r]
            if {$n eq $net} {
                if {$d > 0 && $d < [to_iu [dict get $params space_um]]} {return 0}
            } elseif {$d < [mirrors_clear $params $net $n]} {
                return 0
            }
        }
    }
    return 1
}

proc diplet::cell::mirrors_take {varname k net rect} {
    upvar $varname wires
    foreach b [mirrors_bins $rect $k 0] {dict lappend wires $b [list $net $rect]}
}

# Candidates from PREF outward in STEP, within LO and HI.
proc diplet::cell::mirrors_around {pref lo hi step} {
    set out [list $pref]
    for {set d $step} {$pref - $d >= $lo || $pref + $d <= $hi} {incr d $step} {
        if {$pref + $d <= $hi} {lappend out [expr {$pref + $d}]}
        if {$pref - $d >= $lo} {lappend out [expr {$pref - $d}]}
    }
    return $out
}

# Every net is one horizontal Metal4 trunk, from which a Metal3 drop runs down or up to each of
# its stops. A trunk lies as near the middle of its stops' heights as the other trunks allow, and
# a drop as near the middle of its net's stops as its bar allows. Wide nets have wide trunks and
# a wide drop every drop_um along a main bar. Returns each net's trunk.
proc diplet::cell::mirrors_wiring {params fp stops} {
    set w     [to_iu [dict get $params wire_w_um]]
    set ww    [to_iu [dict get $params wide_w_um]]
    set pitch [to_iu [dict get $params drop_um]]
    set step  10
    set wide  [dict get $params wide]
    lassign [dict get $fp box] - by1 - by2

    set nets [dict create]
    foreach s $stops {dict lappend nets [dict get $s net] $s}

    # trunks
    # Wide nets go first, then loud ones, then the others by their count of stops.
    set order [lsort -command [list apply {{wide loud nets a b} {
        set ka [expr {$a in $wide ? 0 : ($a in $loud ? 1 : 2)}]
        set kb [expr {$b in $wide ? 0 : ($b in $loud ? 1 : 2)}]
        if {$ka != $kb} {return [expr {$ka - $kb}]}
        set d [expr {[llength [dict get $nets $b]] - [llength [dict get $nets $a]]}]
        if {$d != 0} {return $d}
        return [string compare $a $b]
    }} $wide [dict get $params loud] $nets] [dict keys $nets]]
    set m4 [dict create]
    set trunks [dict create]
    set centre [dict create]
    foreach net $order {
        set tw [expr {$net in $wide ? $ww : $w}]
        set x1s {}
        set x2s {}
        set ys {}
        foreach s [dict get $nets $net] {
            lassign [dict get $s rect] x1 y1 x2 y2
            lappend x1s $x1
            lappend x2s $x2
            lappend ys [expr {($y1 + $y2) / 2}]
        }
        set xa [expr {[tcl::mathfunc::min {*}$x1s] - $ww}]
        set xb [expr {[tcl::mathfunc::max {*}$x2s] + $ww}]
        set sum [expr {[tcl::mathop::+ {*}$x1s] + [tcl::mathop::+ {*}$x2s]}]
        dict set centre $net [expr {$sum / (2 * [llength $x1s])}]
        set ys [lsort -integer $ys]
        set mid [lindex $ys [expr {[llength $ys] / 2}]]
        set found {}
        foreach y [mirrors_around $mid [expr {$by1 - 10 * $ww}] [expr {$by2 + 10 * $ww}] $step] {
            set r [diplet::route::hline $y $xa $xb $tw]
            if {[mirrors_free $params $m4 1 $net $r]} {
                set found $r
                break
            }
        }
        if {$found eq ""} {error "mirrors: no room for the trunk of $net"}
        mirrors_take m4 1 $net $found
        dict set trunks $net $found
    }

    # drops
    # The main bars of wide nets go first, then the others from the shortest bar up.
    set queue {}
    foreach s $stops {
        lassign [dict get $s rect] x1 - x2
        set big [expr {[dict get $s net] in $wide && [dict get $s main]}]
        lappend queue [list [expr {!$big}] [expr {$x2 - $x1}] $s]
    }
    set queue [lsort -integer -index 1 $queue]
    set queue [lsort -integer -index 0 $queue]
    set m3 [dict create]
    set drops {}
    foreach item $queue {
        set s [lindex $item 2]
        set net [dict get $s net]
        lassign [dict get $trunks $net] - ty1 - ty2
        lassign [dict get $s rect] x1 y1 x2 y2
        set big [expr {!([lindex $item 0])}]
        set dw [expr {$big ? $ww : $w}]
        set lo [expr {$x1 + $dw / 2}]
        set hi [expr {$x2 - $dw / 2}]
        if {$lo > $hi} {
            error "mirrors: a $net bar at [diplet::util::rect_um [dict get $s rect]] is narrower than its drop"
        }
        set n [expr {$big ? max(1, ($x2 - $x1) / $pitch) : 1}]
        for {set i 0} {$i < $n} {incr i} {
            set a [expr {$lo + $i * ($hi - $lo) / $n}]
            set b [expr {$lo + ($i + 1) * ($hi - $lo) / $n}]
            set pref [expr {$n > 1 ? ($a + $b) / 2 : min(max([dict get $centre $net], $lo), $hi)}]
            set found {}
            foreach x [mirrors_around $pref $lo $hi $step] {
                set lo2 [expr {min($y1, $ty1)}]
                set hi2 [expr {max($y2, $ty2)}]
                set need [diplet::route::min_length $dw]
                if {$hi2 - $lo2 < $need} {
                    set lo2 [expr {($lo2 + $hi2 - $need) / 2}]
                    set hi2 [expr {$lo2 + $need}]
                }
                set line [diplet::route::vline $x $lo2 $hi2 $dw]
                if {[mirrors_free $params $m3 0 $net $line]} {
                    set found $line
                    break
                }
            }
            if {$found eq ""} {
                error "mirrors: no room for a drop of $net on [diplet::util::rect_um [dict get $s rect]]"
            }
            mirrors_take m3 0 $net $found
            lappend drops [list $net $found [dict get $s rect]]
        }
    }

    # trunks as long as their drops reach, then the drops and their vias
    set spans [dict create]
    foreach d $drops {
        lassign $d net line
        lassign $line lx1 - lx2
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $lx1)}] [expr {max($b, $lx2)}]]
        } else {
            dict set spans $net [list $lx1 $lx2]
        }
    }
    dict for {net span} $spans {
        lassign $span a b
        lassign [dict get $trunks $net] - ty1 - ty2
        set need [diplet::route::min_length [expr {$ty2 - $ty1}]]
        if {$b - $a < $need} {
            set a [expr {($a + $b - $need) / 2}]
            set b [expr {$a + $need}]
        }
        dict set trunks $net [diplet::route::wire m4 $net [list $a $ty1 $b $ty2]]
    }
    set cuts [dict create]
    foreach d $drops {
        lassign $d net line bar
        diplet::route::wire m3 $net $line
        dict lappend cuts [list via2 $net $bar] [diplet::route::via_in $line $bar]
        dict lappend cuts [list via3 $net [dict get $trunks $net]] \
            [diplet::route::via_in $line [dict get $trunks $net]]
    }

    # Drops of one net that overlap on one bar or trunk share one via area, because Magic cuts
    # each area apart and the cuts of two would lie closer than the via space.
    set gap [expr {[rule_iu via1_space] + [rule_iu magic_via_area] - [rule_iu via1_size]}]
    dict for {key areas} $cuts {
        lassign $key vtype net
        set areas [lsort -integer -index 0 $areas]
        set cur [lindex $areas 0]
        foreach a [lrange $areas 1 end] {
            if {[lindex $a 0] - [lindex $cur 2] < $gap} {
                lset cur 2 [expr {max([lindex $cur 2], [lindex $a 2])}]
            } else {
                diplet::route::via $vtype $net $cur
                set cur $a
            }
        }
        diplet::route::via $vtype $net $cur
    }
    return $trunks
}

# ---- the cell -------------------------------------------------------------------------------

proc diplet::cell::mirrors_draw {params} {
    diplet::place::reset
    diplet::route::reset
    set segs [mirrors_cells $params]
    diplet::util::open_cell mirrors
    set fp [mirrors_floorplan $params $segs]
    bridges [bridge_reach [dict get $params ptap_gap_um]]
    set stops [mirrors_stops $params $fp $segs]
    set trunks [mirrors_wiring $params $fp $stops]

    # ports on their trunks, then the inner nets as probes
    set where [dict create]
    dict for {net rect} $trunks {dict set where $net [list m4 $rect]}
    set probes [lsort -dictionary [lmap net [dict keys $where] {
        if {$net in [dict get $params ports]} continue
        set net
    }]]
    labels [dict get $params ports] $probes $where
    diplet::route::paint_vias
    return [dict create fp $fp]
}

proc diplet::cell::mirrors {args} {
    diplet::util::draw_block mirrors $args
}

# Inside Magic (the build driver) the cell is drawn, and plain tclsh only loads the procs.
if {[info commands getcell] ne ""} {
    diplet::cell::mirrors
}
