* ==========================================================================================
* vgsr.sp  study: Vgs/R loop with rhigh, the cell's bare core
* ==========================================================================================
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.temp @TEMP@

* ---- core --------------------------------------------------------------------------------
Vdd  vdd 0   1.2
XM1  a   x   0   0   sg13_lv_nmos w=2u l=2u ng=1
XR   x   0   0   rhigh w=0.5u l=100u b=0
XM2  b   a   x   0   sg13_lv_nmos w=4u l=1u ng=1
XP1  a   b   vdd vdd sg13_lv_pmos w=2u l=4u ng=1
XP2  b   b   vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* ---- output copy -------------------------------------------------------------------------
XP5  out b   vdd vdd sg13_lv_pmos w=2u l=4u ng=1
Vout out 0   0.6
.nodeset v(a)=0.7 v(b)=0.6 v(x)=0.35

.control
set num_threads = 1
op
let iout_ua = i(vout) * 1e6
echo "iout_ua = $&iout_ua"
.endc
.end
