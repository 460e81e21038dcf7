* delay.sp  delay chain driving generator B's GO at ss 85 C
* ==========================================================================================

.include sizing.param
.include delay.spice
.include tpg.spice
.include bias.spice
.include mirrors.spice
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp 85

* ---- timing ------------------------------------------------------------------------------
* EN rises at ten and GO a settle delay later, as in sizing/tpg.sp. GO falls 2 ns after it
* rises, when generator B's triangle is over, to give the falling-edge delay. The delivered
* currents are read as GO starts to rise.
.param ten=1n tedge=50p tsettle=3.9n thigh=2n
.param tgo={ten + tsettle}
.csparam vmid_c  = {vdd_v / 2}
.csparam tgo_c   = {tgo}
.csparam tfall_c = {tgo + thigh}
.csparam tstop_c = {tgo + thigh + 1.5n}

* ---- supplies and drive ------------------------------------------------------------------
Vdd   vdd   0  {vdd_v}
Vss   vss   0  0
Ven   en    0  pwl(0 0 {ten} 0 {ten+tedge} {vdd_v})
Venb  enb   0  pwl(0 {vdd_v} {ten} {vdd_v} {ten+tedge} 0)
Vgo   go    0  pwl(0 0 {tgo} 0 {tgo+tedge} {vdd_v} {tgo+thigh} {vdd_v} {tgo+thigh+tedge} 0)

* ---- bias network and local mirrors ------------------------------------------------------
* Path b of the mirrors feeds the chain and generator B. A 0 V source in each delivered
* current reads it, positive in the direction the load takes it: into IBN, out of IBP.
* Paths a and s end on mid-rail sources so that their outputs do not float. Every path has
* branches of its own, so these ends do not change path b.
Xbias vdd   vss   en    enb   sinka sinkb sinks srca srcb srcs bias
Xmir  vdd   vss   en    enb   sinka sinkb sinks srca srcb srcs
+     mna   mpa   mnb   mpb   mns   mps   mirrors
Vnb   mnb   ibn   0
Vpb   ibp   mpb   0
Vna   mna   0     {vdd_v / 2}
Vpa   mpa   0     {vdd_v / 2}
Vns   mns   0     {vdd_v / 2}
Vps   mps   0     {vdd_v / 2}

* ---- chain and generator B ---------------------------------------------------------------
* The chain's starving gates share generator B's mirror gates, as in the block.
Xdl   vdd   vss   go   gob  en  enb  ibn  ibp  delay
Xb    vdd   vss   d    gob  en  enb  ibn  ibp  tpg

.control
set num_threads = 1
* Measure results are named m_* so that only the echoed figures read as name = value.
tran 1p $&tstop_c 0 5p

* -- delivered currents at GO
meas tran m_inb find i(vnb) at=tgo_c
meas tran m_ipb find i(vpb) at=tgo_c

* -- rising edge
meas tran m_tgr when v(go)=vmid_c rise=1 from=tgo_c to=tfall_c
meas tran m_tor when v(gob)=vmid_c rise=1 from=tgo_c to=tfall_c

* -- falling edge
meas tran m_tgf when v(go)=vmid_c fall=1 from=tfall_c to=tstop_c
meas tran m_tof when v(gob)=vmid_c fall=1 from=tfall_c to=tstop_c

* -- generator B fires
meas tran m_vdpk max v(d) from=tgo_c to=tfall_c

* -- figures
let tau_ps      = (m_tor - m_tgr) * 1e12
let tau_fall_ps = (m_tof - m_tgf) * 1e12
let dpeak_v     = m_vdpk
let ibn_ua      = m_inb * 1e6
let ibp_ua      = m_ipb * 1e6
echo "temp_c = $temp"
echo "delay_tau_ps = $&tau_ps"
echo "delay_tau_fall_ps = $&tau_fall_ps"
echo "delay_d_peak_v = $&dpeak_v"
echo "delay_ibn_used_ua = $&ibn_ua"
echo "delay_ibp_used_ua = $&ibp_ua"
.endc
.end
