# Diplet shaper sizing: the specification's inputs and the design's choices, as one dict.
# Sourced by diplet::sizing::inputs_load, which returns the dict built here; nothing else in the
# project holds these numbers (generators read build/sizing.tcl, benches build/sizing.param).
# Units are in the key names. The shaper is the complementary source-coupled pair of
# "UWB CMOS Monocycle Pulse Generator", section IV-C, as drawn in the shaper schematic
# (cells/shaper/shaper.spice): replica-biased triode tails, a switch cascode on each tail for
# power-down, AC-coupled gates and a common-mode device in the PMOS tail.
# Devices are given as the schematic draws them: finger width (wf_um), L (l_um) and finger count
# (ng); the schematic's w is wf_um x ng. The kit's PSP model does not scale one wide finger like
# many narrow ones, so the characterisation uses these three as they are. The sizing step refuses
# to run when the schematic's w, l or ng of any device below differs (diplet::sizing::schematic_check).

set inputs [dict create]

# ---- specification ---------------------------------------------------------------------------
dict set inputs vdd_v        1.2   ;# supply, 1.2 V devices only
dict set inputs rl_ohm       100   ;# differential antenna load
dict set inputs vpp_min_mv   600   ;# output swing floor on rl_ohm

# ---- design choices: bias, triangles, TPG ----------------------------------------------------------
dict set inputs iin_n_ua     225   ;# into IBN, the NMOS replica (gives a tail of about 5 mA at tt)
dict set inputs iin_p_ua     225   ;# out of IBP, the PMOS replica
dict set inputs vtri_v       0.6   ;# triangle peak at the TPG output, VDD/2
dict set inputs ttri_ps      220   ;# nominal triangle, rise + fall (T0 budget at ss -20 C)
dict set inputs tau_ps       220   ;# delay chain: tau equals one triangle
dict set inputs tpg_cap_ff   100   ;# the TPG's own cap_cmim
dict set inputs tpg_imin_ma  0.3   ;# TPG charge-current range of the architecture (0.3 to 1 mA)
dict set inputs tpg_imax_ma  1.0

# ---- design choices: shaper devices (schematic instance in brackets) ----------------------------
# pairs: NMOS (Xn1, Xn2) and PMOS (Xp1, Xp2), each device
dict set inputs pair_n_wf_um     5
dict set inputs pair_n_l_um      0.13
dict set inputs pair_n_ng        12
dict set inputs pair_p_wf_um     5
dict set inputs pair_p_l_um      0.13
dict set inputs pair_p_ng        24
# triode tails (Xtailn, Xtailp): copies of the replicas' tails at the same gate
dict set inputs tail_n_wf_um     5
dict set inputs tail_n_l_um      0.5
dict set inputs tail_n_ng        24
dict set inputs tail_p_wf_um     5
dict set inputs tail_p_l_um      0.5
dict set inputs tail_p_ng        32    ;# two thirds of the PMOS tail; Xcmfb gives the rest
# switch cascodes, the power-down (Xswn gate EN, Xswp gate ENB)
dict set inputs sw_n_wf_um       5
dict set inputs sw_n_l_um        0.13
dict set inputs sw_n_ng          24
dict set inputs sw_p_wf_um       5
dict set inputs sw_p_l_um        0.13
dict set inputs sw_p_ng          48
# common-mode device (Xcmfb), VDD to the PMOS pair's source, gate VCM
dict set inputs cmfb_wf_um       5
dict set inputs cmfb_l_um        0.13
dict set inputs cmfb_ng          40
# NMOS replica (Xrepn_pair diode-connected at IBN, Xrepn_sw, Xrepn_tail)
dict set inputs repn_pair_wf_um  5
dict set inputs repn_pair_l_um   0.13
dict set inputs repn_pair_ng     1
dict set inputs repn_sw_wf_um    5
dict set inputs repn_sw_l_um     0.13
dict set inputs repn_sw_ng       1
dict set inputs repn_tail_wf_um  5
dict set inputs repn_tail_l_um   0.5
dict set inputs repn_tail_ng     1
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

# ---- design choices: gate coupling (cap_cmim, one per gate: XCcn1/2, XCcp1/2) ----------------------
dict set inputs cc_n_w_um    20
dict set inputs cc_n_l_um    20
dict set inputs cc_p_w_um    28
dict set inputs cc_p_l_um    28

return $inputs
