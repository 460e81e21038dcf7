# ==================================================================================================
# bench_table.tcl  A bench's figures at every corner point
# ==================================================================================================

# ---- arguments: BENCH RUNDIR NETLIST OUT COMMIT -----------------------------------------------------
# COMMIT names the commit the run was made at; it is not taken from the checkout, which may have
# moved on since the run.
if {[llength $argv] != 5} {
    puts stderr "usage: tclsh doc/bench_table.tcl BENCH RUNDIR NETLIST OUT COMMIT"
    exit 1
}
lassign $argv bench rundir netlist outfile commit
if {![regexp {^[0-9a-f]{7,40}$} $commit]} {
    puts stderr "bench_table: commit '$commit' is not a git commit hash"
    exit 1
}

# ---- corner points and columns -------------------------------------------------------------------
set corners {tt ss ff sf fs}
set temps   {-20 27 85}
set titles {
    shaper  "Shaper bench (benches/shaper.sp)"
    tpg     "Triangle pulse generator bench (benches/tpg.sp)"
    preview "Preview bench (benches/preview.sp)"
    mirrors "Local mirrors bench (benches/mirrors.sp)"
}
set all_columns {}
dict set all_columns shaper {
    vpp_mv               "vpp mV"
    t0_ps                "T0 ps"
    lobe_ratio           "lobe ratio"
    lobe1_mv             "lobe 1 mV"
    lobe2_mv             "lobe 2 mV"
    vcm_mv               "Vcm mV"
    vds_tail_n_mv        "N tail Vds mV (lobe 1 / 2)"
    vds_tail_p_mv        "P tail Vds mV (lobe 1 / 2)"
    hold_error_mv        "hold error mV"
    gate_undershoot_mv   "gate undershoot mV"
    feed_off_ps          "feed off ps"
    q_pulse_pc           "Q pulse pC"
    iawake_ua            "I awake uA"
    isleep_ua            "I sleep uA"
    wake_ns              "wake ns"
    cin_c_ff             "load on C fF"
}
dict set all_columns tpg {
    peak_mv              "peak mV"
    rise_ps              "rise ps"
    fall_ps              "fall ps"
    width_ps             "width ps"
    start_ps             "start ps"
    slope_v_ns           "slope V/ns"
    trip_mv              "C at trip mV"
    comparator_ps        "comparator ps"
    v_go_mv              "C at GO mV"
    v_after_mv           "C after mV"
    vd_swing_mv          "D swing mV"
    q_pulse_pc           "Q pulse pC"
    isleep_ua            "I sleep uA"
    vcmp_op_mv           "A asleep, op mV"
    vcmp_sleep_mv        "A after 100 us mV"
}
dict set all_columns preview {
    vpp_mv               "vpp mV"
    t0_ps                "T0 ps"
    lobe_ratio           "lobe ratio"
    lobe1_mv             "lobe 1 mV"
    lobe2_mv             "lobe 2 mV"
    tau_ps               "tau ps"
    spacing_ps           "spacing ps"
    peak_a_mv            "C peak mV"
    peak_b_mv            "D peak mV"
    start_ps             "start ps"
    residual_pct         "residual %"
    q_pulse_pc           "Q pulse pC"
    go_ibna              "IBNA at GO"
    go_ibpa              "IBPA at GO"
    go_ibnb              "IBNB at GO"
    go_ibpb              "IBPB at GO"
    go_ibn               "IBN at GO"
    go_ibp               "IBP at GO"
}
dict set all_columns mirrors {
    i_ibna_ua            "IBNA uA"
    i_ibpa_ua            "IBPA uA"
    i_ibnb_ua            "IBNB uA"
    i_ibpb_ua            "IBPB uA"
    i_ibns_ua            "IBNS uA"
    i_ibps_ua            "IBPS uA"
    wakego_ibna          "IBNA at GO"
    wakego_ibpa          "IBPA at GO"
    wakego_ibnb          "IBNB at GO"
    wakego_ibpb          "IBPB at GO"
    wakego_ibns          "IBNS at GO"
    wakego_ibps          "IBPS at GO"
    isleep_ua            "I sleep uA"
}
if {![dict exists $all_columns $bench]} {
    puts stderr "bench_table: no columns for bench '$bench' (known: [dict keys $all_columns])"
    exit 1
}
set columns [dict get $all_columns $bench]

# ---- run logs ------------------------------------------------------------------------------------
# A missing log, figure or number stops the script before the table is opened, so a table with a
# hole is never written.
proc fail {msg} {
    puts stderr "bench_table: $msg"
    exit 1
}

proc read_figures {log} {
    if {![file readable $log]} {fail "run log $log is missing"}
    set fh [open $log r]
    set text [read $fh]
    close $fh
    set figs [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {fail "$log: $name '$value' is not a number"}
            dict lappend figs $name $value
        }
    }
    return $figs
}

# A figure printed twice (both lobes) is shown as "first / second".
proc cell {figs name log} {
    if {![dict exists $figs $name]} {fail "$log: figure $name is missing"}
    set vals [lmap v [dict get $figs $name] {format %.4g $v}]
    return [join $vals " / "]
}

# ---- table ---------------------------------------------------------------------------------------
set head "| corner | T (C) |"
set rule "|---|---|"
foreach {name title} $columns {
    append head " $title |"
    append rule "---|"
}
set rows {}
foreach c $corners {
    foreach t $temps {
        set log [file join $rundir ${c}_temp_$t run.log]
        set figs [read_figures $log]
        set row "| $c | $t |"
        foreach {name title} $columns {
            append row " [cell $figs $name $log] |"
        }
        lappend rows $row
    }
}

# ---- output --------------------------------------------------------------------------------------
set out [open $outfile w]
puts $out "<!-- generated by doc/bench_table.tcl from $rundir; do not edit -->"
puts $out "[dict get $titles $bench] at the 15 corner points, netlist: $netlist."
puts $out "Run: `signoff run signoff/pulsegen.toml` at commit $commit, then `tclsh doc/bench_table.tcl $bench`."
puts $out ""
puts $out $head
puts $out $rule
puts $out [join $rows \n]
close $out
puts "wrote $outfile ([llength $rows] corner points)"
