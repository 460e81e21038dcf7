* ==========================================================================================
* bias.spice  always-on reference, start-up and switched intermediate branches
* ==========================================================================================
* Schematic written apart from the layout; ports in the order the layout labels them.
.subckt bias VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS

* ---- reference ---------------------------------------------------------------------------
* A beta multiplier whose diode M1 closes through the follower M2: x = Vgs(M1) at the PTAT
* current of MK (8 units of M1, R1 in its source), and M2 drives x across R2. The diode b sums
* the CTAT current of R2 (through M2) and a copy of the PTAT current (M5), so that the two
* temperature slopes cancel. R1 and R2 are rppd, whose sheet moves +-10% over the corners; the
* rhigh segment at the top of R2 makes 7.5% of it.
XM1  a   x   VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM2  b   a   x   VSS sg13_lv_nmos w=4u l=1u ng=1
XMK  p   x   y   VSS sg13_lv_nmos w=16u l=2u ng=8
XM5  b   x   VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XP1  a   p   VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XP2  p   p   VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XPB  b   b   VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1

* R2: one rhigh segment, then 36 rppd segments of 25 um
XRH  x   h   VSS rhigh w=0.5u l=11.5u b=0 m=1
XRC1  h    h1   VSS rppd w=0.5u l=25u b=0 m=1
XRC2  h1   h2   VSS rppd w=0.5u l=25u b=0 m=1
XRC3  h2   h3   VSS rppd w=0.5u l=25u b=0 m=1
XRC4  h3   h4   VSS rppd w=0.5u l=25u b=0 m=1
XRC5  h4   h5   VSS rppd w=0.5u l=25u b=0 m=1
XRC6  h5   h6   VSS rppd w=0.5u l=25u b=0 m=1
XRC7  h6   h7   VSS rppd w=0.5u l=25u b=0 m=1
XRC8  h7   h8   VSS rppd w=0.5u l=25u b=0 m=1
XRC9  h8   h9   VSS rppd w=0.5u l=25u b=0 m=1
XRC10 h9   h10  VSS rppd w=0.5u l=25u b=0 m=1
XRC11 h10  h11  VSS rppd w=0.5u l=25u b=0 m=1
XRC12 h11  h12  VSS rppd w=0.5u l=25u b=0 m=1
XRC13 h12  h13  VSS rppd w=0.5u l=25u b=0 m=1
XRC14 h13  h14  VSS rppd w=0.5u l=25u b=0 m=1
XRC15 h14  h15  VSS rppd w=0.5u l=25u b=0 m=1
XRC16 h15  h16  VSS rppd w=0.5u l=25u b=0 m=1
XRC17 h16  h17  VSS rppd w=0.5u l=25u b=0 m=1
XRC18 h17  h18  VSS rppd w=0.5u l=25u b=0 m=1
XRC19 h18  h19  VSS rppd w=0.5u l=25u b=0 m=1
XRC20 h19  h20  VSS rppd w=0.5u l=25u b=0 m=1
XRC21 h20  h21  VSS rppd w=0.5u l=25u b=0 m=1
XRC22 h21  h22  VSS rppd w=0.5u l=25u b=0 m=1
XRC23 h22  h23  VSS rppd w=0.5u l=25u b=0 m=1
XRC24 h23  h24  VSS rppd w=0.5u l=25u b=0 m=1
XRC25 h24  h25  VSS rppd w=0.5u l=25u b=0 m=1
XRC26 h25  h26  VSS rppd w=0.5u l=25u b=0 m=1
XRC27 h26  h27  VSS rppd w=0.5u l=25u b=0 m=1
XRC28 h27  h28  VSS rppd w=0.5u l=25u b=0 m=1
XRC29 h28  h29  VSS rppd w=0.5u l=25u b=0 m=1
XRC30 h29  h30  VSS rppd w=0.5u l=25u b=0 m=1
XRC31 h30  h31  VSS rppd w=0.5u l=25u b=0 m=1
XRC32 h31  h32  VSS rppd w=0.5u l=25u b=0 m=1
XRC33 h32  h33  VSS rppd w=0.5u l=25u b=0 m=1
XRC34 h33  h34  VSS rppd w=0.5u l=25u b=0 m=1
XRC35 h34  h35  VSS rppd w=0.5u l=25u b=0 m=1
XRC36 h35  VSS  VSS rppd w=0.5u l=25u b=0 m=1
* R1: 22 rppd segments of 25 um
XRP1  y    y1   VSS rppd w=0.5u l=25u b=0 m=1
XRP2  y1   y2   VSS rppd w=0.5u l=25u b=0 m=1
XRP3  y2   y3   VSS rppd w=0.5u l=25u b=0 m=1
XRP4  y3   y4   VSS rppd w=0.5u l=25u b=0 m=1
XRP5  y4   y5   VSS rppd w=0.5u l=25u b=0 m=1
XRP6  y5   y6   VSS rppd w=0.5u l=25u b=0 m=1
XRP7  y6   y7   VSS rppd w=0.5u l=25u b=0 m=1
XRP8  y7   y8   VSS rppd w=0.5u l=25u b=0 m=1
XRP9  y8   y9   VSS rppd w=0.5u l=25u b=0 m=1
XRP10 y9   y10  VSS rppd w=0.5u l=25u b=0 m=1
XRP11 y10  y11  VSS rppd w=0.5u l=25u b=0 m=1
XRP12 y11  y12  VSS rppd w=0.5u l=25u b=0 m=1
XRP13 y12  y13  VSS rppd w=0.5u l=25u b=0 m=1
XRP14 y13  y14  VSS rppd w=0.5u l=25u b=0 m=1
XRP15 y14  y15  VSS rppd w=0.5u l=25u b=0 m=1
XRP16 y15  y16  VSS rppd w=0.5u l=25u b=0 m=1
XRP17 y16  y17  VSS rppd w=0.5u l=25u b=0 m=1
XRP18 y17  y18  VSS rppd w=0.5u l=25u b=0 m=1
XRP19 y18  y19  VSS rppd w=0.5u l=25u b=0 m=1
XRP20 y19  y20  VSS rppd w=0.5u l=25u b=0 m=1
XRP21 y20  y21  VSS rppd w=0.5u l=25u b=0 m=1
XRP22 y21  VSS  VSS rppd w=0.5u l=25u b=0 m=1

* ---- off-state holding -------------------------------------------------------------------
* On a fast supply ramp these keep p and b at VDD and a at VSS, so the reference leaves its
* zero state through the start-up devices and not through ramp coupling.
XCP  VDD p   VDD VDD sg13_lv_pmos w=5u l=4u ng=2
XCB  VDD b   VDD VDD sg13_lv_pmos w=5u l=4u ng=2
XCA  a   VSS cap_cmim w=10u l=10u

* ---- start-up ----------------------------------------------------------------------------
* Two long diodes pull s up with a few tens of nA, and XCS lifts s with a fast ramp, where the
* diodes alone leave it near 0.35 V at ss -20 C. XS3 then pulls p down to start the loop, and
* XS5 pulls b down through the diode XS7, which keeps b above M2's source so that M2 can always
* lift x. XS2 holds s low once x stands at the loop's own Vgs; a sense on a would let go at
* ss -20 C while the loop still crept up from a few nA on a slow ramp.
XCS  VDD s   VDD VDD sg13_lv_pmos w=2u l=4u ng=4
XS4  t   t   VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XS1  s   s   t   VDD sg13_lv_pmos w=0.3u l=8u ng=1
XS2  s   x   VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1
XS3  p   s   VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XS7  k   k   b   VDD sg13_lv_pmos w=4u l=0.5u ng=1
XS5  k   s   VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* ---- source branches ---------------------------------------------------------------------
* Each copy is 12 units of PB behind a switch. Its dummy (S/D on EN) is a third of the copy,
* so the channel charge that the copy gives up on waking is taken back from b.
XQA  ua  b   VDD VDD sg13_lv_pmos w=6u l=4u ng=12
XVA  SRCA ENB ua VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDA  EN  b   EN  VDD sg13_lv_pmos w=2u l=4u ng=4
XQB  ub  b   VDD VDD sg13_lv_pmos w=6u l=4u ng=12
XVB  SRCB ENB ub VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDB  EN  b   EN  VDD sg13_lv_pmos w=2u l=4u ng=4
XQS  us  b   VDD VDD sg13_lv_pmos w=6u l=4u ng=12
XVS  SRCS ENB us VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDS  EN  b   EN  VDD sg13_lv_pmos w=2u l=4u ng=4

* ---- sink branches -----------------------------------------------------------------------
* A 32-unit copy folds into a three-finger NMOS diode; each sink is one finger of it. The
* fold gate is pulled to VSS while EN is low. XDF has 9 units, not a third of 32, because
* the extracted layout couples EN to b through the dummies' rows as well.
XQF  uf  b   VDD VDD sg13_lv_pmos w=16u l=4u ng=32
XVF  f   ENB uf  VDD sg13_lv_pmos w=4u l=0.13u ng=1
XDF  EN  b   EN  VDD sg13_lv_pmos w=4.5u l=4u ng=9
XNF  f   f   VSS VSS sg13_lv_nmos w=6u l=1u ng=3
XZF  f   ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNA  SINKA f VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XNB  SINKB f VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XNS  SINKS f VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* ---- end dummies -------------------------------------------------------------------------
* Every device row of the layout ends in a dummy finger each side (XD*), gate on the row's
* rail. The serpentine's dummy segment at each end is shorted on its nearest end, so LVS
* drops it, and it is not listed here.
XDM1_s VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XDM1_d a   VSS a   VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XDM2_s x   VSS x   VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XDM2_d b   VSS b   VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XDMK y   VSS y   VSS sg13_lv_nmos w=2u l=2u ng=1 m=2
XDM5_s VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XDM5_d b   VSS b   VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XDP1_s VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XDP1_d a   VDD a   VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XDP2_s VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XDP2_d p   VDD p   VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XDPB_s VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XDPB_d b   VDD b   VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XDCP VDD VDD VDD VDD sg13_lv_pmos w=2.5u l=4u ng=1 m=2
XDCB VDD VDD VDD VDD sg13_lv_pmos w=2.5u l=4u ng=1 m=2
XDCS VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=2
XDS4_s VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1 m=1
XDS4_d t   VDD t   VDD sg13_lv_pmos w=0.3u l=8u ng=1 m=1
XDS1_s t   VDD t   VDD sg13_lv_pmos w=0.3u l=8u ng=1 m=1
XDS1_d s   VDD s   VDD sg13_lv_pmos w=0.3u l=8u ng=1 m=1
XDS2_s VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XDS2_d s   VSS s   VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XDS3_s VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XDS3_d p   VSS p   VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XDS7_s b   VDD b   VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XDS7_d k   VDD k   VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XDS5_s VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XDS5_d k   VSS k   VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XDQA VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=2
XDVA_s ua   VDD ua   VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDVA_d SRCA VDD SRCA VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDDA EN  VDD EN  VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=2
XDQB VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=2
XDVB_s ub   VDD ub   VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDVB_d SRCB VDD SRCB VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDDB EN  VDD EN  VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=2
XDQS VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=2
XDVS_s us   VDD us   VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDVS_d SRCS VDD SRCS VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDDS EN  VDD EN  VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=2
XDQF VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=4
XDVF_s uf  VDD uf  VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDVF_d f   VDD f   VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDDF EN  VDD EN  VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=2
XDNF_s VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XDNF_d f   VSS f   VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XDZF_s VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZF_d f   VSS f   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDNA_s VSS   VSS VSS   VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XDNA_d SINKA VSS SINKA VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XDNB_s VSS   VSS VSS   VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XDNB_d SINKB VSS SINKB VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XDNS_s VSS   VSS VSS   VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XDNS_d SINKS VSS SINKS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1

.ends bias
