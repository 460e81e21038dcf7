# Test case for tests/sizing.test: tests/cases/sizing/inputs.tcl with pair_n_ng not a number, so the
# inputs are refused.
set inputs [source [file join [file dirname [info script]] inputs.tcl]]
dict set inputs pair_n_ng twelve
return $inputs
