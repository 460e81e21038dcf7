# ==========================================================================================
# util.tcl  parameter checks and Magic calls shared by generators
# ==========================================================================================

# The checks are pure Tcl and run in tclsh; the painting, placing and labelling calls run only
# inside Magic. Geometry is in internal units (5 nm) as {x1 y1 x2 y2}.

namespace eval diplet::util {
    # Cells made in this Magic session: name -> {params ... dict ...}. A second call with the
    # same parameters returns the same cell; other parameters under a used name are refused.
    variable made [dict create]
}

# ---- parameters (pure Tcl) ----------------------------------------------------------------

# Merge "key value ..." ARGV into the generator's DEFAULTS. A key without a value, an unknown
# key or an empty key list item is refused with a message that names it.
proc diplet::util::parse_params {who defaults argv} {
    if {[llength $argv] % 2 != 0} {
        set key [lindex $argv end]
        return -code error -errorcode {DIPLET PARAM} \
            "$who: $key has no value (parameters are given as key value pairs)"
    }
    set params $defaults
    foreach {key value} $argv {
        if {![dict exists $defaults $key]} {
            return -code error -errorcode {DIPLET PARAM} \
                "$who: unknown parameter '$key' (known: [join [dict keys $defaults] {, }])"
        }
        dict set params $key $value
    }
    return $params
}

# A number for a message: at most 4 decimals, no trailing zeros ("0.3", not 0.30000000000000004).
proc diplet::util::num {x} {
    set s [format %.4f $x]
    set s [string trimright [string trimright $s 0] .]
    if {$s eq "" || $s eq "-"} {set s 0}
    return $s
}

# A length in um: a finite number, on the 5 nm grid, at least MIN (when given). RULE names the
# limit in the message and NOTE, when given, says why. Returns the value as a double.
proc diplet::util::check_um {who key value {min {}} {rule {}} {note {}}} {
    if {$value eq "" || ![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        return -code error -errorcode {DIPLET PARAM} "$who: $key '$value' is not a number in um"
    }
    if {$value <= 0} {
        return -code error -errorcode {DIPLET PARAM} "$who: $key $value must be positive"
    }
    if {![diplet::rules::on_grid $value]} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: $key $value is off the 5 nm grid (SG13G2 Layout Rules Rev. 0.4, section 3.1)"
    }
    if {$min ne "" && $value < $min - 1e-9} {
        set msg "$who: $key $value is under $rule minimum [num $min]"
        if {$note ne ""} {append msg " ($note)"}
        return -code error -errorcode {DIPLET PARAM} $msg
    }
    return [expr {double($value)}]
}

# A whole number of at least MIN; UNIT words the count in the message (" active finger").
proc diplet::util::check_count {who key value min {unit {}}} {
    if {$value eq "" || ![string is entier -strict $value]} {
        return -code error -errorcode {DIPLET PARAM} "$who: $key '$value' is not a whole number"
    }
    if {$value < $min} {
        return -code error -errorcode {DIPLET PARAM} "$who: $key $value is under the minimum $min$unit"
    }
    return [expr {entier($value)}]
}

# One of CHOICES.
proc diplet::util::check_choice {who key value choices} {
    if {$value ni $choices} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: $key '$value' is not one of [join $choices {, }]"
    }
    return $value
}

# A name usable as a Magic cell, GDS structure or net: letters, digits and _ , not empty.
proc diplet::util::check_name {who key value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: $key '$value' is not a name (a letter, then letters, digits or _)"
    }
    return $value
}

# "1.25" -> "1p25", for cell names that carry their sizes.
proc diplet::util::tag {um} {
    set s [format %.3f $um]
    set s [string trimright [string trimright $s 0] .]
    return [string map {. p} $s]
}

# ---- geometry (pure Tcl) -----------------------------------------------------------------

# Bounding box of a list of shapes {layer x1 y1 x2 y2}.
proc diplet::util::bbox_of {shapes} {
    set first 1
    foreach s $shapes {
        lassign $s - a b c d
        if {$first} {
            lassign [list $a $b $c $d] x1 y1 x2 y2
            set first 0
        } else {
            if {$a < $x1} {set x1 $a}
            if {$b < $y1} {set y1 $b}
            if {$c > $x2} {set x2 $c}
            if {$d > $y2} {set y2 $d}
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Move shapes (or labels {name layer x1 y1 x2 y2}) by DX DY; FIRST is the index of x1.
proc diplet::util::shift {items dx dy {first 1}} {
    set out {}
    foreach s $items {
        set head [lrange $s 0 [expr {$first - 1}]]
        lassign [lrange $s $first end] a b c d
        lappend out [list {*}$head [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    return $out
}

# A rectangle in internal units as a list of um.
proc diplet::util::rect_um {r} {
    set out {}
    foreach v $r {lappend out [diplet::rules::iu_to_um $v]}
    return $out
}

# ---- Magic (only inside Magic) -------------------------------------------------------------

# Refuse a cell name that is taken by another cell; report whether the cell is already made
# with the same parameters (then the caller returns the recorded dict).
proc diplet::util::claim {who name params} {
    variable made
    if {[dict exists $made $name]} {
        if {[dict get $made $name params] eq $params} {
            return 1
        }
        return -code error -errorcode {DIPLET PARAM} \
            "$who: cell $name was already made with other parameters"
    }
    if {[cellname list exists $name] ne "0"} {
        return -code error -errorcode {DIPLET PARAM} \
            "$who: cell $name already exists and was not made by $who here"
    }
    return 0
}

proc diplet::util::recorded {name} {
    variable made
    return [dict get $made $name dict]
}

# Create the empty cell NAME in memory and make it the edit cell.
proc diplet::util::open_cell {name} {
    cellname create $name
    focus $name
    select clear
}

# Record a finished cell so that a later call with the same parameters returns it.
proc diplet::util::close_cell {name params dict} {
    variable made
    dict set made $name [dict create params $params dict $dict]
}

# Remove a half-drawn cell after an error, so nothing of it is saved or written.
proc diplet::util::drop_cell {name} {
    catch {load [lindex [cellname list topcells] 0] -silent}
    catch {cellname delete $name}
}

# A block's cell from its generator's NAME_defaults, NAME_check and NAME_draw procs; a failed
# draw drops the half-drawn cell.
proc diplet::util::draw_block {name argv} {
    set params [parse_params $name [diplet::cell::${name}_defaults] $argv]
    set params [diplet::cell::${name}_check $params]
    if {[catch {diplet::cell::${name}_draw $params} result opts]} {
        drop_cell $name
        return -options $opts $result
    }
    return $result
}

proc diplet::util::paint_shapes {shapes} {
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        box values ${x1}i ${y1}i ${x2}i ${y2}i
        paint $layer
    }
}

# Labels {name layer x1 y1 x2 y2}, made ports in list order.
proc diplet::util::label_ports {labels} {
    foreach l $labels {
        lassign $l name layer x1 y1 x2 y2
        box values ${x1}i ${y1}i ${x2}i ${y2}i
        label $name c $layer
        select clear
        select area label
        port make
        select clear
    }
}

# Place cell CHILD with its point (cx, cy) at (px, py) of the edit cell (internal units).
proc diplet::util::place {child cx cy px py} {
    box values ${px}i ${py}i ${px}i ${py}i
    getcell $child child ${cx}i ${cy}i parent ${px}i ${py}i
    select clear
}

# Make cell NAME the edit cell. The box is set afresh: Magic's port and select commands
# work on the box, which stays with the cell last loaded until it is set again.
proc diplet::util::focus {name} {
    load $name -silent
    box values 0i 0i 0i 0i
}

# Bounding box of cell NAME in internal units (makes it the edit cell).
proc diplet::util::cell_bbox {name} {
    focus $name
    select top cell
    set saved [units]
    units internal
    set b [box values]
    units {*}$saved
    select clear
    return $b
}

# Ports of the edit cell, in port order: {name layer x1 y1 x2 y2} (internal units).
proc diplet::util::cell_ports {} {
    box values 0i 0i 0i 0i
    set out {}
    set saved [units]
    units internal
    set idx [port first]
    while {$idx ne "" && $idx >= 0} {
        set name [port $idx name]
        findlabel $name
        set r [box values]
        select clear
        select area label
        set layer ""
        foreach item [lindex [what -list] 1] {
            lassign $item lname llayer
            if {$lname eq $name} {set layer $llayer; break}
        }
        select clear
        lappend out [list $name $layer {*}$r]
        set next [port next $idx]
        if {$next eq "" || $next == $idx} break
        set idx $next
    }
    units {*}$saved
    return $out
}

# The public proc of a leaf generator GEN in namespace NS, as the kit's generators split it:
# parameters over GEN_defaults, GEN_check (refuses and writes nothing), then GEN_draw into a new
# cell, which a failed draw removes again. A repeat call with the same parameters returns the cell
# already drawn; the same name with other parameters is refused (claim).
proc diplet::util::generate {gen ns argv} {
    set params [parse_params $gen [${ns}::${gen}_defaults] $argv]
    set params [${ns}::${gen}_check $params]
    set name [dict get $params name]
    if {[claim $gen $name $params]} {
        return [recorded $name]
    }
    if {[catch {${ns}::${gen}_draw $params} result opts]} {
        drop_cell $name
        return -options $opts $result
    }
    close_cell $name $params $result
    return $result
}
