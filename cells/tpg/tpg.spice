* ==========================================================================================
* tpg.spice  triangle pulse generator on a shared output node
* ==========================================================================================
* Schematic written apart from the layout; ports in the order the layout labels them. Every
* device row of the layout ends in a dummy finger each side (XD*), gate on the row's rail.
.subckt tpg VDD VSS OUT GO EN ENB IBN IBP

* ---- charge current: PMOS mirror from IBP (24x) ---------------------------------------------
Xpd IBP IBP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
XDpd VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 m=2
Xpo ps IBP VDD VDD sg13_lv_pmos w=240u l=0.5u ng=48
XDpo VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 m=4

* ---- discharge current: NMOS mirror from IBN (32x) ------------------------------------------
Xnd IBN IBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XDnd VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=2
Xno nd IBN VSS VSS sg13_lv_nmos w=320u l=0.5u ng=64
XDno VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=4

* ---- switches -----------------------------------------------------------------------------
* The start switch joins the charge current to node A while RST is low. The charge switch is
* an NMOS device driven by the comparator's first stage, so node A runs ahead of the output by
* its drain-source voltage, which grows as the output rises. The comparator therefore trips
* before the output reaches its peak, and its own delay fills the rest of the rise.
Xms A RST ps VDD sg13_lv_pmos w=80u l=0.13u ng=16
XDms ps VDD ps VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
Xchg A a1 OUT VSS sg13_lv_nmos w=60u l=0.13u ng=12
XDchg OUT VSS OUT VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
Xdis OUT U nd VSS sg13_lv_nmos w=60u l=0.13u ng=12
XDdis nd VSS nd VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2

* ---- comparator: two inverters, Wp = 2 Wn ---------------------------------------------------
* The first stage is two equal inverters on node A: one drives the charge switch (a1) and one the
* second stage (a1b), so the charge switch's gate does not slow the path to the discharge switch.
* Once the charge switch opens, node A rises to VDD on the charge current and holds U high (the
* latch) until RST rises.
Xc1n a1 A VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4
XDc1n VSS VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=2
Xc1p a1 A VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
XDc1p VDD VDD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=2
Xc1bn a1b A VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4
XDc1bn VSS VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=2
Xc1bp a1b A VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
XDc1bp VDD VDD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=2
Xc2n U a1b VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4
XDc2n VSS VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=2
Xc2p U a1b VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
XDc2p VDD VDD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=2

* ---- node capacitor -----------------------------------------------------------------------
* The output takes the top plate, and the bottom plate's substrate capacitance sits on VSS.
XCt OUT VSS cap_cmim w=8.1u l=8.1u

* ---- clamps: RST high from EN low or GO low -------------------------------------------------
* The output is held at VSS until the ramp starts; after the discharge the discharge switch
* and its mirror device hold it there until EN falls.
Xclo OUT RST VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XDclo VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
Xrsa A RST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDrsa_s VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDrsa_d A VSS A VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* ---- start: RST = NAND(EN, GO delayed by two inverters) -------------------------------------
* The two inverters put the ramp's start after the shaper's gate feed has turned off.
Xg1n g1 GO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDg1n_s VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDg1n_d g1 VSS g1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xg1p g1 GO VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDg1p_s VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDg1p_d g1 VDD g1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xg2n g2 g1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDg2n_s VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDg2n_d g2 VSS g2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xg2p g2 g1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XDg2p_s VDD VDD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDg2p_d g2 VDD g2 VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xr1n RST g2 r1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XDr1n r1 VSS r1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=2
Xr2n r1 EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XDr2n VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=2
Xr1p RST g2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XDr1p VDD VDD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=2
Xr2p RST EN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XDr2p VDD VDD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=2

* ---- sleep: mirror gates at their rails while EN is low -------------------------------------
Xslibp IBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDslibp_s VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDslibp_d IBP VDD IBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xslibn IBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDslibn_s VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDslibn_d IBN VSS IBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends tpg
