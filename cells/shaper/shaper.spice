* shaper: complementary source-coupled pair on 100 ohm (UWB CMOS Monocycle Pulse Generator, sections III
* and IV-C), with replica-biased triode tails, switch cascodes for power-down (EN/ENB), AC-coupled gates on
* separate NMOS and PMOS DC levels, and a common-mode feedback device in the PMOS tail.
* Schematic written apart from the layout; ports in the order the layout labels them.
* Fingers are 5 um wide wherever two devices must match (tails with their replicas, pairs with theirs).
.subckt shaper VDD VSS C D OUTP OUTN IBN IBP EN ENB
* -- NMOS half. IBN is the input pin and the NMOS gate level: a 1/24 replica of one half at rest
*    (pair device at I/2, switch, tail) whose pair device is diode-connected.
Xrepn_pair IBN IBN rn1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
XDrepn_pair_s rn1 VSS rn1 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XDrepn_pair_d IBN VSS IBN VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
Xrepn_sw rn1 EN rn2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
XDrepn_sw_s rn2 VSS rn2 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XDrepn_sw_d rn1 VSS rn1 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
Xrepn_tail rn2 IBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1
XDrepn_tail_s VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XDrepn_tail_d rn2 VSS rn2 VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=1
* tail: a triode copy of the replica's tail at the same gate and drain voltage, so it carries 24x
Xtailn tn IBN VSS VSS sg13_lv_nmos w=120u l=0.5u ng=24
XDtailn VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=4
* switch cascode: the power-down of the NMOS half (no third series device); sized so its drop at
* the tail current stays small while its leakage in sleep stays low
Xswn csn EN tn VSS sg13_lv_nmos w=120u l=0.13u ng=24
XDswn tn VSS tn VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=4
Xn1 OUTN gn1 csn VSS sg13_lv_nmos w=60u l=0.13u ng=12
XDn1 csn VSS csn VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
Xn2 OUTP gn2 csn VSS sg13_lv_nmos w=60u l=0.13u ng=12
XDn2 csn VSS csn VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
* -- PMOS half, the same with IBP drawn out of the replica
Xrepp_pair IBP IBP rp1 VDD sg13_lv_pmos w=10u l=0.13u ng=2
XDrepp_pair rp1 VDD rp1 VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
Xrepp_sw rp1 ENB rp2 VDD sg13_lv_pmos w=10u l=0.13u ng=2
XDrepp_sw rp2 VDD rp2 VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
Xrepp_tail rp2 IBP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
XDrepp_tail VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 m=2
* PMOS tail: two thirds fixed from the replica; the rest from the common-mode device, which closes
* the loop that holds the output common mode (at DC the PMOS half must carry the NMOS tail's current)
Xtailp tp IBP VDD VDD sg13_lv_pmos w=160u l=0.5u ng=32
XDtailp VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 m=4
Xswp csp ENB tp VDD sg13_lv_pmos w=240u l=0.13u ng=48
XDswp tp VDD tp VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=4
Xcmfb csp VCM VDD VDD sg13_lv_pmos w=200u l=0.13u ng=40
XDcmfb VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=4
Xp1 OUTN gp1 csp VDD sg13_lv_pmos w=120u l=0.13u ng=24
XDp1 csp VDD csp VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
Xp2 OUTP gp2 csp VDD sg13_lv_pmos w=120u l=0.13u ng=24
XDp2 csp VDD csp VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
* -- common-mode sense: a transmission-gate resistor from each output to VCM
Xsen1 OUTN EN VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDsen1_s VCM VSS VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDsen1_d OUTN VSS OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xsen2 OUTP EN VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDsen2_s VCM VSS VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDsen2_d OUTP VSS OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xsep1 OUTN ENB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDsep1_s VCM VDD VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDsep1_d OUTN VDD OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xsep2 OUTP ENB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDsep2_s VCM VDD VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDsep2_d OUTP VDD OUTP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* -- coupling: C and D reach each half through its own cap_cmim; the gate, the quiet high-impedance
*    node, takes the top plate (less parasitic to substrate, so more of the swing reaches it)
XCcn1 gn1 C cap_cmim w=20u l=20u
XCcn2 gn2 D cap_cmim w=20u l=20u
XCcp1 gp1 C cap_cmim w=28u l=28u
XCcp2 gp2 D cap_cmim w=28u l=28u
* gate DC levels through pass devices, on while awake
Xbn1 gn1 ENB IBN VDD sg13_lv_pmos w=4u l=0.13u ng=1
XDbn1_s IBN VDD IBN VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDbn1_d gn1 VDD gn1 VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xbn2 gn2 ENB IBN VDD sg13_lv_pmos w=4u l=0.13u ng=1
XDbn2_s IBN VDD IBN VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDbn2_d gn2 VDD gn2 VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xbp1 gp1 EN IBP VSS sg13_lv_nmos w=4u l=0.13u ng=1
XDbp1_s IBP VSS IBP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDbp1_d gp1 VSS gp1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Xbp2 gp2 EN IBP VSS sg13_lv_nmos w=4u l=0.13u ng=1
XDbp2_s IBP VSS IBP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDbp2_d gp2 VSS gp2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* -- sleep (EN low): every node to a rail. IBN and the NMOS tail's gate go to VSS, so the NMOS
*    switch and tail stack off; the pair gates are parked on the far side of their DC levels (NMOS
*    gates at VDD, PMOS gates and IBP at VSS), so that at wake the NMOS gates' charge lifts IBN at
*    once and the replicas, fully on, pull every level back within a few nanoseconds, where the
*    input currents alone would take far longer. Outputs and VCM go to VDD, so the PMOS path has
*    nothing across it; what leaks is the NMOS stack, least of all at ff 85 C.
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
