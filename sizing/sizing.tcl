# diplet::sizing -- the shaper's sizing, computed from sizing/inputs.tcl:
#   - equations 9, 10 and 12 of "UWB CMOS Monocycle Pulse Generator" (section IV-C; eq. 12 in
#     section V), each a proc with its units in its name;
#   - the 1.2 V stack of each shaper half at ss -20 C (Diplet design review, finding 1), from an
#     ngspice characterisation of the kit's devices (sizing/char.sp), never from typed voltages;
#   - the load each TPG output sees and the charge current it needs (reported, not gated).
# A check proc refuses with a message naming the figure, its value and the rule; it returns
# nothing on a pass. Writers write nothing unless every check passes (see sizing/run.tcl).
package require Tcl 8.6
package provide diplet::sizing 0.1

namespace eval ::diplet::sizing {
    variable dir [file dirname [file normalize [info script]]]

    # the characterisation: tool, its time limit and the corner the deck is written for
    variable ngspice ngspice
    variable timeout_s 60
    variable char_temp_c -20

    # every figure sizing/char.sp echoes; a run must give each exactly once
    variable char_figures {
        temp_c
        vg_tn_v vdsat_tn_v vsw_n_v vgs_on_n_v vdsat_on_n_v
        vg_tp_v vdsat_tp_v vsw_p_v vgs_on_p_v vdsat_on_p_v
        vds_q_v vgs_q_n_v vth_q_n_v vgs_q_p_v vth_q_p_v
        cg_q_n_ff cg_on_n_ff cg_q_p_ff cg_on_p_ff cc_n_ff cc_p_ff
        idmax_tn_ma idmax_swn_ma idmax_on_n_ma idmax_tp_ma idmax_swp_ma idmax_on_p_ma
    }

    # every key of sizing/inputs.tcl; all are numbers, all > 0 but the gate DC levels (>= 0)
    variable input_keys {
        vdd_v rl_ohm vpp_min_mv
        itail_ma ttri_ps tau_ps vtri_v tpg_cap_ff tpg_imin_ma tpg_imax_ma
        w_n_um l_n_um w_p_um l_p_um w_tn_um l_tn_um w_tp_um l_tp_um
        w_swn_um l_swn_um w_swp_um l_swp_um
        cc_n_w_um cc_n_l_um cc_p_w_um cc_p_l_um vgdc_n_v vgdc_p_v
    }
    variable input_keys_nonneg {vgdc_n_v vgdc_p_v}

    # figures of "UWB CMOS Monocycle Pulse Generator" that the equations recompute or that are
    # printed beside ours as a comparison only
    variable paper [dict create \
        vs_v 0.44 vov_max_v 0.22 \
        vodmax_v 0.5 ibias_a 5e-3 \
        vmax_v 0.33 t0_s 380e-12 rl_ohm 100 ep_j 0.21e-12 \
        ec_j 8.14e-12]

    variable cite_9  {UWB CMOS Monocycle Pulse Generator, section IV-C, eq. 9}
    variable cite_10 {UWB CMOS Monocycle Pulse Generator, section IV-C, eq. 10}
    variable cite_12 {UWB CMOS Monocycle Pulse Generator, section V, eq. 12}
    variable cite_r1 {Diplet design review, finding 1}
}

# ---- small helpers -----------------------------------------------------------------------------

# a decimal number: no hex, no nan or inf, nothing trailing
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

proc ::diplet::sizing::v3 {x} { format %.4f $x }
proc ::diplet::sizing::mv {x} { format %+.1f [expr {$x * 1e3}] }

# ---- inputs -------------------------------------------------------------------------------------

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
    variable input_keys_nonneg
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
        if {$key in $input_keys_nonneg} {
            if {$value < 0} { error "inputs: $key $value is under 0" }
        } elseif {$value <= 0} {
            error "inputs: $key $value must be > 0"
        }
    }
    set vdd [dict get $inputs vdd_v]
    foreach key $input_keys_nonneg {
        if {[dict get $inputs $key] > $vdd} {
            error "inputs: $key [dict get $inputs $key] is over vdd_v $vdd"
        }
    }
    if {[dict get $inputs tpg_imin_ma] > [dict get $inputs tpg_imax_ma]} {
        error "inputs: tpg_imin_ma [dict get $inputs tpg_imin_ma] is over tpg_imax_ma\
            [dict get $inputs tpg_imax_ma]"
    }
    return
}

# ---- eq. 9: V_OV <= V_S / 2 ------------------------------------------------------------------------

# V_S: the peak gate swing reaching the pair, the triangle through the capacitive partition of
# the coupling cap and the pair's gate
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
    # V_OV at or under 0 (weak inversion at the quiescent point) meets the inequality
    if {![is_number $vov_v]} {
        error "check_eq9: vov_v '$vov_v' is not a number"
    }
    set max [vov_max_v $vs_v]
    if {$vov_v > $max} {
        error "eq9: $what vov_v [v3 $vov_v] is over vs_v/2 = [v3 $max] (vs_v [v3 $vs_v]; $cite_9)"
    }
    return
}

# ---- eq. 10: I_BIAS = |Vod|max / R_L ------------------------------------------------------------------

proc ::diplet::sizing::ibias_a {vodmax_v rl_ohm} {
    need_positive ibias_a vodmax_v $vodmax_v
    need_positive ibias_a rl_ohm $rl_ohm
    return [expr {double($vodmax_v) / $rl_ohm}]
}

# the tail current the specification's swing needs: vpp on R_L is 2 |Vod|max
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

# ---- eq. 12: E_P = V_MAX^2 T0 / (2 R_L) ---------------------------------------------------------------

proc ::diplet::sizing::pulse_energy_j {vmax_v t0_s rl_ohm} {
    need_positive pulse_energy_j vmax_v $vmax_v
    need_positive pulse_energy_j t0_s $t0_s
    need_positive pulse_energy_j rl_ohm $rl_ohm
    return [expr {double($vmax_v) * $vmax_v * $t0_s / (2.0 * $rl_ohm)}]
}

# ---- gate capacitance and the TPG's load ------------------------------------------------------------

# the gate sees its device from the quiescent point to full on: take the greater
proc ::diplet::sizing::cg_worst_ff {cg_q_ff cg_on_ff} {
    need_positive cg_worst_ff cg_q_ff $cg_q_ff
    need_positive cg_worst_ff cg_on_ff $cg_on_ff
    return [expr {$cg_q_ff >= $cg_on_ff ? $cg_q_ff : $cg_on_ff}]
}

proc ::diplet::sizing::series_ff {a_ff b_ff} {
    need_positive series_ff a_ff $a_ff
    need_positive series_ff b_ff $b_ff
    return [expr {double($a_ff) * $b_ff / ($a_ff + $b_ff)}]
}

# each TPG output: its own cap plus one NMOS and one PMOS gate through their coupling caps
proc ::diplet::sizing::tpg_load_ff {tpg_cap_ff cc_n_ff cg_n_ff cc_p_ff cg_p_ff} {
    need_positive tpg_load_ff tpg_cap_ff $tpg_cap_ff
    return [expr {$tpg_cap_ff + [series_ff $cc_n_ff $cg_n_ff] + [series_ff $cc_p_ff $cg_p_ff]}]
}

# I = C dV/dt over the rise, half of the triangle
proc ::diplet::sizing::tpg_current_a {load_ff vpeak_v ttri_ps} {
    need_positive tpg_current_a load_ff $load_ff
    need_positive tpg_current_a vpeak_v $vpeak_v
    need_positive tpg_current_a ttri_ps $ttri_ps
    return [expr {$load_ff * 1e-15 * $vpeak_v / ($ttri_ps * 1e-12 / 2.0)}]
}

# ---- the stack of each half at a lobe peak (design review, finding 1) ---------------------------------
# At a lobe peak the whole tail current I flows VDD -> P tail -> P switch -> P on-device -> R_L ->
# N on-device -> N switch -> N tail -> VSS. The triangles are positive-going ("UWB CMOS Monocycle
# Pulse Generator", section II-B: with C high, M1N and M2P are on): the N on-device's gate is at
# its DC level plus V_S, while the P on-device's gate stays at its DC level and the P off-device's
# gate rises to the DC level plus V_S.

proc ::diplet::sizing::stack {figs inputs} {
    set vdd  [dict get $inputs vdd_v]
    set irl  [expr {[dict get $inputs itail_ma] * 1e-3 * [dict get $inputs rl_ohm]}]
    set vtri [dict get $inputs vtri_v]
    set f $figs
    set cg_n [cg_worst_ff [dict get $f cg_q_n_ff] [dict get $f cg_on_n_ff]]
    set cg_p [cg_worst_ff [dict get $f cg_q_p_ff] [dict get $f cg_on_p_ff]]
    set vs_n [gate_swing_v $vtri [dict get $f cc_n_ff] $cg_n]
    set vs_p [gate_swing_v $vtri [dict get $f cc_p_ff] $cg_p]

    set terms [list \
        vdsat_tn_v   [dict get $f vdsat_tn_v] \
        vsw_n_v      [dict get $f vsw_n_v] \
        vdsat_on_n_v [dict get $f vdsat_on_n_v] \
        irl_v        $irl \
        vdsat_on_p_v [dict get $f vdsat_on_p_v] \
        vsw_p_v      [dict get $f vsw_p_v] \
        vdsat_tp_v   [dict get $f vdsat_tp_v]]
    set path 0.0
    foreach {name value} $terms { set path [expr {$path + $value}] }

    set gate_n [expr {[dict get $f vdsat_tn_v] + [dict get $f vsw_n_v] + [dict get $f vgs_on_n_v]}]
    set gate_p [expr {[dict get $f vdsat_tp_v] + [dict get $f vsw_p_v] + [dict get $f vgs_on_p_v]}]
    set dc_n [dict get $inputs vgdc_n_v]
    set dc_p [dict get $inputs vgdc_p_v]
    set on_n_peak  [expr {$dc_n + $vs_n}]
    set off_p_peak [expr {$dc_p + $vs_p}]

    return [dict create \
        vdd_v $vdd irl_v $irl cg_n_ff $cg_n cg_p_ff $cg_p vs_n_v $vs_n vs_p_v $vs_p \
        path_terms $terms \
        path_sum_v $path path_margin_v [expr {$vdd - $path}] \
        gate_n_sum_v $gate_n gate_n_margin_v [expr {$vdd - $gate_n}] \
        gate_p_sum_v $gate_p gate_p_margin_v [expr {$vdd - $gate_p}] \
        vgdc_n_v $dc_n vgdc_p_v $dc_p ongate_n_peak_v $on_n_peak \
        reach_n_margin_v [expr {$on_n_peak - $gate_n}] \
        rail_n_margin_v  [expr {$vdd - $on_n_peak}] \
        reach_p_margin_v [expr {($vdd - $dc_p) - $gate_p}] \
        offgate_p_peak_v $off_p_peak \
        rail_p_margin_v  [expr {$vdd - $off_p_peak}] \
        dc_n_lo_v [expr {$gate_n - $vs_n}] dc_n_hi_v [expr {$vdd - $vs_n}] \
        dc_p_lo_v 0.0 dc_p_hi_v [expr {min($vdd - $gate_p, $vdd - $vs_p)}] \
        qroom_n_v [expr {$dc_n - [dict get $f vgs_q_n_v] - [dict get $f vdsat_tn_v] - [dict get $f vsw_n_v]}] \
        qroom_p_v [expr {$vdd - $dc_p - [dict get $f vgs_q_p_v] - [dict get $f vdsat_tp_v] - [dict get $f vsw_p_v]}]]
}

# each inequality of the stack as {name ok message}
proc ::diplet::sizing::stack_checks {st} {
    variable cite_r1
    set vdd [dict get $st vdd_v]
    set out {}
    set terms {}
    foreach {name value} [dict get $st path_terms] { lappend terms "$name [v3 $value]" }
    lappend out [list stack_path [expr {[dict get $st path_margin_v] >= 0}] \
        "stack: path_sum_v [v3 [dict get $st path_sum_v]] is over vdd_v $vdd\
         ([join $terms {, }]; $cite_r1)"]
    foreach h {n p} H {N P} {
        lappend out [list stack_gate_$h [expr {[dict get $st gate_${h}_margin_v] >= 0}] \
            "stack: gate_${h}_sum_v [v3 [dict get $st gate_${h}_sum_v]] (Vdsat_t + Vsw +\
             |Vgs_on| of the $H half) is over vdd_v $vdd ($cite_r1)"]
    }
    lappend out [list stack_reach_n [expr {[dict get $st reach_n_margin_v] >= 0}] \
        "stack: N on-gate peak vgdc_n_v + vs_n_v = [v3 [dict get $st ongate_n_peak_v]] is under\
         gate_n_sum_v [v3 [dict get $st gate_n_sum_v]] ($cite_r1)"]
    lappend out [list stack_rail_n [expr {[dict get $st rail_n_margin_v] >= 0}] \
        "stack: N on-gate peak vgdc_n_v + vs_n_v = [v3 [dict get $st ongate_n_peak_v]] is over\
         vdd_v $vdd ($cite_r1)"]
    lappend out [list stack_reach_p [expr {[dict get $st reach_p_margin_v] >= 0}] \
        "stack: P on-gate vgdc_p_v [v3 [dict get $st vgdc_p_v]] is over vdd_v - gate_p_sum_v =\
         [v3 [expr {$vdd - [dict get $st gate_p_sum_v]}]] ($cite_r1)"]
    lappend out [list stack_rail_p [expr {[dict get $st rail_p_margin_v] >= 0}] \
        "stack: P off-gate peak vgdc_p_v + vs_p_v = [v3 [dict get $st offgate_p_peak_v]] is over\
         vdd_v $vdd ($cite_r1)"]
    return $out
}

proc ::diplet::sizing::check_stack {st} {
    set failed {}
    foreach c [stack_checks $st] {
        lassign $c name ok message
        if {!$ok} { lappend failed $message }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
    return
}

# ---- the characterisation run (sizing/char.sp) ---------------------------------------------------------

# figures from ngspice's output: each expected figure exactly once, as a decimal number in range;
# a missing, empty, garbled, repeated or unexpected figure, or an ngspice error line, fails
proc ::diplet::sizing::char_parse {text} {
    variable char_figures
    variable char_temp_c
    set figs [dict create]
    set problems {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [regexp {^\s*ERROR} $line]} {
            lappend errors [string trim $line]
            continue
        }
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        # measure results (m_*) are ngspice's own echo of each step
        if {[string match m_* $name]} { continue }
        if {$name ni $char_figures} {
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
    foreach name $char_figures {
        if {![dict exists $figs $name]} {
            lappend problems "$name is missing"
        }
    }
    # ranges that any real run gives; outside them a figure is garbled
    dict for {name value} $figs {
        if {$value eq {}} { continue }
        if {[string match *_ff $name] && ($value <= 0 || $value > 1e6)} {
            lappend problems "$name $value is outside (0, 1e6] fF"
        } elseif {[string match *_v $name] && ($value <= 0 || $value > 5)} {
            lappend problems "$name $value is outside (0, 5] V"
        } elseif {[string match *_ma $name] && ($value <= 0 || $value > 1e4)} {
            lappend problems "$name $value is outside (0, 1e4] mA"
        }
    }
    if {[dict exists $figs temp_c] && [dict get $figs temp_c] ne {}
            && [dict get $figs temp_c] != $char_temp_c} {
        lappend problems "temp_c [dict get $figs temp_c] is not the deck's $char_temp_c"
    }
    if {[llength $errors] || [llength $problems]} {
        set msg "char: [join $problems {; }]"
        if {[llength $errors]} {
            append msg "\n  ngspice: [join [lsort -unique $errors] "\n  ngspice: "]"
        }
        # a device that cannot carry the tail current shows here by how much; each half is
        # walked in the deck's order and stops at its first device without figures, as the
        # devices after it were swept at a meaningless source voltage
        set top {}
        foreach {dev names} {
            tn {vg_tn_v vdsat_tn_v} swn {vsw_n_v} on_n {vgs_on_n_v vdsat_on_n_v}
            tp {vg_tp_v vdsat_tp_v} swp {vsw_p_v} on_p {vgs_on_p_v vdsat_on_p_v}
        } {
            if {$dev in {tn tp}} { set walking 1 }
            if {!$walking} { continue }
            set name idmax_${dev}_ma
            if {[dict exists $figs $name] && [dict get $figs $name] ne {}} {
                lappend top "$name [format %.3f [dict get $figs $name]]"
            }
            foreach n $names {
                if {![dict exists $figs $n] || [dict get $figs $n] eq {}} { set walking 0 }
            }
        }
        if {[llength $errors] && [llength $top]} {
            append msg "\n  current at the top of each sweep (gate at the rail or |Vgs| = VDD,\
                |Vds| = vref_v): [join $top {, }]"
        }
        error $msg
    }
    return $figs
}

proc ::diplet::sizing::char_read {file} {
    if {![file exists $file]} {
        error "char: output $file is missing"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    if {[string trim $text] eq {}} {
        error "char: output $file is empty"
    }
    return [char_parse $text]
}

# run sizing/char.sp in RUNDIR (kit .spiceinit and sizing.param beside it), one thread, with a
# time limit; options -deck FILE, -timeout_s N
proc ::diplet::sizing::char_run {inputs rundir args} {
    variable dir
    variable ngspice
    variable timeout_s
    set opts [dict create -deck [file join $dir char.sp] -timeout_s $timeout_s]
    foreach {key value} $args {
        if {![dict exists $opts $key]} { error "char_run: unknown option $key" }
        dict set opts $key $value
    }
    set deck [dict get $opts -deck]
    set limit [dict get $opts -timeout_s]
    need_positive char_run -timeout_s $limit
    inputs_check $inputs

    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        error "char: PDK_ROOT is not set (export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2)"
    }
    if {![info exists ::env(PDK)] || $::env(PDK) ne {ihp-sg13g2}} {
        set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : {}}]
        error "char: PDK is '$pdk'; the sizing runs on ihp-sg13g2 (export PDK=ihp-sg13g2)"
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "char: kit file $spiceinit is missing"
    }
    if {![file readable $deck]} {
        error "char: deck $deck is missing"
    }
    foreach tool [list $ngspice timeout] {
        if {[auto_execok $tool] eq {}} {
            error "char: $tool is not on PATH"
        }
    }

    file mkdir $rundir
    set log [file join $rundir char.log]
    file delete -force $log
    file copy -force $spiceinit [file join $rundir .spiceinit]
    file copy -force $deck [file join $rundir char.sp]
    write_file [file join $rundir sizing.param] [param_text $inputs "sizing/sizing.tcl (char_run)"]

    set here [pwd]
    set had_omp [info exists ::env(OMP_NUM_THREADS)]
    if {$had_omp} { set omp $::env(OMP_NUM_THREADS) }
    set ::env(OMP_NUM_THREADS) 1
    cd $rundir
    try {
        set rc 0
        if {[catch {exec timeout -k 5 $limit $ngspice -b char.sp >& char.log} err opt]} {
            set code [dict get $opt -errorcode]
            if {[lindex $code 0] eq {CHILDSTATUS}} {
                set rc [lindex $code 2]
            } else {
                error "char: ngspice did not run: $err"
            }
        }
    } finally {
        cd $here
        if {$had_omp} { set ::env(OMP_NUM_THREADS) $omp } else { unset ::env(OMP_NUM_THREADS) }
    }
    if {$rc == 124 || $rc == 137} {
        error "char: ngspice timed out after $limit s (log $log)"
    }
    if {$rc != 0} {
        error "char: ngspice exited with $rc (log $log)[char_log_tail $log]"
    }
    if {[catch {char_read $log} figs]} {
        # the Vdsat definition's constants, as the deck states them
        set fh [open $deck r]
        set text [read $fh]
        close $fh
        if {[regexp -line {^\.csparam\s+sat_frac\s*=\s*(\S+)} $text -> frac]
                && [regexp -line {^\.csparam\s+vref_v\s*=\s*(\S+)} $text -> vref]
                && [is_number $frac] && [is_number $vref] && $frac > 0} {
            append figs "\n  tail current I = [dict get $inputs itail_ma] mA: a tail or on-device must\
                carry I/$frac = [format %.3f [expr {[dict get $inputs itail_ma] / $frac}]] mA at\
                |Vds| = $vref V"
        }
        error "$figs (log $log)"
    }
    return $figs
}

proc ::diplet::sizing::char_log_tail {log} {
    if {![file readable $log]} { return {} }
    set fh [open $log r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    return "\n  [join [lrange $lines end-4 end] "\n  "]"
}

# ---- evaluation: every equation and check from the inputs and the characterised figures -------------

proc ::diplet::sizing::evaluate {inputs figs} {
    variable paper
    inputs_check $inputs
    set st [stack $figs $inputs]
    set vdd  [dict get $inputs vdd_v]
    set rl   [dict get $inputs rl_ohm]

    set vov_n [expr {[dict get $figs vgs_q_n_v] - [dict get $figs vth_q_n_v]}]
    set vov_p [expr {[dict get $figs vgs_q_p_v] - [dict get $figs vth_q_p_v]}]
    set need_a [itail_need_a [dict get $inputs vpp_min_mv] $rl]
    set t0_ps [expr {[dict get $inputs tau_ps] + [dict get $inputs ttri_ps]}]
    set vmax  [dict get $st irl_v]
    set ep_j  [pulse_energy_j $vmax [expr {$t0_ps * 1e-12}] $rl]
    set ep_paper_j [pulse_energy_j [dict get $paper vmax_v] [dict get $paper t0_s] [dict get $paper rl_ohm]]
    set ec_j  [expr {$vdd * [dict get $inputs itail_ma] * 1e-3 * $t0_ps * 1e-12}]
    set load  [tpg_load_ff [dict get $inputs tpg_cap_ff] [dict get $figs cc_n_ff] \
        [dict get $st cg_n_ff] [dict get $figs cc_p_ff] [dict get $st cg_p_ff]]
    set itpg  [tpg_current_a $load [expr {$vdd / 2.0}] [dict get $inputs ttri_ps]]

    set checks {}
    foreach h {n p} H {N P} vov [list $vov_n $vov_p] {
        set ok [expr {![catch {check_eq9 $vov [dict get $st vs_${h}_v] "$H pair"} msg]}]
        lappend checks [list eq9_$h $ok $msg]
    }
    set ok [expr {![catch {check_eq10 [dict get $inputs itail_ma] [dict get $inputs vpp_min_mv] $rl} msg]}]
    lappend checks [list eq10 $ok $msg]
    lappend checks {*}[stack_checks $st]

    set derived [dict merge $st [dict create \
        vov_n_v $vov_n vov_p_v $vov_p \
        vov_max_n_v [vov_max_v [dict get $st vs_n_v]] vov_max_p_v [vov_max_v [dict get $st vs_p_v]] \
        itail_need_ma [expr {$need_a * 1e3}] \
        ibias_paper_ma [expr {[ibias_a [dict get $paper vodmax_v] $rl] * 1e3}] \
        t0_ps $t0_ps ep_pj [expr {$ep_j * 1e12}] ep_paper_pj [expr {$ep_paper_j * 1e12}] \
        ec_shaper_pj [expr {$ec_j * 1e12}] ec_paper_pj [expr {[dict get $paper ec_j] * 1e12}] \
        tpg_load_ff $load tpg_i_ma [expr {$itpg * 1e3}] \
        tpg_flag [expr {$itpg * 1e3 > [dict get $inputs tpg_imax_ma]}]]]
    dict unset derived path_terms
    return [dict create derived $derived checks $checks \
        ok [expr {[llength [lsearch -all -index 1 $checks 0]] == 0}] \
        path_terms [dict get $st path_terms]]
}

# the short report: each equation, each stack term and margin, pass/fail
proc ::diplet::sizing::report {inputs figs ev} {
    variable paper
    set d [dict get $ev derived]
    set lines {}
    set status [dict create]
    foreach c [dict get $ev checks] {
        lassign $c name ok msg
        dict set status $name [expr {$ok ? "pass" : "FAIL"}]
    }
    lappend lines "Diplet shaper sizing at ss -20 C (mos_ss, cap_wcs; ngspice run of sizing/char.sp)"
    lappend lines "eq. 9  (V_OV <= V_S/2; V_S = vtri_v x Cc/(Cc + Cg), Cg the greater of quiescent and on-peak)"
    foreach h {n p} H {N P} {
        lappend lines [format "  %s: Cc %.1f fF, Cg %.1f fF (q %.1f, on %.1f), V_S %s V, V_OV %s V (Vgs_q %s - Vth %s), limit %s V, margin %s mV  %s" \
            $H [dict get $figs cc_${h}_ff] [dict get $d cg_${h}_ff] [dict get $figs cg_q_${h}_ff] \
            [dict get $figs cg_on_${h}_ff] [v3 [dict get $d vs_${h}_v]] [v3 [dict get $d vov_${h}_v]] \
            [v3 [dict get $figs vgs_q_${h}_v]] [v3 [dict get $figs vth_q_${h}_v]] \
            [v3 [dict get $d vov_max_${h}_v]] \
            [mv [expr {[dict get $d vov_max_${h}_v] - [dict get $d vov_${h}_v]}]] [dict get $status eq9_$h]]
    }
    lappend lines [format "  paper: V_S %.2f V -> V_OV <= %.2f V" [dict get $paper vs_v] [dict get $paper vov_max_v]]
    lappend lines "eq. 10 (I_BIAS = |Vod|max / R_L)"
    lappend lines [format "  paper: 0.5 V on %g ohm -> %.3g mA" [dict get $inputs rl_ohm] [dict get $d ibias_paper_ma]]
    lappend lines [format "  spec: vpp >= %g mV -> |Vod|max %.3g V -> tail >= %.4g mA; design tail %g mA  %s" \
        [dict get $inputs vpp_min_mv] [expr {[dict get $inputs vpp_min_mv] / 2000.0}] \
        [dict get $d itail_need_ma] [dict get $inputs itail_ma] [dict get $status eq10]]
    lappend lines "eq. 12 (E_P = V_MAX^2 T0 / (2 R_L))"
    lappend lines [format "  paper: 330 mV, 380 ps, 100 ohm -> %.3f pJ" [dict get $d ep_paper_pj]]
    lappend lines [format "  ours:  V_MAX = I x R_L %.3f V, T0 = tau + triangle %g ps -> %.3f pJ" \
        [dict get $d irl_v] [dict get $d t0_ps] [dict get $d ep_pj]]
    lappend lines [format "  consumed per pulse (comparison only): paper %.2f pJ (whole circuit over T0);\
        ours %.2f pJ (VDD x tail x T0, shaper tail only)" [dict get $d ec_paper_pj] [dict get $d ec_shaper_pj]]
    lappend lines "stack (a): VDD -> P tail -> P switch -> P on -> R_L -> N on -> N switch -> N tail -> VSS"
    foreach {name value} [dict get $ev path_terms] {
        lappend lines [format "  %-13s %s V" $name [v3 $value]]
    }
    lappend lines [format "  sum %s V, VDD %g V, margin %s mV  %s" [v3 [dict get $d path_sum_v]] \
        [dict get $inputs vdd_v] [mv [dict get $d path_margin_v]] [dict get $status stack_path]]
    lappend lines "stack (b): each half's gate, Vdsat_t + Vsw + |Vgs_on(I)| <= VDD, and its DC level"
    lappend lines [format "  N: %s + %s + %s = %s V, margin %s mV  %s" \
        [v3 [dict get $figs vdsat_tn_v]] [v3 [dict get $figs vsw_n_v]] [v3 [dict get $figs vgs_on_n_v]] \
        [v3 [dict get $d gate_n_sum_v]] [mv [dict get $d gate_n_margin_v]] [dict get $status stack_gate_n]]
    lappend lines [format "     on-gate peak vgdc_n %g + V_S %s = %s V: reach margin %s mV %s, rail margin %s mV %s; DC window \[%s, %s\] V" \
        [dict get $inputs vgdc_n_v] [v3 [dict get $d vs_n_v]] [v3 [dict get $d ongate_n_peak_v]] \
        [mv [dict get $d reach_n_margin_v]] [dict get $status stack_reach_n] \
        [mv [dict get $d rail_n_margin_v]] [dict get $status stack_rail_n] \
        [v3 [dict get $d dc_n_lo_v]] [v3 [dict get $d dc_n_hi_v]]]
    lappend lines [format "  P: %s + %s + %s = %s V, margin %s mV  %s" \
        [v3 [dict get $figs vdsat_tp_v]] [v3 [dict get $figs vsw_p_v]] [v3 [dict get $figs vgs_on_p_v]] \
        [v3 [dict get $d gate_p_sum_v]] [mv [dict get $d gate_p_margin_v]] [dict get $status stack_gate_p]]
    lappend lines [format "     on-gate at vgdc_p %g V: reach margin %s mV %s; off-gate peak %s V: rail margin %s mV %s; DC window \[%s, %s\] V" \
        [dict get $inputs vgdc_p_v] [mv [dict get $d reach_p_margin_v]] [dict get $status stack_reach_p] \
        [v3 [dict get $d offgate_p_peak_v]] [mv [dict get $d rail_p_margin_v]] [dict get $status stack_rail_p] \
        [v3 [dict get $d dc_p_lo_v]] [v3 [dict get $d dc_p_hi_v]]]
    lappend lines [format "  quiescent (info, not gated): |Vds| of each pair device %s V; tail + switch room over Vdsat_t + Vsw: N %s mV, P %s mV" \
        [v3 [dict get $figs vds_q_v]] [mv [dict get $d qroom_n_v]] [mv [dict get $d qroom_p_v]]]
    lappend lines [format "TPG load (reported, not gated): %g fF + Cc_n||Cg_n + Cc_p||Cg_p = %.1f fF;\
        %g ps triangle to VDD/2 needs %.3f mA (architecture: %g to %g mA)%s" \
        [dict get $inputs tpg_cap_ff] [dict get $d tpg_load_ff] [dict get $inputs ttri_ps] \
        [dict get $d tpg_i_ma] [dict get $inputs tpg_imin_ma] [dict get $inputs tpg_imax_ma] \
        [expr {[dict get $d tpg_flag] ? "  FLAG: over [dict get $inputs tpg_imax_ma] mA" : ""}]]
    set failed [lsearch -all -inline -index 1 [dict get $ev checks] 0]
    if {[llength $failed]} {
        lappend lines "FAILED ([llength $failed] of [llength [dict get $ev checks]] checks):"
        foreach c $failed { lappend lines "  [lindex $c 2]" }
    } else {
        lappend lines "all [llength [dict get $ev checks]] checks pass"
    }
    return [join $lines \n]
}

# ---- writers ---------------------------------------------------------------------------------------------

proc ::diplet::sizing::write_file {file text} {
    set tmp $file.tmp[pid]
    set fh [open $tmp w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $tmp $file
}

# SPICE .param lines of every input; values in the units their names carry
proc ::diplet::sizing::param_text {inputs generator} {
    variable input_keys
    inputs_check $inputs
    set out "* generated by $generator from sizing/inputs.tcl; do not edit\n"
    append out "* units are in the names: a bench writes w={w_n_um*1e-6}, I1 a b {itail_ma*1e-3}\n"
    foreach key $input_keys {
        append out ".param $key = [dict get $inputs $key]\n"
    }
    return $out
}

# the dict the Magic generators read: [source build/sizing.tcl] returns it
proc ::diplet::sizing::dict_text {inputs figs ev generator} {
    variable input_keys
    variable char_figures
    set out "# generated by $generator from sizing/inputs.tcl and an ngspice run of sizing/char.sp\
        (mos_ss, cap_wcs, -20 C); do not edit\n"
    append out "# \[source\] returns the dict: inputs, characterised figures and derived figures,\
        units in the key names\n"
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
    append out "}\n"
    return $out
}
