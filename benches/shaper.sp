shaper bench: ideal triangle monocycle on C and D, 100 ohm across OUTP/OUTN, EN pulsed
* One short window (design-review finding 9): EN rises at 1 ns, the triangle on C starts 4 ns later
* (a wake window of a few ns, as the block's iavg budget allows) and the one on D follows it; the run
* stops at 6.5 ns, before EN would fall, with a 5 ps max step (22 steps on each 110 ps ramp). The
* sleep figures come from the operating point with EN low, which is the state at time zero.
* Parameters vtri_v, ttri_ps, rl_ohm, iin_n_ua, iin_p_ua come from build/sizing.param (included by the
* configuration); vdd is the corner's supply. The input currents stand in for the local mirrors of
* the bias network; they follow EN, as those mirrors will, and come from their own source (vbias),
* so the current figures are the shaper's own VDD current.

.param ten=1n tedge=50p tc=5n
.param ttri={ttri_ps*1e-12}
.csparam vtri_c = {vtri_v}
.csparam tc_c = {tc}
.csparam ttri_c = {ttri_ps*1e-12}
.csparam ten_c = {ten + tedge/2}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vbias 0 {vdd}
Ven en 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Venb enb 0 pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0)
Bibn vbias ibn i = {iin_n_ua*1e-6} * v(en) / {vdd}
Bibp ibp 0 i = {iin_p_ua*1e-6} * v(en) / {vdd}
* triangle monocycle: C rises and falls in ttri, D starts as C ends
Vc c 0 pwl(0 0 {tc} 0 {tc+ttri/2} {vtri_v} {tc+ttri} 0)
Vd d 0 pwl(0 0 {tc+ttri} 0 {tc+1.5*ttri} {vtri_v} {tc+2*ttri} 0)
Xdut vdd vss c d outp outn ibn ibp en enb shaper
Rl outp outn {rl_ohm}

.control
set num_threads = 1
op
let isleep_ua = -i(vdd) * 1e6
echo "isleep_ua = $&isleep_ua"
tran 1p 6.5n 0 5p
let vout = v(outp) - v(outn)
let avout = abs(vout)
meas tran vmax max vout from=4.5n to=6.5n
meas tran vmin min vout from=4.5n to=6.5n
let vpk = max(vmax, -vmin)
let thr = 0.1 * vpk
meas tran t_first when avout=thr rise=1 from=4.5n to=6.5n
meas tran t_last when avout=thr fall=last from=4.5n to=6.5n
let t0_ps = (t_last - t_first) * 1e12
let vpp_mv = (vmax - vmin) * 1e3
let lobe_ratio = vmax / (-vmin)
* each lobe peak is taken where the output first reaches 99% of it
let vpos99 = 0.99 * vmax
let vneg99 = 0.99 * vmin
meas tran t_pos when vout=vpos99 rise=1 from=4.5n to=6.5n
meas tran t_neg when vout=vneg99 fall=1 from=4.5n to=6.5n
meas tran vtn_pos find v(xdut.tn) at=t_pos
meas tran vtn_neg find v(xdut.tn) at=t_neg
meas tran vtp_pos find v(xdut.tp) at=t_pos
meas tran vtp_neg find v(xdut.tp) at=t_neg
meas tran vop find v(outp) at=4.9n
meas tran von find v(outn) at=4.9n
meas tran vddv find v(vdd) at=4.9n
meas tran iawake avg i(vdd) from=4.5n to=4.9n
* how fast the gate levels still move when the pulse comes (the bias has not fully settled)
meas tran ibn_a find v(ibn) at=3.9n
meas tran ibn_b find v(ibn) at=4.9n
meas tran ibp_a find v(ibp) at=3.9n
meas tran ibp_b find v(ibp) at=4.9n
let drift_mv_ns = max(abs(ibn_b - ibn_a), abs(ibp_b - ibp_a)) * 1e3
* wake: EN at 50% to the last time the VDD current lies outside 10% of its value before the pulse
let ivdd = i(vdd)
let inwin = (time gt ten_c) * (time lt 4.9e-9)
let outside = (abs(ivdd / iawake - 1) gt 0.1) * inwin
let t_wake = vecmax(outside * time)
* the load the triangle source on C presents: charge over the rise, per volt of triangle
meas tran qc integ i(vc) from=5n to=5.11n
let cin_c_ff = -qc / vtri_c * 1e15
let vpos_mv = vmax * 1e3
let vneg_mv = vmin * 1e3
let vcm_mv = (vop + von) * 500
let vdsn_pos = vtn_pos * 1e3
let vdsn_neg = vtn_neg * 1e3
let vdsp_pos = (vddv - vtp_pos) * 1e3
let vdsp_neg = (vddv - vtp_neg) * 1e3
let iawake_ua = -iawake * 1e6
let wake_ns = max(t_wake - ten_c, 0) * 1e9
echo "vpp_mv = $&vpp_mv"
echo "t0_ps = $&t0_ps"
echo "lobe_ratio = $&lobe_ratio"
echo "vpos_mv = $&vpos_mv"
echo "vneg_mv = $&vneg_mv"
echo "vcm_mv = $&vcm_mv"
* tail |Vds| at each lobe peak, positive lobe first (design-review finding 1)
echo "vds_tail_n_mv = $&vdsn_pos"
echo "vds_tail_n_mv = $&vdsn_neg"
echo "vds_tail_p_mv = $&vdsp_pos"
echo "vds_tail_p_mv = $&vdsp_neg"
echo "iawake_ua = $&iawake_ua"
echo "wake_ns = $&wake_ns"
echo "cin_c_ff = $&cin_c_ff"
echo "bias_drift_mv_per_ns = $&drift_mv_ns"
rusage totaltime
.endc
.end
