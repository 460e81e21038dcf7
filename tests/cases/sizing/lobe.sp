* lobe.sp  shaper schematic at its first lobe peak, ss -20 C
* ==========================================================================================

* tests/sizing.test copies the shaper schematic and sizing.param beside this deck.
.include sizing.param
.include shaper.spice
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp -20

.param vdd=1.2 ten=1n tedge=50p tgo=4.9n tlead=100p
.param tc={tgo + tlead}
.param ttri={ttri_ps*1e-12}
.csparam tc_c   = {tc}
.csparam tend_c = {tc + 2*ttri + 0.5e-9}

* ---- supplies and drive ---------------------------------------------------------------------
Vdd  vdd 0   {vdd}
Vss  vss 0   0
Ven  en  0   pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Venb enb 0   pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0)
Vgo  go  0   pwl(0 0 {tgo} 0 {tgo+tedge} {vdd})
Bibn vdd ibn i = {iin_n_ua*1e-6} * v(en) / {vdd}
Bibp ibp 0   i = {iin_p_ua*1e-6} * v(en) / {vdd}
Vc   c   0   pwl(0 0 {tc} 0 {tc+ttri/2} {vtri_v} {tc+ttri} 0)
Vd   d   0   pwl(0 0 {tc+ttri} 0 {tc+1.5*ttri} {vtri_v} {tc+2*ttri} 0)

Xdut vdd vss c d outp outn ibn ibp en enb go shaper
Rl   outp outn {rl_ohm}

.control
set num_threads = 1
save all @n.xdut.xp2.nsg13_lv_pmos[ids]
tran 1p 6.5n 0 5p

* -- first lobe peak
let vout = v(outp) - v(outn)
meas tran vmax max vout from=tc_c to=tend_c
let vnear = 0.999 * vmax
meas tran t_peak when vout=vnear rise=1 from=tc_c to=tend_c

* -- P on-device (Xp2, drain OUTP) at the peak
meas tran m_ion find @n.xdut.xp2.nsg13_lv_pmos[ids] at=t_peak
meas tran m_csp find v(xdut.csp) at=t_peak
meas tran m_outp find v(outp) at=t_peak
meas tran m_gp1 find v(xdut.gp1) at=t_peak
meas tran m_gp2 find v(xdut.gp2) at=t_peak
let ion_ma = m_ion * 1e3
let vsd_v = m_csp - m_outp
let vsg_v = m_csp - m_gp2
let lift_v = m_gp1 - m_gp2
echo "ion_bench_ma = $&ion_ma"
echo "vsd_bench_v = $&vsd_v"
echo "vsg_bench_v = $&vsg_v"
echo "gate_lift_v = $&lift_v"
.endc
.end
