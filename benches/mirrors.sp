* ================================================================================================
* mirrors.sp  local mirrors on the bias network, loaded by both generators, the chain and shaper
* ================================================================================================

* ---- timing --------------------------------------------------------------------------------------
* The operating point takes the sources' dc values (EN high, GO low): the settled currents. The
* transient starts from the operating point with EN low, which gives the sleep current, and raises
* EN at ten. Each delivered current is read 2 ns, the settle delay (tsettle) and 8 ns after EN's
* midpoint, over its settled value. GO stays low: the loads wake as they do before GO.
.param ten=1n tedge=50p tsettle=3.9n
.csparam t2_c = {ten + tedge/2 + 2n}
.csparam tgo_c = {ten + tedge/2 + tsettle}
.csparam t8_c = {ten + tedge/2 + 8n}
.csparam tsl_c = {ten/2}

* ---- supplies and drive -------------------------------------------------------------------------
* The mirrors have a supply of their own (vddm), so that their sleep current can be read apart.
Vdd   vdd   0  {vdd}
Vddm  vddm  0  {vdd}
Vss   vss   0  0
Ven   en    0  dc {vdd}  pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Venb  enb   0  dc 0      pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0)
Vgo   go    0  0

* ---- bias network ---------------------------------------------------------------------------------
Xb    vdd  vss en enb ka kb ks sa sb ss bias
Xm    vddm vss en enb ka kb ks sa sb ss na pa nb pb ns ps mirrors

* ---- loads: both generators, the chain on generator B's inputs, the shaper on 100 ohm -------------
* A 0 V source on each delivered current reads it, positive in the direction the load takes it:
* into IBN, out of IBP.
Vna   na  lna  0
Vpa   lpa pa   0
Vnb   nb  lnb  0
Vpb   lpb pb   0
Vns   ns  lns  0
Vps   lps ps   0
Xa    vdd vss c go  en enb lna lpa tpg
Xdl   vdd vss go gob en enb lnb lpb delay
Xbb   vdd vss d gob en enb lnb lpb tpg
Xsh   vdd vss c d outp outn lns lps en enb go shaper
Rl    outp outn {rl_ohm}

.control
set num_threads = 1
option method=gear

* awake and settled: EN high, GO low
op
let i_ibna_ua = i(vna) * 1e6
let i_ibpa_ua = i(vpa) * 1e6
let i_ibnb_ua = i(vnb) * 1e6
let i_ibpb_ua = i(vpb) * 1e6
let i_ibns_ua = i(vns) * 1e6
let i_ibps_ua = i(vps) * 1e6
echo "i_ibna_ua = $&i_ibna_ua"
echo "i_ibpa_ua = $&i_ibpa_ua"
echo "i_ibnb_ua = $&i_ibnb_ua"
echo "i_ibpb_ua = $&i_ibpb_ua"
echo "i_ibns_ua = $&i_ibns_ua"
echo "i_ibps_ua = $&i_ibps_ua"
let ien_ua = -(i(vddm) + i(vdd)) * 1e6
echo "ien_ua = $&ien_ua"

* The settled values are kept as variables, because the transient below starts a new plot.
set ibna_c = $&i_ibna_ua
set ibpa_c = $&i_ibpa_ua
set ibnb_c = $&i_ibnb_ua
set ibpb_c = $&i_ibpb_ua
set ibns_c = $&i_ibns_ua
set ibps_c = $&i_ibps_ua

* wake: EN rising from the asleep operating point
tran 5p 9.6n 0 20p
* asleep: the mirrors' VDD current plus what the loads' sleep pull-ups send into the IBP pins
meas tran m_iddm find i(vddm) at=tsl_c
meas tran m_ipa find i(vpa) at=tsl_c
meas tran m_ipb find i(vpb) at=tsl_c
meas tran m_ips find i(vps) at=tsl_c
let isleep_ua = (-m_iddm + m_ipa + m_ipb + m_ips) * 1e6
echo "isleep_ua = $&isleep_ua"
meas tran m_ibna2 find i(vna) at=t2_c
meas tran m_ibnago find i(vna) at=tgo_c
meas tran m_ibna8 find i(vna) at=t8_c
meas tran m_ibpa2 find i(vpa) at=t2_c
meas tran m_ibpago find i(vpa) at=tgo_c
meas tran m_ibpa8 find i(vpa) at=t8_c
meas tran m_ibnb2 find i(vnb) at=t2_c
meas tran m_ibnbgo find i(vnb) at=tgo_c
meas tran m_ibnb8 find i(vnb) at=t8_c
meas tran m_ibpb2 find i(vpb) at=t2_c
meas tran m_ibpbgo find i(vpb) at=tgo_c
meas tran m_ibpb8 find i(vpb) at=t8_c
meas tran m_ibns2 find i(vns) at=t2_c
meas tran m_ibnsgo find i(vns) at=tgo_c
meas tran m_ibns8 find i(vns) at=t8_c
meas tran m_ibps2 find i(vps) at=t2_c
meas tran m_ibpsgo find i(vps) at=tgo_c
meas tran m_ibps8 find i(vps) at=t8_c
let wake2_ibna = m_ibna2 * 1e6 / $ibna_c
let wakego_ibna = m_ibnago * 1e6 / $ibna_c
let wake8_ibna = m_ibna8 * 1e6 / $ibna_c
let wake2_ibpa = m_ibpa2 * 1e6 / $ibpa_c
let wakego_ibpa = m_ibpago * 1e6 / $ibpa_c
let wake8_ibpa = m_ibpa8 * 1e6 / $ibpa_c
let wake2_ibnb = m_ibnb2 * 1e6 / $ibnb_c
let wakego_ibnb = m_ibnbgo * 1e6 / $ibnb_c
let wake8_ibnb = m_ibnb8 * 1e6 / $ibnb_c
let wake2_ibpb = m_ibpb2 * 1e6 / $ibpb_c
let wakego_ibpb = m_ibpbgo * 1e6 / $ibpb_c
let wake8_ibpb = m_ibpb8 * 1e6 / $ibpb_c
let wake2_ibns = m_ibns2 * 1e6 / $ibns_c
let wakego_ibns = m_ibnsgo * 1e6 / $ibns_c
let wake8_ibns = m_ibns8 * 1e6 / $ibns_c
let wake2_ibps = m_ibps2 * 1e6 / $ibps_c
let wakego_ibps = m_ibpsgo * 1e6 / $ibps_c
let wake8_ibps = m_ibps8 * 1e6 / $ibps_c
echo "wake2_ibna = $&wake2_ibna"
echo "wakego_ibna = $&wakego_ibna"
echo "wake8_ibna = $&wake8_ibna"
echo "wake2_ibpa = $&wake2_ibpa"
echo "wakego_ibpa = $&wakego_ibpa"
echo "wake8_ibpa = $&wake8_ibpa"
echo "wake2_ibnb = $&wake2_ibnb"
echo "wakego_ibnb = $&wakego_ibnb"
echo "wake8_ibnb = $&wake8_ibnb"
echo "wake2_ibpb = $&wake2_ibpb"
echo "wakego_ibpb = $&wakego_ibpb"
echo "wake8_ibpb = $&wake8_ibpb"
echo "wake2_ibns = $&wake2_ibns"
echo "wakego_ibns = $&wakego_ibns"
echo "wake8_ibns = $&wake8_ibns"
echo "wake2_ibps = $&wake2_ibps"
echo "wakego_ibps = $&wakego_ibps"
echo "wake8_ibps = $&wake8_ibps"
rusage totaltime
.endc
.end
