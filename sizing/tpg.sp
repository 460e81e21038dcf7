* tpg.sp  triangle generator on the extracted shaper at ss 85 C
* ==========================================================================================

.include sizing.param
.include tpg.spice
.include shaper.spice
.include bias.spice
.include mirrors.spice
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp 85

* KLU, as in the project's sign-off configuration: the extracted shaper's matrix is large
.option klu

* ---- timing ------------------------------------------------------------------------------
* EN rises at ten and GO a settle delay later, as on the TPG testbench. The delivered currents
* are read as GO starts to rise.
.param ten=1n tedge=50p tsettle=3.9n
.param tgo={ten + tsettle}
.csparam tread_c = {tgo}
.csparam tgo_c   = {tgo + tedge/2}
.csparam tend_c  = {tgo + 2n}

* ---- supplies and drive ------------------------------------------------------------------
* Generator A (xa) has a supply of its own (vdda). The bias network and the mirrors take the
* shared supply, so that vdda carries only what the generator itself draws.
Vdd   vdd   0  {vdd_v}
Vdda  vdda  0  {vdd_v}
Vss   vss   0  0
Ven   en    0  pwl(0 0 {ten} 0 {ten+tedge} {vdd_v})
Venb  enb   0  pwl(0 {vdd_v} {ten} {vdd_v} {ten+tedge} 0)
Vgo   go    0  pwl(0 0 {tgo} 0 {tgo+tedge} {vdd_v})

* ---- bias network and local mirrors ------------------------------------------------------
* Paths a, b and s of the mirrors feed generator A, generator B and the shaper. A 0 V source
* in each delivered current reads it, positive in the direction the load takes it: into IBN,
* out of IBP.
Xbias vdd   vss   en    enb   sinka sinkb sinks srca srcb srcs bias
Xmir  vdd   vss   en    enb   sinka sinkb sinks srca srcb srcs
+     mna   mpa   mnb   mpb   mns   mps   mirrors
Vna   mna   ibna  0
Vpa   ibpa  mpa   0
Vnb   mnb   ibnb  0
Vpb   ibpb  mpb   0
Vns   mns   ibn   0
Vps   ibp   mps   0

* ---- generators and load -----------------------------------------------------------------
* Generator B keeps GO low, so it holds D at VSS as the block does before B starts.
Xa    vdda vss c go  en enb ibna ibpa tpg
Xb    vdd  vss d vss en enb ibnb ibpb tpg
Xsh   vdd  vss c d outp outn ibn ibp en enb go shaper
Rl    outp outn {rl_ohm}

.control
set num_threads = 1
* Measure results are named m_* so that only the echoed figures read as name = value.
tran 1p 7n 0 5p
let vout = v(c)

* -- delivered currents at GO
meas tran m_ina find i(vna) at=tread_c
meas tran m_ipa find i(vpa) at=tread_c
meas tran m_ins find i(vns) at=tread_c
meas tran m_ips find i(vps) at=tread_c

* -- triangle
meas tran m_vpk max vout from=tgo_c to=tend_c
meas tran m_tpk max_at vout from=tgo_c to=tend_c
let v10 = 0.1 * m_vpk
let v20 = 0.2 * m_vpk
let v60 = 0.6 * m_vpk
meas tran m_t10r when vout=v10 rise=1 from=tgo_c to=m_tpk
meas tran m_t10f when vout=v10 fall=1 from=m_tpk to=tend_c

* -- charge per volt over the rise
meas tran m_t20 when vout=v20 rise=1 from=tgo_c to=m_tpk
meas tran m_t60 when vout=v60 rise=1 from=tgo_c to=m_tpk
meas tran m_qa integ i(vdda) from=m_t20 to=m_t60

* -- figures
let peak_v  = m_vpk
let rise_ps = (m_tpk - m_t10r) * 1e12
let fall_ps = (m_t10f - m_tpk) * 1e12
let width_ps = (m_t10f - m_t10r) * 1e12
let q_pc    = -m_qa * 1e12
let dv_v    = v60 - v20
let dt_ps   = (m_t60 - m_t20) * 1e12
let ibn_ua      = m_ina * 1e6
let ibp_ua      = m_ipa * 1e6
let shaper_n_ua = m_ins * 1e6
let shaper_p_ua = m_ips * 1e6
echo "temp_c = $temp"
echo "tpg_peak_v = $&peak_v"
echo "tpg_rise_ps = $&rise_ps"
echo "tpg_fall_ps = $&fall_ps"
echo "tpg_width_ps = $&width_ps"
echo "tpg_q_rise_pc = $&q_pc"
echo "tpg_dv_rise_v = $&dv_v"
echo "tpg_dt_rise_ps = $&dt_ps"
echo "tpg_ibn_used_ua = $&ibn_ua"
echo "tpg_ibp_used_ua = $&ibp_ua"
echo "iin_n_used_ua = $&shaper_n_ua"
echo "iin_p_used_ua = $&shaper_p_ua"
.endc
.end
