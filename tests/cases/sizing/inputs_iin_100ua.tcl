# Test case for tests/sizing.test (run.tcl exits 1): tests/cases/sizing/inputs.tcl with iin_n_ua and
# iin_p_ua at 100 uA, which give a tail of 2.4 mA, under the 3 mA that eq. 10 needs for 600 mV pp on
# 100 ohm. The sizes match tests/cases/sizing/shaper_ok.spice. Not the design.
set inputs [source [file join [file dirname [info script]] inputs.tcl]]
dict set inputs iin_n_ua 100
dict set inputs iin_p_ua 100
return $inputs
