* ==========================================================================================
* series.sp  study: beta multiplier, half rhigh and half rppd
* ==========================================================================================
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.temp @TEMP@

* ---- core --------------------------------------------------------------------------------
Vdd  vdd 0   1.2
XM1  n1  n1  0   0   sg13_lv_nmos w=2u l=4u ng=1
XM2  n2  n1  s2  0   sg13_lv_nmos w=8u l=4u ng=1
XR   s2  s3  0   rhigh w=0.5u l=15u b=0
XRp  s3  0   0   rppd  w=0.5u l=78.46u b=0
XM3  n1  n2  vdd vdd sg13_lv_pmos w=2u l=4u ng=1
XM4  n2  n2  vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* ---- output copy -------------------------------------------------------------------------
XM5  out n2  vdd vdd sg13_lv_pmos w=2u l=4u ng=1
Vout out 0   0.6
.nodeset v(n1)=0.5 v(n2)=0.7

.control
set num_threads = 1
op
let iout_ua = i(vout) * 1e6
echo "iout_ua = $&iout_ua"
.endc
.end
