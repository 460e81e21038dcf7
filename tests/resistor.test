# ==========================================================================================
# resistor.test  rppd_segment, rhigh_segment, serpentine and the KLayout step gds_complete.py
# ==========================================================================================

package require tcltest 2
namespace import ::tcltest::*

set res_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $res_root lib]
package require diplet

set res_python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
set res_complete [file join $res_root lib diplet gds_complete.py]
set res_pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set res_rc [file join $res_pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set res_tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] diplet-res-[pid]]
file delete -force $res_tmp
file mkdir $res_tmp

# "1 MESSAGE" when the call fails, "0 RESULT" when it passes.
proc res_try {args} {
    set code [catch {uplevel #0 $args} msg]
    return [list [expr {$code == 1}] $msg]
}

# A generator's check on KEY VALUE ... over its defaults, as the public proc runs it.
proc res_check {gen argv} {
    set ns [expr {$gen eq "serpentine" ? "diplet::tile" : "diplet::leaf"}]
    set params [diplet::util::parse_params $gen [${ns}::${gen}_defaults] $argv]
    return [${ns}::${gen}_check $params]
}

# A number rounded to 4 decimals, for comparing designed values.
proc r4 {x} {return [format %.4f $x]}

# ---- rules ----------------------------------------------------------------------------------------

test res-rules {the resistor rules by name} -body {
    lmap r {rppd_w_min rppd_l_min rppd_sal_cont rppd_extb_enc rhigh_w_min rhigh_l_min rhigh_l_min_sal
            rhigh_sd_enc sal_ext extb_space} {diplet::rules::cite $r}
} -result {{Rppd.a 0.5} {Rppd.e 0.5} {Rppd.c 0.2} {Rppd.d 0.18} {Rhi.a 0.5} {rhigh_minL 0.96} {Rhi.f 0.5} {Rhi.c 0.18} {Sal.c 0.2} {EXTB.b 0.31}}

# ---- rppd_segment: refusals (plain tclsh: nothing reaches Magic) -------------------------------------

test rppd-refuse-w {w_um one grid step under Rppd.a} -body {
    res_try diplet::leaf::rppd_segment w_um 0.495 l_um 2
} -result {1 {rppd_segment: w_um 0.495 is under Rppd.a minimum 0.5}}

test rppd-refuse-l {l_um one grid step under Rppd.e} -body {
    res_try diplet::leaf::rppd_segment w_um 0.5 l_um 0.495
} -result {1 {rppd_segment: l_um 0.495 is under Rppd.e minimum 0.5}}

test rppd-refuse-garbled {a garbled width and a length with its unit} -body {
    list [res_try diplet::leaf::rppd_segment w_um 0,5 l_um 2] [res_try diplet::leaf::rppd_segment l_um 2um]
} -result {{1 {rppd_segment: w_um '0,5' is not a number in um}} {1 {rppd_segment: l_um '2um' is not a number in um}}}

test rppd-refuse-nan {not a number spelled as one} -body {
    res_try diplet::leaf::rppd_segment l_um NaN
} -result {1 {rppd_segment: l_um 'NaN' is not a number in um}}

test rppd-refuse-grid {a length off the 5 nm grid} -body {
    res_try diplet::leaf::rppd_segment w_um 0.5 l_um 1.0001
} -result {1 {rppd_segment: l_um 1.0001 is off the 5 nm grid (SG13G2 Layout Rules Rev. 0.4, section 3.1)}}

test rppd-refuse-missing {a parameter without its value} -body {
    res_try diplet::leaf::rppd_segment w_um 0.5 l_um
} -result {1 {rppd_segment: l_um has no value (parameters are given as key value pairs)}}

test rppd-refuse-key {a parameter the segment does not have} -body {
    res_try diplet::leaf::rppd_segment b 1
} -result {1 {rppd_segment: unknown parameter 'b' (known: w_um, l_um, name)}}

test rppd-accept-min {the smallest rppd, 0.5 x 0.5 um, passes the check} -body {
    res_check rppd_segment {w_um 0.5 l_um 0.5}
} -result {w_um 0.5 l_um 0.5 name rppd_seg_w0p5_l0p5}

# ---- rhigh_segment -----------------------------------------------------------------------------------

test rhigh-refuse-w {w_um one grid step under Rhi.a} -body {
    res_try diplet::leaf::rhigh_segment w_um 0.495 l_um 2
} -result {1 {rhigh_segment: w_um 0.495 is under Rhi.a minimum 0.5}}

test rhigh-refuse-l {l_um one grid step under the kit's rhigh minimum, which Rhi.f would allow} -body {
    res_try diplet::leaf::rhigh_segment w_um 0.5 l_um 0.955
} -result {1 {rhigh_segment: l_um 0.955 is under rhigh_minL minimum 0.96 (the kit's rhigh PCell and model; Rhi.f alone would allow 0.5)}}

test rhigh-refuse-garbled {a garbled length} -body {
    res_try diplet::leaf::rhigh_segment w_um 0.5 l_um one
} -result {1 {rhigh_segment: l_um 'one' is not a number in um}}

test rhigh-refuse-negative {a negative width} -body {
    res_try diplet::leaf::rhigh_segment w_um -0.5
} -result {1 {rhigh_segment: w_um -0.5 must be positive}}

test rhigh-accept-min {the smallest rhigh, 0.5 x 0.96 um, passes the check} -body {
    res_check rhigh_segment {w_um 0.5 l_um 0.96}
} -result {w_um 0.5 l_um 0.96 name rhigh_seg_w0p5_l0p96}

# ---- serpentine ---------------------------------------------------------------------------------------

test serp-refuse-type {a device that is no resistor of the kit's 1.2 V set} -body {
    res_try diplet::tile::serpentine type rsil
} -result {1 {serpentine: type 'rsil' is not one of rppd, rhigh}}

test serp-refuse-l {an rhigh serpentine's l_um under the kit's rhigh minimum} -body {
    res_try diplet::tile::serpentine type rhigh w_um 0.5 l_um 0.955 n 2
} -match glob -result {1 {serpentine: l_um 0.955 is under rhigh_minL minimum 0.96 *}}

test serp-refuse-w {an rppd serpentine's w_um under Rppd.a} -body {
    res_try diplet::tile::serpentine type rppd w_um 0.495 l_um 2 n 2
} -result {1 {serpentine: w_um 0.495 is under Rppd.a minimum 0.5}}

test serp-refuse-n {no segment} -body {
    res_try diplet::tile::serpentine n 0
} -result {1 {serpentine: n 0 is under the minimum 1 segment}}

test serp-refuse-n-garbled {a garbled count} -body {
    list [res_try diplet::tile::serpentine n two] [res_try diplet::tile::serpentine n 2.5]
} -result {{1 {serpentine: n 'two' is not a whole number}} {1 {serpentine: n '2.5' is not a whole number}}}

test serp-refuse-dummies {a negative dummy count} -body {
    res_try diplet::tile::serpentine dummies -1
} -result {1 {serpentine: dummies -1 is under the minimum 0 dummy at each end}}

test serp-refuse-name {the segment's own name} -body {
    res_try diplet::tile::serpentine type rppd w_um 0.5 l_um 0.5 name rppd_seg_w0p5_l0p5
} -result {1 {serpentine: name 'rppd_seg_w0p5_l0p5' is the segment's own name}}

test serp-accept-min {the smallest serpentine: one of the smallest rppd, no dummies} -body {
    res_check serpentine {type rppd w_um 0.5 l_um 0.5 n 1 dummies 0}
} -result {type rppd w_um 0.5 l_um 0.5 n 1 dummies 0 name serp_rppd_w0p5_l0p5_n1_d0}

# ---- geometry (pure Tcl) -----------------------------------------------------------------------------

test rppd-shapes {the smallest rppd: heads Rppd.c + Cnt.a + Cnt.d long, Cont Rppd.c from the body} -body {
    set geo [diplet::leaf::rppd_segment_shapes [res_check rppd_segment {w_um 0.5 l_um 0.5}]]
    set pc [lsearch -all -inline -index 0 [dict get $geo shapes] pc]
    list [dict get $geo body] $pc [lmap l [dict get $geo labels] {lrange $l 0 1}]
} -result {{0 86 100 186} {{pc 14 14 86 46} {pc 14 226 86 258}} {{PLUS metal1} {MINUS metal1}}}

test rhigh-shapes {an rhigh is drawn in xres, as an rppd is in pres} -body {
    set geo [diplet::leaf::rhigh_segment_shapes [res_check rhigh_segment {w_um 0.5 l_um 0.96}]]
    list [lindex [dict get $geo shapes] 0] [dict get $geo type]
} -result {{xres 0 86 100 278} xres}

test rppd-describe {the smallest rppd's box, terminals and pitch (Sal.b across, EXTB.b and pSD.b along)} -body {
    set p [res_check rppd_segment {w_um 0.5 l_um 0.5}]
    set d [diplet::leaf::polyres_describe rppd $p [diplet::leaf::rppd_segment_shapes $p]]
    list [dict get $d bbox_um] [dict get $d body_um] [dict get $d terminals PLUS rect_um] \
         [dict get $d terminals MINUS rect_um] [dict get $d pitch_um] [dict get $d halo_um]
} -result {{0.0 0.0 0.5 1.36} {0.0 0.43 0.5 0.93} {0.02 0.02 0.48 0.28} {0.02 1.08 0.48 1.34} {1.32 2.03} {0.2 0.18}}

test serp-plan-alternates {three segments: straps at the top, then the bottom; MINUS at the top of the last} -body {
    set plan [diplet::tile::serpentine_plan [res_check serpentine {type rppd w_um 0.5 l_um 0.5 n 3}]]
    list [dict get $plan xs] [dict get $plan straps] [dict get $plan labels]
} -result {{0 264 528} {{m1 4 216 360 268} {m1 268 4 624 56}} {{PLUS metal1 4 4 96 56} {MINUS metal1 532 216 624 268}}}

test serp-plan-dummies {two segments and a dummy at each end: each dummy shorted and tied to the nearest terminal} -body {
    set plan [diplet::tile::serpentine_plan [res_check serpentine {type rppd w_um 0.5 l_um 0.5 n 2 dummies 1}]]
    list [dict get $plan xs] [dict get $plan straps] [dict get $plan labels]
} -result {{0 264 528 792} {{m1 268 216 624 268} {m1 4 4 96 268} {m1 796 4 888 268} {m1 4 4 360 56} {m1 532 4 888 56}} {{PLUS metal1 268 4 360 56} {MINUS metal1 532 4 624 56}}}

# ---- designed resistance: hand calculations ------------------------------------------------------------
# R = n (rsh l / (w + dw) + 2 rz / w): rppd rsh 260 ohm/sq, dw 0.012 um, rz 35 ohm um; rhigh 1360,
# -0.08, 80 (cornerRES.lib res_typ, resistors_mod.lib).

test res-hand-rppd-min {rppd 0.5 x 0.5: 260 x 0.5 / 0.512 + 2 x 35 / 0.5 = 253.90625 + 140 = 393.90625} -body {
    lassign [diplet::leaf::polyres_ohm rppd 0.5 0.5] r body head
    list [expr {abs($r - 393.90625) < 1e-6}] [expr {abs($body - 253.90625) < 1e-6}] [r4 $head]
} -result {1 1 70.0000}

test res-hand-rhigh-min {rhigh 0.5 x 0.96: 1360 x 0.96 / 0.42 + 2 x 80 / 0.5 = 3108.5714 + 320} -body {
    r4 [lindex [diplet::leaf::polyres_ohm rhigh 0.5 0.96] 0]
} -result 3428.5714

test res-hand-serp-rppd {serp_rppd, 4 x (260 x 10 / 1.012 + 2 x 35 / 1) = 4 x 2639.1700 = 10556.6798} -body {
    set p [res_check serpentine {type rppd w_um 1 l_um 10 n 4 dummies 1}]
    set d [diplet::tile::serpentine_describe $p [diplet::tile::serpentine_plan $p]]
    list [r4 [dict get $d r_ohm]] [r4 [dict get $d r_segment_ohm]] [expr {abs([dict get $d r_ohm] - 10556.6798) < 1e-3}]
} -result {10556.6798 2639.1700 1}

test res-hand-ngspice {the formula is the kit model's: ngspice (op, tt 27 C) gave 5218.192 ohm for rppd w 0.5 l 10 and 32701.39 ohm for rhigh w 0.5 l 10; within 0.01%} -body {
    list [expr {abs([lindex [diplet::leaf::polyres_ohm rppd 0.5 10] 0] / 5218.192 - 1) < 1e-4}] \
         [expr {abs([lindex [diplet::leaf::polyres_ohm rhigh 0.5 10] 0] / 32701.39 - 1) < 1e-4}]
} -result {1 1}

# ---- drawing in Magic, and Magic's raw GDS ------------------------------------------------------------------

# Run Magic on SCRIPT in DIR; return {exit-code stdout}.
proc res_magic {dir script} {
    global res_rc
    set code 0
    set cwd [pwd]
    cd $dir
    try {
        set out [exec -- timeout 300 magic -dnull -noconsole -rcfile $res_rc $script \
                     < /dev/null 2>> [file join $dir magic.stderr]]
    } trap CHILDSTATUS {out opts} {
        set code [lindex [dict get $opts -errorcode] 2]
    } on error {out} {
        set code -1
    } finally {
        cd $cwd
    }
    return [list $code $out]
}

set res_script [file join $res_tmp draw.tcl]
set f [open $res_script w]
puts $f [string map [list @LIB@ [file join $res_root lib]] {
lappend auto_path @LIB@
package require diplet
proc say {key value} {puts "RES [list $key $value]"}
proc attempt {key args} {
    set code [catch {uplevel #0 $args} msg]
    say $key [list $code $msg]
    return $msg
}
proc write {cell file} {
    load $cell -silent
    gds write $file
}
set before [lsort [cellname list allcells]]
attempt bad_w diplet::leaf::rppd_segment w_um 0.45 l_um 1 name t_bad_w
attempt bad_l diplet::leaf::rhigh_segment w_um 0.5 l_um 0.9 name t_bad_l
attempt bad_serp diplet::tile::serpentine type rhigh w_um 0.5 l_um 0.9 name t_bad_serp
say after_refusals [expr {[lsort [cellname list allcells]] eq $before}]

set rp [attempt rp diplet::leaf::rppd_segment w_um 0.5 l_um 0.5]
set rh [attempt rh diplet::leaf::rhigh_segment w_um 0.5 l_um 0.96]
set sp [attempt sp diplet::tile::serpentine type rppd w_um 0.5 l_um 0.5 n 2 dummies 1 name t_serp]
diplet::util::focus [dict get $rp cell]
say rp_ports [diplet::util::cell_ports]
diplet::util::focus t_serp
say sp_ports [diplet::util::cell_ports]
attempt same_name diplet::tile::serpentine type rppd w_um 0.5 l_um 0.5 n 3 dummies 1 name t_serp
write [dict get $rp cell] rppd.gds
write [dict get $rh cell] rhigh.gds
write t_serp serp.gds
# A cell without resistors, for the step's no-change test.
write [dict get [diplet::leaf::cmim_unit w_um 2 l_um 2] cell] plain.gds
# A body without its device's name, and a bent body.
cellname create t_nolabel
load t_nolabel -silent
foreach {t x1 y1 x2 y2} {pres 0 86 100 286 poly 0 0 100 86 poly 0 286 100 372} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $t
}
gds write nolabel.gds
cellname create t_bent
load t_bent -silent
foreach {t x1 y1 x2 y2} {pres 0 86 100 486 pres 100 386 500 486 poly 0 0 100 86 poly 500 386 586 486} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $t
}
box values 50i 200i 50i 200i
label rppd c pres
gds write bent.gds
say files [lsort [glob -nocomplain -tails -directory [pwd] *.gds]]
quit -noprompt
}]
close $f
set res_run [res_magic $res_tmp $res_script]
set res_seen [dict create]
foreach line [split [lindex $res_run 1] \n] {
    if {[string match "RES *" $line]} {
        dict set res_seen [lindex [string range $line 4 end] 0] [lindex [string range $line 4 end] 1]
    }
}
proc seen {key} {
    global res_seen
    if {![dict exists $res_seen $key]} {
        return -code error "Magic printed no $key (exit [lindex $::res_run 0])"
    }
    return [dict get $res_seen $key]
}

test magic-run {the Magic session ran to its end} -body {
    list [lindex $res_run 0] [seen files]
} -result {0 {bent.gds nolabel.gds plain.gds rhigh.gds rppd.gds serp.gds}}

test magic-refusals {refused sizes in Magic name their rule and leave no cell} -body {
    list [seen bad_w] [lindex [seen bad_l] 0] [lindex [seen bad_serp] 0] [seen after_refusals]
} -result {{1 {rppd_segment: w_um 0.45 is under Rppd.a minimum 0.5}} 1 1 1}

test magic-rppd {the smallest rppd draws with PLUS and MINUS on Metal1, in that order} -body {
    lassign [seen rp] code d
    list $code [dict get $d cell] [dict get $d bbox_um] [lmap p [seen rp_ports] {lrange $p 0 1}]
} -result {0 rppd_seg_w0p5_l0p5 {0.0 0.0 0.5 1.36} {{PLUS metal1} {MINUS metal1}}}

test magic-rhigh {the smallest rhigh draws} -body {
    lassign [seen rh] code d
    list $code [dict get $d device] [dict get $d bbox_um] [r4 [dict get $d r_ohm]]
} -result {0 rhigh {0.0 0.0 0.5 1.82} 3428.5714}

test magic-serp {a serpentine of two with a dummy at each end: ports PLUS and MINUS in its own cell} -body {
    lassign [seen sp] code d
    list $code [dict get $d segments_um] [dict get $d bbox_um] [lmap p [seen sp_ports] {lrange $p 0 1}] \
         [r4 [dict get $d r_ohm]]
} -result {0 {0.0 1.32 2.64 3.96} {0.0 0.0 4.46 1.36} {{PLUS metal1} {MINUS metal1}} 787.8125}

test magic-serp-same-name {a used name with other parameters is refused} -body {
    seen same_name
} -result {1 {serpentine: cell t_serp was already made with other parameters}}

# ---- the KLayout step --------------------------------------------------------------------------------------

# A probe in KLayout's Python: for each GDS, a Tcl dict of the flattened layers: layers (L/D that
# hold shapes), ext_bboxes (EXTBlock polygons' boxes in um, sorted), ext_area (um2), enc_viol
# (places where EXTBlock encloses GatPoly or PolyRes by less than 0.18 um), poly_out (area of
# GatPoly and PolyRes outside EXTBlock), nsd_psd_xor (area where nSD and pSD differ), name_texts
# (texts on HeatRes 52/0).
set res_probe [file join $res_tmp probe.py]
set f [open $res_probe w]
puts $f {
import sys
import klayout.db as db

def region(ly, top, ld):
    li = ly.find_layer(*ld)
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))

def um(v, dbu):
    return "%.4f" % (v * dbu)

for f in sys.argv[1:]:
    ly = db.Layout()
    ly.read(f)
    top = ly.top_cell()
    d = ly.dbu
    layers = []
    for li in ly.layer_indexes():
        if not db.Region(top.begin_shapes_rec(li)).is_empty() or any(
                True for _ in top.begin_shapes_rec(li).each()):
            info = ly.get_info(li)
            layers.append("%d/%d" % (info.layer, info.datatype))
    ext = region(ly, top, (111, 0)).merged()
    poly = (region(ly, top, (5, 0)) + region(ly, top, (128, 0))).merged()
    boxes = sorted("{%s %s %s %s}" % (um(b.left, d), um(b.bottom, d), um(b.right, d), um(b.top, d))
                   for b in (p.bbox() for p in ext.each()))
    viol = poly.enclosed_check(ext, int(round(0.18 / d))).count() if not ext.is_empty() else -1
    out = (poly - ext).area() * d * d
    xor = (region(ly, top, (7, 0)) ^ region(ly, top, (14, 0))).area() * d * d
    texts = []
    li = ly.find_layer(52, 0)
    if li is not None:
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                texts.append("{%s %s %s}" % (t.string, um(t.x, d), um(t.y, d)))
            it.next()
    print("PROBE {%s} {layers {%s} ext_bboxes {%s} ext_area %.4f enc_viol %d poly_out %.4f nsd_psd_xor %.4f name_texts {%s}}"
          % (f.split("/")[-1], " ".join(sorted(layers)), " ".join(boxes), ext.area() * d * d, viol, out,
             xor, " ".join(sorted(texts))))
}
close $f

# Run the step on RAW into OUT (in the test's folder); return {exit-code output}.
proc complete {raw out} {
    global res_python res_complete res_tmp
    set code 0
    try {
        set msg [exec -- $res_python $res_complete [file join $res_tmp $raw] [file join $res_tmp $out] 2>@1]
    } trap CHILDSTATUS {msg opts} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    return [list $code $msg]
}

# The probe's dicts of the named GDS files, by file name.
proc probe {args} {
    global res_python res_probe res_tmp
    set out [exec -- $res_python $res_probe {*}[lmap a $args {file join $res_tmp $a}] 2>@1]
    set r [dict create]
    foreach line [split $out \n] {
        if {[string match "PROBE *" $line]} {
            dict set r [lindex $line 1] [lindex $line 2]
        }
    }
    return $r
}

test step-raw-lacks {Magic's raw GDS of rppd and rhigh has no EXTBlock (111/0), nor nSD (7/0) over rhigh (the kit trap)} -body {
    set p [probe rppd.gds rhigh.gds]
    list [expr {"111/0" in [dict get $p rppd.gds layers]}] [expr {"111/0" in [dict get $p rhigh.gds layers]}] \
         [expr {"7/0" in [dict get $p rhigh.gds layers]}] [dict get $p rppd.gds name_texts] \
         [dict get $p rhigh.gds name_texts]
} -result {0 0 0 {{rppd 0.2500 0.6800}} {{rhigh 0.2500 0.9100}}}

set res_runs [dict create]
foreach {raw out} {rppd.gds rppd_c.gds rhigh.gds rhigh_c.gds serp.gds serp_c.gds plain.gds plain_c.gds} {
    dict set res_runs $out [complete $raw $out]
}

test step-runs {the step completes each of Magic's GDS} -body {
    lmap o {rppd_c.gds rhigh_c.gds serp_c.gds plain_c.gds} {lindex [dict get $res_runs $o] 0}
} -result {0 0 0 0}

test step-rppd {rppd: EXTBlock Sal.c across the body and Rppd.d around each head, as the kit's PCell; no nSD} -body {
    set p [dict get [probe rppd_c.gds] rppd_c.gds]
    list [dict get $p ext_bboxes] [dict get $p ext_area] [dict get $p enc_viol] [dict get $p poly_out] \
         [expr {"7/0" in [dict get $p layers]}]
} -result {{{-0.2000 -0.1800 0.7000 1.5400}} 1.4992 0 0.0000 0}

test step-rhigh {rhigh: EXTBlock as rppd's, nSD identical to Magic's pSD (Rhi.b)} -body {
    set p [dict get [probe rhigh_c.gds] rhigh_c.gds]
    list [dict get $p ext_bboxes] [dict get $p ext_area] [dict get $p enc_viol] [dict get $p poly_out] \
         [expr {"7/0" in [dict get $p layers]}] [dict get $p nsd_psd_xor]
} -result {{{-0.2000 -0.1800 0.7000 2.0000}} 1.9132 0 0.0000 1 0.0000}

test step-serp {a serpentine: EXTBlock over each of its four segments, every one apart (EXTB.b)} -body {
    set p [dict get [probe serp_c.gds] serp_c.gds]
    list [dict get $p ext_bboxes] [dict get $p enc_viol] [dict get $p poly_out]
} -result {{{-0.2000 -0.1800 0.7000 1.5400} {1.1200 -0.1800 2.0200 1.5400} {2.4400 -0.1800 3.3400 1.5400} {3.7600 -0.1800 4.6600 1.5400}} 0 0.0000}

test step-plain {a GDS without resistors comes out geometrically unchanged (KLayout XOR, texts too)} -body {
    global res_python res_tmp
    set xor [file join $res_tmp xor.py]
    set f [open $xor w]
    puts $f {
import sys
import klayout.db as db
def load(f):
    ly = db.Layout(); ly.read(f); return ly
a, b = load(sys.argv[1]), load(sys.argv[2])
ta, tb = a.top_cell(), b.top_cell()
keys = set()
for ly in (a, b):
    for li in ly.layer_indexes():
        i = ly.get_info(li); keys.add((i.layer, i.datatype))
diff, shapes = 0, 0
for k in sorted(keys):
    ra = db.Region(ta.begin_shapes_rec(a.layer(*k)))
    rb = db.Region(tb.begin_shapes_rec(b.layer(*k)))
    shapes += ra.count()
    diff += (ra ^ rb).count()
    txa = sorted((s.shape().text.string, s.shape().text.transformed(s.trans()).x) for s in ta.begin_shapes_rec(a.layer(*k)).each() if s.shape().is_text())
    txb = sorted((s.shape().text.string, s.shape().text.transformed(s.trans()).x) for s in tb.begin_shapes_rec(b.layer(*k)).each() if s.shape().is_text())
    diff += txa != txb
print(ta.name == tb.name, diff, shapes > 0)
}
    close $f
    exec -- $res_python $xor [file join $res_tmp plain.gds] [file join $res_tmp plain_c.gds] 2>@1
} -result {True 0 True}

test step-missing {a missing input: exit 1, a message, and no output (an old one is removed)} -setup {
    close [open [file join $res_tmp stale.gds] w]
} -body {
    set r [complete no_such.gds stale.gds]
    list [lindex $r 0] [string match "*gds_complete: no input GDS*no_such.gds*" [lindex $r 1]] \
         [file exists [file join $res_tmp stale.gds]]
} -result {1 1 0}

test step-garbled {an input that is no GDS: exit 1 and no output} -setup {
    set f [open [file join $res_tmp garbled.gds] w]
    puts $f "not a GDS stream"
    close $f
} -body {
    set r [complete garbled.gds garbled_c.gds]
    list [lindex $r 0] [string match "*gds_complete: input GDS*is not readable*" [lindex $r 1]] \
         [file exists [file join $res_tmp garbled_c.gds]]
} -result {1 1 0}

test step-empty {an empty input: exit 1 and no output} -setup {
    close [open [file join $res_tmp empty.gds] w]
} -body {
    set r [complete empty.gds empty_c.gds]
    list [lindex $r 0] [string match "*input GDS*is empty*" [lindex $r 1]] [file exists [file join $res_tmp empty_c.gds]]
} -result {1 1 0}

test step-nolabel {a body without its device's name is refused, not guessed} -body {
    set r [complete nolabel.gds nolabel_c.gds]
    list [lindex $r 0] [string match "*resistor body at (0, 0.43)-(0.5, 1.43) um of cell t_nolabel carries no device name*" \
         [lindex $r 1]] [file exists [file join $res_tmp nolabel_c.gds]]
} -result {1 1 0}

test step-bent {a bent body is refused} -body {
    set r [complete bent.gds bent_c.gds]
    list [lindex $r 0] [string match "*of cell t_bent is no rectangle*" [lindex $r 1]]
} -result {1 1}

test step-lying {a body lying on its side: EXTBlock turned with it} -setup {
    global res_python res_tmp
    set mk [file join $res_tmp lying.py]
    set f [open $mk w]
    puts $f {
import sys
import klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("t_lying")
top.shapes(ly.layer(128, 0)).insert(db.Box(0, 0, 2000, 500))
top.shapes(ly.layer(5, 0)).insert(db.Box(-430, 0, 0, 500))
top.shapes(ly.layer(5, 0)).insert(db.Box(2000, 0, 2430, 500))
top.shapes(ly.layer(52, 0)).insert(db.Text("rhigh", db.Trans(1000, 250)))
top.shapes(ly.layer(14, 0)).insert(db.Box(-610, -180, 2610, 680))
ly.write(sys.argv[1])
}
    close $f
    exec -- $res_python $mk [file join $res_tmp lying.gds]
} -body {
    set r [complete lying.gds lying_c.gds]
    set p [dict get [probe lying_c.gds] lying_c.gds]
    list [lindex $r 0] [dict get $p ext_bboxes] [dict get $p enc_viol] [dict get $p nsd_psd_xor]
} -result {0 {{-0.6100 -0.2000 2.6100 0.7000}} 0 0.0000}

# ---- the Makefile: every block's GDS passes through the step -------------------------------------------------

test make-block-pattern {a block added to BLOCKS gets Magic's raw GDS and the step, with no rule of its own} -setup {
    set d [file join $res_tmp mk]
    file mkdir [file join $d cells newblock] [file join $d lib diplet]
    file copy -force [file join $res_root Makefile] $d
    close [open [file join $d cells newblock newblock.tcl] w]
    close [open [file join $d lib diplet gds_complete.py] w]
} -body {
    set out [exec -- make -n -C $d BLOCKS=newblock PYTHON_EXE=py build/gds/newblock.gds 2>@1]
    list [regexp {build\.tcl cells/newblock/newblock\.tcl newblock build/gds/raw/newblock\.gds} $out] \
         [regexp {py lib/diplet/gds_complete\.py build/gds/raw/newblock\.gds build/gds/newblock\.gds} $out]
} -result {1 1}

test make-prim-pattern {a size-sweep cell goes the same way} -body {
    set out [exec -- make -n -B -C $res_root PYTHON_EXE=py build/gds/rppd_min.gds 2>@1]
    list [regexp {build\.tcl tests/cases/prims/rppd_min\.tcl rppd_min build/gds/raw/rppd_min\.gds} $out] \
         [regexp {py lib/diplet/gds_complete\.py build/gds/raw/rppd_min\.gds build/gds/rppd_min\.gds} $out]
} -result {1 1}

file delete -force $res_tmp
cleanupTests
