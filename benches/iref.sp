* ================================================================================================
* iref.sp  bias reference and intermediate branches, EN high and low
* ================================================================================================

* ---- timing --------------------------------------------------------------------------------------
* The operating point takes the sources' dc values (EN high). The transient starts from the
* operating point with EN low and raises EN at ten, to read the switches' kick.
.param ten=100n tedge=50p
.csparam t2_c = {ten + tedge/2 + 2n}
.csparam t4_c = {ten + tedge/2 + 4n}
.csparam t8_c = {ten + tedge/2 + 8n}
.csparam inom_c = {iref_nom_ua}

* ---- supplies and drive -------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Ven   en    0  dc {vdd}  pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Venb  enb   0  dc 0      pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0)

Xb    vdd vss en enb ka kb ks pa pb ps bias

* ---- local mirror input diodes -------------------------------------------------------------------
* Each source branch feeds an NMOS diode and each sink branch a PMOS diode, as the local mirrors'
* inputs will; the 0 V sources read the branch currents.
Xla   ka  ka  lka vdd  sg13_lv_pmos w=10u l=0.5u ng=2
Vka   vdd lka 0
Xlb   kb  kb  lkb vdd  sg13_lv_pmos w=10u l=0.5u ng=2
Vkb   vdd lkb 0
Xls   ks  ks  lks vdd  sg13_lv_pmos w=10u l=0.5u ng=2
Vks   vdd lks 0
Xlc   pa  pa  lpa vss  sg13_lv_nmos w=5u l=0.5u ng=1
Vpa   lpa vss 0
Xld   pb  pb  lpb vss  sg13_lv_nmos w=5u l=0.5u ng=1
Vpb   lpb vss 0
Xle   ps  ps  lps vss  sg13_lv_nmos w=5u l=0.5u ng=1
Vps   lps vss 0

.control
set num_threads = 1
option method=gear

* awake: EN high
op
let srca_ua  = i(vpa) * 1e6
let srcb_ua  = i(vpb) * 1e6
let srcs_ua  = i(vps) * 1e6
let sinka_ua = i(vka) * 1e6
let sinkb_ua = i(vkb) * 1e6
let sinks_ua = i(vks) * 1e6
let iref_ratio = srca_ua / inom_c
let sink_ratio = sinka_ua / inom_c
let branch_mismatch_pct = (srcb_ua / srca_ua - 1) * 100
let ien_ua = -i(vdd) * 1e6
echo "srca_ua = $&srca_ua"
echo "srcb_ua = $&srcb_ua"
echo "srcs_ua = $&srcs_ua"
echo "sinka_ua = $&sinka_ua"
echo "sinkb_ua = $&sinkb_ua"
echo "sinks_ua = $&sinks_ua"
echo "iref_ratio = $&iref_ratio"
echo "sink_ratio = $&sink_ratio"
echo "branch_mismatch_pct = $&branch_mismatch_pct"
echo "ien_ua = $&ien_ua"

* The settled values are kept as variables, because the transient below starts a new plot.
set srca_c  = $&srca_ua
set srcb_c  = $&srcb_ua
set srcs_c  = $&srcs_ua
set sinka_c = $&sinka_ua
set sinkb_c = $&sinkb_ua
set sinks_c = $&sinks_ua

* wake: EN rising from the asleep operating point; gear, because the trapezoidal rule rang on the
* diode nodes at this step
tran 10p 110n 0 1n
meas tran ion find i(vdd) at=90n
let ion_ua = -ion * 1e6
echo "ion_ua = $&ion_ua"
meas tran a2 find i(vpa) at=t2_c
meas tran a4 find i(vpa) at=t4_c
meas tran a8 find i(vpa) at=t8_c
meas tran b2 find i(vpb) at=t2_c
meas tran b4 find i(vpb) at=t4_c
meas tran b8 find i(vpb) at=t8_c
meas tran s2 find i(vps) at=t2_c
meas tran s4 find i(vps) at=t4_c
meas tran s8 find i(vps) at=t8_c
meas tran ka2 find i(vka) at=t2_c
meas tran ka4 find i(vka) at=t4_c
meas tran ka8 find i(vka) at=t8_c
meas tran kb2 find i(vkb) at=t2_c
meas tran kb4 find i(vkb) at=t4_c
meas tran kb8 find i(vkb) at=t8_c
meas tran ks2 find i(vks) at=t2_c
meas tran ks4 find i(vks) at=t4_c
meas tran ks8 find i(vks) at=t8_c
let kick2_srca  = a2  * 1e6 / $srca_c
let kick4_srca  = a4  * 1e6 / $srca_c
let kick8_srca  = a8  * 1e6 / $srca_c
let kick2_srcb  = b2  * 1e6 / $srcb_c
let kick4_srcb  = b4  * 1e6 / $srcb_c
let kick8_srcb  = b8  * 1e6 / $srcb_c
let kick2_srcs  = s2  * 1e6 / $srcs_c
let kick4_srcs  = s4  * 1e6 / $srcs_c
let kick8_srcs  = s8  * 1e6 / $srcs_c
let kick2_sinka = ka2 * 1e6 / $sinka_c
let kick4_sinka = ka4 * 1e6 / $sinka_c
let kick8_sinka = ka8 * 1e6 / $sinka_c
let kick2_sinkb = kb2 * 1e6 / $sinkb_c
let kick4_sinkb = kb4 * 1e6 / $sinkb_c
let kick8_sinkb = kb8 * 1e6 / $sinkb_c
let kick2_sinks = ks2 * 1e6 / $sinks_c
let kick4_sinks = ks4 * 1e6 / $sinks_c
let kick8_sinks = ks8 * 1e6 / $sinks_c
echo "kick2_srca = $&kick2_srca"
echo "kick4_srca = $&kick4_srca"
echo "kick8_srca = $&kick8_srca"
echo "kick2_srcb = $&kick2_srcb"
echo "kick4_srcb = $&kick4_srcb"
echo "kick8_srcb = $&kick8_srcb"
echo "kick2_srcs = $&kick2_srcs"
echo "kick4_srcs = $&kick4_srcs"
echo "kick8_srcs = $&kick8_srcs"
echo "kick2_sinka = $&kick2_sinka"
echo "kick4_sinka = $&kick4_sinka"
echo "kick8_sinka = $&kick8_sinka"
echo "kick2_sinkb = $&kick2_sinkb"
echo "kick4_sinkb = $&kick4_sinkb"
echo "kick8_sinkb = $&kick8_sinkb"
echo "kick2_sinks = $&kick2_sinks"
echo "kick4_sinks = $&kick4_sinks"
echo "kick8_sinks = $&kick8_sinks"
rusage totaltime
.endc
.end
