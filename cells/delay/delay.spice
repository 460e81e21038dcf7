* ==========================================================================================
* delay.spice  current-starved inverter delay chain
* ==========================================================================================
* Schematic written apart from the layout; ports in the order the layout labels them. Every
* device row of the layout ends in a dummy finger each side (XD*), gate on the row's rail.
.subckt delay VDD VSS IN OUT EN ENB IBN IBP

* ---- starving bias: the generator's mirror gates while EN is high ---------------------------
* While EN is low the starving gates go to their rails, so the chain is a plain inverter chain
* with every node at a rail.
Xpn NB EN IBN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDpn_s IBN VSS IBN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDpn_d NB VSS NB VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpu NB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDpu_s VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDpu_d NB VDD NB VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xqp PB ENB IBP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDqp_s IBP VDD IBP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDqp_d PB VDD PB VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xqd PB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDqd_s VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDqd_d PB VSS PB VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* ---- stage 1 ------------------------------------------------------------------------------
Xsn1 vn1 NB VSS VSS sg13_lv_nmos w=9u l=0.5u ng=2
XDsn1 VSS VSS VSS VSS sg13_lv_nmos w=4.5u l=0.5u ng=1 m=2
Xin1 s1 IN vn1 VSS sg13_lv_nmos w=2u l=0.13u ng=2
XDin1 vn1 VSS vn1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Xip1 s1 IN vp1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XDip1 vp1 VDD vp1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2
Xsp1 vp1 PB VDD VDD sg13_lv_pmos w=18u l=0.5u ng=4
XDsp1 VDD VDD VDD VDD sg13_lv_pmos w=4.5u l=0.5u ng=1 m=2

* ---- stage 2 ------------------------------------------------------------------------------
Xsn2 vn2 NB VSS VSS sg13_lv_nmos w=9u l=0.5u ng=2
XDsn2 VSS VSS VSS VSS sg13_lv_nmos w=4.5u l=0.5u ng=1 m=2
Xin2 s2 s1 vn2 VSS sg13_lv_nmos w=2u l=0.13u ng=2
XDin2 vn2 VSS vn2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Xip2 s2 s1 vp2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XDip2 vp2 VDD vp2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2
Xsp2 vp2 PB VDD VDD sg13_lv_pmos w=18u l=0.5u ng=4
XDsp2 VDD VDD VDD VDD sg13_lv_pmos w=4.5u l=0.5u ng=1 m=2

* ---- stage 3 ------------------------------------------------------------------------------
Xsn3 vn3 NB VSS VSS sg13_lv_nmos w=9u l=0.5u ng=2
XDsn3 VSS VSS VSS VSS sg13_lv_nmos w=4.5u l=0.5u ng=1 m=2
Xin3 s3 s2 vn3 VSS sg13_lv_nmos w=2u l=0.13u ng=2
XDin3 vn3 VSS vn3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Xip3 s3 s2 vp3 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XDip3 vp3 VDD vp3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2
Xsp3 vp3 PB VDD VDD sg13_lv_pmos w=18u l=0.5u ng=4
XDsp3 VDD VDD VDD VDD sg13_lv_pmos w=4.5u l=0.5u ng=1 m=2

* ---- stage 4 ------------------------------------------------------------------------------
Xsn4 vn4 NB VSS VSS sg13_lv_nmos w=9u l=0.5u ng=2
XDsn4 VSS VSS VSS VSS sg13_lv_nmos w=4.5u l=0.5u ng=1 m=2
Xin4 OUT s3 vn4 VSS sg13_lv_nmos w=2u l=0.13u ng=2
XDin4 vn4 VSS vn4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Xip4 OUT s3 vp4 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XDip4 vp4 VDD vp4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2
Xsp4 vp4 PB VDD VDD sg13_lv_pmos w=18u l=0.5u ng=4
XDsp4 VDD VDD VDD VDD sg13_lv_pmos w=4.5u l=0.5u ng=1 m=2
.ends delay
