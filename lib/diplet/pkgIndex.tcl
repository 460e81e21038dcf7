# Package index of Diplet (written with the package; `pkg_mkIndex` is not used).
package ifneeded diplet 0.1 [list source [file join $dir diplet.tcl]]
