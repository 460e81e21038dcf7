# ==========================================================================================
# sizing.tcl  sizing equations, stack checks, TPG and bias stages
# ==========================================================================================
package require Tcl 8.6
package provide diplet::sizing 0.2

namespace eval ::diplet::sizing {
    variable dir [file dirname [file normalize [info script]]]

    # characterisation
    variable ngspice     ngspice
    variable char_temp_c -20

    # the design's schematic
    variable schematic [file join [file dirname $dir] cells shaper shaper.spice]
    variable schematic_subckt shaper

    # sized devices: input-key prefix, kit device, schematic instances
    variable mos_devices {
        pair_n    sg13_lv_nmos {Xn1 Xn2}
        pair_p    sg13_lv_pmos {Xp1 Xp2}
        tail_n    sg13_lv_nmos {Xtailn}
        tail_p    sg13_lv_pmos {Xtailp}
        sw_n      sg13_lv_nmos {Xswn}
        sw_p      sg13_lv_pmos {Xswp}
        cmfb      sg13_lv_pmos {Xcmfb}
        repn_pair sg13_lv_nmos {Xrepn_pair}
        repn_sw   sg13_lv_nmos {Xrepn_sw}
        repn_tail sg13_lv_nmos {Xrepn_tail}
        repp_pair sg13_lv_pmos {Xrepp_pair}
        repp_sw   sg13_lv_pmos {Xrepp_sw}
        repp_tail sg13_lv_pmos {Xrepp_tail}
    }
    variable cap_devices {
        cc_n cap_cmim {XCcn1 XCcn2}
        cc_p cap_cmim {XCcp1 XCcp2}
    }

    # input keys, every one a number > 0
    variable input_keys {
        vdd_v rl_ohm vpp_min_mv
        iin_n_ua iin_p_ua vtri_v ttri_ps tau_ps tpg_cap_ff tpg_ibn_ua tpg_ibp_ua t0_budget_ps
    }
    foreach {key model insts} $mos_devices {
        lappend input_keys ${key}_wf_um ${key}_l_um ${key}_ng
    }
    foreach {key model insts} $cap_devices {
        lappend input_keys ${key}_w_um ${key}_l_um
    }
    unset key model insts

    # figures of sizing/char.sp, each given exactly once by a run
    variable char_figures {
        temp_c vds_on_v
        vbn_v vds_rep_tail_n_v itail_n_ma vds_tail_n_v vsw_n_v vgs_on_n_v
        vbp_v vds_rep_tail_p_v itail_p_ma vds_tail_p_v vsw_p_v vgs_on_p_v
        vsg_cmfb_v vcm_q_v
        vs_q_n_v vgs_q_n_v vth_q_n_v vs_q_p_v vgs_q_p_v vth_q_p_v
        cg_q_n_ff cg_on_n_ff cg_q_p_ff cg_on_p_ff cc_n_ff cc_p_ff
        ion_p_vss_ma ion_p_vss_top_ma ion_p_lobe_ma
        idtop_tn_ma idtop_swn_ma idtop_on_n_ma idtop_tp_ma idtop_swp_ma idtop_on_p_ma idtop_cmfb_ma
    }

    # The PMOS pair's gates are fed from VSS and hold that level through the pulse (sizing/char.sp
    # uses the same level).
    variable gate_p_v 0.0

    # paper figures, recomputed or printed for comparison
    variable paper [dict create \
        vs_v 0.44 vov_max_v 0.22 \
        vodmax_v 0.5 ibias_a 5e-3 \
        vmax_v 0.33 t0_s 380e-12 rl_ohm 100 ep_j 0.21e-12 \
        ec_j 8.14e-12]

    # TPG stage at ss 85 C: the generator's schematic on C of the extracted shaper (sizing/tpg.sp),
    # and the delay chain's schematic driving a second generator's GO (sizing/delay.sp), each fed by
    # the bias network and the local mirrors
    variable tpg_temp_c        85
    variable tpg_schematic     [file join [file dirname $dir] cells tpg tpg.spice]
    variable tpg_extracted     [file join [file dirname $dir] build extracted shaper.spice]
    variable delay_schematic   [file join [file dirname $dir] cells delay delay.spice]
    variable mirrors_schematic [file join [file dirname $dir] cells mirrors mirrors.spice]
    variable deck_ports {
        tpg     {VDD VSS OUT GO EN ENB IBN IBP}
        shaper  {VDD VSS C D OUTP OUTN IBN IBP EN ENB GO}
        delay   {VDD VSS IN OUT EN ENB IBN IBP}
        bias    {VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS}
        mirrors {VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS IBNA IBPA IBNB IBPB IBNS IBPS}
    }
    variable tpg_figures {
        temp_c tpg_peak_v tpg_rise_ps tpg_fall_ps tpg_width_ps
        tpg_q_rise_pc tpg_dv_rise_v tpg_dt_rise_ps
        tpg_ibn_used_ua tpg_ibp_used_ua iin_n_used_ua iin_p_used_ua
    }
    variable delay_figures {
        temp_c delay_tau_ps delay_tau_fall_ps delay_d_peak_v
        delay_ibn_used_ua delay_ibp_used_ua
    }

    # bias stage: the bias schematic at tt 27 C with the iref testbench's loads (sizing/bias.sp)
    variable bias_schematic [file join [file dirname $dir] cells bias bias.spice]
    variable bias_temp_c 27
    variable bias_figures {
        temp_c iref_nom_ua bias_srcb_ua bias_srcs_ua bias_sinka_ua bias_sinkb_ua bias_sinks_ua bias_vx_v
    }
    # The design gives about 8 uA. The window refuses the reference's zero state, a current of the
    # wrong sign and a unit slip, and leaves a factor of about ten for design changes.
    variable iref_window_ua {1 100}

    variable cite_9  {UWB CMOS Monocycle Pulse Generator, section IV-C, eq. 9}
    variable cite_10 {UWB CMOS Monocycle Pulse Generator, section IV-C, eq. 10}
    variable cite_12 {UWB CMOS Monocycle Pulse Generator, section V, eq. 12}
    variable cite_r1 {Diplet design review, finding 1}
    variable cite_t0 {Diplet architecture, section 3}
    variable cite_r19 {Diplet design review, finding 19}
}

# ---- small helpers -----------------------------------------------------------------------

# a decimal number, without hex, nan, inf or trailing text
proc ::diplet::sizing::is_number {s} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]} {
        return 0
    }
    return [expr {abs(double($s)) < 1e300}]
}

proc ::diplet::sizing::need_positive {who name value} {
    if {![is_number $value] || $value <= 0} {
        error "$who: $name $value must be a number > 0"
    }
}

proc ::diplet::sizing::need_number {who name value} {
    if {![is_number $value]} {
        error "$who: $name '$value' is not a number"
    }
}

proc ::diplet::sizing::v4 {x} { format %.4f $x }
proc ::diplet::sizing::mv {x} { format %+.1f [expr {$x * 1e3}] }
proc ::diplet::sizing::by_mv {x} { format %.1f [expr {$x * 1e3}] }

# ---- inputs ------------------------------------------------------------------------------

proc ::diplet::sizing::inputs_load {file} {
    if {![file readable $file]} {
        error "inputs: file $file is missing or unreadable"
    }
    set inputs [source $file]
    inputs_check $inputs
    return $inputs
}

proc ::diplet::sizing::inputs_check {inputs} {
    variable input_keys
    if {[catch {dict size $inputs}]} {
        error "inputs: not a dict"
    }
    foreach key [dict keys $inputs] {
        if {$key ni $input_keys} {
            error "inputs: unknown key $key (the keys are those of sizing/inputs.tcl)"
        }
    }
    foreach key $input_keys {
        if {![dict exists $inputs $key]} {
            error "inputs: $key is missing"
        }
        set value [dict get $inputs $key]
        if {![is_number $value]} {
            error "inputs: $key '$value' is not a number"
        }
        if {$value <= 0} {
            error "inputs: $key $value must be > 0"
        }
        if {[string match *_ng $key] && ![regexp {^[0-9]+$} $value]} {
            error "inputs: $key $value is not a whole number of fingers"
        }
    }
    if {[dict get $inputs vtri_v] > [dict get $inputs vdd_v]} {
        error "inputs: vtri_v [dict get $inputs vtri_v] is over vdd_v [dict get $inputs vdd_v]"
    }
    return
}

# ---- the shaper schematic against the inputs ---------------------------------------------

# a SPICE length in um, from a number with an optional u suffix or a plain number in metres
proc ::diplet::sizing::spice_um {s} {
    if {[regexp -nocase {^(.*)u$} $s -> num] && [is_number $num]} {
        return [expr {double($num)}]
    }
    if {[is_number $s]} {
        return [expr {double($s) * 1e6}]
    }
    return {}
}

# The modelled instances of the shaper subcircuit come as a dict from the lower-case instance name
# to {name NAME model MODEL line N params {key value ...}}, with lengths in um and ng as given. A
# missing file or subcircuit, an instance given twice or a value that is not a number fails.
proc ::diplet::sizing::schematic_read {file} {
    variable schematic_subckt
    variable mos_devices
    variable cap_devices
    if {![file readable $file]} {
        error "schematic: file $file is missing or unreadable"
    }
    set wanted {}
    foreach {key model insts} [concat $mos_devices $cap_devices] {
        foreach inst $insts { lappend wanted [string tolower $inst] }
    }
    set fh [open $file r]
    set raw [split [read $fh] \n]
    close $fh
    # join continuation lines, keeping the first line's number
    set lines {}
    set n 0
    foreach line $raw {
        incr n
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] $rest"
        } else {
            lappend lines [list $n $line]
        }
    }
    set inside 0
    set found_subckt 0
    set closed 0
    set out [dict create]
    foreach pair $lines {
        lassign $pair n line
        set line [string trim [regsub {\s;.*$|\$.*$} $line {}]]
        if {$line eq {} || [string index $line 0] eq {*}} { continue }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq {.subckt}} {
            if {[string tolower [lindex $words 1]] eq $schematic_subckt} {
                set inside 1
                set found_subckt 1
            }
            continue
        }
        if {$first eq {.ends}} {
            if {$inside} { set closed 1 }
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne {x}} { continue }
        if {$first ni $wanted} { continue }
        if {[dict exists $out $first]} {
            error "schematic: $file line $n: [lindex $words 0] is given twice"
        }
        # the model is the last word before the first key=value
        set pos [lsearch -regexp $words {=}]
        if {$pos < 3} {
            error "schematic: $file line $n: [lindex $words 0] has no model and parameters ('$line')"
        }
        set model [lindex $words [expr {$pos - 1}]]
        set params [dict create]
        foreach word [lrange $words $pos end] {
            if {![regexp {^([A-Za-z][A-Za-z0-9_]*)=(\S+)$} $word -> pname pvalue]} {
                error "schematic: $file line $n: [lindex $words 0] parameter '$word' is garbled"
            }
            set pname [string tolower $pname]
            if {$pname in {w l}} {
                set um [spice_um $pvalue]
                if {$um eq {}} {
                    error "schematic: $file line $n: [lindex $words 0] $pname '$pvalue' is not a length"
                }
                dict set params $pname $um
            } else {
                if {![is_number $pvalue]} {
                    error "schematic: $file line $n: [lindex $words 0] $pname '$pvalue' is not a number"
                }
                dict set params $pname $pvalue
            }
        }
        dict set out $first [dict create name [lindex $words 0] model $model line $n params $params]
    }
    if {!$found_subckt} {
        error "schematic: $file has no .subckt $schematic_subckt"
    }
    if {!$closed} {
        error "schematic: $file has no .ends after .subckt $schematic_subckt"
    }
    return $out
}

# every difference between the schematic and the inputs, one message each
proc ::diplet::sizing::schematic_check {inputs file} {
    variable mos_devices
    variable cap_devices
    inputs_check $inputs
    set found [schematic_read $file]
    set out {}
    foreach kind {mos cap} devices [list $mos_devices $cap_devices] {
        foreach {key model insts} $devices {
            if {$kind eq {mos}} {
                set wf [dict get $inputs ${key}_wf_um]
                set ng [dict get $inputs ${key}_ng]
                set want [dict create w [expr {$wf * $ng}] l [dict get $inputs ${key}_l_um] ng $ng]
                set why [dict create w "${key}_wf_um x ${key}_ng = $wf x $ng" \
                    l ${key}_l_um ng ${key}_ng]
            } else {
                set want [dict create w [dict get $inputs ${key}_w_um] l [dict get $inputs ${key}_l_um]]
                set why [dict create w ${key}_w_um l ${key}_l_um]
            }
            foreach inst $insts {
                set id [string tolower $inst]
                if {![dict exists $found $id]} {
                    lappend out "schematic: $inst is missing (the sizing's $key, $model)"
                    continue
                }
                set d [dict get $found $id]
                set name [dict get $d name]
                set params [dict get $d params]
                if {[string tolower [dict get $d model]] ne $model} {
                    lappend out "schematic: $name is [dict get $d model], the sizing's $key is $model"
                }
                dict for {p value} $want {
                    if {![dict exists $params $p]} {
                        lappend out "schematic: $name has no $p (the sizing's [dict get $why $p] is $value)"
                    } elseif {abs([dict get $params $p] - $value) > 1e-6 * max(1.0, abs($value))} {
                        set unit [expr {$p eq {ng} ? {} : { um}}]
                        lappend out "schematic: $name $p [dict get $params $p]$unit differs from the\
                            sizing's [dict get $why $p] = [expr {double($value)}]$unit (sizing/inputs.tcl)"
                    }
                }
                foreach p [dict keys $params] {
                    if {![dict exists $want $p]} {
                        lappend out "schematic: $name has $p=[dict get $params $p], which the sizing does not model"
                    }
                }
            }
        }
    }
    return $out
}

# ---- eq. 9: V_OV <= V_S / 2 --------------------------------------------------------------

# V_S, the triangle's peak through the partition of coupling cap and gate
proc ::diplet::sizing::gate_swing_v {vtri_v cc_ff cg_ff} {
    need_positive gate_swing_v vtri_v $vtri_v
    need_positive gate_swing_v cc_ff $cc_ff
    need_positive gate_swing_v cg_ff $cg_ff
    return [expr {$vtri_v * $cc_ff / ($cc_ff + $cg_ff)}]
}

proc ::diplet::sizing::vov_max_v {vs_v} {
    need_positive vov_max_v vs_v $vs_v
    return [expr {$vs_v / 2.0}]
}

proc ::diplet::sizing::check_eq9 {vov_v vs_v {what pair}} {
    variable cite_9
    # A V_OV at or under 0 (weak inversion at the quiescent point) meets the inequality.
    need_number check_eq9 vov_v $vov_v
    set max [vov_max_v $vs_v]
    if {$vov_v > $max} {
        error "eq9: $what vov_v [v4 $vov_v] is over vs_v/2 = [v4 $max] by [by_mv [expr {$vov_v - $max}]] mV\
            (vs_v [v4 $vs_v]; $cite_9)"
    }
    return
}

# ---- eq. 10: I_BIAS = |Vod|max / R_L -----------------------------------------------------

proc ::diplet::sizing::ibias_a {vodmax_v rl_ohm} {
    need_positive ibias_a vodmax_v $vodmax_v
    need_positive ibias_a rl_ohm $rl_ohm
    return [expr {double($vodmax_v) / $rl_ohm}]
}

# the tail current for the specification's swing, with vpp on R_L equal to 2 |Vod|max
proc ::diplet::sizing::itail_need_a {vpp_min_mv rl_ohm} {
    need_positive itail_need_a vpp_min_mv $vpp_min_mv
    return [ibias_a [expr {$vpp_min_mv / 2000.0}] $rl_ohm]
}

proc ::diplet::sizing::check_eq10 {itail_ma vpp_min_mv rl_ohm} {
    variable cite_10
    need_positive check_eq10 itail_ma $itail_ma
    set need_ma [expr {[itail_need_a $vpp_min_mv $rl_ohm] * 1e3}]
    if {$itail_ma < $need_ma} {
        error "eq10: itail_ma $itail_ma is under [format %.4g $need_ma] mA, which\
            vpp_min_mv $vpp_min_mv needs on rl_ohm $rl_ohm ($cite_10)"
    }
    return
}

# ---- eq. 12: E_P = V_MAX^2 T0 / (2 R_L) --------------------------------------------------

proc ::diplet::sizing::pulse_energy_j {vmax_v t0_s rl_ohm} {
    need_positive pulse_energy_j vmax_v $vmax_v
    need_positive pulse_energy_j t0_s $t0_s
    need_positive pulse_energy_j rl_ohm $rl_ohm
    return [expr {double($vmax_v) * $vmax_v * $t0_s / (2.0 * $rl_ohm)}]
}

# ---- gate capacitance and the TPG's current ----------------------------------------------

# A driven gate sees its device from the quiescent point to full on, so the greater is taken.
proc ::diplet::sizing::cg_worst_ff {cg_q_ff cg_on_ff} {
    need_positive cg_worst_ff cg_q_ff $cg_q_ff
    need_positive cg_worst_ff cg_on_ff $cg_on_ff
    return [expr {$cg_q_ff >= $cg_on_ff ? double($cg_q_ff) : double($cg_on_ff)}]
}

# I = C dV/dt over the rise, half of the triangle
proc ::diplet::sizing::tpg_current_a {load_ff vpeak_v ttri_ps} {
    need_positive tpg_current_a load_ff $load_ff
    need_positive tpg_current_a vpeak_v $vpeak_v
    need_positive tpg_current_a ttri_ps $ttri_ps
    return [expr {$load_ff * 1e-15 * $vpeak_v / ($ttri_ps * 1e-12 / 2.0)}]
}

# ---- the stack at a lobe peak ------------------------------------------------------------
# At a lobe peak the tail current I flows from VDD through the P tail and switch (beside the
# common-mode device), a P pair device, R_L, an N pair device, the N switch and the N tail to VSS.
# The triangles are positive-going, so with C high the N on-device's gate is at VBN + V_S_n, the
# P on-device's gate stays at its DC level (VSS) and the P off-device's gate rises by V_S_p. Each
# check takes its terms as characterised at ss -20 C and returns nothing on a pass.

# (a) current path
proc ::diplet::sizing::path_terms {figs irl_v} {
    set f $figs
    return [list \
        vds_tail_n_v [dict get $f vds_tail_n_v] \
        vsw_n_v      [dict get $f vsw_n_v] \
        vds_on_n_v   [dict get $f vds_on_v] \
        irl_v        $irl_v \
        vds_on_p_v   [dict get $f vds_on_v] \
        vsw_p_v      [dict get $f vsw_p_v] \
        vds_tail_p_v [dict get $f vds_tail_p_v]]
}

proc ::diplet::sizing::check_path {terms vdd_v} {
    variable cite_r1
    set sum 0.0
    set parts {}
    foreach {name value} $terms {
        need_number check_path $name $value
        set sum [expr {$sum + $value}]
        lappend parts "$name [v4 $value]"
    }
    if {$sum > $vdd_v} {
        error "stack (a): path_sum_v [v4 $sum] is over vdd_v $vdd_v by [by_mv [expr {$sum - $vdd_v}]] mV\
            ([join $parts { + }]; $cite_r1)"
    }
    return
}

# (b) N on-device gate
proc ::diplet::sizing::check_gate_n {vbn_v vs_n_v vds_tail_n_v vsw_n_v vgs_on_n_v} {
    variable cite_r1
    foreach name {vbn_v vs_n_v vds_tail_n_v vsw_n_v vgs_on_n_v} {
        need_number check_gate_n $name [set $name]
    }
    set peak [expr {$vbn_v + $vs_n_v}]
    set need [expr {$vds_tail_n_v + $vsw_n_v + $vgs_on_n_v}]
    if {$peak < $need} {
        error "stack (b): N on-gate peak vbn_v + vs_n_v = [v4 $vbn_v] + [v4 $vs_n_v] = [v4 $peak] is\
            under vds_tail_n_v + vsw_n_v + vgs_on_n_v = [v4 $vds_tail_n_v] + [v4 $vsw_n_v] +\
            [v4 $vgs_on_n_v] = [v4 $need] by [by_mv [expr {$need - $peak}]] mV ($cite_r1)"
    }
    return
}

# (c) P on-device current
# In its lobe the P on-device has its gate at VSS, its source on the P tail and switch and its drain
# near the rest output level. There it must carry the whole tail current I. On the schematic at
# ss -20 C with ideal triangles, at the first lobe peak, the output common mode had fallen from
# 0.64 to 0.39 V while the high output stayed near rest, and the on-device sat at |Vds| 0.36 V,
# carrying 5.5 mA (3.9 mA into R_L, the rest mostly into the N off-device). The first form
# (check_gate_p) placed it at |Vds| = vds_on_v, where it cannot carry I with its gate at VSS.
proc ::diplet::sizing::check_on_p {ion_p_lobe_ma itail_ma} {
    variable cite_r1
    variable cite_10
    need_number check_on_p ion_p_lobe_ma $ion_p_lobe_ma
    need_positive check_on_p itail_ma $itail_ma
    if {$ion_p_lobe_ma < $itail_ma} {
        error "stack (c): P on-device ion_p_lobe_ma [format %.3f $ion_p_lobe_ma] is under itail_ma\
            [format %.3f $itail_ma] by [format %.3f [expr {$itail_ma - $ion_p_lobe_ma}]] mA\
            (gate at VSS, drain at the rest output level; $cite_r1; $cite_10)"
    }
    return
}

# (c), first form, reported only
# The gate level in the lobe leaves room for the |Vgs| at which the P on-device carries I at
# |Vds| = vds_on_v, from its source on the P tail and switch.
proc ::diplet::sizing::check_gate_p {vgate_v vdd_v vds_tail_p_v vsw_p_v vgs_on_p_v} {
    variable cite_r1
    foreach name {vgate_v vdd_v vds_tail_p_v vsw_p_v vgs_on_p_v} {
        need_number check_gate_p $name [set $name]
    }
    set max [expr {$vdd_v - ($vds_tail_p_v + $vsw_p_v + $vgs_on_p_v)}]
    if {$vgate_v > $max} {
        error "stack (c), first form: P on-gate vgate_v [v4 $vgate_v] is over vdd_v - (vds_tail_p_v +\
            vsw_p_v + vgs_on_p_v) = $vdd_v - ([v4 $vds_tail_p_v] + [v4 $vsw_p_v] + [v4 $vgs_on_p_v]) =\
            [v4 $max] by [by_mv [expr {$vgate_v - $max}]] mV ($cite_r1)"
    }
    return
}

# ---- figure lines of an ngspice run ------------------------------------------------------

# Every name of NAMES must appear once as 'name = value', a decimal number in the range of its
# unit, and temp_c must be TEMP_C. Returns {figures problems errors}, where a garbled figure is
# kept as {} and errors holds ngspice's error lines.
proc ::diplet::sizing::figures_scan {text names temp_c} {
    set figs [dict create]
    set problems {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            lappend errors [string trim $line]
            continue
        }
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        # measure results (m_*) are ngspice's own echo of each step
        if {[string match m_* $name]} { continue }
        if {$name ni $names} {
            lappend problems "unexpected figure '$name = $value'"
            continue
        }
        if {[dict exists $figs $name]} {
            lappend problems "$name given twice"
            continue
        }
        if {![is_number $value]} {
            lappend problems "$name '$value' is not a number"
            dict set figs $name {}
            continue
        }
        dict set figs $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $figs $name]} {
            lappend problems "$name is missing"
        }
    }

    # ranges of any real run
    dict for {name value} $figs {
        if {$value eq {}} { continue }
        if {[string match *_ff $name] && ($value <= 0 || $value > 1e6)} {
            lappend problems "$name $value is outside (0, 1e6] fF"
        } elseif {[string match *_v $name] && ($value <= 0 || $value > 5)} {
            lappend problems "$name $value is outside (0, 5] V"
        } elseif {[string match *_ma $name] && ($value <= 0 || $value > 1e4)} {
            lappend problems "$name $value is outside (0, 1e4] mA"
        } elseif {[string match *_ps $name] && ($value <= 0 || $value > 1e6)} {
            lappend problems "$name $value is outside (0, 1e6] ps"
        } elseif {[string match *_pc $name] && ($value <= 0 || $value > 1e3)} {
            lappend problems "$name $value is outside (0, 1e3] pC"
        } elseif {[string match *_ua $name] && ($value <= 0 || $value > 1e6)} {
            lappend problems "$name $value is outside (0, 1e6] uA"
        }
    }
    if {[dict exists $figs temp_c] && [dict get $figs temp_c] ne {}
            && [dict get $figs temp_c] != $temp_c} {
        lappend problems "temp_c [dict get $figs temp_c] is not the deck's $temp_c"
    }
    return [list $figs $problems $errors]
}

# the message of a failed scan, or {} when the run is clean
proc ::diplet::sizing::figures_failure {who problems errors} {
    if {![llength $errors] && ![llength $problems]} { return {} }
    if {[llength $problems]} {
        set msg "$who: [join $problems {; }]"
    } else {
        set msg "$who: the run has ngspice error lines"
    }
    if {[llength $errors]} {
        append msg "\n  ngspice: [join [lsort -unique $errors] "\n  ngspice: "]"
    }
    return $msg
}

# every figure of NAMES in FIGS, each a number
proc ::diplet::sizing::figures_need {who names figs} {
    foreach name $names {
        if {![dict exists $figs $name]} { error "$who: figure $name is missing" }
        need_number $who $name [dict get $figs $name]
    }
}

proc ::diplet::sizing::text_read {who file} {
    if {![file exists $file]} {
        error "$who: output $file is missing"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    if {[string trim $text] eq {}} {
        error "$who: output $file is empty"
    }
    return $text
}

# DECK run by ngspice -b in RUNDIR as NAME.sp, beside the kit's .spiceinit, a sizing.param of the
# inputs and FILES (a dict of the name in RUNDIR to the file copied there). Returns the log's path.
# WHO opens every message.
proc ::diplet::sizing::spice_run {who inputs rundir deck name {files {}}} {
    variable ngspice
    inputs_check $inputs

    # kit, deck, files and tool
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        error "$who: PDK_ROOT is not set (export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2)"
    }
    if {![info exists ::env(PDK)] || $::env(PDK) ne {ihp-sg13g2}} {
        set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : {}}]
        error "$who: PDK is '$pdk'; the sizing runs on ihp-sg13g2 (export PDK=ihp-sg13g2)"
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "$who: kit file $spiceinit is missing"
    }
    if {![file readable $deck]} {
        error "$who: deck $deck is missing"
    }
    dict for {target source} $files {
        if {![file readable $source]} {
            error "$who: $source is missing (the deck's $target)"
        }
    }
    if {[auto_execok $ngspice] eq {}} {
        error "$who: $ngspice is not on PATH"
    }

    # run folder
    file mkdir $rundir
    set log [file join $rundir $name.log]
    file delete -force $log
    file copy -force $spiceinit [file join $rundir .spiceinit]
    file copy -force $deck [file join $rundir $name.sp]
    dict for {target source} $files {
        file copy -force $source [file join $rundir $target]
    }
    write_file [file join $rundir sizing.param] [param_text $inputs {} "sizing/sizing.tcl ($who)"]

    # one thread
    set here [pwd]
    set had_omp [info exists ::env(OMP_NUM_THREADS)]
    if {$had_omp} { set omp $::env(OMP_NUM_THREADS) }
    set ::env(OMP_NUM_THREADS) 1
    cd $rundir
    try {
        set rc 0
        if {[catch {exec $ngspice -b $name.sp >& $name.log} err opt]} {
            set code [dict get $opt -errorcode]
            if {[lindex $code 0] eq {CHILDSTATUS}} {
                set rc [lindex $code 2]
            } else {
                error "$who: ngspice did not run: $err"
            }
        }
    } finally {
        cd $here
        if {$had_omp} { set ::env(OMP_NUM_THREADS) $omp } else { unset ::env(OMP_NUM_THREADS) }
    }
    if {$rc != 0} {
        error "$who: ngspice exited with $rc (log $log)[log_tail $log]"
    }
    return $log
}

# DECK run as WHO in RUNDIR and its log read by WHO_read. FILES is a dict of the name in RUNDIR to
# {source subcircuit}, and the ports of each subcircuit named are checked before the run.
proc ::diplet::sizing::stage_run {who inputs rundir deck files} {
    set copies [dict create]
    dict for {target spec} $files {
        lassign $spec source subckt
        if {$subckt ne {}} { ports_check $who $source $subckt }
        dict set copies $target $source
    }
    set log [spice_run $who $inputs $rundir $deck $who $copies]
    if {[catch {${who}_read $log} figs]} {
        error "$figs (log $log)"
    }
    return $figs
}

# a run proc's OPTIONS over its defaults DEFAULTS, as a dict
proc ::diplet::sizing::call_options {who defaults options} {
    foreach {key value} $options {
        if {![dict exists $defaults $key]} { error "$who: unknown option $key" }
        dict set defaults $key $value
    }
    return $defaults
}

proc ::diplet::sizing::log_tail {log} {
    if {![file readable $log]} { return {} }
    set fh [open $log r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    return "\n  [join [lrange $lines end-4 end] "\n  "]"
}

# ---- the characterisation run (sizing/char.sp) -------------------------------------------

# Every expected figure must appear once, as a decimal number in range. A missing, empty, garbled,
# repeated or unexpected figure, or an ngspice error line, fails.
proc ::diplet::sizing::char_parse {text} {
    variable char_figures
    variable char_temp_c
    lassign [figures_scan $text $char_figures $char_temp_c] figs problems errors
    set msg [figures_failure char $problems $errors]
    if {$msg ne {}} {
        # what each device carries at the top of its sweep, beside what it must carry, so that a
        # device that cannot carry its current says by how much
        set top {}
        foreach name [concat {itail_n_ma itail_p_ma} [lsearch -all -inline $char_figures idtop_*]] {
            if {[dict exists $figs $name] && [dict get $figs $name] ne {}} {
                lappend top "$name [format %.3f [dict get $figs $name]]"
            }
        }
        if {[llength $errors] && [llength $top]} {
            append msg "\n  currents to carry and at the top of each sweep (tails and switches at\
                |Vds| = 0.6 V, on-devices at |Vgs| = 2 VDD, the common-mode device at |Vgs| = VDD):\
                [join $top {, }]"
        }
        error $msg
    }
    return $figs
}

proc ::diplet::sizing::char_read {file} {
    char_parse [text_read char $file]
}

# sizing/char.sp (or -deck FILE) run in RUNDIR
proc ::diplet::sizing::char_run {inputs rundir args} {
    variable dir
    set opts [call_options char_run [dict create -deck [file join $dir char.sp]] $args]
    stage_run char $inputs $rundir [dict get $opts -deck] {}
}

# ---- evaluation --------------------------------------------------------------------------

# Checks come as a list of {name ok message margin}, the margin > 0 inside the limit (in V, or in
# mA for stack_on_p and eq10). Derived figures come as a dict.
proc ::diplet::sizing::evaluate {inputs figs} {
    variable paper
    variable char_figures
    variable gate_p_v
    inputs_check $inputs
    figures_need evaluate $char_figures $figs
    set f $figs
    set vdd  [dict get $inputs vdd_v]
    set rl   [dict get $inputs rl_ohm]
    set vtri [dict get $inputs vtri_v]

    # tail current, gate swings and overdrives
    # The NMOS tail's current at rest is I, and the PMOS half carries the same current at DC.
    set itail_ma [dict get $f itail_n_ma]
    set irl [expr {$itail_ma * 1e-3 * $rl}]
    set cg_n [cg_worst_ff [dict get $f cg_q_n_ff] [dict get $f cg_on_n_ff]]
    set cg_p [cg_worst_ff [dict get $f cg_q_p_ff] [dict get $f cg_on_p_ff]]
    set vs_n [gate_swing_v $vtri [dict get $f cc_n_ff] $cg_n]
    set vs_p [gate_swing_v $vtri [dict get $f cc_p_ff] $cg_p]
    set vov_n [expr {[dict get $f vgs_q_n_v] - [dict get $f vth_q_n_v]}]
    set vov_p [expr {[dict get $f vgs_q_p_v] - [dict get $f vth_q_p_v]}]

    # stack terms
    set terms [path_terms $f $irl]
    set path 0.0
    foreach {name value} $terms { set path [expr {$path + $value}] }
    set gate_n_peak [expr {[dict get $f vbn_v] + $vs_n}]
    set gate_n_need [expr {[dict get $f vds_tail_n_v] + [dict get $f vsw_n_v] + [dict get $f vgs_on_n_v]}]
    set csp_tail [expr {$vdd - [dict get $f vds_tail_p_v] - [dict get $f vsw_p_v]}]
    set need_ma [expr {[itail_need_a [dict get $inputs vpp_min_mv] $rl] * 1e3}]
    set ion_p [dict get $f ion_p_lobe_ma]
    set gate_p_max [expr {$csp_tail - [dict get $f vgs_on_p_v]}]

    # energy
    set t0_ps [expr {[dict get $inputs tau_ps] + [dict get $inputs ttri_ps]}]
    set ep_j  [pulse_energy_j $irl [expr {$t0_ps * 1e-12}] $rl]
    set ep_paper_j [pulse_energy_j [dict get $paper vmax_v] [dict get $paper t0_s] [dict get $paper rl_ohm]]
    set ec_j  [expr {$vdd * $itail_ma * 1e-3 * $t0_ps * 1e-12}]

    # checks
    set checks {}
    set ok [expr {![catch {check_path $terms $vdd} msg]}]
    lappend checks [list stack_path $ok $msg [expr {$vdd - $path}]]
    set ok [expr {![catch {check_gate_n [dict get $f vbn_v] $vs_n [dict get $f vds_tail_n_v] \
        [dict get $f vsw_n_v] [dict get $f vgs_on_n_v]} msg]}]
    lappend checks [list stack_gate_n $ok $msg [expr {$gate_n_peak - $gate_n_need}]]
    set ok [expr {![catch {check_on_p $ion_p $itail_ma} msg]}]
    lappend checks [list stack_on_p $ok $msg [expr {$ion_p - $itail_ma}]]
    foreach h {n p} H {N P} vov [list $vov_n $vov_p] vs [list $vs_n $vs_p] {
        set ok [expr {![catch {check_eq9 $vov $vs "$H pair"} msg]}]
        lappend checks [list eq9_$h $ok $msg [expr {[vov_max_v $vs] - $vov}]]
    }
    set ok [expr {![catch {check_eq10 $itail_ma [dict get $inputs vpp_min_mv] $rl} msg]}]
    lappend checks [list eq10 $ok $msg [expr {$itail_ma - $need_ma}]]

    # first form of (c), reported and not gated
    set gate_p_first_ok [expr {![catch {check_gate_p $gate_p_v $vdd [dict get $f vds_tail_p_v] \
        [dict get $f vsw_p_v] [dict get $f vgs_on_p_v]}]}]

    set derived [dict create \
        itail_ma $itail_ma irl_v $irl \
        cg_n_ff $cg_n cg_p_ff $cg_p vs_n_v $vs_n vs_p_v $vs_p \
        path_sum_v $path path_margin_v [expr {$vdd - $path}] \
        gate_n_peak_v $gate_n_peak gate_n_need_v $gate_n_need \
        gate_n_margin_v [expr {$gate_n_peak - $gate_n_need}] \
        vds_lobe_p_v [expr {$csp_tail - [dict get $f vcm_q_v]}] \
        on_p_margin_ma [expr {$ion_p - $itail_ma}] \
        gate_p_v $gate_p_v gate_p_max_v $gate_p_max \
        gate_p_first_margin_v [expr {$gate_p_max - $gate_p_v}] gate_p_first_ok $gate_p_first_ok \
        vov_n_v $vov_n vov_p_v $vov_p \
        vov_max_n_v [vov_max_v $vs_n] vov_max_p_v [vov_max_v $vs_p] \
        eq9_n_margin_v [expr {[vov_max_v $vs_n] - $vov_n}] \
        eq9_p_margin_v [expr {[vov_max_v $vs_p] - $vov_p}] \
        icmfb_ma [expr {$itail_ma - [dict get $f itail_p_ma]}] \
        csn_pair_v [dict get $f vs_q_n_v] \
        csn_tail_v [expr {[dict get $f vds_tail_n_v] + [dict get $f vsw_n_v]}] \
        csp_pair_v [dict get $f vs_q_p_v] \
        csp_tail_v $csp_tail \
        itail_need_ma $need_ma \
        ibias_paper_ma [expr {[ibias_a [dict get $paper vodmax_v] $rl] * 1e3}] \
        t0_ps $t0_ps ep_pj [expr {$ep_j * 1e12}] ep_paper_pj [expr {$ep_paper_j * 1e12}] \
        ec_shaper_pj [expr {$ec_j * 1e12}] ec_paper_pj [expr {[dict get $paper ec_j] * 1e12}]]
    return [dict create derived $derived checks $checks path_terms $terms \
        ok [expr {[llength [lsearch -all -index 1 $checks 0]] == 0}]]
}

# the report: each equation, each stack term and margin, pass or fail
proc ::diplet::sizing::report {inputs figs ev} {
    variable paper
    set d [dict get $ev derived]
    set f $figs
    set lines {}
    foreach c [dict get $ev checks] {
        lassign $c name ok msg margin
        dict set status $name [expr {$ok ? "pass" : "FAIL"}]
        if {$name in {stack_on_p eq10}} {
            dict set marg $name [format %+.3f $margin]
        } else {
            dict set marg $name [mv $margin]
        }
    }
    set vdd [dict get $inputs vdd_v]

    # bias
    lappend lines "Diplet shaper sizing at ss -20 C (mos_ss, cap_wcs; ngspice run of sizing/char.sp)"
    lappend lines [format "bias: NMOS replica at iin_n %g uA: VBN %s V, replica tail Vds %s V -> tail I %.3f mA\
        (tail at VBN: Vds %s V carrying I)" [dict get $inputs iin_n_ua] [v4 [dict get $f vbn_v]] \
        [v4 [dict get $f vds_rep_tail_n_v]] [dict get $d itail_ma] [v4 [dict get $f vds_tail_n_v]]]
    lappend lines [format "      PMOS replica at iin_p %g uA: VBP %s V (P tail gate), replica tail |Vds| %s V ->\
        fixed P tail I_tp %.3f mA (|Vds| %s V carrying it); common-mode device I - I_tp = %.3f mA at\
        |Vgs| %s V -> rest output level %s V" [dict get $inputs iin_p_ua] [v4 [dict get $f vbp_v]] \
        [v4 [dict get $f vds_rep_tail_p_v]] [dict get $f itail_p_ma] [v4 [dict get $f vds_tail_p_v]] \
        [dict get $d icmfb_ma] [v4 [dict get $f vsg_cmfb_v]] [v4 [dict get $f vcm_q_v]]]

    # (a)
    lappend lines "stack (a) current path at a lobe peak: VDD -> P tail + switch -> P on -> R_L -> N on ->\
        N switch -> N tail -> VSS"
    set notes [dict create \
        vds_tail_n_v "N tail at VBN carrying I" \
        vsw_n_v      "N switch, gate at VDD, carrying I" \
        vds_on_n_v   "N on-device in triode" \
        irl_v        [format "I x R_L = %.3f mA x %g ohm" [dict get $d itail_ma] [dict get $inputs rl_ohm]] \
        vds_on_p_v   "P on-device in triode" \
        vsw_p_v      [format "P switch, gate at 0, carrying I_tp %.3f mA" [dict get $f itail_p_ma]] \
        vds_tail_p_v "P tail at VBP carrying I_tp"]
    foreach {name value} [dict get $ev path_terms] {
        lappend lines [format "  %-13s %s V  (%s)" $name [v4 $value] [dict get $notes $name]]
    }
    lappend lines [format "  sum %s V <= VDD %g V: margin %s mV  %s" [v4 [dict get $d path_sum_v]] $vdd \
        [dict get $marg stack_path] [dict get $status stack_path]]

    # (b)
    lappend lines [format "stack (b) N on-device gate: VBN + V_S_n = %s + %s = %s V >= vds_tail_n + vsw_n +\
        Vgs_on_n = %s + %s + %s = %s V: margin %s mV  %s" \
        [v4 [dict get $f vbn_v]] [v4 [dict get $d vs_n_v]] [v4 [dict get $d gate_n_peak_v]] \
        [v4 [dict get $f vds_tail_n_v]] [v4 [dict get $f vsw_n_v]] [v4 [dict get $f vgs_on_n_v]] \
        [v4 [dict get $d gate_n_need_v]] [dict get $marg stack_gate_n] [dict get $status stack_gate_n]]
    lappend lines [format "  (Vgs_on_n: carrying I at Vds %g V, source at %s V)" [dict get $f vds_on_v] \
        [v4 [dict get $d csn_tail_v]]]

    # (c)
    lappend lines [format "stack (c) P on-device current in its lobe: gate at VSS, source at VDD - (vds_tail_p +\
        vsw_p) = %s V, drain at the rest output level %s V (|Vds| %s V): %.3f mA >= I %.3f mA:\
        margin %s mA  %s" \
        [v4 [dict get $d csp_tail_v]] [v4 [dict get $f vcm_q_v]] [v4 [dict get $d vds_lobe_p_v]] \
        [dict get $f ion_p_lobe_ma] [dict get $d itail_ma] \
        [dict get $marg stack_on_p] [dict get $status stack_on_p]]
    lappend lines [format "  first form (not gated): gate %s V <= VDD - (vds_tail_p + vsw_p + |Vgs_on_p|) =\
        %g - (%s + %s + %s) = %s V: margin %s mV, %s (|Vgs_on_p|: carrying I %.3f mA at |Vds| %g V;\
        with its gate at VSS the P on-device carries %.3f mA at |Vds| %g V and %.3f mA at 0.6 V)" \
        [v4 [dict get $d gate_p_v]] $vdd [v4 [dict get $f vds_tail_p_v]] [v4 [dict get $f vsw_p_v]] \
        [v4 [dict get $f vgs_on_p_v]] [v4 [dict get $d gate_p_max_v]] \
        [mv [dict get $d gate_p_first_margin_v]] \
        [expr {[dict get $d gate_p_first_ok] ? "closes" : "does not close"}] [dict get $d itail_ma] \
        [dict get $f vds_on_v] [dict get $f ion_p_vss_ma] [dict get $f vds_on_v] [dict get $f ion_p_vss_top_ma]]

    # (d)
    lappend lines "stack (d) = eq. 9 per half (V_OV <= V_S/2; V_S = vtri_v x Cc/(Cc + Cg), Cg the greater\
        of quiescent and on; V_OV = |Vgs| - |Vth| at I/2, gate at its DC level, N at VBN and P at VSS)"
    foreach h {n p} H {N P} {
        lappend lines [format "  %s: Cc %.1f fF, Cg %.1f fF (q %.1f, on %.1f), V_S %s V; V_OV = %s - %s = %s V\
            <= %s V: margin %s mV  %s" \
            $H [dict get $f cc_${h}_ff] [dict get $d cg_${h}_ff] [dict get $f cg_q_${h}_ff] \
            [dict get $f cg_on_${h}_ff] [v4 [dict get $d vs_${h}_v]] \
            [v4 [dict get $f vgs_q_${h}_v]] [v4 [dict get $f vth_q_${h}_v]] [v4 [dict get $d vov_${h}_v]] \
            [v4 [dict get $d vov_max_${h}_v]] [dict get $marg eq9_$h] [dict get $status eq9_$h]]
    }
    lappend lines [format "  paper: V_S %.2f V -> V_OV <= %.2f V" [dict get $paper vs_v] [dict get $paper vov_max_v]]

    # eq. 10 and eq. 12
    lappend lines "eq. 10 (I_BIAS = |Vod|max / R_L)"
    lappend lines [format "  paper: 0.5 V on %g ohm -> %.3g mA" [dict get $inputs rl_ohm] [dict get $d ibias_paper_ma]]
    lappend lines [format "  spec: vpp >= %g mV -> |Vod|max %.3g V -> tail >= %.4g mA; tail I at ss -20 C\
        %.3f mA: margin %s mA  %s" [dict get $inputs vpp_min_mv] [expr {[dict get $inputs vpp_min_mv] / 2000.0}] \
        [dict get $d itail_need_ma] [dict get $d itail_ma] [dict get $marg eq10] [dict get $status eq10]]
    lappend lines "eq. 12 (E_P = V_MAX^2 T0 / (2 R_L))"
    lappend lines [format "  paper: 330 mV, 380 ps, 100 ohm -> %.3f pJ" [dict get $d ep_paper_pj]]
    lappend lines [format "  ours:  V_MAX = I x R_L %.3f V, T0 = tau + triangle %g ps -> %.3f pJ" \
        [dict get $d irl_v] [dict get $d t0_ps] [dict get $d ep_pj]]
    lappend lines [format "  consumed per pulse (comparison only): paper %.2f pJ (whole circuit over T0);\
        ours %.2f pJ (VDD x tail x T0, shaper tail only)" [dict get $d ec_paper_pj] [dict get $d ec_shaper_pj]]
    lappend lines [format "rest point (info, not gated): pair sources from the pair at I/2 (gate at its DC level,\
        drain at the rest output level) vs from tail + switch carrying their currents: N %s vs %s V,\
        P %s vs %s V" [v4 [dict get $d csn_pair_v]] [v4 [dict get $d csn_tail_v]] \
        [v4 [dict get $d csp_pair_v]] [v4 [dict get $d csp_tail_v]]]

    # outcome
    lappend lines {*}[outcome_lines [dict get $ev checks]]
    return [join $lines \n]
}

# ---- the TPG stage (sizing/tpg.sp and sizing/delay.sp) ----------------------------------

# the ports of .subckt NAME in FILE, in order
proc ::diplet::sizing::subckt_ports {who file name} {
    if {![file readable $file]} {
        error "$who: $file is missing or unreadable"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq {.subckt}
                && [string tolower [lindex $words 1]] eq [string tolower $name]} {
            return [lsearch -all -inline -not [lrange $words 2 end] *=*]
        }
    }
    error "$who: $file has no .subckt $name"
}

# The decks connect every subcircuit by position, so each file must give the ports in that order.
proc ::diplet::sizing::ports_check {who file name} {
    variable deck_ports
    set want [dict get $deck_ports $name]
    set have [subckt_ports $who $file $name]
    if {[string toupper $have] ne $want} {
        error "$who: $file: .subckt $name has ports {$have}, the deck connects {$want}"
    }
    return
}

proc ::diplet::sizing::stage_parse {who names text} {
    variable tpg_temp_c
    lassign [figures_scan $text $names $tpg_temp_c] figs problems errors
    set msg [figures_failure $who $problems $errors]
    if {$msg ne {}} { error $msg }
    return $figs
}

proc ::diplet::sizing::tpg_parse {text} {
    variable tpg_figures
    stage_parse tpg $tpg_figures $text
}

proc ::diplet::sizing::delay_parse {text} {
    variable delay_figures
    stage_parse delay $delay_figures $text
}

proc ::diplet::sizing::tpg_read {file} {
    tpg_parse [text_read tpg $file]
}

proc ::diplet::sizing::delay_read {file} {
    delay_parse [text_read delay $file]
}

# sizing/tpg.sp (or -deck FILE) run in RUNDIR on the TPG schematic and the extracted shaper, both
# fed by the bias and mirrors schematics
proc ::diplet::sizing::tpg_run {inputs rundir args} {
    variable dir
    variable tpg_schematic
    variable tpg_extracted
    variable bias_schematic
    variable mirrors_schematic
    set opts [call_options tpg_run [dict create -deck [file join $dir tpg.sp] \
        -schematic $tpg_schematic -extracted $tpg_extracted -bias $bias_schematic \
        -mirrors $mirrors_schematic] $args]
    stage_run tpg $inputs $rundir [dict get $opts -deck] [dict create \
        tpg.spice     [list [dict get $opts -schematic] tpg] \
        shaper.spice  [list [dict get $opts -extracted] shaper] \
        bias.spice    [list [dict get $opts -bias] bias] \
        mirrors.spice [list [dict get $opts -mirrors] mirrors]]
}

# sizing/delay.sp (or -deck FILE) run in RUNDIR on the delay schematic, which drives GO of the
# TPG schematic, both fed by the bias and mirrors schematics
proc ::diplet::sizing::delay_run {inputs rundir args} {
    variable dir
    variable delay_schematic
    variable tpg_schematic
    variable bias_schematic
    variable mirrors_schematic
    set opts [call_options delay_run [dict create -deck [file join $dir delay.sp] \
        -schematic $delay_schematic -tpg $tpg_schematic -bias $bias_schematic \
        -mirrors $mirrors_schematic] $args]
    stage_run delay $inputs $rundir [dict get $opts -deck] [dict create \
        delay.spice   [list [dict get $opts -schematic] delay] \
        tpg.spice     [list [dict get $opts -tpg] tpg] \
        bias.spice    [list [dict get $opts -bias] bias] \
        mirrors.spice [list [dict get $opts -mirrors] mirrors]]
}

proc ::diplet::sizing::check_t0 {t0_est_ps t0_budget_ps} {
    variable cite_t0
    variable cite_r19
    need_positive check_t0 t0_est_ps $t0_est_ps
    need_positive check_t0 t0_budget_ps $t0_budget_ps
    if {$t0_est_ps > $t0_budget_ps} {
        error "t0: t0_est_ps [format %.1f $t0_est_ps] is over t0_budget_ps $t0_budget_ps by\
            [format %.1f [expr {$t0_est_ps - $t0_budget_ps}]] ps (tau + triangle at ss, wcs, 85 C with\
            the currents that the bias network delivers there; $cite_t0; $cite_r19)"
    }
    return
}

# Derived figures (fF, mA, ps) and one check, in the form that evaluate returns. FIGS are those
# of the TPG run and DELAY those of the delay run.
proc ::diplet::sizing::tpg_evaluate {inputs figs delay} {
    variable tpg_figures
    variable delay_figures
    inputs_check $inputs
    figures_need tpg_evaluate $tpg_figures $figs
    figures_need tpg_evaluate $delay_figures $delay
    foreach name {tpg_width_ps tpg_q_rise_pc tpg_dv_rise_v tpg_dt_rise_ps} {
        need_positive tpg_evaluate $name [dict get $figs $name]
    }
    need_positive tpg_evaluate delay_tau_ps [dict get $delay delay_tau_ps]
    set q  [dict get $figs tpg_q_rise_pc]
    set dv [dict get $figs tpg_dv_rise_v]
    set dt [dict get $figs tpg_dt_rise_ps]
    set width [dict get $figs tpg_width_ps]

    set node_ff [expr {$q / $dv * 1e3}]
    set i_rise_ma [expr {$q / $dt * 1e3}]
    set i_need_ma [expr {[tpg_current_a $node_ff [dict get $inputs vtri_v] [dict get $inputs ttri_ps]] * 1e3}]
    set tau_ps [dict get $delay delay_tau_ps]
    set t0_est_ps [expr {$tau_ps + $width}]
    set budget [dict get $inputs t0_budget_ps]

    set ok [expr {![catch {check_t0 $t0_est_ps $budget} msg]}]
    set checks [list [list t0 $ok $msg [expr {$budget - $t0_est_ps}]]]
    set derived [dict create node_ff $node_ff i_rise_ma $i_rise_ma i_need_ma $i_need_ma \
        tau_ps $tau_ps t0_est_ps $t0_est_ps]
    return [dict create derived $derived checks $checks ok $ok]
}

# one report line a figure of NAMES: name, value and its note from the dict NOTES
proc ::diplet::sizing::figure_lines {names values notes} {
    set lines {}
    foreach name $names {
        lappend lines [string trimright [format "  %-17s = %-10s %s" $name \
            [format %.6g [dict get $values $name]] [dict get $notes $name]]]
    }
    return $lines
}

# SOURCES names the decks (deck, delay_deck), the schematics (schematic, delay_schematic, bias,
# mirrors) and the extracted shaper as the report gives them. DELAY holds the figures of the delay
# run.
proc ::diplet::sizing::tpg_report {inputs figs delay ev sources} {
    variable tpg_figures
    variable delay_figures
    set d [dict get $ev derived]
    set lines {}
    lappend lines "Diplet TPG characterisation at ss 85 C (mos_ss, cap_wcs, res_wcs; ngspice run of\
        [dict get $sources deck])"
    lappend lines "the TPG schematic [dict get $sources schematic] drives C of the extracted shaper\
        [dict get $sources extracted]; a second TPG whose GO stays low holds D"
    lappend lines "delay chain at ss 85 C (mos_ss, cap_wcs, res_wcs; ngspice run of\
        [dict get $sources delay_deck]): the delay schematic [dict get $sources delay_schematic],\
        IN on GO, drives GO of a second TPG schematic [dict get $sources schematic], whose IBN and\
        IBP it shares"

    # delivered currents against the nominal inputs
    lappend lines "delivered currents: the bias schematic [dict get $sources bias] through the local\
        mirrors [dict get $sources mirrors] (path a to generator A, path b to generator B and the\
        chain, path s to the shaper) in both runs, read as GO rises"
    set ibn [dict get $inputs tpg_ibn_ua]
    set ibp [dict get $inputs tpg_ibp_ua]
    set iin_n [dict get $inputs iin_n_ua]
    set iin_p [dict get $inputs iin_p_ua]
    lappend lines [format "  generator A: %.1f uA into IBN and %.1f uA out of IBP, %.3f and %.3f of\
        tpg_ibn_ua %g uA and tpg_ibp_ua %g uA" [dict get $figs tpg_ibn_used_ua] \
        [dict get $figs tpg_ibp_used_ua] [expr {[dict get $figs tpg_ibn_used_ua] / $ibn}] \
        [expr {[dict get $figs tpg_ibp_used_ua] / $ibp}] $ibn $ibp]
    lappend lines [format "  generator B and the chain: %.1f uA into IBN and %.1f uA out of IBP, %.3f\
        and %.3f of the same" [dict get $delay delay_ibn_used_ua] [dict get $delay delay_ibp_used_ua] \
        [expr {[dict get $delay delay_ibn_used_ua] / $ibn}] \
        [expr {[dict get $delay delay_ibp_used_ua] / $ibp}]]
    lappend lines [format "  shaper: %.1f uA into IBN and %.1f uA out of IBP, %.3f and %.3f of\
        iin_n_ua %g uA and iin_p_ua %g uA" [dict get $figs iin_n_used_ua] \
        [dict get $figs iin_p_used_ua] [expr {[dict get $figs iin_n_used_ua] / $iin_n}] \
        [expr {[dict get $figs iin_p_used_ua] / $iin_p}] $iin_n $iin_p]

    # figures
    set notes [dict create \
        temp_c          {} \
        tpg_peak_v      {peak of C after GO} \
        tpg_rise_ps     {10% of peak on the rise to the peak} \
        tpg_fall_ps     {peak to 10% of peak on the fall} \
        tpg_width_ps    {between the 10%-of-peak crossings} \
        tpg_q_rise_pc   {charge from the generator's own supply while C goes from 20% to 60% of peak} \
        tpg_dv_rise_v   {that voltage step} \
        tpg_dt_rise_ps  {its time} \
        tpg_ibn_used_ua {into generator A's IBN as GO rises} \
        tpg_ibp_used_ua {out of generator A's IBP as GO rises} \
        iin_n_used_ua   {into the shaper's IBN as GO rises} \
        iin_p_used_ua   {out of the shaper's IBP as GO rises}]
    lappend lines "figures of the TPG run"
    lappend lines {*}[figure_lines $tpg_figures $figs $notes]
    set notes [dict create \
        temp_c            {} \
        delay_tau_ps      {GO at VDD/2 to OUT at VDD/2, rising} \
        delay_tau_fall_ps {the same on the falling edge (reported only)} \
        delay_d_peak_v    {peak of the second generator's output after OUT rises} \
        delay_ibn_used_ua {into IBN of the chain and the second generator as GO rises} \
        delay_ibp_used_ua {out of their IBP as GO rises}]
    lappend lines "figures of the delay run"
    lappend lines {*}[figure_lines $delay_figures $delay $notes]

    # derived
    set notes [dict create \
        node_ff   "tpg_q_rise_pc / tpg_dv_rise_v" \
        i_rise_ma "tpg_q_rise_pc / tpg_dt_rise_ps" \
        i_need_ma [format "node_ff x vtri_v / (ttri_ps / 2) = node_ff x %g V / %g ps, the current\
            the node needs for the nominal triangle" [dict get $inputs vtri_v] \
            [expr {[dict get $inputs ttri_ps] / 2.0}]] \
        tau_ps    "delay_tau_ps of the delay run" \
        t0_est_ps "tau_ps + tpg_width_ps"]
    lappend lines "derived"
    lappend lines {*}[figure_lines {node_ff i_rise_ma i_need_ma tau_ps t0_est_ps} $d $notes]

    # check
    lappend lines "check"
    foreach c [dict get $ev checks] {
        lassign $c name ok msg margin
        lappend lines [format "  %s: t0_est_ps %.1f <= t0_budget_ps %g at ss, wcs, 85 C with the delivered\
            currents: margin %+.1f ps  %s" \
            $name [dict get $d t0_est_ps] [dict get $inputs t0_budget_ps] $margin \
            [expr {$ok ? "pass" : "FAIL"}]]
    }
    lappend lines {*}[outcome_lines [dict get $ev checks]]
    return [join $lines \n]
}

# the report's last lines: the failed checks with their messages, or how many passed
proc ::diplet::sizing::outcome_lines {checks} {
    set failed [lsearch -all -inline -index 1 $checks 0]
    if {![llength $failed]} {
        return [list "all [llength $checks] checks pass"]
    }
    set lines [list "FAILED ([llength $failed] of [llength $checks] checks):"]
    foreach c $failed { lappend lines "  [lindex $c 2]" }
    return $lines
}

# A run script's options over its defaults OPTS, as a dict; a wrong call exits 2 with WHO's usage.
proc ::diplet::sizing::run_options {who opts argv usage} {
    if {[llength $argv] % 2} {
        puts stderr $usage
        exit 2
    }
    foreach {key value} $argv {
        if {![dict exists $opts $key]} {
            puts stderr "$who: unknown option $key ($usage)"
            exit 2
        }
        dict set opts $key $value
    }
    if {[dict get $opts -on_fail] ni {stop write}} {
        puts stderr "$who: -on_fail '[dict get $opts -on_fail]' is neither stop nor write ($usage)"
        exit 2
    }
    return $opts
}

# ---- the bias stage (sizing/bias.sp) -----------------------------------------------------

# Every figure must appear once as a decimal number in range, temp_c must be 27, and iref_nom_ua
# must lie inside the sanity window. A missing, repeated, garbled or unexpected figure, or an
# ngspice error line, fails.
proc ::diplet::sizing::bias_parse {text} {
    variable bias_figures
    variable bias_temp_c
    variable iref_window_ua
    lassign [figures_scan $text $bias_figures $bias_temp_c] figs problems errors
    lassign $iref_window_ua low high
    if {[dict exists $figs iref_nom_ua] && [dict get $figs iref_nom_ua] ne {}} {
        set iref [dict get $figs iref_nom_ua]
        if {$iref < $low || $iref > $high} {
            lappend problems "iref_nom_ua $iref is outside the sanity window \[$low, $high\] uA"
        }
    }
    set msg [figures_failure bias $problems $errors]
    if {$msg ne {}} { error $msg }
    return $figs
}

proc ::diplet::sizing::bias_read {file} {
    bias_parse [text_read bias $file]
}

# sizing/bias.sp (or -deck FILE) run in RUNDIR on the bias schematic (or -schematic FILE)
proc ::diplet::sizing::bias_run {inputs rundir args} {
    variable dir
    variable bias_schematic
    set opts [call_options bias_run [dict create -deck [file join $dir bias.sp] \
        -schematic $bias_schematic] $args]
    stage_run bias $inputs $rundir [dict get $opts -deck] [dict create \
        bias.spice [list [dict get $opts -schematic] bias]]
}

# the figures of the bias run that sizing.param and sizing.tcl carry
proc ::diplet::sizing::bias_nominal {figs} {
    dict create iref_nom_ua [dict get $figs iref_nom_ua]
}

# the bias run's part of the base stage's report, SCHEMATIC as the report gives it
proc ::diplet::sizing::bias_report {figs schematic} {
    variable bias_figures
    set lines {}
    lappend lines "Diplet bias reference at tt 27 C (mos_tt, res_typ, cap_typ; ngspice run of sizing/bias.sp)"
    lappend lines "the bias schematic $schematic with EN high, each source output into an NMOS diode\
        (w=5u l=0.5u) and each sink output from a PMOS diode (w=10u l=0.5u ng=2), as on the iref testbench"
    set notes [dict create \
        temp_c        {} \
        iref_nom_ua   {into SRCA's diode, the nominal that sizing.param carries} \
        bias_srcb_ua  {into SRCB's diode} \
        bias_srcs_ua  {into SRCS's diode} \
        bias_sinka_ua {from SINKA's diode} \
        bias_sinkb_ua {from SINKB's diode} \
        bias_sinks_ua {from SINKS's diode} \
        bias_vx_v     {M1's Vgs, across the rhigh resistor}]
    lappend lines {*}[figure_lines $bias_figures $figs $notes]
    return [join $lines \n]
}

# ---- writers -----------------------------------------------------------------------------

proc ::diplet::sizing::write_file {file text} {
    set tmp $file.tmp[pid]
    set fh [open $tmp w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $tmp $file
}

# SPICE .param lines of every input, then of the derived figures and the bias run's nominal
# figures given, in the units of their names
proc ::diplet::sizing::param_text {inputs derived generator {nominal {}}} {
    variable input_keys
    inputs_check $inputs
    set out "* generated by $generator from sizing/inputs.tcl; do not edit\n"
    append out "* units are in the names: a bench writes w={pair_n_wf_um*pair_n_ng*1e-6}, I1 a b {iin_n_ua*1e-6}\n"
    foreach key $input_keys {
        append out ".param $key = [dict get $inputs $key]\n"
    }
    if {[dict size $derived]} {
        append out "* derived at ss -20 C (mos_ss, cap_wcs) by an ngspice run of sizing/char.sp\n"
        dict for {key value} $derived {
            if {[dict exists $inputs $key]} { error "param_text: $key is both an input and derived" }
            need_number param_text $key $value
            append out ".param $key = [format %.6g $value]\n"
        }
    }
    if {[dict size $nominal]} {
        append out "* nominal at tt 27 C (mos_tt, res_typ, cap_typ) by an ngspice run of sizing/bias.sp\n"
        dict for {key value} $nominal {
            if {[dict exists $inputs $key] || [dict exists $derived $key]} {
                error "param_text: $key is given twice"
            }
            need_number param_text $key $value
            append out ".param $key = [format %.6g $value]\n"
        }
    }
    return $out
}

# the derived figures sizing.param carries
proc ::diplet::sizing::param_derived {ev} {
    dict create itail_ma [dict get $ev derived itail_ma]
}

# the dict that the Magic generators read with [source build/sizing.tcl]
proc ::diplet::sizing::dict_text {inputs figs ev generator {nominal {}}} {
    variable input_keys
    variable char_figures
    set runs "an ngspice run of sizing/char.sp (mos_ss, cap_wcs, -20 C)"
    if {[dict size $nominal]} {
        append runs " and one of sizing/bias.sp (mos_tt, res_typ, cap_typ, 27 C)"
    }
    set out "# generated by $generator from sizing/inputs.tcl and $runs; do not edit\n"
    append out "# \[source\] returns the dict: inputs, characterised figures, derived figures and the\
        bias run's nominal, units in the key names\n"
    append out "return {\n"
    foreach key $input_keys {
        append out "    [list $key [dict get $inputs $key]]\n"
    }
    foreach key $char_figures {
        append out "    [list $key [dict get $figs $key]]\n"
    }
    dict for {key value} [dict get $ev derived] {
        if {[dict exists $inputs $key] || [dict exists $figs $key]} { continue }
        append out "    [list $key $value]\n"
    }
    dict for {key value} $nominal {
        if {[dict exists $inputs $key] || [dict exists $figs $key] || [dict exists $ev derived $key]} {
            error "dict_text: $key is given twice"
        }
        need_number dict_text $key $value
        append out "    [list $key $value]\n"
    }
    append out "}\n"
    return $out
}
