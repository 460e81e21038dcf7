* ================================================================================================
* mirror.sp  extracted 1:6 nmos mirror (mirror_n1x6) at equal drain voltages
* ================================================================================================
* 10 uA flows into the diode input G. A VCVS holds the output drain at the input's own drain
* voltage, and a 0 V source in series reads the output current. ratio_nm is n/m of
* tests/cases/prims/mirror_n1x6.tcl, which the project's mirror tests compare with the tiler.
.param iin=10u ratio_nm=6
.csparam iin_c = {iin}
.csparam ratio_c = {ratio_nm}

Iin  0    g    dc {iin}
Edo  dox  0    g  0  1
Vdo  dox  do   0
Xdut g 0 do 0 mirror_n1x6

.control
set num_threads = 1
op
let i_in_ua = iin_c * 1e6
let i_out_ua = i(vdo) * 1e6
let v_in_v = v(g)
let v_out_v = v(do)
let ratio_err_pct = (i_out_ua / i_in_ua / ratio_c - 1) * 100
echo "i_in_ua = $&i_in_ua"
echo "i_out_ua = $&i_out_ua"
echo "v_in_v = $&v_in_v"
echo "v_out_v = $&v_out_v"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
