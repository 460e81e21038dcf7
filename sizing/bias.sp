* bias.sp  bias reference's delivered currents at tt 27 C
* ==========================================================================================

.include sizing.param
.include bias.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

.option klu

* ---- supplies and enable -----------------------------------------------------------------
Vdd   vdd   0  {vdd_v}
Ven   en    0  {vdd_v}
Venb  enb   0  0

* ---- bias cell ---------------------------------------------------------------------------
Xbias vdd 0 en enb sinka sinkb sinks srca srcb srcs bias

* ---- loads -------------------------------------------------------------------------------
* Each source feeds an NMOS diode and each sink draws from a PMOS diode, as on the iref
* testbench. The 0 V sources are the ammeters.
XLA   srca  srca  la   0    sg13_lv_nmos w=5u  l=0.5u ng=1
XLB   srcb  srcb  lb   0    sg13_lv_nmos w=5u  l=0.5u ng=1
XLS   srcs  srcs  ls   0    sg13_lv_nmos w=5u  l=0.5u ng=1
Vla   la    0     0
Vlb   lb    0     0
Vls   ls    0     0
XKA   sinka sinka ka   vdd  sg13_lv_pmos w=10u l=0.5u ng=2
XKB   sinkb sinkb kb   vdd  sg13_lv_pmos w=10u l=0.5u ng=2
XKS   sinks sinks ks   vdd  sg13_lv_pmos w=10u l=0.5u ng=2
Vka   vdd   ka    0
Vkb   vdd   kb    0
Vks   vdd   ks    0

.control
set num_threads = 1
op

* -- figures
let srca_ua  = i(vla) * 1e6
let srcb_ua  = i(vlb) * 1e6
let srcs_ua  = i(vls) * 1e6
let sinka_ua = i(vka) * 1e6
let sinkb_ua = i(vkb) * 1e6
let sinks_ua = i(vks) * 1e6
* x is a node inside the schematic (M1's gate), so a renamed node fails the run with an error line.
let vx_v     = v(xbias.x)
echo "temp_c = $temp"
echo "iref_nom_ua = $&srca_ua"
echo "bias_srcb_ua = $&srcb_ua"
echo "bias_srcs_ua = $&srcs_ua"
echo "bias_sinka_ua = $&sinka_ua"
echo "bias_sinkb_ua = $&sinkb_ua"
echo "bias_sinks_ua = $&sinks_ua"
echo "bias_vx_v = $&vx_v"
.endc
.end
