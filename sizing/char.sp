* char.sp  shaper device characterisation at ss -20 C
* ==========================================================================================
* Every device takes the schematic's finger width, L and finger count from sizing.param, because
* the kit's PSP model carries a different current in one wide finger than in many narrow ones.
* Each device stands alone with its terminals on ideal sources, and the P half is written in |V|.
* ngspice goes on after a failed measurement, so the sizing code rejects any run with an error.

.include sizing.param
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp -20

* supply, on-device |Vds| at a lobe peak, sweep tops, AC frequency
.csparam vdd_v     = {vdd_v}
.csparam vds_on_v  = 0.1
.csparam vds_top_v = 0.6
.csparam vgs_top_v = {2*vdd_v}
.csparam fcg_hz    = 1e9

* The PMOS pair's gates are fed from VSS while FEED is high and hold that level through the pulse.
.csparam vgate_p_v = 0

Vvdd vdd 0 dc {vdd_v}

* ---- replicas (EN = VDD, ENB = 0) --------------------------------------------------------
Iinn vdd ibn dc {iin_n_ua*1e-6}
Xrepn_pair ibn ibn rn1 0 sg13_lv_nmos w={repn_pair_wf_um*repn_pair_ng*1e-6} l={repn_pair_l_um*1e-6} ng={repn_pair_ng}
Xrepn_sw rn1 vdd rn2 0 sg13_lv_nmos w={repn_sw_wf_um*repn_sw_ng*1e-6} l={repn_sw_l_um*1e-6} ng={repn_sw_ng}
Xrepn_tail rn2 ibn 0 0 sg13_lv_nmos w={repn_tail_wf_um*repn_tail_ng*1e-6} l={repn_tail_l_um*1e-6} ng={repn_tail_ng}
Iinp ibp 0 dc {iin_p_ua*1e-6}
Xrepp_pair ibp ibp rp1 vdd sg13_lv_pmos w={repp_pair_wf_um*repp_pair_ng*1e-6} l={repp_pair_l_um*1e-6} ng={repp_pair_ng}
Xrepp_sw rp1 0 rp2 vdd sg13_lv_pmos w={repp_sw_wf_um*repp_sw_ng*1e-6} l={repp_sw_l_um*1e-6} ng={repp_sw_ng}
Xrepp_tail rp2 ibp vdd vdd sg13_lv_pmos w={repp_tail_wf_um*repp_tail_ng*1e-6} l={repp_tail_l_um*1e-6} ng={repp_tail_ng}

* ---- N half, bulk at VSS -----------------------------------------------------------------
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

* ---- P half, bulk at VDD -----------------------------------------------------------------
* Sources are written s -> g and s -> d, so that every sweep is in |V|.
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

* the P on-device in its lobe: gate, source and drain at absolute levels
Vlp_s  lp_s 0    dc {vdd_v}
Vlp_g  lp_g 0    dc 0
Vlp_sd lp_s lp_d dc 0
Xlp lp_d lp_g lp_s vdd sg13_lv_pmos w={pair_p_wf_um*pair_p_ng*1e-6} l={pair_p_l_um*1e-6} ng={pair_p_ng}

Vcm_s  cm_s 0    dc {vdd_v}
Vcm_sg cm_s cm_g dc 0
Vcm_sd cm_s cm_d dc 0
Xcm cm_d cm_g cm_s vdd sg13_lv_pmos w={cmfb_wf_um*cmfb_ng*1e-6} l={cmfb_l_um*1e-6} ng={cmfb_ng}

Vqp_g qp_g 0 dc 0 ac 1
Vqp_d qp_d 0 dc 0
Vqp_s qp_s 0 dc {vdd_v}
Xqp qp_d qp_g qp_s vdd sg13_lv_pmos w={pair_p_wf_um*pair_p_ng*1e-6} l={pair_p_l_um*1e-6} ng={pair_p_ng}

* ---- coupling caps -----------------------------------------------------------------------
Vccn ccn 0 dc 0 ac 1
Xccn ccn 0 cap_cmim w={cc_n_w_um*1e-6} l={cc_n_l_um*1e-6}
Vccp ccp 0 dc 0 ac 1
Xccp ccp 0 cap_cmim w={cc_p_w_um*1e-6} l={cc_p_l_um*1e-6}

.control
set num_threads = 1
* Figures are kept in variables (set), because each analysis makes a new current plot.

* -- 1. replica levels
op
let x = v(ibn)
set vbn = "$&x"
let x = v(rn2)
set vdsr_n = "$&x"
let x = v(ibp)
set vbp = "$&x"
let x = vdd_v - v(rp2)
set vdsr_p = "$&x"

* -- 2. tails at rest
* Each tail sits at its replica's gate and drain levels. The P tail carries the fixed part I_tp
* of the PMOS half's current, and its |Vds| is then where it carries I_tp.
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

* -- 4. on-devices carrying I at |Vds| = vds_on_v, source on tail and switch
* The |Vgs| sweep goes to 2 VDD so that the figure exists where no gate could reach it.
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

* -- 5. common-mode device and the rest output level
* It carries I - I_tp at the fixed branch's drop, and its gate VCM is the output common mode.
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

* -- 6. P on-device with its gate at its lobe level, source on tail and switch
alter vlp_s dc = $vcsp
alter vlp_g dc = $&vgate_p_v
dc vlp_sd 0 $&vds_top_v 2m
let id = -i(vlp_sd)
let x = id[length(id) - 1] * 1e3
set ion_p_vss_top = "$&x"
meas dc m_ion_p_vss find id at=$&vds_on_v
let x = m_ion_p_vss * 1e3
set ion_p_vss = "$&x"
* the lobe point: drain at the rest output level
let x = $vcsp - $vcm_q
alter vlp_sd dc = $&x
op
let x = -i(vlp_sd) * 1e3
set ion_p_lobe = "$&x"

* -- 7. quiescent pair devices
* Each carries I/2 with its gate at its DC level and its drain at vcm_q.
alter vqn_g dc = $vbn
alter vqn_d dc = $vcm_q
dc vqn_s 0 $vbn 2m
let id = -i(vqn_d)
let half = $itn / 2
meas dc m_vs_q_n when id=half
set vs_q_n = "$&m_vs_q_n"
alter vqp_g dc = $&vgate_p_v
alter vqp_d dc = $vcm_q
dc vqp_s $&vgate_p_v $&vdd_v 2m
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
let x = $vs_q_p - $&vgate_p_v
set vgs_q_p = "$&x"

* -- 8. gate and coupling capacitance at the operating points of 7
* The model is quasi-static, so the figure does not depend on fcg_hz.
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

* -- figures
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
echo "ion_p_vss_ma = $ion_p_vss"
echo "ion_p_vss_top_ma = $ion_p_vss_top"
echo "ion_p_lobe_ma = $ion_p_lobe"
echo "idtop_tn_ma = $idtop_tn"
echo "idtop_swn_ma = $idtop_swn"
echo "idtop_on_n_ma = $idtop_on_n"
echo "idtop_tp_ma = $idtop_tp"
echo "idtop_swp_ma = $idtop_swp"
echo "idtop_on_p_ma = $idtop_on_p"
echo "idtop_cmfb_ma = $idtop_cmfb"
.endc
.end
