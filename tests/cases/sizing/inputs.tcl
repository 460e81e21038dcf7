# ==========================================================================================
# inputs.tcl  fixed sizing inputs for the tests
# ==========================================================================================
# The keys are those of sizing/inputs.tcl. The device sizes are the design's of 2026-12-22 (they
# match shaper_ok.spice) and stay fixed, so that the tests of equations and checks do not move when
# the design is tuned. Not the design.
set inputs [dict create]
dict set inputs vdd_v        1.2
dict set inputs rl_ohm       100
dict set inputs vpp_min_mv   600
dict set inputs iin_n_ua     225
dict set inputs iin_p_ua     225
dict set inputs vtri_v       0.6
dict set inputs ttri_ps      220
dict set inputs tau_ps       220
dict set inputs tpg_cap_ff   100
dict set inputs tpg_ibn_ua   240
dict set inputs tpg_ibp_ua   240
dict set inputs t0_budget_ps 650
dict set inputs pair_n_wf_um     5
dict set inputs pair_n_l_um      0.13
dict set inputs pair_n_ng        12
dict set inputs pair_p_wf_um     5
dict set inputs pair_p_l_um      0.13
dict set inputs pair_p_ng        24
dict set inputs tail_n_wf_um     5
dict set inputs tail_n_l_um      0.5
dict set inputs tail_n_ng        24
dict set inputs tail_p_wf_um     5
dict set inputs tail_p_l_um      0.5
dict set inputs tail_p_ng        32
dict set inputs sw_n_wf_um       5
dict set inputs sw_n_l_um        0.13
dict set inputs sw_n_ng          24
dict set inputs sw_p_wf_um       5
dict set inputs sw_p_l_um        0.13
dict set inputs sw_p_ng          48
dict set inputs cmfb_wf_um       5
dict set inputs cmfb_l_um        0.13
dict set inputs cmfb_ng          40
dict set inputs repn_pair_wf_um  5
dict set inputs repn_pair_l_um   0.13
dict set inputs repn_pair_ng     1
dict set inputs repn_sw_wf_um    5
dict set inputs repn_sw_l_um     0.13
dict set inputs repn_sw_ng       1
dict set inputs repn_tail_wf_um  5
dict set inputs repn_tail_l_um   0.5
dict set inputs repn_tail_ng     1
dict set inputs repp_pair_wf_um  5
dict set inputs repp_pair_l_um   0.13
dict set inputs repp_pair_ng     2
dict set inputs repp_sw_wf_um    5
dict set inputs repp_sw_l_um     0.13
dict set inputs repp_sw_ng       2
dict set inputs repp_tail_wf_um  5
dict set inputs repp_tail_l_um   0.5
dict set inputs repp_tail_ng     2
dict set inputs cc_n_w_um    20
dict set inputs cc_n_l_um    20
dict set inputs cc_p_w_um    28
dict set inputs cc_p_l_um    28
return $inputs
