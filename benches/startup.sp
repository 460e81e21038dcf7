* ================================================================================================
* startup.sp  bias start-up on slow and fast supply ramps
* ================================================================================================

* ---- timing --------------------------------------------------------------------------------------
* Two copies of the loaded bias cell, one on a 100 us supply ramp and one on a 1 ns ramp, both
* from every node at 0 V. EN stays low through each ramp, as at power-up, and rises 100 ns before
* the reading time, tread after the end of the ramp, when SRCA's current is read.
.param tslow=100u tfast=1n tread=300n twake=100n
.csparam tslow_read_c = {tslow + tread}
.csparam tstop_c = {tslow + tread + 10n}
.csparam tfast_read_c = {tfast + tread}
.csparam inom_c = {iref_nom_ua}

* ---- supplies and drive -------------------------------------------------------------------------
Vdds  vdds  0  pwl(0 0 {tslow} {vdd})
Vddf  vddf  0  pwl(0 0 {tfast} {vdd})
Vss   vss   0  0
Bens  ens   0  v = v(vdds) * (time > {tslow + tread - twake} ? 1 : 0)
Benbs enbs  0  v = v(vdds) * (time > {tslow + tread - twake} ? 0 : 1)
Benf  enf   0  v = v(vddf) * (time > {tfast + tread - twake} ? 1 : 0)
Benbf enbf  0  v = v(vddf) * (time > {tfast + tread - twake} ? 0 : 1)

Xs    vdds vss ens enbs ska skb sks spa spb sps bias
Xf    vddf vss enf enbf fka fkb fks fpa fpb fps bias

* ---- local mirror input diodes (as on the iref testbench) ----------------------------------------
Xsla  ska ska vdds vdds sg13_lv_pmos w=10u l=0.5u ng=2
Xslb  skb skb vdds vdds sg13_lv_pmos w=10u l=0.5u ng=2
Xsls  sks sks vdds vdds sg13_lv_pmos w=10u l=0.5u ng=2
Xslc  spa spa lspa vss sg13_lv_nmos w=5u l=0.5u ng=1
Vspa  lspa vss 0
Xsld  spb spb vss vss  sg13_lv_nmos w=5u l=0.5u ng=1
Xsle  sps sps vss vss  sg13_lv_nmos w=5u l=0.5u ng=1
Xfla  fka fka vddf vddf sg13_lv_pmos w=10u l=0.5u ng=2
Xflb  fkb fkb vddf vddf sg13_lv_pmos w=10u l=0.5u ng=2
Xfls  fks fks vddf vddf sg13_lv_pmos w=10u l=0.5u ng=2
Xflc  fpa fpa lfpa vss sg13_lv_nmos w=5u l=0.5u ng=1
Vfpa  lfpa vss 0
Xfld  fpb fpb vss vss  sg13_lv_nmos w=5u l=0.5u ng=1
Xfle  fps fps vss vss  sg13_lv_nmos w=5u l=0.5u ng=1

.control
set num_threads = 1
option method=gear
tran 1n $&tstop_c 0 50n uic
meas tran m_slow find i(vspa) at=tslow_read_c
meas tran m_fast find i(vfpa) at=tfast_read_c
let slow_ua = m_slow * 1e6
let fast_ua = m_fast * 1e6
let slow_ratio = slow_ua / inom_c
let fast_ratio = fast_ua / inom_c
echo "slow_ua = $&slow_ua"
echo "fast_ua = $&fast_ua"
echo "slow_ratio = $&slow_ratio"
echo "fast_ratio = $&fast_ratio"
rusage totaltime
.endc
.end
