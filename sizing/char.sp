Diplet shaper stack characterisation at ss -20 C (sizing/char.sp)
* Runs from the sizing run folder (build/sizing/), which holds the kit's .spiceinit and
* sizing.param, written by sizing/sizing.tcl from sizing/inputs.tcl. Nothing here is a size.
*
* Each device is measured alone, its terminals held by ideal sources, in the order the tail
* current meets them at a lobe peak, so that body effect is that of the stacked source:
*   N half: VSS -> N tail -> N switch -> N on-device;  P half: VDD -> P tail -> P switch -> P on-device
* Bulks are at the rails (N at VSS, P at VDD).
*
* Vdsat (model-independent): the |Vds| at which the drain current falls to sat_frac of its value at
* |Vds| = vref_v, at the same gate voltage. A tail or on-device carrying the tail current I at its
* Vdsat therefore has its gate where it carries I/sat_frac at vref_v; that gate is found first.
* Vsw: the |Vds| of a switch carrying I with its gate at the rail.
* Quiescent point (Vid = 0): each pair device carries I/2 at |Vds| = vds_q_v, half of what the tails
* and switches leave of VDD; V_OV there is |Vgs| - |Vth| (Vth from the kit model's operating point).
* idmax_*_ma: each device's current at the top of its sweep (gate at the rail or |Vgs| = VDD, |Vds| =
* vref_v), printed so that a device that cannot carry the tail current says by how much.
* Cg: total gate capacitance (AC, drain, source and bulk grounded), at the quiescent point and at
* the on-peak point; the sizing code takes the greater.
* ngspice goes on after a failed measurement, so the figures after it are not meaningful; the
* sizing code then rejects the whole run and names the missing figures.

.include sizing.param
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp -20

.csparam vdd_v = {vdd_v}
.csparam itail_a = {itail_ma*1e-3}
* definition of Vdsat: current at Vdsat is sat_frac of the current at vref_v
.csparam vref_v = 0.6
.csparam sat_frac = 0.95
* frequency of the gate-capacitance measurement (the pulse's band is 3 to 10 GHz; the model is
* quasi-static, so the figure does not depend on it)
.csparam fcg_hz = 1e9

Vvdd vdd 0 dc {vdd_v}

* ---- N half ---------------------------------------------------------------------------------
Vtn_s  tn_s 0    dc 0
Vtn_gs tn_g tn_s dc 0.6
Vtn_ds tn_d tn_s dc 0.6
Xtn tn_d tn_g tn_s 0 sg13_lv_nmos w={w_tn_um*1e-6} l={l_tn_um*1e-6} ng=1

Vswn_s  swn_s 0     dc 0
Vswn_g  swn_g 0     dc {vdd_v}
Vswn_ds swn_d swn_s dc 0.1
Xswn swn_d swn_g swn_s 0 sg13_lv_nmos w={w_swn_um*1e-6} l={l_swn_um*1e-6} ng=1

Vonn_s  onn_s 0     dc 0
Vonn_gs onn_g onn_s dc 0.6 ac 1
Vonn_ds onn_d onn_s dc 0.6
Xonn onn_d onn_g onn_s 0 sg13_lv_nmos w={w_n_um*1e-6} l={l_n_um*1e-6} ng=1

* ---- P half (sources written s -> g and s -> d so that every sweep is in |V|) -------------------
Vtp_s  tp_s 0    dc {vdd_v}
Vtp_sg tp_s tp_g dc 0.6
Vtp_sd tp_s tp_d dc 0.6
Xtp tp_d tp_g tp_s vdd sg13_lv_pmos w={w_tp_um*1e-6} l={l_tp_um*1e-6} ng=1

Vswp_s  swp_s 0     dc {vdd_v}
Vswp_g  swp_g 0     dc 0
Vswp_sd swp_s swp_d dc 0.1
Xswp swp_d swp_g swp_s vdd sg13_lv_pmos w={w_swp_um*1e-6} l={l_swp_um*1e-6} ng=1

Vonp_s  onp_s 0     dc {vdd_v}
Vonp_sg onp_s onp_g dc 0.6 ac 1
Vonp_sd onp_s onp_d dc 0.6
Xonp onp_d onp_g onp_s vdd sg13_lv_pmos w={w_p_um*1e-6} l={l_p_um*1e-6} ng=1

* ---- coupling caps, one of each half ---------------------------------------------------------
Vccn ccn 0 dc 0 ac 1
Xccn ccn 0 cap_cmim w={cc_n_w_um*1e-6} l={cc_n_l_um*1e-6}
Vccp ccp 0 dc 0 ac 1
Xccp ccp 0 cap_cmim w={cc_p_w_um*1e-6} l={cc_p_l_um*1e-6}

.control
set num_threads = 1
let tgt_a = itail_a / sat_frac
let half_a = itail_a / 2

* -- N tail: gate for I/sat_frac at vref_v, then Vdsat where it carries I
dc vtn_gs 0 $&vdd_v 1m
let id = -i(vtn_ds)
let x = vecmax(id) * 1e3
set idmax_tn = "$&x"
meas dc m_vg_tn when id=$&tgt_a
set vg_tn = "$&m_vg_tn"
alter vtn_gs dc = $vg_tn
dc vtn_ds 0 $&vref_v 0.5m
let id = -i(vtn_ds)
meas dc m_vdsat_tn when id=$&itail_a
set vdsat_tn = "$&m_vdsat_tn"

* -- N switch: source on the tail's Vdsat, gate at VDD
alter vswn_s dc = $vdsat_tn
dc vswn_ds 0 $&vref_v 0.5m
let id = -i(vswn_ds)
let x = vecmax(id) * 1e3
set idmax_swn = "$&x"
meas dc m_vsw_n when id=$&itail_a
set vsw_n = "$&m_vsw_n"

* -- N on-device: source on tail + switch
let vs_onn = $vdsat_tn + $vsw_n
alter vonn_s dc = $&vs_onn
alter vonn_ds dc = $&vref_v
dc vonn_gs 0 $&vdd_v 1m
let id = -i(vonn_ds)
let x = vecmax(id) * 1e3
set idmax_on_n = "$&x"
meas dc m_vgs_on_n when id=$&tgt_a
set vgs_on_n = "$&m_vgs_on_n"
alter vonn_gs dc = $vgs_on_n
dc vonn_ds 0 $&vref_v 0.5m
let id = -i(vonn_ds)
meas dc m_vdsat_on_n when id=$&itail_a
set vdsat_on_n = "$&m_vdsat_on_n"

* -- P tail
dc vtp_sg 0 $&vdd_v 1m
let id = -i(vtp_sd)
let x = vecmax(id) * 1e3
set idmax_tp = "$&x"
meas dc m_vg_tp when id=$&tgt_a
set vg_tp = "$&m_vg_tp"
alter vtp_sg dc = $vg_tp
dc vtp_sd 0 $&vref_v 0.5m
let id = -i(vtp_sd)
meas dc m_vdsat_tp when id=$&itail_a
set vdsat_tp = "$&m_vdsat_tp"

* -- P switch: source on VDD minus the tail's Vdsat, gate at 0 V
let vs_swp = vdd_v - $vdsat_tp
alter vswp_s dc = $&vs_swp
dc vswp_sd 0 $&vref_v 0.5m
let id = -i(vswp_sd)
let x = vecmax(id) * 1e3
set idmax_swp = "$&x"
meas dc m_vsw_p when id=$&itail_a
set vsw_p = "$&m_vsw_p"

* -- P on-device
let vs_onp = vdd_v - $vdsat_tp - $vsw_p
alter vonp_s dc = $&vs_onp
alter vonp_sd dc = $&vref_v
dc vonp_sg 0 $&vdd_v 1m
let id = -i(vonp_sd)
let x = vecmax(id) * 1e3
set idmax_on_p = "$&x"
meas dc m_vgs_on_p when id=$&tgt_a
set vgs_on_p = "$&m_vgs_on_p"
alter vonp_sg dc = $vgs_on_p
dc vonp_sd 0 $&vref_v 0.5m
let id = -i(vonp_sd)
meas dc m_vdsat_on_p when id=$&itail_a
set vdsat_on_p = "$&m_vdsat_on_p"

* -- Cg and Cc at the on-peak point (both on-devices carry I at their Vdsat)
alter vonn_ds dc = $vdsat_on_n
alter vonp_sd dc = $vdsat_on_p
ac lin 1 $&fcg_hz $&fcg_hz
let cg = abs(imag(i(vonn_gs))) / (2 * pi * fcg_hz) * 1e15
set cg_on_n = "$&cg"
let cg = abs(imag(i(vonp_sg))) / (2 * pi * fcg_hz) * 1e15
set cg_on_p = "$&cg"
let cg = abs(imag(i(vccn))) / (2 * pi * fcg_hz) * 1e15
set cc_n = "$&cg"
let cg = abs(imag(i(vccp))) / (2 * pi * fcg_hz) * 1e15
set cc_p = "$&cg"

* -- quiescent point: I/2 each at vds_q; a stack that leaves under 50 mV is held at 50 mV here
*    (the sizing code fails such a stack anyway)
let vds_q = (vdd_v - $vdsat_tn - $vsw_n - $vdsat_tp - $vsw_p) / 2
if vds_q < 0.05
  let vds_q = 0.05
end
set vds_q = "$&vds_q"
alter vonn_ds dc = $vds_q
alter vonp_sd dc = $vds_q
dc vonn_gs 0 $&vdd_v 1m
let id = -i(vonn_ds)
meas dc m_vgs_q_n when id=$&half_a
set vgs_q_n = "$&m_vgs_q_n"
dc vonp_sg 0 $&vdd_v 1m
let id = -i(vonp_sd)
meas dc m_vgs_q_p when id=$&half_a
set vgs_q_p = "$&m_vgs_q_p"
alter vonn_gs dc = $vgs_q_n
alter vonp_sg dc = $vgs_q_p
op
let vth = abs(@n.xonn.nsg13_lv_nmos[vth])
set vth_q_n = "$&vth"
let vth = abs(@n.xonp.nsg13_lv_pmos[vth])
set vth_q_p = "$&vth"
ac lin 1 $&fcg_hz $&fcg_hz
let cg = abs(imag(i(vonn_gs))) / (2 * pi * fcg_hz) * 1e15
set cg_q_n = "$&cg"
let cg = abs(imag(i(vonp_sg))) / (2 * pi * fcg_hz) * 1e15
set cg_q_p = "$&cg"

echo "temp_c = $temp"
echo "vg_tn_v = $vg_tn"
echo "vdsat_tn_v = $vdsat_tn"
echo "vsw_n_v = $vsw_n"
echo "vgs_on_n_v = $vgs_on_n"
echo "vdsat_on_n_v = $vdsat_on_n"
echo "vg_tp_v = $vg_tp"
echo "vdsat_tp_v = $vdsat_tp"
echo "vsw_p_v = $vsw_p"
echo "vgs_on_p_v = $vgs_on_p"
echo "vdsat_on_p_v = $vdsat_on_p"
echo "vds_q_v = $vds_q"
echo "vgs_q_n_v = $vgs_q_n"
echo "vth_q_n_v = $vth_q_n"
echo "vgs_q_p_v = $vgs_q_p"
echo "vth_q_p_v = $vth_q_p"
echo "cg_q_n_ff = $cg_q_n"
echo "cg_on_n_ff = $cg_on_n"
echo "cg_q_p_ff = $cg_q_p"
echo "cg_on_p_ff = $cg_on_p"
echo "cc_n_ff = $cc_n"
echo "cc_p_ff = $cc_p"
echo "idmax_tn_ma = $idmax_tn"
echo "idmax_swn_ma = $idmax_swn"
echo "idmax_on_n_ma = $idmax_on_n"
echo "idmax_tp_ma = $idmax_tp"
echo "idmax_swp_ma = $idmax_swp"
echo "idmax_on_p_ma = $idmax_on_p"
.endc
.end
