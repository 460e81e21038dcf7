* ================================================================================================
* tpg.sp  triangle pulse generator testbench on the shaper's input
* ================================================================================================

* ---- timing --------------------------------------------------------------------------------------
* EN rises at ten and GO a settle delay later, as on the shaper testbench. The generator under
* test (xa) drives C of the shaper; a second generator (xb) whose GO stays low holds D, as the
* block holds D before its own start. The input currents stand in for the bias network's local
* mirrors; those of xa are drawn from its own supply (vddt), so its VDD figures include them.
.param ten=1n tedge=50p tsettle=3.9n tsleep=7.5n
.param tgo={ten + tsettle}
.csparam vdd_c = {vdd}
.csparam ten_c = {ten + tedge/2}
.csparam tgo_c = {tgo + tedge/2}
.csparam tend_c = {tgo + 2n}
.csparam itpg_in_c = {(tpg_ibn_ua + tpg_ibp_ua) * 1e-6}

* ---- supplies and drive -------------------------------------------------------------------------
Vdd   vdd    0  {vdd}
Vddt  vddt   0  {vdd}
Vss   vss    0  0
Ven   en     0  dc 0      pwl(0 0 {ten} 0 {ten+tedge} {vdd} {tsleep} {vdd} {tsleep+tedge} 0)
Venb  enb    0  dc {vdd}  pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0 {tsleep} 0 {tsleep+tedge} {vdd})
Vgo   go     0  dc 0      pwl(0 0 {tgo} 0 {tgo+tedge} {vdd} {tsleep} {vdd} {tsleep+tedge} 0)
Bibn  vdd    ibn   i = {iin_n_ua*1e-6} * v(en) / {vdd}
Bibp  ibp    0     i = {iin_p_ua*1e-6} * v(en) / {vdd}
Bian  vddt   ibna  i = {tpg_ibn_ua*1e-6} * v(en) / {vdd}
Biap  ibpa   0     i = {tpg_ibp_ua*1e-6} * v(en) / {vdd}
Bibn2 vdd    ibnb  i = {tpg_ibn_ua*1e-6} * v(en) / {vdd}
Bibp2 ibpb   0     i = {tpg_ibp_ua*1e-6} * v(en) / {vdd}

Xa    vddt vss c go  en enb ibna ibpa tpg
Xb    vdd  vss d vss en enb ibnb ibpb tpg
Xsh   vdd vss c d outp outn ibn ibp en enb go shaper
Rl    outp outn {rl_ohm}

.control
set num_threads = 1

* sleep: the operating point with EN low
op
let isleep_ua = -i(vddt) * 1e6
let vcmp_op_mv = abs(v(xa.a)) * 1e3
echo "isleep_ua = $&isleep_ua"
echo "vcmp_op_mv = $&vcmp_op_mv"

* the triangle, at a 10 ps max step: against 5 ps it moves the width by 0.5 ps and takes 40% less
* time (tt 27 C, extracted)
tran 1p 7n 0 10p
let vout = v(c)
meas tran vpk max vout from=tgo_c to=tend_c
meas tran t_pk max_at vout from=tgo_c to=tend_c
let v10 = 0.1 * vpk
meas tran t_first when vout=v10 rise=1 from=tgo_c to=t_pk
meas tran t_last when vout=v10 fall=1 from=t_pk to=tend_c
let t_after = t_last + 1e-9
meas tran v_go find vout at=tgo_c
meas tran v_after find vout at=t_after
meas tran vd_go find v(d) at=tgo_c
meas tran vd_after find v(d) at=t_after
meas tran vd_min min v(d) from=tgo_c to=t_after
meas tran vd_max max v(d) from=tgo_c to=t_after

* rise slope between 20% and 80% of the peak, and the charge current over it (the supply
* current less the two input currents)
let v20 = 0.2 * vpk
let v80 = 0.8 * vpk
meas tran t_20 when vout=v20 rise=1 from=tgo_c to=t_pk
meas tran t_80 when vout=v80 rise=1 from=tgo_c to=t_pk
meas tran i_rise avg i(vddt) from=t_20 to=t_80

* comparator delay: node A at VDD/2 to U at VDD/2
let vhalf = vdd_c / 2
meas tran t_a when v(xa.a)=vhalf rise=1 from=tgo_c to=tend_c
meas tran t_u when v(xa.u)=vhalf rise=1 from=tgo_c to=tend_c
meas tran v_trip find vout at=t_a

* charge from EN rising to the end of the discharge
meas tran qvdd integ i(vddt) from=ten_c to=t_last

let peak_mv = vpk * 1e3
let rise_ps = (t_pk - t_first) * 1e12
let fall_ps = (t_last - t_pk) * 1e12
let width_ps = (t_last - t_first) * 1e12
let start_ps = (t_first - tgo_c) * 1e12
let v_go_mv = v_go * 1e3
let v_after_mv = v_after * 1e3
let vd_go_mv = vd_go * 1e3
let vd_after_mv = vd_after * 1e3
let vd_swing_mv = (vd_max - vd_min) * 1e3
let go_pct = abs(v_go) / vpk * 100
let after_pct = abs(v_after) / vpk * 100
let slope_v_ns = (v80 - v20) / (t_80 - t_20) * 1e-9
let i_charge_ma = (-i_rise - itpg_in_c) * 1e3
let comparator_ps = (t_u - t_a) * 1e12
let trip_mv = v_trip * 1e3
let q_pulse_pc = -qvdd * 1e12
echo "peak_mv = $&peak_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "width_ps = $&width_ps"
echo "start_ps = $&start_ps"
echo "v_go_mv = $&v_go_mv"
echo "v_after_mv = $&v_after_mv"
echo "vd_go_mv = $&vd_go_mv"
echo "vd_after_mv = $&vd_after_mv"
echo "vd_swing_mv = $&vd_swing_mv"
echo "go_pct = $&go_pct"
echo "after_pct = $&after_pct"
echo "slope_v_ns = $&slope_v_ns"
echo "i_charge_ma = $&i_charge_ma"
echo "comparator_ps = $&comparator_ps"
echo "trip_mv = $&trip_mv"
echo "q_pulse_pc = $&q_pulse_pc"

* The same drive, then 100 us asleep. A coarse step is enough here, because only the nodes' final
* levels are read.
tran 1u 100u 0
meas tran vcmp_end find v(xa.a) at=100u
meas tran vout_end find v(c) at=100u
let vcmp_sleep_mv = abs(vcmp_end) * 1e3
let vout_sleep_mv = vout_end * 1e3
echo "vcmp_sleep_mv = $&vcmp_sleep_mv"
echo "vout_sleep_mv = $&vout_sleep_mv"
rusage totaltime
.endc
.end
