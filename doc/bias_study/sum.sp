* ==========================================================================================
* sum.sp  study: PTAT beta multiplier and Vgs/R follower, summed
* ==========================================================================================
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.temp @TEMP@

* ---- core --------------------------------------------------------------------------------
* The cell's reference with each resistor chain as one device of the same body length.
Vdd  vdd 0   1.2
XM1  a   x   0   0   sg13_lv_nmos w=2u l=2u ng=1
XM2  b   a   x   0   sg13_lv_nmos w=4u l=1u ng=1
XMK  p   x   y   0   sg13_lv_nmos w=16u l=2u ng=8
XM5  b   x   0   0   sg13_lv_nmos w=2u l=2u ng=1
XP1  a   p   vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
XP2  p   p   vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
XPB  b   b   vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
XRH  x   h   0   rhigh w=0.5u l=11.5u b=0
XRC  h   0   0   rppd  w=0.5u l=900u b=0
XRP  y   0   0   rppd  w=0.5u l=550u b=0

* ---- start-up ----------------------------------------------------------------------------
XS4  t   t   vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1
XS1  s   s   t   vdd sg13_lv_pmos w=0.3u l=8u ng=1
XS2  s   x   0   0   sg13_lv_nmos w=5u l=0.5u ng=1
XS3  p   s   0   0   sg13_lv_nmos w=1u l=0.5u ng=1

* ---- output copy -------------------------------------------------------------------------
XP5  out b   vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
Vout out 0   0.6
.nodeset v(x)=0.22 v(p)=0.7 v(y)=0.06 v(a)=0.5 v(b)=0.6

.control
set num_threads = 1
op
let iout_ua = i(vout) * 1e6
echo "iout_ua = $&iout_ua"
.endc
.end
