# ==========================================================================================
# bench.test  hand checks of the shaper and generator testbenches
# ==========================================================================================

package require tcltest 2
namespace import ::tcltest::*

set bench_root [file dirname [file dirname [file normalize [info script]]]]

# ---- run folder and log parsing ------------------------------------------------------------

# The figures a bench log echoes as "name = number", first value of each name. Every name in
# WANT must be there as a finite decimal number, and an ngspice error line fails the run.
proc bench_figures {text want} {
    set figs [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*Error} $line]} {
            error "bench: ngspice error: [string trim $line]"
        }
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![dict exists $figs $name]} {dict set figs $name $value}
        }
    }
    foreach name $want {
        if {![dict exists $figs $name]} {
            error "bench: figure $name is missing"
        }
        set value [dict get $figs $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "bench: figure $name '$value' is not a number"
        }
    }
    return $figs
}

# A .param value of the testbench in seconds ("3.9n", "50p", "1n").
proc bench_param_s {text name} {
    if {![regexp "(?:^|\\s)$name=(\[0-9.\]+)(\[np\]?)" $text -> value unit]} {
        error "bench: .param $name is not in the testbench"
    }
    return [expr {$value * [dict get {n 1e-9 p 1e-12 {} 1.0} $unit]}]
}

# Run benches/BENCH.sp at tt 27 C in a folder of its own, as signoff puts a deck together: the
# kit's corner libraries, the KLU solver of the project's configuration, the sizing parameters,
# the cells' netlists (paths from the root).
proc bench_run_tt {dir {bench shaper} {cells {cells/shaper/shaper.spice}}} {
    global bench_root
    set pdk [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set need [list [file join $pdk .spiceinit] [file join $bench_root build sizing.param]]
    foreach cell $cells {lappend need [file join $bench_root $cell]}
    foreach file $need {
        if {![file readable $file]} {error "bench: $file is missing"}
    }
    if {[auto_execok ngspice] eq {}} {error "bench: ngspice is not on PATH"}
    file mkdir $dir
    file copy -force [file join $pdk .spiceinit] [file join $dir .spiceinit]
    set models [file join $pdk models]
    set fh [open [file join $bench_root benches $bench.sp]]
    set body [read $fh]
    close $fh
    set deck "* $bench testbench at tt 27 C for a hand check\n"
    foreach {lib section} {cornerMOSlv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        append deck ".lib [file join $models $lib] $section\n"
    }
    append deck ".option klu\n.temp 27\n.param vdd=1.2\n"
    append deck ".include [file join $bench_root build sizing.param]\n"
    foreach cell $cells {
        append deck ".include [file join $bench_root $cell]\n"
    }
    append deck [join [lrange [split $body \n] 1 end] \n]
    set fh [open [file join $dir run.sp] w]
    puts $fh $deck
    close $fh
    set here [pwd]
    cd $dir
    try {
        set rc [catch {exec ngspice -b run.sp 2>@1} out]
    } finally {
        cd $here
    }
    if {$rc} {error "bench: ngspice failed: [string range $out end-400 end]"}
    return [list $out $body]
}

# ---- parsing -----------------------------------------------------------------------------------

test bench-parse-missing {a log without the charge figure fails} -body {
    list [catch {bench_figures "iawake_ua = 5900\n" {iawake_ua q_pulse_pc}} msg] $msg
} -result {1 {bench: figure q_pulse_pc is missing}}

test bench-parse-garbled {a garbled charge figure fails} -body {
    list [catch {bench_figures "q_pulse_pc = 2x6\n" {q_pulse_pc}} msg] $msg
} -result {1 {bench: figure q_pulse_pc '2x6' is not a number}}

test bench-parse-error {an ngspice error line fails the run} -body {
    list [catch {bench_figures "Error: no such vector q\nq_pulse_pc = 26\n" {q_pulse_pc}} msg] $msg
} -result {1 {bench: ngspice error: Error: no such vector q}}

test bench-param-missing {a window parameter missing from the testbench fails} -body {
    list [catch {bench_param_s ".param ten=1n" tsettle} msg] $msg
} -result {1 {bench: .param tsettle is not in the testbench}}

# ---- hand check at tt 27 C -------------------------------------------------------------------
# The charge from EN to the end of the drive is about the awake current times that window;
# the wake transient adds a little. A window from GO instead of EN, or half the current, misses
# by far more than the 15% allowed.

set bench_dir [file join $bench_root build tests bench_tt]
test bench-q-pulse-hand {q_pulse_pc is the awake current times the window within 15% at tt 27 C} -body {
    lassign [bench_run_tt $bench_dir] out body
    set f [bench_figures $out {q_pulse_pc iawake_ua}]
    set fh [open [file join $bench_root build sizing.param]]
    set sizing [read $fh]
    close $fh
    regexp {ttri_ps = ([0-9.]+)} $sizing -> ttri_ps
    set window [expr {[bench_param_s $body tsettle] + [bench_param_s $body tlead]
                      + 2 * $ttri_ps * 1e-12 - [bench_param_s $body tedge] / 2}]
    set hand_pc [expr {[dict get $f iawake_ua] * 1e-6 * $window * 1e12}]
    set ratio [expr {[dict get $f q_pulse_pc] / $hand_pc}]
    puts "  q_pulse_pc [dict get $f q_pulse_pc], iawake_ua [dict get $f iawake_ua] x\
          [format %.3f [expr {$window * 1e9}]] ns = [format %.2f $hand_pc] pC, ratio [format %.3f $ratio]"
    expr {$ratio > 0.85 && $ratio < 1.15}
} -result 1

# ---- generator: rise slope against I over the node's capacitance ----------------------------
# The charge current fills OUT and node A together, since A follows OUT through the closed charge
# switch. The hand sum takes every capacitance of the extracted netlist that ties those two nets
# to anything else, each at its zero-bias value from the kit's models (so the sum runs high), and
# adds the shaper's input load measured on its own testbench.

# kit figures: cap_cmim per um2 and per um of edge; MOS junction per um2 and per um of edge, gate
# oxide per um2 and gate overlap per um of width (PSP parameters cjorbot, cjorsti, toxo, lov)
array set tpg_kit {
    mim_area 1.5  mim_edge 0.04
    n_bot 0.976  n_sti 0.0253  n_cox 15.4  n_ov 0.315
    p_bot 0.863  p_sti 0.0319  p_cox 17.5  p_ov 0.287
}

# The shaper's load on C at tt 27 C, extracted (shaper.cin_c_ff, Shaper datasheet, section 3).
set tpg_shaper_in_ff 332.4

# A SPICE value with an optional scale suffix, in base units.
proc tpg_value {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnum]?)$} $text -> num unit]} {
        error "hand: value '$text' is not a number"
    }
    if {![string is double -strict $num]} {error "hand: value '$text' is not a number"}
    set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 meg 1e6 {} 1.0} [string tolower $unit]]
    return [expr {$num * $scale}]
}

# Whether an extracted net (NAME or NAME__piece) is one of NETS, without regard to case.
proc tpg_on {net nets} {
    regexp {^(.*?)(__.*)?$} $net -> base
    expr {[string tolower $base] in [string tolower $nets]}
}

# The hand sum in fF over the nets NETS of the netlist TEXT, as a dict of its parts.
proc tpg_node_ff {text nets} {
    global tpg_kit
    set parts [dict create mim 0.0 wire 0.0 junction 0.0 gate 0.0 overlap 0.0]
    set seen_mim 0
    foreach line [split $text \n] {
        set t [regexp -all -inline {\S+} $line]
        if {[llength $t] == 0 || [string index [lindex $t 0] 0] in {* .}} {continue}
        set kind [string toupper [string index [lindex $t 0] 0]]
        if {$kind eq "C"} {
            set a [tpg_on [lindex $t 1] $nets]
            set b [tpg_on [lindex $t 2] $nets]
            if {$a != $b} {
                dict set parts wire [expr {[dict get $parts wire] + [tpg_value [lindex $t 3]] * 1e15}]
            }
            continue
        }
        if {$kind ne "X"} {continue}
        set params [dict create]
        foreach word $t {
            if {[regexp {^(\w+)=(\S+)$} $word -> k v]} {dict set params [string tolower $k] $v}
        }
        if {"cap_cmim" in $t} {
            if {[tpg_on [lindex $t 1] $nets] != [tpg_on [lindex $t 2] $nets]} {
                set w [expr {[tpg_value [dict get $params w]] * 1e6}]
                set l [expr {[tpg_value [dict get $params l]] * 1e6}]
                dict set parts mim [expr {[dict get $parts mim] + $tpg_kit(mim_area) * $w * $l + $tpg_kit(mim_edge) * 2 * ($w + $l)}]
                incr seen_mim
            }
            continue
        }
        if {"sg13_lv_nmos" in $t} {set p n} elseif {"sg13_lv_pmos" in $t} {set p p} else {continue}
        lassign [lrange $t 1 4] d g src
        foreach key {w l ad pd as ps} {
            if {![dict exists $params $key]} {error "hand: device [lindex $t 0] has no $key"}
            set $key [tpg_value [dict get $params $key]]
        }
        set on_d [tpg_on $d $nets]
        set on_s [tpg_on $src $nets]
        set on_g [tpg_on $g $nets]
        set w_um [expr {$w * 1e6}]
        if {$on_d && !$on_s} {
            dict set parts junction [expr {[dict get $parts junction] + $ad * 1e12 * $tpg_kit(${p}_bot) + $pd * 1e6 * $tpg_kit(${p}_sti)}]
        }
        if {$on_s && !$on_d} {
            dict set parts junction [expr {[dict get $parts junction] + $as * 1e12 * $tpg_kit(${p}_bot) + $ps * 1e6 * $tpg_kit(${p}_sti)}]
        }
        if {!$on_g} {
            set terms [expr {($on_d && !$on_s) + ($on_s && !$on_d)}]
            dict set parts overlap [expr {[dict get $parts overlap] + $terms * $w_um * $tpg_kit(${p}_ov)}]
        } elseif {!$on_d && !$on_s} {
            dict set parts gate [expr {[dict get $parts gate] + $w_um * $l * 1e6 * $tpg_kit(${p}_cox)}]
        }
    }
    if {!$seen_mim} {error "hand: no cap_cmim on [join $nets { or }]"}
    return $parts
}

proc tpg_sum {parts} {
    set sum 0.0
    dict for {k v} $parts {set sum [expr {$sum + $v}]}
    return $sum
}

# a netlist of one of each kind, with a coupling between the two nets that must not count
set tpg_case {* case
X1 OUT VSS cap_cmim w=10u l=10u
C1 OUT__2 VSS 2f
C2 a__3 OUT__4 5f
C3 a VDD 1f
X2 a g1 OUT VSS sg13_lv_nmos w=10u l=0.13u ad=1p pd=2u as=1p ps=2u
X3 u a VSS VSS sg13_lv_nmos w=2u l=0.5u ad=1p pd=2u as=1p ps=2u
X4 OUT u nd VSS sg13_lv_nmos w=4u l=0.13u ad=2p pd=4u as=2p ps=4u
}

test tpg-hand-parts {each kind of capacitance is summed once, the coupling between the nets not} -body {
    set p [tpg_node_ff $tpg_case {OUT a}]
    lmap k {mim wire junction gate overlap} {format %.3f [dict get $p $k]}
} -result [list [format %.3f [expr {150 + 0.04 * 40}]] 3.000 \
    [format %.3f [expr {2 * 0.976 + 4 * 0.0253}]] [format %.3f [expr {2 * 0.5 * 15.4}]] \
    [format %.3f [expr {4 * 0.315}]]]

test tpg-hand-no-mim {a netlist without the node's capacitor fails} -body {
    list [catch {tpg_node_ff "C1 OUT VSS 2f\n" {OUT a}} msg] $msg
} -result {1 {hand: no cap_cmim on OUT or a}}

test tpg-hand-garbled {a garbled value fails} -body {
    list [catch {tpg_node_ff "X1 OUT VSS cap_cmim w=1o0u l=10u\n" {OUT a}} msg] $msg
} -result {1 {hand: value '1o0u' is not a number}}

# At tt 27 C on the extracted netlists the measured slope between 20% and 80% of the peak must lie
# within 25% of the charge current over the hand sum. Half the current, twice the capacitance or
# a slope taken over the wrong edge misses by far more.
set tpg_dir [file join $bench_root build tests tpg_tt]
test tpg-slope-hand {the rise slope is the charge current over the node's capacitance within 25%} -body {
    lassign [bench_run_tt $tpg_dir tpg {build/extracted/tpg.spice build/extracted/shaper.spice}] out body
    set f [bench_figures $out {slope_v_ns i_charge_ma peak_mv}]
    set fh [open [file join $bench_root build extracted tpg.spice]]
    set netlist [read $fh]
    close $fh
    set parts [tpg_node_ff $netlist {OUT a}]
    set node_ff [expr {[tpg_sum $parts] + $tpg_shaper_in_ff}]
    set hand [expr {[dict get $f i_charge_ma] * 1e-3 / ($node_ff * 1e-15) * 1e-9}]
    set ratio [expr {[dict get $f slope_v_ns] / $hand}]
    puts "  slope_v_ns [dict get $f slope_v_ns] against i_charge_ma [dict get $f i_charge_ma] /\
          [format %.1f $node_ff] fF = [format %.3f $hand] V/ns, ratio [format %.3f $ratio]\
          ([join [lmap {k v} $parts {format "%s %.1f" $k $v}] {, }], shaper input $tpg_shaper_in_ff fF)"
    expr {$ratio > 0.75 && $ratio < 1.25}
} -result 1

# ---- delay chain: tau against the stage count times one stage's delay -----------------------
# The chain runs in sizing/delay.sp with its corner lines set to tt 27 C, so it drives generator
# B's GO input and shares its mirror gates as in the sizing stage. One stage is stage 2 of the
# schematic, driven by a copy of itself and loaded by a third copy, on the schematic's own bias
# devices and a generator's mirror gates. Its delay is the mean of its rising and falling output
# delays. The chain's first stage sees GO's ideal 50 ps edge and its last drives only the
# generator's GO input, so both run faster than an inner stage and the ratio sits below 1 (0.905
# on the schematic at tt 27 C, commit 8b3aef5). Twice the stage delay (0.45) or half the stages
# (1.81) fall well outside the 25% allowed.

set delay_hand_dir [file join $bench_root build tests delay_tt]

# the schematic's lines for each instance of INSTS and for its dummies (XD<name> and XD<name>_*)
proc delay_lines {text insts} {
    regsub -all {\n\+} $text { } text
    set out {}
    foreach inst $insts {
        set own [regexp -all -inline -line -nocase "^X${inst}\\s.*$" $text]
        if {[llength $own] != 1} {
            error "hand: X$inst is [expr {[llength $own] ? {given twice} : {missing}}] in the schematic"
        }
        lappend out {*}$own {*}[regexp -all -inline -line -nocase "^XD${inst}(?:_\\w+)?\\s.*$" $text]
    }
    return [join $out \n]
}

# how many stages the schematic draws (its starving NMOS devices Xsn1, Xsn2, ...)
proc delay_stages {text} {
    set n [llength [regexp -all -inline -line -nocase {^Xsn[0-9]+\s} $text]]
    if {$n == 0} {error "hand: the schematic has no stage"}
    return $n
}

# tau over STAGES times the mean of one stage's rising and falling delays
proc delay_ratio {tau_ps stages rise_ps fall_ps} {
    expr {$tau_ps / ($stages * ($rise_ps + $fall_ps) / 2.0)}
}

proc delay_ratio_ok {ratio} {
    expr {$ratio > 0.75 && $ratio < 1.25}
}

# DECK run as NAME.sp in DIR beside the kit's .spiceinit and FILES (paths from the root); the log
proc delay_spice {dir name deck files} {
    global bench_root
    if {![info exists ::env(PDK)] || $::env(PDK) ne {ihp-sg13g2}} {
        error "bench: PDK must be ihp-sg13g2 (export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2)"
    }
    set pdk [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set need [list [file join $pdk .spiceinit]]
    foreach lib {cornerMOSlv.lib cornerCAP.lib cornerRES.lib} {
        lappend need [file join $pdk models $lib]
    }
    foreach file $files {lappend need [file join $bench_root $file]}
    foreach file $need {
        if {![file readable $file]} {error "bench: $file is missing"}
    }
    if {[auto_execok ngspice] eq {}} {error "bench: ngspice is not on PATH"}
    file mkdir $dir
    file copy -force [file join $pdk .spiceinit] [file join $dir .spiceinit]
    foreach file $files {
        file copy -force [file join $bench_root $file] [file join $dir [file tail $file]]
    }
    set fh [open [file join $dir $name.sp] w]
    puts $fh $deck
    close $fh
    set here [pwd]
    set ::env(OMP_NUM_THREADS) 1
    cd $dir
    try {
        set rc [catch {exec ngspice -b $name.sp 2>@1} out]
    } finally {
        cd $here
    }
    if {$rc} {error "bench: ngspice failed on $name.sp: [string range $out end-400 end]"}
    return $out
}

# the chain in sizing/delay.sp at tt 27 C
proc delay_chain_deck {} {
    global bench_root
    set fh [open [file join $bench_root sizing delay.sp]]
    set deck [read $fh]
    close $fh
    foreach {from to} {
        {^\* delay\.sp .*$}                  {* delay chain at tt 27 C for a hand check}
        {^\.lib cornerMOSlv\.lib mos_ss$}    {.lib cornerMOSlv.lib mos_tt}
        {^\.lib cornerCAP\.lib cap_wcs$}     {.lib cornerCAP.lib cap_typ}
        {^\.lib cornerRES\.lib res_wcs$}     {.lib cornerRES.lib res_typ}
        {^\.temp 85$}                        {.temp 27}
    } {
        if {[regsub -line $from $deck $to deck] != 1} {
            error "hand: sizing/delay.sp has no line '$from'"
        }
    }
    return $deck
}

# stage 2 of TEXT (the schematic) behind a copy of itself and loaded by a third copy
proc delay_stage_deck {text} {
    set deck "* one delay stage at tt 27 C for a hand check
.include sizing.param
.include tpg.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27

.subckt stage VDD VSS s1 s2 NB PB
[delay_lines $text {sn2 in2 ip2 sp2}]
.ends stage

.subckt bias VDD VSS EN ENB IBN IBP NB PB
[delay_lines $text {pn pu qp qd}]
.ends bias
"
    append deck {
.param ten=1n tedge=50p tsettle=3.9n thigh=2n
.param tgo={ten + tsettle}
.csparam vmid_c  = {vdd_v / 2}
.csparam tgo_c   = {tgo}
.csparam tfall_c = {tgo + thigh}
.csparam tstop_c = {tgo + thigh + 1.5n}

Vdd   vdd   0  {vdd_v}
Vss   vss   0  0
Ven   en    0  pwl(0 0 {ten} 0 {ten+tedge} {vdd_v})
Venb  enb   0  pwl(0 {vdd_v} {ten} {vdd_v} {ten+tedge} 0)
Vgo   go    0  pwl(0 0 {tgo} 0 {tgo+tedge} {vdd_v} {tgo+thigh} {vdd_v} {tgo+thigh+tedge} 0)
Bibn  vdd   ibn   i = {tpg_ibn_ua*1e-6} * v(en) / {vdd_v}
Bibp  ibp   0     i = {tpg_ibp_ua*1e-6} * v(en) / {vdd_v}

Xbias vdd vss en enb ibn ibp nb pb bias
Xgen  vdd vss d vss en enb ibn ibp tpg
Xdrv  vdd vss go a nb pb stage
Xdut  vdd vss a b nb pb stage
Xload vdd vss b c nb pb stage

.control
set num_threads = 1
tran 1p 8.4n 0 5p
meas tran m_af when v(a)=vmid_c fall=1 from=tgo_c to=tfall_c
meas tran m_br when v(b)=vmid_c rise=1 from=tgo_c to=tfall_c
meas tran m_ar when v(a)=vmid_c rise=1 from=tfall_c to=tstop_c
meas tran m_bf when v(b)=vmid_c fall=1 from=tfall_c to=tstop_c
let rise_ps = (m_br - m_af) * 1e12
let fall_ps = (m_bf - m_ar) * 1e12
echo "temp_c = $temp"
echo "stage_rise_ps = $&rise_ps"
echo "stage_fall_ps = $&fall_ps"
.endc
.end
}
    return $deck
}

# the figures of both runs, run once for the tests below
proc delay_hand_figures {} {
    global delay_hand delay_hand_dir bench_root
    if {[info exists delay_hand]} {return $delay_hand}
    set fh [open [file join $bench_root cells delay delay.spice]]
    set text [read $fh]
    close $fh
    set files {build/sizing.param cells/delay/delay.spice cells/tpg/tpg.spice cells/bias/bias.spice
        cells/mirrors/mirrors.spice}
    set chain [bench_figures [delay_spice $delay_hand_dir chain [delay_chain_deck] $files] \
        {temp_c delay_tau_ps delay_tau_fall_ps}]
    set stage [bench_figures [delay_spice $delay_hand_dir stage [delay_stage_deck $text] $files] \
        {temp_c stage_rise_ps stage_fall_ps}]
    foreach f [list $chain $stage] {
        if {[dict get $f temp_c] != 27} {error "bench: a hand-check run is at [dict get $f temp_c] C"}
    }
    set delay_hand [dict merge $chain $stage [dict create stages [delay_stages $text]]]
    return $delay_hand
}

set delay_case {* case
Xsn2 vn2 NB VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2
XDsn2 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=2
Xsn20 vn20 NB VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2
Xin2 s2 s1 vn2 VSS sg13_lv_nmos w=2u
+ l=0.13u ng=2
XDin2_s vn2 VSS vn2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
}

test delay-hand-lines {a device's line, its continuation and its dummies are taken, a longer name not} -body {
    delay_lines $delay_case {sn2 in2}
} -result {Xsn2 vn2 NB VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2
XDsn2 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=2
Xin2 s2 s1 vn2 VSS sg13_lv_nmos w=2u  l=0.13u ng=2
XDin2_s vn2 VSS vn2 VSS sg13_lv_nmos w=1u l=0.13u ng=1}

test delay-hand-lines-missing {a stage device missing from the schematic fails} -body {
    list [catch {delay_lines $delay_case {sp2}} msg] $msg
} -result {1 {hand: Xsp2 is missing in the schematic}}

test delay-hand-lines-twice {a stage device given twice fails} -body {
    list [catch {delay_lines "$delay_case\nXsn2 a b c d sg13_lv_nmos w=1u l=1u\n" {sn2}} msg] $msg
} -result {1 {hand: Xsn2 is given twice in the schematic}}

test delay-hand-stages {the stage count is that of the starving NMOS devices} -body {
    list [delay_stages $delay_case] [catch {delay_stages "* empty\n"} msg] $msg
} -result {2 1 {hand: the schematic has no stage}}

test delay-hand-ratio-limits {against 4 x (90 + 110) / 2 = 400 ps, 301 and 499 ps pass, 299 and 501 ps fail} -body {
    lmap tau {299 301 499 501} {delay_ratio_ok [delay_ratio $tau 4 90 110]}
} -result {0 1 1 0}

test delay-tau-hand {tau of the chain is the stage count times one stage's delay within 25% at tt 27 C} -body {
    set f [delay_hand_figures]
    set stage_ps [expr {([dict get $f stage_rise_ps] + [dict get $f stage_fall_ps]) / 2.0}]
    set ratio [delay_ratio [dict get $f delay_tau_ps] [dict get $f stages] \
        [dict get $f stage_rise_ps] [dict get $f stage_fall_ps]]
    puts "  delay_tau_ps [dict get $f delay_tau_ps] (falling [dict get $f delay_tau_fall_ps]) against\
          [dict get $f stages] x [format %.1f $stage_ps] ps (stage rise [dict get $f stage_rise_ps],\
          fall [dict get $f stage_fall_ps]) = [format %.1f [expr {[dict get $f stages] * $stage_ps}]] ps,\
          ratio [format %.3f $ratio]"
    delay_ratio_ok $ratio
} -result 1

test delay-tau-hand-doubled {the same comparison with the stage delay doubled fails} -body {
    set f [delay_hand_figures]
    delay_ratio_ok [delay_ratio [dict get $f delay_tau_ps] [dict get $f stages] \
        [expr {2 * [dict get $f stage_rise_ps]}] [expr {2 * [dict get $f stage_fall_ps]}]]
} -result 0

# ---- local mirrors: delivered current over input against the device ratio ---------------------
# Path a of the local mirrors at tt 27 C on the schematic: 8.15 uA into SRCA and out of SINKA (the
# bias network's nominal branch), IBNA held at 0.55 V and IBPA at 0.27 V (the generator's pins at
# rest). The delivered current over the input is held against the ratio of the devices' widths
# in the schematic, stage 1 times stage 2 (equal lengths within each stage), within 10%.

# the total width in um of device DEV in the schematic TEXT, which must be there once
proc mirrors_width {text dev} {
    regsub -all {\n\+} $text { } text
    set own [regexp -all -inline -line -nocase "^${dev}\\s.*$" $text]
    if {[llength $own] != 1} {
        error "hand: $dev is [expr {[llength $own] ? {given twice} : {missing}}] in the schematic"
    }
    if {![regexp -nocase {\sw=([0-9.]+)u(?:\s|$)} [lindex $own 0] -> w] || ![string is double -strict $w]} {
        error "hand: $dev has no width in um: [lindex $own 0]"
    }
    return $w
}

# the device ratio of one path: stage 1 (copy over diode) times stage 2 (output over main)
proc mirrors_ratio {text diode copy main out} {
    expr {double([mirrors_width $text $copy]) / [mirrors_width $text $diode]
          * [mirrors_width $text $out] / [mirrors_width $text $main]}
}

proc mirrors_ratio_ok {measured expected} {
    expr {abs($measured / $expected - 1) <= 0.10}
}

# the delivered currents of path a over its inputs, from an ngspice run at tt 27 C
proc mirrors_hand_figures {} {
    set deck {* local mirrors, path a, at tt 27 C for a hand check
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include mirrors.spice
.temp 27
Vdd   vdd  0  1.2
Ven   en   0  1.2
Venb  enb  0  0
Isa   vdd  sa  8.15u
Ika   ka   0   8.15u
Vna   na   0   0.55
Vpa   pa   0   0.27
Vnb   nb   0   0.55
Vpb   pb   0   0.27
Vns   ns   0   0.8
Vps   ps   0   0.15
Xm vdd 0 en enb ka kb ks sa sb ss na pa nb pb ns ps mirrors
.control
set num_threads = 1
op
let n_ratio = i(vna) / 8.15e-6
let p_ratio = -i(vpa) / 8.15e-6
echo "n_ratio = $&n_ratio"
echo "p_ratio = $&p_ratio"
.endc
.end}
    set out [delay_spice [makeDirectory mirrors_hand] mirrors $deck {cells/mirrors/mirrors.spice}]
    bench_figures $out {n_ratio p_ratio}
}

set mirrors_case {* two paths
XN1a SRCA SRCA VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1
XN2a pca  SRCA VSS VSS sg13_lv_nmos w=6u l=0.25u ng=6
XPMa pxa  pga  VDD VDD sg13_lv_pmos w=14u l=0.2u ng=2
XPOa pya  pga  VDD VDD sg13_lv_pmos w=70u
+ l=0.2u ng=10
}

test mirrors-hand-width {a device's width is read, its continuation line too} -body {
    list [mirrors_width $mirrors_case XN2a] [mirrors_width $mirrors_case XPOa] \
        [mirrors_ratio $mirrors_case XN1a XN2a XPMa XPOa]
} -result {6 70 30.0}

test mirrors-hand-missing {a device missing from the schematic fails} -body {
    list [catch {mirrors_width $mirrors_case XN2b} msg] $msg
} -result {1 {hand: XN2b is missing in the schematic}}

test mirrors-hand-twice {a device given twice fails} -body {
    list [catch {mirrors_width "$mirrors_case\nXN2a a b c d sg13_lv_nmos w=6u l=0.25u\n" XN2a} msg] $msg
} -result {1 {hand: XN2a is given twice in the schematic}}

test mirrors-hand-garbled {a width that is not a number of um fails} -body {
    list [catch {mirrors_width "XN2a a b c d sg13_lv_nmos w=6x l=0.25u\n" XN2a} msg] $msg
} -result {1 {hand: XN2a has no width in um: XN2a a b c d sg13_lv_nmos w=6x l=0.25u}}

test mirrors-hand-limits {against 30, 26.9 and 33.1 fail, 27.1 and 32.9 pass} -body {
    lmap r {26.9 27.1 32.9 33.1} {mirrors_ratio_ok $r 30}
} -result {0 1 1 0}

test mirrors-hand-real {path a delivers its device ratio times its input within 10% at tt 27 C} -body {
    set f [mirrors_hand_figures]
    set text [read [set fh [open [file join $bench_root cells mirrors mirrors.spice]]]][close $fh]
    set rn [mirrors_ratio $text XN1a XN2a XPMa XPOa]
    set rp [mirrors_ratio $text XP1a XP2a XNMa XNOa]
    puts "  IBNA over SRCA [format %.2f [dict get $f n_ratio]] against $rn,\
          IBPA over SINKA [format %.2f [dict get $f p_ratio]] against $rp"
    list [mirrors_ratio_ok [dict get $f n_ratio] $rn] [mirrors_ratio_ok [dict get $f p_ratio] $rp]
} -result {1 1}

test mirrors-hand-real-doubled {the same comparison against twice the device ratio fails} -body {
    set f [mirrors_hand_figures]
    set text [read [set fh [open [file join $bench_root cells mirrors mirrors.spice]]]][close $fh]
    list [mirrors_ratio_ok [dict get $f n_ratio] [expr {2 * [mirrors_ratio $text XN1a XN2a XPMa XPOa]}]] \
        [mirrors_ratio_ok [dict get $f p_ratio] [expr {2 * [mirrors_ratio $text XP1a XP2a XNMa XNOa]}]]
} -result {0 0}

cleanupTests
