* ==========================================================================================
* shaper.spice  complementary source-coupled pair on 100 ohm
* ==========================================================================================
* Schematic written apart from the layout; ports in the order the layout labels them. Every
* device row of the layout ends in a dummy finger each side (XD*), gate on the row's rail.
.subckt shaper VDD VSS C D OUTP OUTN IBN IBP EN ENB GO

* ---- NMOS replica: IBN input, NMOS gate level and tail gate --------------------------------
Xrepn_pair IBN IBN rn1 VSS sg13_lv_nmos w=20u l=0.13u ng=4
XDrepn_pair rn1 VSS rn1 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
Xrepn_sw rn1 EN rn2 VSS sg13_lv_nmos w=20u l=0.13u ng=4
XDrepn_sw rn2 VSS rn2 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
Xrepn_tail rn2 IBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4
XDrepn_tail VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=2

* ---- NMOS half ----------------------------------------------------------------------------
* The tail is a triode copy of the replica's tail at the same gate and drain voltage (6x).
Xtailn tn IBN VSS VSS sg13_lv_nmos w=120u l=0.5u ng=24
XDtailn VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=4
Xswn csn EN tn VSS sg13_lv_nmos w=120u l=0.13u ng=24
XDswn tn VSS tn VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=4
Xn1 OUTN gn1 csn VSS sg13_lv_nmos w=60u l=0.13u ng=12
XDn1 csn VSS csn VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
Xn2 OUTP gn2 csn VSS sg13_lv_nmos w=60u l=0.13u ng=12
XDn2 csn VSS csn VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2

* ---- PMOS replica: IBP input and PMOS tail gate ---------------------------------------------
Xrepp_pair IBP IBP rp1 VDD sg13_lv_pmos w=10u l=0.13u ng=2
XDrepp_pair rp1 VDD rp1 VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
Xrepp_sw rp1 ENB rp2 VDD sg13_lv_pmos w=10u l=0.13u ng=2
XDrepp_sw rp2 VDD rp2 VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
Xrepp_tail rp2 IBP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
XDrepp_tail VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 m=2

* ---- PMOS half ----------------------------------------------------------------------------
* The tail (12x the replica) carries a fixed part; the common-mode device carries the rest.
Xtailp tp IBP VDD VDD sg13_lv_pmos w=120u l=0.5u ng=24
XDtailp VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 m=4
Xswp csp ENB tp VDD sg13_lv_pmos w=240u l=0.13u ng=48
XDswp tp VDD tp VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=4
Xcmfb csp VCM VDD VDD sg13_lv_pmos w=300u l=0.13u ng=60
XDcmfb VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=4
Xp1 OUTN gp1 csp VDD sg13_lv_pmos w=120u l=0.13u ng=24
XDp1 csp VDD csp VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
Xp2 OUTP gp2 csp VDD sg13_lv_pmos w=120u l=0.13u ng=24
XDp2 csp VDD csp VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2

* ---- common-mode sense --------------------------------------------------------------------
* Transmission gates set VCM while FEED is high; from GO the caps alone carry the outputs'
* common mode to VCM, so the loop acts within each lobe and both lobes see the same VCM.
Xsen1 OUTN FEED VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDsen1_s VCM VSS VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDsen1_d OUTN VSS OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xsen2 OUTP FEED VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDsen2_s VCM VSS VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDsen2_d OUTP VSS OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xsep1 OUTN FEEDB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDsep1_s VCM VDD VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDsep1_d OUTN VDD OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xsep2 OUTP FEEDB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDsep2_s VCM VDD VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDsep2_d OUTP VDD OUTP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCcm1 VCM OUTN cap_cmim w=14u l=14u
XCcm2 VCM OUTP cap_cmim w=14u l=14u

* ---- input coupling -----------------------------------------------------------------------
* The gate takes the top plate, which has less parasitic capacitance to the substrate.
XCcn1 gn1 C cap_cmim w=20u l=20u
XCcn2 gn2 D cap_cmim w=20u l=20u
XCcp1 gp1 C cap_cmim w=28u l=28u
XCcp2 gp2 D cap_cmim w=28u l=28u

* ---- gate DC feed, on while FEED is high -----------------------------------------------------
* NMOS gates from IBN; PMOS gates at VSS, so the PMOS pair is fully on at rest and its current is
* set by its tail and the common-mode device. From GO the gates hold their level on the caps.
Xbn1 gn1 FEEDB IBN VDD sg13_lv_pmos w=16u l=0.13u ng=2
XDbn1 IBN VDD IBN VDD sg13_lv_pmos w=8u l=0.13u ng=1 m=2
Xbn2 gn2 FEEDB IBN VDD sg13_lv_pmos w=16u l=0.13u ng=2
XDbn2 IBN VDD IBN VDD sg13_lv_pmos w=8u l=0.13u ng=1 m=2
* Half-size devices with source and drain on the gate, switched the other way, take up the charge
* that the NMOS gates' pass devices release when they turn off at GO.
Xcbn1 gn1 FEED gn1 VDD sg13_lv_pmos w=8u l=0.13u ng=1
XDcbn1_s gn1 VDD gn1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XDcbn1_d gn1 VDD gn1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
Xcbn2 gn2 FEED gn2 VDD sg13_lv_pmos w=8u l=0.13u ng=1
XDcbn2_s gn2 VDD gn2 VDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XDcbn2_d gn2 VDD gn2 VDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
Xbp1 gp1 FEED VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XDbp1_s VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDbp1_d gp1 VSS gp1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Xbp2 gp2 FEED VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XDbp2_s VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDbp2_d gp2 VSS gp2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* ---- feed enable: FEED = EN and not GO --------------------------------------------------
Xfn1 FEED ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDfn1_s VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDfn1_d FEED VSS FEED VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xfn2 FEED GO VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XDfn2 VSS VSS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=2
Xfp1 f1 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XDfp1_s VDD VDD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDfp1_d f1 VDD f1 VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xfp2 FEED GO f1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XDfp2_s f1 VDD f1 VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDfp2_d FEED VDD FEED VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xfin FEEDB FEED VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XDfin VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=2
Xfip FEEDB FEED VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4
XDfip VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 m=2

* ---- sleep: every node at a rail while EN is low --------------------------------------------
* The NMOS gates park at VDD, above their level, so that at wake their charge lifts IBN at once
* and the replica pulls it back. Outputs and VCM go to VDD, so the PMOS path has nothing across
* it and only the NMOS stack leaks.
Xslgn1 gn1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDslgn1_s VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDslgn1_d gn1 VDD gn1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xslgn2 gn2 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDslgn2_s VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDslgn2_d gn2 VDD gn2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xslgp1 gp1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDslgp1_s VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDslgp1_d gp1 VSS gp1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xslgp2 gp2 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDslgp2_s VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDslgp2_d gp2 VSS gp2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xslop OUTP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDslop_s VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDslop_d OUTP VDD OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xslon OUTN EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDslon_s VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDslon_d OUTN VDD OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xslibn IBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDslibn_s VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDslibn_d IBN VSS IBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xslibp IBP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDslibp_s VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDslibp_d IBP VSS IBP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xslcm VCM EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDslcm_s VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDslcm_d VCM VDD VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends shaper
