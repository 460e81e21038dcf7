# diplet::sizing: the shaper's sizing equations and its stack characterisation (sizing.tcl)
package ifneeded diplet::sizing 0.2 [list source [file join $dir sizing.tcl]]
