Diplet shaper characterisation at ss -20 C (sizing/char.sp)
* Runs from the sizing run folder (build/sizing/), which holds the kit's .spiceinit and
* sizing.param, written by sizing/sizing.tcl from sizing/inputs.tcl. Nothing here is a size: every
* device takes the schematic's finger width, L and finger count (w = wf x ng, ng), as the kit's PSP
* model carries a different current in one wide finger than in many narrow ones.
*
* What is measured, in order (N half; the P half mirrors it, |V| everywhere):
* 1. replica: the NMOS replica stack of the shaper schematic (pair-replica diode at IBN, switch
*    replica with its gate at VDD, tail replica with its gate at IBN) fed with iin_n: its gate level
*    VBN and its tail's Vds. The PMOS replica likewise with iin_p out of IBP: VBP.
* 2. tail: the tail (all its fingers) at gate VBN and the replica tail's Vds carries the tail
*    current at rest, I. vds_tail_n_v is the Vds at which the tail carries I at gate VBN.
*    PMOS: the fixed tail carries I_tp at rest, the same way; the common-mode device carries the rest
*    of I (at DC the PMOS half carries the NMOS tail's current), so the P switch carries I_tp and the
*    P on-device carries I.
* 3. switch: |Vds| carrying its current with the gate at the rail, its source on the tail's Vds.
* 4. on-device: |Vgs| carrying I at |Vds| = vds_on_v (a lobe peak lets it into triode down to
*    0.1 V), its source on tail + switch. The sweep goes to 2 VDD so that the figure exists even
*    where the gate could never reach it; the sizing checks judge the gate against the rails.
* 5. common-mode device: |Vgs| carrying I - I_tp at the fixed branch's drop (tail + switch); its
*    gate is the output common mode at rest, vcm_q_v = VDD - that |Vgs|.
* 6. quiescent pair device: gate at its DC level (VBN / VBP), drain at vcm_q_v, source where it
*    carries I/2; V_OV = |Vgs| - |Vth| (Vth from the model's operating point) for eq. 9.
* 7. gate capacitance of each pair device (AC; drain, source and bulk held) at the quiescent
*    point and at the on-point of 4; the coupling caps at cap_wcs.
* idtop_*_ma: each device's current at the top of its sweep, printed so that a device that cannot
* carry its current says by how much. ion_p_vbp_*: the P on-device with its gate at VBP (its level
* in a lobe) and its source on the P tail + switch.
* ngspice goes on after a failed measurement, so the figures after it are not meaningful; the
* sizing code then rejects the whole run and names the missing figures.

.include sizing.param
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp -20

.csparam vdd_v = {vdd_v}
.csparam iin_n_a = {iin_n_ua*1e-6}
.csparam iin_p_a = {iin_p_ua*1e-6}
* |Vds| of an on-device at a lobe peak
.csparam vds_on_v = 0.1
* top of the |Vds| sweeps of tails and switches, and of the on-devices' |Vgs| sweeps
.csparam vds_top_v = 0.6
.csparam vgs_top_v = {2*vdd_v}
* frequency of the gate-capacitance measurement (the pulse's band is 3 to 10 GHz; the model is
* quasi-static, so the figure does not depend on it)
.csparam fcg_hz = 1e9

Vvdd vdd 0 dc {vdd_v}

* ---- replicas, as the schematic draws them (EN = VDD, ENB = 0 while awake) -------------------------
Iinn vdd ibn dc {iin_n_ua*1e-6}
Xrepn_pair ibn ibn rn1 0 sg13_lv_nmos w={repn_pair_wf_um*repn_pair_ng*1e-6} l={repn_pair_l_um*1e-6} ng={repn_pair_ng}
Xrepn_sw rn1 vdd rn2 0 sg13_lv_nmos w={repn_sw_wf_um*repn_sw_ng*1e-6} l={repn_sw_l_um*1e-6} ng={repn_sw_ng}
Xrepn_tail rn2 ibn 0 0 sg13_lv_nmos w={repn_tail_wf_um*repn_tail_ng*1e-6} l={repn_tail_l_um*1e-6} ng={repn_tail_ng}
Iinp ibp 0 dc {iin_p_ua*1e-6}
Xrepp_pair ibp ibp rp1 vdd sg13_lv_pmos w={repp_pair_wf_um*repp_pair_ng*1e-6} l={repp_pair_l_um*1e-6} ng={repp_pair_ng}
Xrepp_sw rp1 0 rp2 vdd sg13_lv_pmos w={repp_sw_wf_um*repp_sw_ng*1e-6} l={repp_sw_l_um*1e-6} ng={repp_sw_ng}
Xrepp_tail rp2 ibp vdd vdd sg13_lv_pmos w={repp_tail_wf_um*repp_tail_ng*1e-6} l={repp_tail_l_um*1e-6} ng={repp_tail_ng}

* ---- N half: each device alone, terminals on ideal sources, bulk at VSS --------------------------
Vtn_g tn_g 0 dc 0
Vtn_d tn_d 0 dc 0
Xtn tn_d tn_g 0 0 sg13_lv_nmos w={tail_n_wf_um*tail_n_ng*1e-6} l={tail_n_l_um*1e-6} ng={tail_n_ng}

Vswn_s  swn_s 0     dc 0
Vswn_g  swn_g 0     dc {vdd_v}
Vswn_ds swn_d swn_s dc 0
Xswn swn_d swn_g swn_s 0 sg13_lv_nmos w={sw_n_wf_um*sw_n_ng*1e-6} l={sw_n_l_um*1e-6} ng={sw_n_ng}

Vonn_s  onn_s 0     dc 0
Vonn_gs onn_g onn_s dc 0 ac 1
Vonn_ds onn_d onn_s dc 0
Xonn onn_d onn_g onn_s 0 sg13_lv_nmos w={pair_n_wf_um*pair_n_ng*1e-6} l={pair_n_l_um*1e-6} ng={pair_n_ng}

Vqn_g qn_g 0 dc 0 ac 1
Vqn_d qn_d 0 dc 0
Vqn_s qn_s 0 dc 0
Xqn qn_d qn_g qn_s 0 sg13_lv_nmos w={pair_n_wf_um*pair_n_ng*1e-6} l={pair_n_l_um*1e-6} ng={pair_n_ng}

* ---- P half (sources written s -> g and s -> d so that every sweep is in |V|), bulk at VDD ---------
Vtp_s  tp_s 0    dc {vdd_v}
Vtp_sg tp_s tp_g dc 0
Vtp_sd tp_s tp_d dc 0
Xtp tp_d tp_g tp_s vdd sg13_lv_pmos w={tail_p_wf_um*tail_p_ng*1e-6} l={tail_p_l_um*1e-6} ng={tail_p_ng}

Vswp_s  swp_s 0     dc {vdd_v}
Vswp_g  swp_g 0     dc 0
Vswp_sd swp_s swp_d dc 0
Xswp swp_d swp_g swp_s vdd sg13_lv_pmos w={sw_p_wf_um*sw_p_ng*1e-6} l={sw_p_l_um*1e-6} ng={sw_p_ng}

Vonp_s  onp_s 0     dc {vdd_v}
Vonp_sg onp_s onp_g dc 0 ac 1
Vonp_sd onp_s onp_d dc 0
Xonp onp_d onp_g onp_s vdd sg13_lv_pmos w={pair_p_wf_um*pair_p_ng*1e-6} l={pair_p_l_um*1e-6} ng={pair_p_ng}

* the P on-device with its gate at VBP (absolute), source on the P tail + switch
Vbp_s  bp_s 0    dc {vdd_v}
Vbp_g  bp_g 0    dc 0
Vbp_sd bp_s bp_d dc 0
Xbp bp_d bp_g bp_s vdd sg13_lv_pmos w={pair_p_wf_um*pair_p_ng*1e-6} l={pair_p_l_um*1e-6} ng={pair_p_ng}

Vcm_s  cm_s 0    dc {vdd_v}
Vcm_sg cm_s cm_g dc 0
Vcm_sd cm_s cm_d dc 0
Xcm cm_d cm_g cm_s vdd sg13_lv_pmos w={cmfb_wf_um*cmfb_ng*1e-6} l={cmfb_l_um*1e-6} ng={cmfb_ng}

Vqp_g qp_g 0 dc 0 ac 1
Vqp_d qp_d 0 dc 0
Vqp_s qp_s 0 dc {vdd_v}
Xqp qp_d qp_g qp_s vdd sg13_lv_pmos w={pair_p_wf_um*pair_p_ng*1e-6} l={pair_p_l_um*1e-6} ng={pair_p_ng}

* ---- coupling caps, one of each half ---------------------------------------------------------
Vccn ccn 0 dc 0 ac 1
Xccn ccn 0 cap_cmim w={cc_n_w_um*1e-6} l={cc_n_l_um*1e-6}
Vccp ccp 0 dc 0 ac 1
Xccp ccp 0 cap_cmim w={cc_p_w_um*1e-6} l={cc_p_l_um*1e-6}

.control
set num_threads = 1
* figures are kept in variables (set), as each analysis makes a new current plot

* -- 1. replicas
op
let x = v(ibn)
set vbn = "$&x"
let x = v(rn2)
set vdsr_n = "$&x"
let x = v(ibp)
set vbp = "$&x"
let x = vdd_v - v(rp2)
set vdsr_p = "$&x"

* -- 2. tails at rest: gate on the replica's, drain on the replica tail's Vds
alter vtn_g dc = $vbn
alter vtn_d dc = $vdsr_n
let x = vdd_v - $vbp
set vsg_tp = "$&x"
alter vtp_sg dc = $vsg_tp
alter vtp_sd dc = $vdsr_p
op
let x = -i(vtn_d)
set itn = "$&x"
let x = -i(vtp_sd)
set itp = "$&x"
dc vtn_d 0 $&vds_top_v 2m
let id = -i(vtn_d)
let x = id[length(id) - 1] * 1e3
set idtop_tn = "$&x"
meas dc m_vds_tail_n when id=$itn
set vds_tail_n = "$&m_vds_tail_n"
dc vtp_sd 0 $&vds_top_v 2m
let id = -i(vtp_sd)
let x = id[length(id) - 1] * 1e3
set idtop_tp = "$&x"
meas dc m_vds_tail_p when id=$itp
set vds_tail_p = "$&m_vds_tail_p"

* -- 3. switches, gate at the rail, source on the tail
alter vswn_s dc = $vds_tail_n
dc vswn_ds 0 $&vds_top_v 2m
let id = -i(vswn_ds)
let x = id[length(id) - 1] * 1e3
set idtop_swn = "$&x"
meas dc m_vsw_n when id=$itn
set vsw_n = "$&m_vsw_n"
let x = vdd_v - $vds_tail_p
alter vswp_s dc = $&x
dc vswp_sd 0 $&vds_top_v 2m
let id = -i(vswp_sd)
let x = id[length(id) - 1] * 1e3
set idtop_swp = "$&x"
meas dc m_vsw_p when id=$itp
set vsw_p = "$&m_vsw_p"

* -- 4. on-devices carry I at |Vds| = vds_on_v, source on tail + switch
let x = $vds_tail_n + $vsw_n
alter vonn_s dc = $&x
alter vonn_ds dc = $&vds_on_v
dc vonn_gs 0 $&vgs_top_v 4m
let id = -i(vonn_ds)
let x = id[length(id) - 1] * 1e3
set idtop_on_n = "$&x"
meas dc m_vgs_on_n when id=$itn
set vgs_on_n = "$&m_vgs_on_n"
let x = vdd_v - $vds_tail_p - $vsw_p
set vcsp = "$&x"
alter vonp_s dc = $vcsp
alter vonp_sd dc = $&vds_on_v
dc vonp_sg 0 $&vgs_top_v 4m
let id = -i(vonp_sd)
let x = id[length(id) - 1] * 1e3
set idtop_on_p = "$&x"
meas dc m_vgs_on_p when id=$itn
set vgs_on_p = "$&m_vgs_on_p"
* the P on-device with its gate at VBP: current at |Vds| = vds_on_v and at vds_top_v
alter vbp_s dc = $vcsp
alter vbp_g dc = $vbp
dc vbp_sd 0 $&vds_top_v 2m
let id = -i(vbp_sd)
let x = id[length(id) - 1] * 1e3
set ion_p_vbp_top = "$&x"
meas dc m_ion_p_vbp find id at=$&vds_on_v
let x = m_ion_p_vbp * 1e3
set ion_p_vbp = "$&x"

* -- 5. common-mode device: I - I_tp at the fixed branch's drop; its gate is the rest output level
let x = $vds_tail_p + $vsw_p
alter vcm_sd dc = $&x
dc vcm_sg 0 $&vdd_v 4m
let id = -i(vcm_sd)
let x = id[length(id) - 1] * 1e3
set idtop_cmfb = "$&x"
let icm = $itn - $itp
meas dc m_vsg_cmfb when id=icm
set vsg_cmfb = "$&m_vsg_cmfb"
let x = vdd_v - $vsg_cmfb
set vcm_q = "$&x"

* -- 6. quiescent pair devices: gate at the DC level, drain at vcm_q, I/2
alter vqn_g dc = $vbn
alter vqn_d dc = $vcm_q
dc vqn_s 0 $vbn 2m
let id = -i(vqn_d)
let half = $itn / 2
meas dc m_vs_q_n when id=half
set vs_q_n = "$&m_vs_q_n"
alter vqp_g dc = $vbp
alter vqp_d dc = $vcm_q
dc vqp_s $vbp $&vdd_v 2m
let id = i(vqp_d)
let half = $itn / 2
meas dc m_vs_q_p when id=half
set vs_q_p = "$&m_vs_q_p"
alter vqn_s dc = $vs_q_n
alter vqp_s dc = $vs_q_p
alter vonn_gs dc = $vgs_on_n
alter vonp_sg dc = $vgs_on_p
op
let x = abs(@n.xqn.nsg13_lv_nmos[vth])
set vth_q_n = "$&x"
let x = abs(@n.xqp.nsg13_lv_pmos[vth])
set vth_q_p = "$&x"
let x = $vbn - $vs_q_n
set vgs_q_n = "$&x"
let x = $vs_q_p - $vbp
set vgs_q_p = "$&x"

* -- 7. gate and coupling capacitance (same operating points as the op above)
ac lin 1 $&fcg_hz $&fcg_hz
let x = abs(imag(i(vqn_g))) / (2 * pi * fcg_hz) * 1e15
set cg_q_n = "$&x"
let x = abs(imag(i(vonn_gs))) / (2 * pi * fcg_hz) * 1e15
set cg_on_n = "$&x"
let x = abs(imag(i(vqp_g))) / (2 * pi * fcg_hz) * 1e15
set cg_q_p = "$&x"
let x = abs(imag(i(vonp_sg))) / (2 * pi * fcg_hz) * 1e15
set cg_on_p = "$&x"
let x = abs(imag(i(vccn))) / (2 * pi * fcg_hz) * 1e15
set cc_n = "$&x"
let x = abs(imag(i(vccp))) / (2 * pi * fcg_hz) * 1e15
set cc_p = "$&x"

let x = $itn * 1e3
set itn_ma = "$&x"
let x = $itp * 1e3
set itp_ma = "$&x"
echo "temp_c = $temp"
echo "vds_on_v = $&vds_on_v"
echo "vbn_v = $vbn"
echo "vds_rep_tail_n_v = $vdsr_n"
echo "itail_n_ma = $itn_ma"
echo "vds_tail_n_v = $vds_tail_n"
echo "vsw_n_v = $vsw_n"
echo "vgs_on_n_v = $vgs_on_n"
echo "vbp_v = $vbp"
echo "vds_rep_tail_p_v = $vdsr_p"
echo "itail_p_ma = $itp_ma"
echo "vds_tail_p_v = $vds_tail_p"
echo "vsw_p_v = $vsw_p"
echo "vgs_on_p_v = $vgs_on_p"
echo "vsg_cmfb_v = $vsg_cmfb"
echo "vcm_q_v = $vcm_q"
echo "vs_q_n_v = $vs_q_n"
echo "vgs_q_n_v = $vgs_q_n"
echo "vth_q_n_v = $vth_q_n"
echo "vs_q_p_v = $vs_q_p"
echo "vgs_q_p_v = $vgs_q_p"
echo "vth_q_p_v = $vth_q_p"
echo "cg_q_n_ff = $cg_q_n"
echo "cg_on_n_ff = $cg_on_n"
echo "cg_q_p_ff = $cg_q_p"
echo "cg_on_p_ff = $cg_on_p"
echo "cc_n_ff = $cc_n"
echo "cc_p_ff = $cc_p"
echo "ion_p_vbp_ma = $ion_p_vbp"
echo "ion_p_vbp_top_ma = $ion_p_vbp_top"
echo "idtop_tn_ma = $idtop_tn"
echo "idtop_swn_ma = $idtop_swn"
echo "idtop_on_n_ma = $idtop_on_n"
echo "idtop_tp_ma = $idtop_tp"
echo "idtop_swp_ma = $idtop_swp"
echo "idtop_on_p_ma = $idtop_on_p"
echo "idtop_cmfb_ma = $idtop_cmfb"
.endc
.end
