# Test case for tests/sizing.test (run.tcl exits 1): a tail current of 1 mA, under the 3 mA that eq. 10
# needs for 600 mV pp on 100 ohm, with P devices wide enough that the ss -20 C characterisation
# completes. Not the design.
set inputs [dict create]
dict set inputs vdd_v        1.2
dict set inputs rl_ohm       100
dict set inputs vpp_min_mv   600
dict set inputs itail_ma     1
dict set inputs ttri_ps      220
dict set inputs tau_ps       220
dict set inputs vtri_v       0.5
dict set inputs tpg_cap_ff   100
dict set inputs tpg_imin_ma  0.3
dict set inputs tpg_imax_ma  1.0
dict set inputs w_n_um       60
dict set inputs l_n_um       0.13
dict set inputs w_p_um       600
dict set inputs l_p_um       0.13
dict set inputs w_tn_um      600
dict set inputs l_tn_um      1
dict set inputs w_tp_um      600
dict set inputs l_tp_um      1
dict set inputs w_swn_um     80
dict set inputs l_swn_um     0.13
dict set inputs w_swp_um     2000
dict set inputs l_swp_um     0.13
dict set inputs cc_n_w_um    25
dict set inputs cc_n_l_um    25
dict set inputs cc_p_w_um    35
dict set inputs cc_p_l_um    35
dict set inputs vgdc_n_v     0.7
dict set inputs vgdc_p_v     0.1
return $inputs
