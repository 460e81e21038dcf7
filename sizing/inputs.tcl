# ==========================================================================================
# inputs.tcl  specification inputs and shaper device sizes
# ==========================================================================================

set inputs [dict create]

# ---- specification -----------------------------------------------------------------------
dict set inputs vdd_v        1.2   ;# supply, 1.2 V devices only
dict set inputs rl_ohm       100   ;# differential antenna load
dict set inputs vpp_min_mv   600   ;# output swing floor on rl_ohm

# ---- bias, triangles and TPG -------------------------------------------------------------
# The PMOS replica biases the PMOS tail alone, because the PMOS pair's gates are fed from VSS.
dict set inputs iin_n_ua     800   ;# into IBN, the NMOS replica (the tail carries 6 times this)
dict set inputs iin_p_ua     225   ;# out of IBP, the PMOS replica
dict set inputs vtri_v       0.6   ;# triangle peak at the TPG output, VDD/2
dict set inputs ttri_ps      220   ;# nominal triangle, rise and fall
dict set inputs tau_ps       220   ;# delay chain, one triangle
dict set inputs tpg_cap_ff   100   ;# the TPG's own cap_cmim
dict set inputs tpg_ibn_ua   240   ;# into the TPG's IBN (discharge is 32 times this)
dict set inputs tpg_ibp_ua   240   ;# out of the TPG's IBP (charge is 24 times this)
dict set inputs t0_budget_ps 650   ;# tau + triangle at ss, wcs, 85 C, on the bias network's currents

# ---- shaper devices ----------------------------------------------------------------------
# Each MOS device is given as the schematic draws it: finger width, L and finger count, with the
# schematic's w equal to wf_um x ng. The kit's PSP model carries a different current in one wide
# finger than in many narrow ones, so the characterisation uses all three. The sizing step will not
# run while the shaper schematic differs from these values.

# pairs (Xn1, Xn2 and Xp1, Xp2)
dict set inputs pair_n_wf_um     5
dict set inputs pair_n_l_um      0.13
dict set inputs pair_n_ng        12
dict set inputs pair_p_wf_um     5
dict set inputs pair_p_l_um      0.13
dict set inputs pair_p_ng        24

# triode tails (Xtailn, Xtailp), copies of the replicas' tails at the same gate
dict set inputs tail_n_wf_um     5
dict set inputs tail_n_l_um      0.5
dict set inputs tail_n_ng        24
dict set inputs tail_p_wf_um     5
dict set inputs tail_p_l_um      0.5
dict set inputs tail_p_ng        24

# switch cascodes and power-down (Xswn gate EN, Xswp gate ENB)
dict set inputs sw_n_wf_um       5
dict set inputs sw_n_l_um        0.13
dict set inputs sw_n_ng          24
dict set inputs sw_p_wf_um       5
dict set inputs sw_p_l_um        0.13
dict set inputs sw_p_ng          48

# common-mode device (Xcmfb), VDD to the PMOS pair's source, gate VCM
dict set inputs cmfb_wf_um       5
dict set inputs cmfb_l_um        0.13
dict set inputs cmfb_ng          60

# NMOS replica (Xrepn_pair diode-connected at IBN, Xrepn_sw, Xrepn_tail)
dict set inputs repn_pair_wf_um  5
dict set inputs repn_pair_l_um   0.13
dict set inputs repn_pair_ng     4
dict set inputs repn_sw_wf_um    5
dict set inputs repn_sw_l_um     0.13
dict set inputs repn_sw_ng       4
dict set inputs repn_tail_wf_um  5
dict set inputs repn_tail_l_um   0.5
dict set inputs repn_tail_ng     4

# PMOS replica (Xrepp_pair diode-connected at IBP, Xrepp_sw, Xrepp_tail)
dict set inputs repp_pair_wf_um  5
dict set inputs repp_pair_l_um   0.13
dict set inputs repp_pair_ng     2
dict set inputs repp_sw_wf_um    5
dict set inputs repp_sw_l_um     0.13
dict set inputs repp_sw_ng       2
dict set inputs repp_tail_wf_um  5
dict set inputs repp_tail_l_um   0.5
dict set inputs repp_tail_ng     2

# ---- gate coupling (cap_cmim: XCcn1, XCcn2 and XCcp1, XCcp2) -----------------------------
dict set inputs cc_n_w_um    20
dict set inputs cc_n_l_um    20
dict set inputs cc_p_w_um    28
dict set inputs cc_p_l_um    28

return $inputs
