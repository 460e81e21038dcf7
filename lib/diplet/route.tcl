# ==========================================================================================
# route.tcl  wires, via stacks, buses, pins and port labels
# ==========================================================================================

namespace eval diplet::route {
    variable metals {m1 m2 m3 m4 m5}
    variable cuts   {via1 via2 via3 via4}
    variable names  {m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}

    # Via areas {vtype net x1 y1 x2 y2} wait for paint_vias: a wire painted later over a via
    # area would not keep its cuts.
    variable vias {}
    # Subcells' own vias by type, which new via areas keep the via space from.
    variable holes [dict create]
}

# Forget the pending vias and the subcells' vias; a cell calls this before it routes.
proc diplet::route::reset {} {
    variable vias
    variable holes
    set vias {}
    set holes [dict create]
}

# ---- argument checks ------------------------------------------------------------------------

proc diplet::route::refuse {who msg} {
    return -code error -level 2 -errorcode {DIPLET ROUTE} "$who: $msg"
}

proc diplet::route::whole {who what value} {
    if {![string is entier -strict $value]} {
        refuse $who "$what '$value' is not a whole number of internal units"
    }
    return $value
}

proc diplet::route::width {who what value} {
    whole $who $what $value
    if {$value <= 0} {refuse $who "$what $value must be positive"}
    return $value
}

# Four whole numbers {x1 y1 x2 y2} in any corner order.
proc diplet::route::corners {who what rect} {
    if {[catch {llength $rect} n] || $n != 4} {
        refuse $who "$what '$rect' is not a rectangle {x1 y1 x2 y2}"
    }
    foreach v $rect {whole $who "$what coordinate" $v}
    return $rect
}

# A rectangle with x1 < x2 and y1 < y2.
proc diplet::route::rect_check {who what rect} {
    corners $who $what $rect
    lassign $rect x1 y1 x2 y2
    if {$x2 < $x1 || $y2 < $y1} {
        refuse $who "$what [diplet::util::rect_um $rect] is inverted"
    }
    if {$x2 == $x1 || $y2 == $y1} {
        refuse $who "$what [diplet::util::rect_um $rect] is empty"
    }
    return $rect
}

# Index of a metal (m1 is 1).
proc diplet::route::metal {who layer} {
    variable metals
    if {$layer ni $metals} {
        refuse $who "layer '$layer' is not one of [join $metals {, }]"
    }
    return [expr {[lsearch -exact $metals $layer] + 1}]
}

proc diplet::route::cut_type {who vtype} {
    variable cuts
    if {$vtype ni $cuts} {
        refuse $who "via type '$vtype' is not one of [join $cuts {, }]"
    }
    return $vtype
}

proc diplet::route::net {who net} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        refuse $who "net '$net' is not a name (a letter, then letters, digits or _)"
    }
    return $net
}

proc diplet::route::um {iu} {
    return [diplet::util::num [diplet::rules::iu_to_um $iu]]
}

# ---- geometry (internal units, 5 nm) ----------------------------------------------------------

proc diplet::route::norm {r} {
    lassign [corners norm rectangle $r] a b c d
    return [list [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]]
}

# Overlap of two rectangles; empty when they only touch or lie apart.
proc diplet::route::isect {r s} {
    lassign [rect_check isect rectangle $r] a b c d
    lassign [rect_check isect rectangle $s] e f g h
    set x1 [expr {max($a,$e)}]; set y1 [expr {max($b,$f)}]
    set x2 [expr {min($c,$g)}]; set y2 [expr {min($d,$h)}]
    if {$x1 >= $x2 || $y1 >= $y2} {return {}}
    return [list $x1 $y1 $x2 $y2]
}

proc diplet::route::grow {r g} {
    lassign [corners grow rectangle $r] a b c d
    whole grow margin $g
    return [list [expr {$a - $g}] [expr {$b - $g}] [expr {$c + $g}] [expr {$d + $g}]]
}

# Rectangle of a centre line: vertical (x fixed) or horizontal (y fixed), width W.
proc diplet::route::vline {x y1 y2 w} {
    foreach v [list $x $y1 $y2] {whole vline coordinate $v}
    set h [expr {[width vline width $w] / 2}]
    return [norm [list [expr {$x - $h}] $y1 [expr {$x - $h + $w}] $y2]]
}

proc diplet::route::hline {y x1 x2 w} {
    foreach v [list $y $x1 $x2] {whole hline coordinate $v}
    set h [expr {[width hline width $w] / 2}]
    return [norm [list $x1 [expr {$y - $h}] $x2 [expr {$y - $h + $w}]]]
}

# Via area of one cut centred at (cx, cy).
proc diplet::route::cut {cx cy} {
    whole cut x $cx
    whole cut y $cy
    set h [expr {[diplet::rules::iu magic_via_area] / 2}]
    return [list [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]]
}

# Via area one cut wide at column CX across a bar from Y1 to Y2, the endcap kept at both ends.
proc diplet::route::column {cx y1 y2} {
    foreach v [list $cx $y1 $y2] {whole column coordinate $v}
    set h [expr {[diplet::rules::iu magic_via_area] / 2}]
    set e [endcap]
    return [list [expr {$cx - $h}] [expr {min($y1,$y2) + $e}] [expr {$cx + $h}] [expr {max($y1,$y2) - $e}]]
}

# Metal endcap around a via area: V1.c1 (Metal1) and Mn.c1 (Metal2-5).
proc diplet::route::endcap {} {
    return [expr {max([diplet::rules::iu m1_endcap_via1], [diplet::rules::iu mn_endcap_via])}]
}

# Mn.d: the shortest line of width W that has the minimum area.
proc diplet::route::min_length {w} {
    return [expr {int(ceil([diplet::rules::area_iu2 mn_area_min] / $w)) + 1}]
}

# ---- wires ------------------------------------------------------------------------------------

proc diplet::route::wire_check {layer net rect} {
    metal wire $layer
    net wire $net
    return [rect_check wire "$layer wire on $net" $rect]
}

proc diplet::route::wire {layer net rect} {
    set rect [wire_check $layer $net $rect]
    diplet::util::paint_shapes [list [list $layer {*}$rect]]
    return $rect
}

# ---- vias ---------------------------------------------------------------------------------------

proc diplet::route::via_check {vtype net rect} {
    cut_type via $vtype
    net via $net
    set rect [rect_check via "$vtype on $net" $rect]
    lassign $rect x1 y1 x2 y2
    set va [diplet::rules::iu magic_via_area]
    if {$x2 - $x1 < $va || $y2 - $y1 < $va} {
        refuse via "$vtype on $net at [diplet::util::rect_um $rect] is under one cut ([um $va])"
    }
    return $rect
}

# Queue a via area of VTYPE on NET; paint_vias paints it after every wire, and Magic cuts as
# many vias as fit.
proc diplet::route::via {vtype net rect} {
    variable vias
    set rect [via_check $vtype $net $rect]
    lappend vias [list $vtype $net {*}$rect]
    return $rect
}

# Record a via of a placed subcell, in the cell's coordinates.
proc diplet::route::hole {vtype rect} {
    variable holes
    cut_type hole $vtype
    dict lappend holes $vtype [rect_check hole "$vtype hole" $rect]
}

# Via area inside the overlap of two rectangles, the endcaps (Mn.c1, Vn.c1) kept all round;
# empty when the overlap holds no cut.
proc diplet::route::via_in {r s} {
    set o [isect $r $s]
    if {$o eq ""} {return {}}
    # The cut lies half the area's excess (5 nm) inside the via area.
    set va [diplet::rules::iu magic_via_area]
    set e [expr {[diplet::rules::iu mn_endcap_via] - ($va - [diplet::rules::iu vian_size]) / 2}]
    lassign [grow $o -$e] x1 y1 x2 y2
    if {$x2 - $x1 < $va || $y2 - $y1 < $va} {return {}}
    return [list $x1 $y1 $x2 $y2]
}

# Via area P less what lies near a subcell's via HOLE of the same type. Magic cuts each cell's
# vias apart, so cuts of two cells must keep the via space (V1.b, Vn.b) between them, which the
# areas keep when they are that far apart less the 5 nm border each. The parts that remain are
# the bands below and above the hole across P's width and the pieces beside it between the
# bands; only those that hold a cut are returned.
proc diplet::route::via_minus {p hole} {
    lassign [rect_check via_minus "via area" $p] x1 y1 x2 y2
    rect_check via_minus hole $hole
    set va [diplet::rules::iu magic_via_area]
    set k [expr {[diplet::rules::iu via1_space] - ($va - [diplet::rules::iu via1_size]) + 1}]
    lassign [grow $hole $k] hx1 hy1 hx2 hy2
    if {$hx2 <= $x1 || $hx1 >= $x2 || $hy2 <= $y1 || $hy1 >= $y2} {return [list $p]}
    set cand [list [list $x1 $y1 $x2 $hy1] [list $x1 $hy2 $x2 $y2]]
    set my1 [expr {$hy1 <= $y1 ? $y1 : max($y1, $hy1 + $k)}]
    set my2 [expr {$hy2 >= $y2 ? $y2 : min($y2, $hy2 - $k)}]
    lappend cand [list $x1 $my1 $hx1 $my2] [list $hx2 $my1 $x2 $my2]
    set out {}
    foreach c $cand {
        lassign $c a b cc d
        if {$cc - $a >= $va && $d - $b >= $va} {lappend out $c}
    }
    return $out
}

# The parts of a via area of VTYPE that keep clear of every recorded hole of that type.
proc diplet::route::via_parts {vtype rect} {
    variable holes
    cut_type via_parts $vtype
    set parts [list [rect_check via_parts "$vtype area" $rect]]
    if {[dict exists $holes $vtype]} {
        foreach hole [dict get $holes $vtype] {
            set parts [concat {*}[lmap p $parts {via_minus $p $hole}]]
        }
    }
    return $parts
}

proc diplet::route::paint_vias {} {
    variable vias
    foreach v $vias {
        lassign $v vtype net x1 y1 x2 y2
        foreach rect [via_parts $vtype [list $x1 $y1 $x2 $y2]] {
            diplet::util::paint_shapes [list [list $vtype {*}$rect]]
        }
    }
    set vias {}
}

# ---- via stacks ---------------------------------------------------------------------------------

# Metal FROM to metal TO over RECT with a via area between each pair, the endcap kept all
# round. Returns {wires {layer ...} vias {vtype rect ...}}.
proc diplet::route::stack_check {net rect from to} {
    variable metals
    set lo [metal stack $from]
    set hi [metal stack $to]
    if {$hi <= $lo} {refuse stack "$from to $to is no stack (the top metal must lie above)"}
    set rect [rect_check stack "$from-$to stack on $net" $rect]
    set inner [grow $rect -[diplet::rules::iu mn_endcap_via]]
    set vias {}
    for {set i $lo} {$i < $hi} {incr i} {
        lappend vias via$i [via_check via$i $net $inner]
    }
    return [dict create wires [lrange $metals [expr {$lo - 1}] [expr {$hi - 1}]] vias $vias]
}

proc diplet::route::stack {net rect from to} {
    set plan [stack_check $net $rect $from $to]
    foreach layer [dict get $plan wires] {wire $layer $net $rect}
    foreach {vtype r} [dict get $plan vias] {via $vtype $net $r}
    return $rect
}

# ---- lines, buses and tracks ----------------------------------------------------------------------

# A vertical line of LAYER on NET at X, width W, down onto every bar of its net in BARS
# ({net rect ...}, on the metal below) that it crosses; the line spans their vias.
# Returns {line RECT vtype VTYPE vias {RECT ...}}.
proc diplet::route::line_check {net layer x w bars} {
    net line $net
    set n [metal line $layer]
    if {$n < 2} {refuse line "a $layer line has no metal below it"}
    whole line x $x
    width line width $w
    if {[catch {llength $bars} nb] || $nb % 2} {
        refuse line "bars '$bars' is not a list {net rect ...}"
    }
    set hits {}
    foreach {bn rect} $bars {
        if {$bn ne $net} continue
        rect_check line "$bn bar" $rect
        set v [via_in [vline $x [lindex $rect 1] [lindex $rect 3] $w] $rect]
        if {$v ne ""} {lappend hits $v}
    }
    if {![llength $hits]} {refuse line "$net line at [um $x] lands on no bar of its net"}
    set e [diplet::rules::iu mn_endcap_via]
    set lo [tcl::mathfunc::min {*}[lmap v $hits {lindex $v 1}]]
    set hi [tcl::mathfunc::max {*}[lmap v $hits {lindex $v 3}]]
    set rect [vline $x [expr {$lo - $e}] [expr {$hi + $e}] $w]
    return [dict create line $rect vtype via[expr {$n - 1}] vias $hits]
}

proc diplet::route::line {net layer x w bars} {
    set plan [line_check $net $layer $x $w $bars]
    set rect [wire $layer $net [dict get $plan line]]
    foreach v [dict get $plan vias] {via [dict get $plan vtype] $net $v}
    return $rect
}

# A horizontal bus of LAYER on NET at Y from X1 to X2, reaching past the end pins' vias.
proc diplet::route::bus_check {net layer y x1 x2 w} {
    net bus $net
    metal bus $layer
    foreach v [list $y $x1 $x2] {whole bus coordinate $v}
    width bus width $w
    set h [expr {[diplet::rules::iu magic_via_area] / 2 + [diplet::rules::iu mn_endcap_via]}]
    return [hline $y [expr {min($x1, $x2) - $h}] [expr {max($x1, $x2) + $h}] $w]
}

proc diplet::route::bus {net layer y x1 x2 w} {
    return [wire $layer $net [bus_check $net $layer $y $x1 $x2 $w]]
}

# A bar of LAYER on NET over RECT with a via from the metal below at each column in XS, across
# the bar's height. Returns {vtype VTYPE vias {RECT ...}}.
proc diplet::route::track_check {net layer rect xs} {
    net track $net
    set n [metal track $layer]
    if {$n < 2} {refuse track "a $layer track has no metal below it"}
    lassign [rect_check track "$layer track on $net" $rect] x1 y1 x2 y2
    set vtype via[expr {$n - 1}]
    set vias {}
    foreach x $xs {
        whole track column $x
        set v [column $x $y1 $y2]
        if {[lindex $v 0] < $x1 || [lindex $v 2] > $x2} {
            refuse track "$net column at [um $x] lies off the track [diplet::util::rect_um $rect]"
        }
        lappend vias [via_check $vtype $net $v]
    }
    return [dict create vtype $vtype vias $vias]
}

proc diplet::route::track {net layer rect xs} {
    set plan [track_check $net $layer $rect $xs]
    wire $layer $net $rect
    foreach v [dict get $plan vias] {via [dict get $plan vtype] $net $v}
    return $rect
}

# ---- pins ------------------------------------------------------------------------------------------

# A vertical pin of LAYER on NET at X, width W, through its STOPS, each named by the metal it
# lands on: the metal below {mK RECT} (a via area in the overlap), two below {mK BAR AWAY} (one
# cut at the bar's centre through a pad of the metal between, grown away from height AWAY), or
# the metal above {mK Y} (one cut at height Y). The pin spans its vias and has at least Mn.d.
# Returns {line RECT pads {layer rect ...} vias {vtype rect ...}}.
proc diplet::route::pin_check {net layer x w stops} {
    variable metals
    net pin $net
    set n [metal pin $layer]
    whole pin x $x
    width pin width $w
    if {[catch {llength $stops} ns] || $ns == 0} {refuse pin "$net pin at [um $x] has no stops"}
    set va [diplet::rules::iu magic_via_area]
    set e [diplet::rules::iu mn_endcap_via]
    set pads {}
    set vias {}
    set lo {}
    set hi {}
    foreach stop $stops {
        set kind [lindex $stop 0]
        set k [expr {$kind in $metals ? [lsearch -exact $metals $kind] + 1 : 0}]
        if {$k == $n - 1} {
            if {[llength $stop] != 2} {refuse pin "$net stop '$stop' is not {$kind RECT}"}
            set a [rect_check pin "$net stop on $kind" [lindex $stop 1]]
            set v [via_in [vline $x [lindex $a 1] [lindex $a 3] $w] $a]
            if {$v eq ""} {
                refuse pin "$net pin at [um $x] misses its $kind [diplet::util::rect_um $a]"
            }
            lappend vias via$k $v
        } elseif {$k >= 1 && $k == $n - 2} {
            if {[llength $stop] != 3} {refuse pin "$net stop '$stop' is not {$kind BAR AWAY}"}
            lassign [rect_check pin "$net stop on $kind" [lindex $stop 1]] bx1 by1 bx2 by2
            set away [whole pin "$net stop's away height" [lindex $stop 2]]
            if {$x - $va / 2 < $bx1 || $x + $va / 2 > $bx2} {
                refuse pin "$net pin at [um $x] misses its $kind bar [diplet::util::rect_um [lindex $stop 1]]"
            }
            set cy [expr {($by1 + $by2) / 2}]
            set v [cut $x $cy]
            set need [min_length $w]
            set px1 [expr {$x - $w / 2}]
            if {$cy < $away} {
                set pad [list $px1 [expr {$by2 - $need}] [expr {$px1 + $w}] $by2]
            } else {
                set pad [list $px1 $by1 [expr {$px1 + $w}] [expr {$by1 + $need}]]
            }
            lappend pads m[expr {$k + 1}] $pad
            lappend vias via$k $v via[expr {$k + 1}] $v
        } elseif {$k == $n + 1} {
            if {[llength $stop] != 2} {refuse pin "$net stop '$stop' is not {$kind Y}"}
            set v [cut $x [whole pin "$net stop's height on $kind" [lindex $stop 1]]]
            lappend vias via$n $v
        } else {
            refuse pin "$net stop '$stop' does not land on the metal below, two below or above $layer"
        }
        lappend lo [lindex $v 1]
        lappend hi [lindex $v 3]
    }
    set lo [expr {[tcl::mathfunc::min {*}$lo] - $e}]
    set hi [expr {[tcl::mathfunc::max {*}$hi] + $e}]
    set need [min_length $w]
    if {$hi - $lo < $need} {
        set lo [expr {($lo + $hi - $need) / 2}]
        set hi [expr {$lo + $need}]
    }
    return [dict create line [vline $x $lo $hi $w] pads $pads vias $vias]
}

proc diplet::route::pin {net layer x w stops} {
    set plan [pin_check $net $layer $x $w $stops]
    foreach {l r} [dict get $plan pads] {wire $l $net $r}
    set rect [wire $layer $net [dict get $plan line]]
    foreach {vtype r} [dict get $plan vias] {via $vtype $net $r}
    return $rect
}

# ---- port labels --------------------------------------------------------------------------------------

# A label of NET on LAYER at the centre of RECT, on a square of that metal one via area wide.
# KIND port makes it a port (in call order); probe leaves it a plain label.
# Returns {rect RECT layer MAGIC-LAYER}.
proc diplet::route::port_label_check {net layer rect kind} {
    variable names
    net port_label $net
    if {![dict exists $names $layer]} {
        refuse port_label "layer '$layer' is not one of [join [dict keys $names] {, }]"
    }
    if {$kind ni {port probe}} {refuse port_label "kind '$kind' is not port or probe"}
    lassign [rect_check port_label "$net label rectangle" $rect] x1 y1 x2 y2
    set r [cut [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    return [dict create rect $r layer [dict get $names $layer]]
}

proc diplet::route::port_label {net layer rect kind} {
    set plan [port_label_check $net $layer $rect $kind]
    set r [wire $layer $net [dict get $plan rect]]
    if {$kind eq "port"} {
        diplet::util::label_ports [list [list $net [dict get $plan layer] {*}$r]]
    } else {
        box values {*}[lmap v $r {string cat $v i}]
        label $net c [dict get $plan layer]
        select clear
    }
    return $r
}
