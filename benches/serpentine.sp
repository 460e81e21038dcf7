* ================================================================================================
* serpentine.sp  extracted rppd serpentine (serp_rppd) against its designed resistance
* ================================================================================================
* The designed value comes from the generator's dict through build/prims/serp_rppd.param.
.param vtest=0.1
.csparam vtest_c = {vtest}
.csparam rdesign_c = {serp_rppd_r_ohm}

Vp   plus  0  dc {vtest}
Xdut plus 0 serp_rppd

.control
set num_threads = 1
op
let r_ohm = vtest_c / (-i(vp))
let r_design_ohm = rdesign_c
let r_err_pct = (r_ohm / r_design_ohm - 1) * 100
echo "r_ohm = $&r_ohm"
echo "r_design_ohm = $&r_design_ohm"
echo "r_err_pct = $&r_err_pct"
.endc
.end
