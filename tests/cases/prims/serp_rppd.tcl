# ==========================================================================================
# serp_rppd.tcl  size sweep: rppd serpentine for the serpentine bench
# ==========================================================================================
set serp [diplet::tile::serpentine name serp_rppd type rppd w_um 1 l_um 10 n 4 dummies 1]
file mkdir build/prims
set f [open build/prims/serp_rppd.param w]
puts $f "* serp_rppd's designed resistance at tt (ohm), from diplet::tile::serpentine's r_ohm:"
puts $f "* [dict get $serp n] segments of [dict get $serp r_segment_ohm] ohm (tests/cases/prims/serp_rppd.tcl)"
puts $f ".param serp_rppd_r_ohm = [format %.10g [dict get $serp r_ohm]]"
close $f
