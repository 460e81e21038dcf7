* ================================================================================================
* shaper.sp  shaper testbench on 100 ohm, ideal triangle drive
* ================================================================================================

* ---- timing --------------------------------------------------------------------------------------
* EN rises at ten and GO a settle delay later. The triangle on C starts tlead after GO's edge,
* which must be later than the feed's turn-off (feed_off_ps), and the one on D follows it.
* The input currents stand in for the bias network's local mirrors. They follow EN and are drawn
* from VDD, as those mirrors will be, so the VDD figures include them.
.param ten=1n tedge=50p tsettle=3.9n tlead=150p
.param tgo={ten + tsettle}
.param tc={tgo + tlead}
.param ttri={ttri_ps*1e-12}
.param tend={tc + 2*ttri}
.csparam vdd_c = {vdd}
.csparam vtri_c = {vtri_v}
.csparam ten_c = {ten + tedge/2}
.csparam tgo_c = {tgo + tedge/2}
.csparam tc_c = {tc}
.csparam ttri_c = {ttri}
.csparam tend_c = {tend}

* ---- supplies and drive -------------------------------------------------------------------------
Vdd   vdd    0  {vdd}
Vss   vss    0  0
Ven   en     0  dc 0      pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Venb  enb    0  dc {vdd}  pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0)
Vgo   go     0  dc 0      pwl(0 0 {tgo} 0 {tgo+tedge} {vdd})
Bibn  vdd    ibn  i = {iin_n_ua*1e-6} * v(en) / {vdd}
Bibp  ibp    0    i = {iin_p_ua*1e-6} * v(en) / {vdd}
Vc    c      0  pwl(0 0 {tc} 0 {tc+ttri/2} {vtri_v} {tc+ttri} 0)
Vd    d      0  pwl(0 0 {tc+ttri} 0 {tc+1.5*ttri} {vtri_v} {tc+2*ttri} 0)

Xdut vdd vss c d outp outn ibn ibp en enb go shaper
Rl   outp outn {rl_ohm}

.control
set num_threads = 1

* sleep: the operating point with EN low
op
let isleep_ua = -i(vdd) * 1e6
echo "isleep_ua = $&isleep_ua"

* awake and settled: EN high, GO low
alter ven dc = vdd_c
alter venb dc = 0
op
set awake = $curplot
setplot const
let gn1_dc = {$awake}.v(xdut.gn1)
let gn2_dc = {$awake}.v(xdut.gn2)
let gp1_dc = {$awake}.v(xdut.gp1)
let gp2_dc = {$awake}.v(xdut.gp2)

tran 1p 6.6n 0 5p
let vout = v(outp) - v(outn)
let avout = abs(vout)
let pend = tend_c + 1e-9

* lobes in time order
meas tran vmax max vout from=tc_c to=pend
meas tran vmin min vout from=tc_c to=pend
let vpos99 = 0.99 * vmax
let vneg99 = 0.99 * vmin
meas tran t_pos when vout=vpos99 rise=1 from=tc_c to=pend
meas tran t_neg when vout=vneg99 fall=1 from=tc_c to=pend
let vpk = max(vmax, -vmin)
let thr = 0.1 * vpk
meas tran t_first when avout=thr rise=1 from=tc_c to=pend
meas tran t_last when avout=thr cross=last from=tc_c to=pend
let tres = tend_c + 0.3e-9
meas tran vres max avout from=tres to=pend
* an output that stays over 10% of peak runs T0 to the end of the window
if vres > thr
  let t_last = pend
end
let t0_ps = (t_last - t_first) * 1e12
let residual_mv = vres * 1e3
let vpp_mv = (vmax - vmin) * 1e3
let lobe_ratio = vmax / (-vmin)
if t_pos < t_neg
  let lobe1_mv = vmax * 1e3
  let lobe2_mv = -vmin * 1e3
else
  let lobe1_mv = -vmin * 1e3
  let lobe2_mv = vmax * 1e3
end

* tail |Vds| at each lobe peak
meas tran vtn_pos find v(xdut.tn) at=t_pos
meas tran vtn_neg find v(xdut.tn) at=t_neg
meas tran vtp_pos find v(xdut.tp) at=t_pos
meas tran vtp_neg find v(xdut.tp) at=t_neg

* output common mode and awake current before the pulse
let tpre = tgo_c - 0.4e-9
meas tran vop find v(outp) at=tpre
meas tran von find v(outn) at=tpre
meas tran iawake avg i(vdd) from=tpre to=tgo_c

* feed off: GO at 50% to FEED under 10% and FEEDB over 90% of VDD
let v10 = 0.1 * vdd_c
let v90 = 0.9 * vdd_c
meas tran t_feed when v(xdut.feed)=v10 fall=1 from=tgo_c
meas tran t_feedb when v(xdut.feedb)=v90 rise=1 from=tgo_c
let feed_off_ps = (max(t_feed, t_feedb) - tgo_c) * 1e12

* held gate levels at the start of the first triangle against the settled levels
meas tran gn1_go find v(xdut.gn1) at=tc_c
meas tran gn2_go find v(xdut.gn2) at=tc_c
meas tran gp1_go find v(xdut.gp1) at=tc_c
meas tran gp2_go find v(xdut.gp2) at=tc_c
let hold_n = max(abs(gn1_go - gn1_dc), abs(gn2_go - gn2_dc))
let hold_p = max(abs(gp1_go - gp1_dc), abs(gp2_go - gp2_dc))
let hold_error_mv = max(hold_n, hold_p) * 1e3
let hold_n_mv = hold_n * 1e3
let hold_p_mv = hold_p * 1e3
echo "hold_n_mv = $&hold_n_mv"
echo "hold_p_mv = $&hold_p_mv"

* gates of the first triangle 300 ps after it ends, under their settled levels
let tund = tc_c + ttri_c + 300e-12
meas tran gn1_u find v(xdut.gn1) at=tund
meas tran gp1_u find v(xdut.gp1) at=tund
let gate_undershoot_mv = max(gn1_dc - gn1_u, gp1_dc - gp1_u) * 1e3

* VDD charge from EN rising to the end of the drive
meas tran qvdd integ i(vdd) from=ten_c to=tend_c
let q_pulse_pc = -qvdd * 1e12

* wake: EN to the last time the VDD current lies outside 10% of its value before GO
let ivdd = i(vdd)
let inwin = (time gt ten_c) * (time lt tgo_c)
let outside = (abs(ivdd / iawake - 1) gt 0.1) * inwin
let t_wake = vecmax(outside * time)
let wake_ns = max(t_wake - ten_c, 0) * 1e9

* load on C over the triangle's rise, per volt
meas tran qc integ i(vc) from=tc_c to={tc_c + ttri_c/2}
let cin_c_ff = -qc / vtri_c * 1e15

let vpos_mv = vmax * 1e3
let vneg_mv = vmin * 1e3
let vcm_mv = (vop + von) * 500
let vdsn_pos = vtn_pos * 1e3
let vdsn_neg = vtn_neg * 1e3
let vdsp_pos = (vdd_c - vtp_pos) * 1e3
let vdsp_neg = (vdd_c - vtp_neg) * 1e3
let iawake_ua = -iawake * 1e6
echo "vpp_mv = $&vpp_mv"
echo "t0_ps = $&t0_ps"
echo "lobe_ratio = $&lobe_ratio"
echo "lobe1_mv = $&lobe1_mv"
echo "lobe2_mv = $&lobe2_mv"
echo "vpos_mv = $&vpos_mv"
echo "vneg_mv = $&vneg_mv"
echo "vcm_mv = $&vcm_mv"
echo "vds_tail_n_mv = $&vdsn_pos"
echo "vds_tail_n_mv = $&vdsn_neg"
echo "vds_tail_p_mv = $&vdsp_pos"
echo "vds_tail_p_mv = $&vdsp_neg"
echo "iawake_ua = $&iawake_ua"
echo "wake_ns = $&wake_ns"
echo "hold_error_mv = $&hold_error_mv"
echo "feed_off_ps = $&feed_off_ps"
echo "residual_mv = $&residual_mv"
echo "gate_undershoot_mv = $&gate_undershoot_mv"
echo "q_pulse_pc = $&q_pulse_pc"
echo "cin_c_ff = $&cin_c_ff"
rusage totaltime
.endc
.end
