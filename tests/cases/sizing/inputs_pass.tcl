# Test case for tests/sizing.test (run.tcl exits 0): tests/cases/sizing/inputs.tcl with the PMOS pair
# at 96 fingers and the PMOS replica's pair at one finger (tests/cases/sizing/shaper_pass.spice), for
# which every check passes at ss -20 C. Not the design: the replica's pair is no longer 1/12 of a pair
# device.
set inputs [source [file join [file dirname [info script]] inputs.tcl]]
dict set inputs pair_p_ng 96
dict set inputs repp_pair_ng 1
return $inputs
