# Diplet shaper sizing: the specification's inputs and the design's choices, as one dict.
# Sourced by diplet::sizing::inputs_load, which returns the dict built here; nothing else in the
# project holds these numbers (generators read build/sizing.tcl, benches build/sizing.param).
# Units are in the key names. The shaper is the complementary source-coupled pair of
# "UWB CMOS Monocycle Pulse Generator", section IV-C, with a power-down switch on each tail.

set inputs [dict create]

# ---- specification ---------------------------------------------------------------------------
dict set inputs vdd_v        1.2   ;# supply, 1.2 V devices only
dict set inputs rl_ohm       100   ;# differential antenna load
dict set inputs vpp_min_mv   600   ;# output swing floor on rl_ohm

# ---- design choices: currents and triangles ----------------------------------------------------
dict set inputs itail_ma     4.5   ;# typical tail current; the swing needs >= 3 mA at the worst corner
dict set inputs ttri_ps      220   ;# nominal triangle, rise + fall (T0 budget at ss -20 C)
dict set inputs tau_ps       220   ;# delay chain: tau equals one triangle
dict set inputs vtri_v       0.5   ;# triangle peak at the TPG output, about VDD/2 less its loading
dict set inputs tpg_cap_ff   100   ;# the TPG's own cap_cmim
dict set inputs tpg_imin_ma  0.3   ;# TPG charge-current range of the architecture (0.3 to 1 mA)
dict set inputs tpg_imax_ma  1.0

# ---- design choices: shaper devices (sg13_lv_nmos, sg13_lv_pmos) --------------------------------
dict set inputs w_n_um       60    ;# NMOS pair, each device
dict set inputs l_n_um       0.13
dict set inputs w_p_um       120   ;# PMOS pair, Wp = 2 Wn for a balanced trans-characteristic
dict set inputs l_p_um       0.13
dict set inputs w_tn_um      600   ;# NMOS tail current device
dict set inputs l_tn_um      1
dict set inputs w_tp_um      600   ;# PMOS tail current device
dict set inputs l_tp_um      1
dict set inputs w_swn_um     80    ;# NMOS power-down switch, gate EN (VDD awake)
dict set inputs l_swn_um     0.13
dict set inputs w_swp_um     160   ;# PMOS power-down switch, gate ENB (0 V awake)
dict set inputs l_swp_um     0.13

# ---- design choices: gate coupling (cap_cmim, one per gate) and DC levels ------------------------
dict set inputs cc_n_w_um    25    ;# about 1 pF: ten times the NMOS gate, so V_S stays near vtri
dict set inputs cc_n_l_um    25
dict set inputs cc_p_w_um    35    ;# about 2 pF: ten times the PMOS gate
dict set inputs cc_p_l_um    35
dict set inputs vgdc_n_v     0.7   ;# NMOS gates' DC level: high, as far as the on-gate peak allows
dict set inputs vgdc_p_v     0.1   ;# PMOS gates' DC level: low, as the on-device's gate stays there

return $inputs
