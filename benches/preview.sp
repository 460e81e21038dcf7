* ================================================================================================
* preview.sp  first monocycle from both generators, chain and shaper
* ================================================================================================

* ---- timing --------------------------------------------------------------------------------------
* EN rises at ten and GO a settle delay later, as on the shaper and generator testbenches. GO
* starts generator A and the chain, and the chain's output starts generator B. The inputs come
* from the bias network (reference, intermediate branches and local mirrors), all drawn from VDD,
* so the charge figure includes them; only GO is a bench input. The chain's starving gates share
* generator B's mirror inputs. The operating point takes the sources' dc values (EN high, GO low):
* the settled currents that the currents at GO are read against.
.param ten=1n tedge=50p tsettle=3.9n tstop=7.4n
.param tgo={ten + tsettle}
.csparam vdd_c = {vdd}
.csparam ten_c = {ten + tedge/2}
.csparam tgo_c = {tgo + tedge/2}
.csparam tend_c = {tgo + 2n}
.csparam tstop_c = {tstop}

* ---- supplies and drive -------------------------------------------------------------------------
Vdd   vdd    0  {vdd}
Vss   vss    0  0
Ven   en     0  dc {vdd}  pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Venb  enb    0  dc 0      pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0)
Vgo   go     0  dc 0      pwl(0 0 {tgo} 0 {tgo+tedge} {vdd})

* ---- bias network -------------------------------------------------------------------------------
* A 0 V source on each delivered current reads it, positive in the direction the load takes it:
* into IBN, out of IBP.
Xbi   vdd vss en enb ka kb ks sa sb ss bias
Xmi   vdd vss en enb ka kb ks sa sb ss ibna_m ibpa_m ibnb_m ibpb_m ibn_m ibp_m mirrors
Vina  ibna_m ibna   0
Vipa  ibpa   ibpa_m 0
Vinb  ibnb_m ibnb   0
Vipb  ibpb   ibpb_m 0
Vins  ibn_m  ibn    0
Vips  ibp    ibp_m  0

* ---- the monocycle path --------------------------------------------------------------------------
Xa    vdd vss c go   en enb ibna ibpa tpg
Xdl   vdd vss go gob en enb ibnb ibpb delay
Xb    vdd vss d gob  en enb ibnb ibpb tpg
Xsh   vdd vss c d outp outn ibn ibp en enb go shaper
Rl    outp outn {rl_ohm}

.control
set num_threads = 1

* awake and settled: EN high, GO low; kept as variables for the transient's plot
op
let i_ibna_ua = i(vina) * 1e6
let i_ibpa_ua = i(vipa) * 1e6
let i_ibnb_ua = i(vinb) * 1e6
let i_ibpb_ua = i(vipb) * 1e6
let i_ibn_ua = i(vins) * 1e6
let i_ibp_ua = i(vips) * 1e6
echo "i_ibna_ua = $&i_ibna_ua"
echo "i_ibpa_ua = $&i_ibpa_ua"
echo "i_ibnb_ua = $&i_ibnb_ua"
echo "i_ibpb_ua = $&i_ibpb_ua"
echo "i_ibn_ua = $&i_ibn_ua"
echo "i_ibp_ua = $&i_ibp_ua"
set ibna_c = $&i_ibna_ua
set ibpa_c = $&i_ibpa_ua
set ibnb_c = $&i_ibnb_ua
set ibpb_c = $&i_ibpb_ua
set ibn_c = $&i_ibn_ua
set ibp_c = $&i_ibp_ua

* At a 10 ps max step, as on the generator testbench.
tran 1p 7.4n 0 10p
let vout = v(outp) - v(outn)
let avout = abs(vout)

* triangles: peaks, their spacing and the chain's delay
* A peak's time is the midpoint of its two 90% crossings, which are interpolated, where the time
* of the largest sample would move in steps of the 10 ps max step.
let vhalf = vdd_c / 2
meas tran vpk_a max v(c) from=tgo_c to=tend_c
meas tran t_pk_a max_at v(c) from=tgo_c to=tend_c
meas tran vpk_b max v(d) from=tgo_c to=tend_c
meas tran t_pk_b max_at v(d) from=tgo_c to=tend_c
let v90_a = 0.9 * vpk_a
let v90_b = 0.9 * vpk_b
meas tran t90r_a when v(c)=v90_a rise=1 from=tgo_c to=t_pk_a
meas tran t90f_a when v(c)=v90_a fall=1 from=t_pk_a to=tend_c
meas tran t90r_b when v(d)=v90_b rise=1 from=tgo_c to=t_pk_b
meas tran t90f_b when v(d)=v90_b fall=1 from=t_pk_b to=tend_c
meas tran t_gob when v(gob)=vhalf rise=1 from=tgo_c to=tend_c

* lobes in time order
meas tran vmax max vout from=tgo_c to=tend_c
meas tran vmin min vout from=tgo_c to=tend_c
let vpos99 = 0.99 * vmax
let vneg99 = 0.99 * vmin
meas tran t_pos when vout=vpos99 rise=1 from=tgo_c to=tend_c
meas tran t_neg when vout=vneg99 fall=1 from=tgo_c to=tend_c
let vpk = max(vmax, -vmin)

* T0 from the first to the last crossing of 10% of peak; an output that is still over 10% at the
* end of the window runs T0 to the end
let thr = 0.1 * vpk
meas tran t_first when avout=thr rise=1 from=tgo_c to=tstop_c
meas tran t_last when avout=thr cross=last from=tgo_c to=tstop_c
let t_end = tstop_c - 10e-12
meas tran v_end find avout at=t_end
if v_end > thr
  let t_last = tstop_c
end

* residual: the largest |Vout| from 1 ns after the pulse to the end of the window, which must
* leave at least 100 ps to look at
let t_after = t_last + 1e-9
let res_ok = t_after lt tstop_c - 100e-12
if res_ok
  meas tran vres max avout from=t_after to=tstop_c
else
  let vres = 0
end

* VDD charge from EN rising to the end of the pulse, the bias network included
meas tran qvdd integ i(vdd) from=ten_c to=t_last

let vpp_mv = (vmax - vmin) * 1e3
let t0_ps = (t_last - t_first) * 1e12
let lobe_ratio = vmax / (-vmin)
if t_pos < t_neg
  let lobe1_mv = vmax * 1e3
  let lobe2_mv = -vmin * 1e3
else
  let lobe1_mv = -vmin * 1e3
  let lobe2_mv = vmax * 1e3
end
let spacing_ps = ((t90r_b + t90f_b) - (t90r_a + t90f_a)) / 2 * 1e12
let tau_ps = (t_gob - tgo_c) * 1e12
let peak_a_mv = vpk_a * 1e3
let peak_b_mv = vpk_b * 1e3
let start_ps = (t_first - tgo_c) * 1e12
let residual_pct = vres / vpk * 100
let q_pulse_pc = -qvdd * 1e12
echo "vpp_mv = $&vpp_mv"
echo "t0_ps = $&t0_ps"
echo "lobe_ratio = $&lobe_ratio"
echo "lobe1_mv = $&lobe1_mv"
echo "lobe2_mv = $&lobe2_mv"
echo "spacing_ps = $&spacing_ps"
echo "tau_ps = $&tau_ps"
echo "peak_a_mv = $&peak_a_mv"
echo "peak_b_mv = $&peak_b_mv"
echo "start_ps = $&start_ps"
if res_ok
  echo "residual_pct = $&residual_pct"
else
  echo "residual window shorter than 100 ps: no residual_pct"
end
echo "q_pulse_pc = $&q_pulse_pc"

* each delivered current at GO over its settled value
meas tran m_ibna_go find i(vina) at=tgo_c
meas tran m_ibpa_go find i(vipa) at=tgo_c
meas tran m_ibnb_go find i(vinb) at=tgo_c
meas tran m_ibpb_go find i(vipb) at=tgo_c
meas tran m_ibn_go find i(vins) at=tgo_c
meas tran m_ibp_go find i(vips) at=tgo_c
let go_ibna = m_ibna_go * 1e6 / $ibna_c
let go_ibpa = m_ibpa_go * 1e6 / $ibpa_c
let go_ibnb = m_ibnb_go * 1e6 / $ibnb_c
let go_ibpb = m_ibpb_go * 1e6 / $ibpb_c
let go_ibn = m_ibn_go * 1e6 / $ibn_c
let go_ibp = m_ibp_go * 1e6 / $ibp_c
echo "go_ibna = $&go_ibna"
echo "go_ibpa = $&go_ibpa"
echo "go_ibnb = $&go_ibnb"
echo "go_ibpb = $&go_ibpb"
echo "go_ibn = $&go_ibn"
echo "go_ibp = $&go_ibp"

* waveforms for the datasheet's plot (doc/preview_plot.tcl), in the run's folder
set wr_singlescale
set wr_vecnames
wrdata preview_wave.txt v(go) v(c) v(d) vout
rusage totaltime
.endc
.end
