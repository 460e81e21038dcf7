# ==========================================================================================
# rules.tcl  kit layout rules as named constants
# ==========================================================================================
# Source: SG13G2 Layout Rules Rev. 0.4 (IHP SG13G2 open source layout rules, 2024-12-19).
# Every value is in um as the document prints it; generators draw in internal units of 5 nm
# (section 3.1, grid rules: all features on a 5 nm drawing grid) through [iu NAME].

namespace eval diplet::rules {
    namespace export rule iu um_to_iu iu_to_um on_grid cite
    variable table [dict create]
    # One internal unit of Magic with the kit's magicrc (scalegrid 1 2): 5 nm.
    variable iu_per_um 200
}

# Record one rule: a generator-facing NAME, the document's rule name, its value in um and
# what it limits.
proc diplet::rules::define {name rule value about} {
    variable table
    dict set table $name [dict create rule $rule value $value about $about]
}

# ---- grid -------------------------------------------------------------------------------
# SG13G2 Layout Rules Rev. 0.4, section 3.1 (grid rules): drawing grid 0.005 um
diplet::rules::define grid            3.1      0.005  "drawing grid"

# ---- NWell (section 5.1) ------------------------------------------------------------------
# SG13G2 Layout Rules Rev. 0.4, rule NW.a: min. NWell width
diplet::rules::define nwell_w_min     NW.a     0.62   "min. NWell width"
# SG13G2 Layout Rules Rev. 0.4, rule NW.b: min. NWell space or notch (same net)
diplet::rules::define nwell_space     NW.b     0.62   "min. NWell space (same net)"
# SG13G2 Layout Rules Rev. 0.4, rule NW.c: min. NWell enclosure of P+Activ (thin oxide)
diplet::rules::define nwell_enc_pdiff NW.c     0.31   "min. NWell enclosure of P+Activ"
# SG13G2 Layout Rules Rev. 0.4, rule NW.d: min. NWell space to external N+Activ (thin oxide)
diplet::rules::define nwell_sp_ndiff  NW.d     0.31   "min. NWell space to external N+Activ"
# SG13G2 Layout Rules Rev. 0.4, rule NW.e: min. NWell enclosure of an NWell tie in N+Activ
diplet::rules::define nwell_enc_ntap  NW.e     0.24   "min. NWell enclosure of NWell tie"
# SG13G2 Layout Rules Rev. 0.4, rule NW.f: min. NWell space to substrate tie in P+Activ
diplet::rules::define nwell_sp_ptap   NW.f     0.24   "min. NWell space to substrate tie"

# ---- nBuLay (section 5.3): the kit's Magic technology writes drawn nBuLay (32/0) over NWell
# that holds an NWell tie, so NWell around a tie is made NBL.a wide and keeps NBL.e/NBL.f.
# SG13G2 Layout Rules Rev. 0.4, rule NBL.a: min. nBuLay width
diplet::rules::define nbl_w_min       NBL.a    1.00   "min. nBuLay width"
# SG13G2 Layout Rules Rev. 0.4, rule NBL.b: min. nBuLay space or notch (same net)
diplet::rules::define nbl_space       NBL.b    1.50   "min. nBuLay space (same net)"
# SG13G2 Layout Rules Rev. 0.4, rule NBL.e: min. nBuLay space to unrelated N+Activ
diplet::rules::define nbl_sp_ndiff    NBL.e    1.00   "min. nBuLay space to unrelated N+Activ"
# SG13G2 Layout Rules Rev. 0.4, rule NBL.f: min. nBuLay space to unrelated P+Activ
diplet::rules::define nbl_sp_pdiff    NBL.f    0.50   "min. nBuLay space to unrelated P+Activ"

# ---- Activ (section 5.5) ------------------------------------------------------------------
# SG13G2 Layout Rules Rev. 0.4, rule Act.a: min. Activ width
diplet::rules::define diff_w_min      Act.a    0.15   "min. Activ width"
# SG13G2 Layout Rules Rev. 0.4, rule Act.b: min. Activ space or notch
diplet::rules::define diff_space      Act.b    0.21   "min. Activ space"
# SG13G2 Layout Rules Rev. 0.4, rule Act.c: min. Activ drain/source extension beyond GatPoly
diplet::rules::define diff_ext_gate   Act.c    0.23   "min. Activ drain/source extension"
# SG13G2 Layout Rules Rev. 0.4, rule Act.d: min. Activ area (um2)
diplet::rules::define diff_area_min   Act.d    0.122  "min. Activ area (um2)"

# ---- GatPoly (section 5.8) ----------------------------------------------------------------
# SG13G2 Layout Rules Rev. 0.4, rule Gat.a1: min. GatPoly width for channel length, 1.2 V NFET
diplet::rules::define gate_l_min_n    Gat.a1   0.13   "min. gate length, 1.2 V NFET"
# SG13G2 Layout Rules Rev. 0.4, rule Gat.a2: min. GatPoly width for channel length, 1.2 V PFET
diplet::rules::define gate_l_min_p    Gat.a2   0.13   "min. gate length, 1.2 V PFET"
# SG13G2 Layout Rules Rev. 0.4, rule Gat.b: min. GatPoly space or notch
diplet::rules::define poly_space      Gat.b    0.18   "min. GatPoly space"
# SG13G2 Layout Rules Rev. 0.4, rule Gat.c: min. GatPoly extension over Activ (end cap)
diplet::rules::define poly_endcap     Gat.c    0.18   "min. GatPoly end cap over Activ"
# SG13G2 Layout Rules Rev. 0.4, rule Gat.d: min. GatPoly space to Activ
diplet::rules::define poly_sp_diff    Gat.d    0.07   "min. GatPoly space to Activ"
# SG13G2 Layout Rules Rev. 0.4, rule Gat.e: min. GatPoly area (um2)
diplet::rules::define poly_area_min   Gat.e    0.09   "min. GatPoly area (um2)"

# ---- pSD (section 5.10); nSD is the complement of pSD and is not drawn ----------------------
# SG13G2 Layout Rules Rev. 0.4, rule pSD.a: min. pSD width
diplet::rules::define psd_w_min       pSD.a    0.31   "min. pSD width"
# SG13G2 Layout Rules Rev. 0.4, rule pSD.b: min. pSD space or notch
diplet::rules::define psd_space       pSD.b    0.31   "min. pSD space"
# SG13G2 Layout Rules Rev. 0.4, rule pSD.c: min. pSD enclosure of P+Activ in NWell
diplet::rules::define psd_enc_nw      pSD.c    0.18   "min. pSD enclosure of P+Activ in NWell"
# SG13G2 Layout Rules Rev. 0.4, rule pSD.c1: min. pSD enclosure of P+Activ in PWell
diplet::rules::define psd_enc_pw      pSD.c1   0.03   "min. pSD enclosure of P+Activ in PWell"
# SG13G2 Layout Rules Rev. 0.4, rule pSD.d: min. pSD space to unrelated N+Activ in PWell
diplet::rules::define psd_sp_ndiff    pSD.d    0.18   "min. pSD space to N+Activ in PWell"
# SG13G2 Layout Rules Rev. 0.4, rule pSD.k: min. pSD area (um2)
diplet::rules::define psd_area_min    pSD.k    0.25   "min. pSD area (um2)"
# SG13G2 Layout Rules Rev. 0.4, rule pSD.i: min. pSD enclosure of PFET gate (thin oxide)
diplet::rules::define psd_enc_pgate   pSD.i    0.30   "min. pSD enclosure of PFET gate"
# SG13G2 Layout Rules Rev. 0.4, rule pSD.j: min. pSD space to NFET gate (thin oxide)
diplet::rules::define psd_sp_ngate    pSD.j    0.30   "min. pSD space to NFET gate"

# ---- EXTBlock (section 5.12) and SalBlock (section 5.13) ------------------------------------
# SG13G2 Layout Rules Rev. 0.4, rule EXTB.a: min. EXTBlock width
diplet::rules::define extb_w_min      EXTB.a   0.31   "min. EXTBlock width"
# SG13G2 Layout Rules Rev. 0.4, rule EXTB.b: min. EXTBlock space or notch
diplet::rules::define extb_space      EXTB.b   0.31   "min. EXTBlock space or notch"
# SG13G2 Layout Rules Rev. 0.4, rule EXTB.c: min. EXTBlock space to pSD
diplet::rules::define extb_sp_psd     EXTB.c   0.31   "min. EXTBlock space to pSD"
# SG13G2 Layout Rules Rev. 0.4, rule Sal.a: min. SalBlock width
diplet::rules::define sal_w_min       Sal.a    0.42   "min. SalBlock width"
# SG13G2 Layout Rules Rev. 0.4, rule Sal.b: min. SalBlock space or notch
diplet::rules::define sal_space       Sal.b    0.42   "min. SalBlock space or notch"
# SG13G2 Layout Rules Rev. 0.4, rule Sal.c: min. SalBlock extension over Activ or GatPoly (the
# kit's Magic technology writes SalBlock this far past a pres or xres body, across it only)
diplet::rules::define sal_ext         Sal.c    0.20   "min. SalBlock extension over GatPoly"
# SG13G2 Layout Rules Rev. 0.4, rule Sal.d: min. SalBlock space to unrelated Activ or GatPoly
diplet::rules::define sal_sp_poly     Sal.d    0.20   "min. SalBlock space to unrelated Activ or GatPoly"

# ---- Cont (section 5.14) ------------------------------------------------------------------
# SG13G2 Layout Rules Rev. 0.4, rule Cnt.a: min. and max. Cont width
diplet::rules::define cont_size       Cnt.a    0.16   "Cont width (min. and max.)"
# SG13G2 Layout Rules Rev. 0.4, rule Cnt.b: min. Cont space
diplet::rules::define cont_space      Cnt.b    0.18   "min. Cont space"
# SG13G2 Layout Rules Rev. 0.4, rule Cnt.c: min. Activ enclosure of Cont
diplet::rules::define diff_enc_cont   Cnt.c    0.07   "min. Activ enclosure of Cont"
# SG13G2 Layout Rules Rev. 0.4, rule Cnt.d: min. GatPoly enclosure of Cont
diplet::rules::define poly_enc_cont   Cnt.d    0.07   "min. GatPoly enclosure of Cont"
# SG13G2 Layout Rules Rev. 0.4, rule Cnt.e: min. Cont on GatPoly space to Activ
diplet::rules::define pcont_sp_diff   Cnt.e    0.14   "min. Cont on GatPoly space to Activ"
# SG13G2 Layout Rules Rev. 0.4, rule Cnt.f: min. Cont on Activ space to GatPoly
diplet::rules::define dcont_sp_gate   Cnt.f    0.11   "min. Cont on Activ space to GatPoly"

# ---- Metal1 (section 5.16) ----------------------------------------------------------------
# SG13G2 Layout Rules Rev. 0.4, rule M1.a: min. Metal1 width
diplet::rules::define m1_w_min        M1.a     0.16   "min. Metal1 width"
# SG13G2 Layout Rules Rev. 0.4, rule M1.b: min. Metal1 space or notch
diplet::rules::define m1_space        M1.b     0.18   "min. Metal1 space"
# SG13G2 Layout Rules Rev. 0.4, rule M1.d: min. Metal1 area (um2)
diplet::rules::define m1_area_min     M1.d     0.09   "min. Metal1 area (um2)"
# SG13G2 Layout Rules Rev. 0.4, rule M1.c1: min. Metal1 endcap enclosure of Cont
diplet::rules::define m1_endcap_cont  M1.c1    0.05   "min. Metal1 endcap enclosure of Cont"
# SG13G2 Layout Rules Rev. 0.4, rule M1.e: min. Metal1 space next to a line wider than 0.3 um
diplet::rules::define m1_space_wide   M1.e     0.22   "min. Metal1 space to a wide line"
# SG13G2 Layout Rules Rev. 0.4, rule M1.e: the width above which a Metal1 line is wide
diplet::rules::define m1_wide         M1.e     0.30   "Metal1 width above which M1.e applies"

# ---- Metal2 to Metal5 (section 5.17) ------------------------------------------------------
# SG13G2 Layout Rules Rev. 0.4, rule Mn.a: min. Metal(n) width, n = 2..5
diplet::rules::define mn_w_min        Mn.a     0.20   "min. Metal2-5 width"
# SG13G2 Layout Rules Rev. 0.4, rule Mn.b: min. Metal(n) space or notch
diplet::rules::define mn_space        Mn.b     0.21   "min. Metal2-5 space"
# SG13G2 Layout Rules Rev. 0.4, rule Mn.d: min. Metal(n) area (um2)
diplet::rules::define mn_area_min     Mn.d     0.144  "min. Metal2-5 area (um2)"
# SG13G2 Layout Rules Rev. 0.4, rule Mn.e: min. Metal(n) space next to a line wider than 0.39 um
diplet::rules::define mn_space_wide   Mn.e     0.24   "min. Metal2-5 space to a wide line"
# SG13G2 Layout Rules Rev. 0.4, rule Mn.e: the width above which a Metal(n) line is wide
diplet::rules::define mn_wide         Mn.e     0.39   "Metal2-5 width above which Mn.e applies"

# ---- Via1 (section 5.19) and Via2-4 (section 5.20) --------------------------------------------
# SG13G2 Layout Rules Rev. 0.4, rule V1.a: min. and max. Via1 width
diplet::rules::define via1_size       V1.a     0.19   "Via1 width (min. and max.)"
# SG13G2 Layout Rules Rev. 0.4, rule V1.b: min. Via1 space
diplet::rules::define via1_space      V1.b     0.22   "min. Via1 space"
# SG13G2 Layout Rules Rev. 0.4, rule V1.c: min. Metal1 enclosure of Via1
diplet::rules::define m1_enc_via1     V1.c     0.01   "min. Metal1 enclosure of Via1"
# SG13G2 Layout Rules Rev. 0.4, rule V1.c1: min. Metal1 endcap enclosure of Via1
diplet::rules::define m1_endcap_via1  V1.c1    0.05   "min. Metal1 endcap enclosure of Via1"
# SG13G2 Layout Rules Rev. 0.4, rule Mn.c1: min. Metal(n) endcap enclosure of Via(n-1)
diplet::rules::define mn_endcap_via   Mn.c1    0.05   "min. Metal2-5 endcap enclosure of the via below"
# SG13G2 Layout Rules Rev. 0.4, rule Vn.a: min. and max. Via(n) width, n = 2..4
diplet::rules::define vian_size       Vn.a     0.19   "Via2-4 width (min. and max.)"
# SG13G2 Layout Rules Rev. 0.4, rule Vn.c1: min. Metal(n) endcap enclosure of Via(n)
diplet::rules::define mn_endcap_vian  Vn.c1    0.05   "min. Metal2-4 endcap enclosure of the via above"

# ---- TopVia1 (section 5.21) and TopMetal1 (section 5.22) ---------------------------------------
# SG13G2 Layout Rules Rev. 0.4, rule TV1.a: min. and max. TopVia1 width
diplet::rules::define tv1_size        TV1.a    0.42   "TopVia1 width (min. and max.)"
# SG13G2 Layout Rules Rev. 0.4, rule TV1.b: min. TopVia1 space
diplet::rules::define tv1_space       TV1.b    0.42   "min. TopVia1 space"
# SG13G2 Layout Rules Rev. 0.4, rule TV1.c: min. Metal5 enclosure of TopVia1
diplet::rules::define m5_enc_tv1      TV1.c    0.10   "min. Metal5 enclosure of TopVia1"
# SG13G2 Layout Rules Rev. 0.4, rule TV1.d: min. TopMetal1 enclosure of TopVia1
diplet::rules::define tm1_enc_tv1     TV1.d    0.42   "min. TopMetal1 enclosure of TopVia1"
# SG13G2 Layout Rules Rev. 0.4, rule TM1.a: min. TopMetal1 width
diplet::rules::define tm1_w_min       TM1.a    1.64   "min. TopMetal1 width"
# SG13G2 Layout Rules Rev. 0.4, rule TM1.b: min. TopMetal1 space or notch
diplet::rules::define tm1_space       TM1.b    1.64   "min. TopMetal1 space"

# ---- MIM (section 6.11); inside the MIM the kit writes TopVia1 as Vmim, which 6.11 allows ------
# SG13G2 Layout Rules Rev. 0.4, rule MIM.a: min. MIM width
diplet::rules::define mim_w_min       MIM.a    1.14   "min. MIM width"
# SG13G2 Layout Rules Rev. 0.4, rule MIM.b: min. MIM space
diplet::rules::define mim_space       MIM.b    0.60   "min. MIM space"
# SG13G2 Layout Rules Rev. 0.4, rule MIM.c: min. Metal5 enclosure of MIM
diplet::rules::define m5_enc_mim      MIM.c    0.60   "min. Metal5 enclosure of MIM"
# SG13G2 Layout Rules Rev. 0.4, rule MIM.d: min. MIM enclosure of TopVia1
diplet::rules::define mim_enc_tv1     MIM.d    0.36   "min. MIM enclosure of TopVia1"
# SG13G2 Layout Rules Rev. 0.4, rule MIM.e: min. TopMetal1 space to MIM
diplet::rules::define tm1_sp_mim      MIM.e    0.60   "min. TopMetal1 space to MIM"
# SG13G2 Layout Rules Rev. 0.4, rule MIM.f: min. MIM area per MIM device (um2)
diplet::rules::define mim_area_min    MIM.f    1.30   "min. MIM area per device (um2)"
# SG13G2 Layout Rules Rev. 0.4, rule MIM.g: max. MIM area per MIM device (um2)
diplet::rules::define mim_area_max    MIM.g    5625.0 "max. MIM area per device (um2)"

# ---- Rppd (section 6.3): unsalicided p+ poly resistor = SalBlock + GatPoly + pSD ---------------
# SG13G2 Layout Rules Rev. 0.4, rule Rppd.a: min. GatPoly width
diplet::rules::define rppd_w_min      Rppd.a   0.50   "min. rppd GatPoly width"
# SG13G2 Layout Rules Rev. 0.4, rule Rppd.b: min. pSD enclosure of GatPoly
diplet::rules::define rppd_psd_enc    Rppd.b   0.18   "min. pSD enclosure of rppd GatPoly"
# SG13G2 Layout Rules Rev. 0.4, rule Rppd.c: min. and max. SalBlock space to Cont
diplet::rules::define rppd_sal_cont   Rppd.c   0.20   "SalBlock space to Cont, rppd (min. and max.)"
# SG13G2 Layout Rules Rev. 0.4, rule Rppd.d: min. EXTBlock enclosure of GatPoly
diplet::rules::define rppd_extb_enc   Rppd.d   0.18   "min. EXTBlock enclosure of rppd GatPoly"
# SG13G2 Layout Rules Rev. 0.4, rule Rppd.e: min. SalBlock length
diplet::rules::define rppd_l_min      Rppd.e   0.50   "min. rppd SalBlock length"

# ---- Rhigh (section 6.4): unsalicided low n-doped poly = SalBlock + GatPoly + pSD + nSD ------------
# SG13G2 Layout Rules Rev. 0.4, rule Rhi.a: min. GatPoly width
diplet::rules::define rhigh_w_min     Rhi.a    0.50   "min. rhigh GatPoly width"
# SG13G2 Layout Rules Rev. 0.4, rule Rhi.c: min. pSD and nSD enclosure of GatPoly (Rhi.b: pSD and
# nSD are identical)
diplet::rules::define rhigh_sd_enc    Rhi.c    0.18   "min. pSD and nSD enclosure of rhigh GatPoly"
# SG13G2 Layout Rules Rev. 0.4, rule Rhi.d: min. and max. SalBlock space to Cont
diplet::rules::define rhigh_sal_cont  Rhi.d    0.20   "SalBlock space to Cont, rhigh (min. and max.)"
# SG13G2 Layout Rules Rev. 0.4, rule Rhi.e: min. EXTBlock enclosure of GatPoly
diplet::rules::define rhigh_extb_enc  Rhi.e    0.18   "min. EXTBlock enclosure of rhigh GatPoly"
# SG13G2 Layout Rules Rev. 0.4, rule Rhi.f: min. SalBlock length
diplet::rules::define rhigh_l_min_sal Rhi.f    0.50   "min. rhigh SalBlock length"

# ---- the kit's resistor devices (not layout rules) ------------------------------------------------
# The kit's rhigh device is longer at its shortest than Rhi.f: its PCell (techparams rhigh_minL,
# libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json) and its model's default
# (libs.tech/ngspice/models/resistors_mod.lib, subckt rhigh: l=0.96e-6) are 0.96 um. rppd's are
# Rppd.a and Rppd.e (rppd_minW, rppd_minL 0.50 um).
diplet::rules::define rhigh_l_min     rhigh_minL 0.96 "kit's shortest rhigh (PCell rhigh_minL, model default l)"
# Typical sheet resistance in ohm per square (libs.tech/ngspice/models/cornerRES.lib, .LIB res_typ:
# rsh_rppd, rsh_rhigh; res_wcs 286 and 1700, res_bcs 234 and 1020).
diplet::rules::define rppd_rsh        rsh_rppd   260.0  "rppd sheet resistance, typical (ohm/sq)"
diplet::rules::define rhigh_rsh       rsh_rhigh  1360.0 "rhigh sheet resistance, typical (ohm/sq)"
# Resistance of one head (the transition from contact area to body) times width, in ohm um
# (resistors_mod.lib: rzspec 35e-6 and 80e-6 ohm m, rz = rzspec / w at each end).
diplet::rules::define rppd_rz         rzspec     35.0   "rppd head resistance x width (ohm um), each end"
diplet::rules::define rhigh_rz        rzspec     80.0   "rhigh head resistance x width (ohm um), each end"
# Width offset of the body in the model, in um: resistors_mod.lib passes W = weff = w + 0.006e-6
# (rppd) or w - 0.04e-6 (rhigh) to an r3_cmc model whose own xw (0.006 and -0.04) adds as much
# again, so the body is rsh l / (w + dw) with dw twice the subcircuit's offset. The kit's PCell
# label (CbResCalc) counts the offset once; ngspice at tt 27 C gives 5218.2 ohm for rppd w 0.5 l 10
# and 32701 ohm for rhigh w 0.5 l 10, as this formula does (the PCell's: 5278 and 29885).
diplet::rules::define rppd_dw         weff+xw    0.012  "rppd model width offset (um), weff and xw"
diplet::rules::define rhigh_dw        weff+xw    -0.08  "rhigh model width offset (um), weff and xw"

# ---- Latch-up (section 7.2.2) -------------------------------------------------------------
# SG13G2 Layout Rules Rev. 0.4, rule LU.a: max. space from P+Activ in NWell to an NWell tie
diplet::rules::define lu_ntie_dist    LU.a     20.0   "max. space from P+Activ in NWell to an NWell tie"
# SG13G2 Layout Rules Rev. 0.4, rule LU.b: max. space from N+Activ in PWell to a substrate tie
diplet::rules::define lu_ptie_dist    LU.b     20.0   "max. space from N+Activ in PWell to a substrate tie"

# ---- access -------------------------------------------------------------------------------

# Value in um of the rule called NAME.
proc diplet::rules::rule {name} {
    variable table
    if {![dict exists $table $name]} {
        return -code error "diplet::rules: no rule called $name"
    }
    return [dict get $table $name value]
}

# "Gat.a1 0.13": the document's rule name and value, for messages.
proc diplet::rules::cite {name} {
    variable table
    rule $name
    set v [string trimright [string trimright [format %.4f [dict get $table $name value]] 0] .]
    return "[dict get $table $name rule] $v"
}

# Convert um to internal units; a value off the 5 nm grid is an error, never rounded away.
proc diplet::rules::um_to_iu {um} {
    variable iu_per_um
    set x [expr {double($um) * $iu_per_um}]
    set n [expr {round($x)}]
    if {abs($x - $n) > 1e-6} {
        return -code error "diplet::rules: $um um is off the 5 nm grid"
    }
    return $n
}

# Internal units of the rule called NAME.
proc diplet::rules::iu {name} {
    return [um_to_iu [rule $name]]
}

# An area rule (um2) in internal units squared.
proc diplet::rules::area_iu2 {name} {
    variable iu_per_um
    return [expr {[rule $name] * $iu_per_um * $iu_per_um}]
}

proc diplet::rules::iu_to_um {n} {
    variable iu_per_um
    return [expr {double($n) / $iu_per_um}]
}

# True when UM lies on the 5 nm grid (to 1e-6 um).
proc diplet::rules::on_grid {um} {
    variable iu_per_um
    set x [expr {double($um) * $iu_per_um}]
    return [expr {abs($x - round($x)) <= 1e-6}]
}

# ---- how the kit's Magic technology writes cuts ------------------------------------------------
# Not layout rules but properties of the kit's cifoutput (ihp-sg13g2 Magic technology, cifout
# section): the drawn area of a cut type that yields one cut of the rule's size.
# A via1..via4 area of 0.20 um gives one 0.19 um cut (squares-grid border 5 nm).
diplet::rules::define magic_via_area  cifout   0.20   "Magic via1-via4 area for one cut"
# A via5 (TopVia1) area of 0.62 um gives one 0.42 um cut (squares-grid border 0.10 um).
diplet::rules::define magic_tv1_area  cifout   0.62   "Magic via5 area for one TopVia1"
