* ==========================================================================================
* bias.spice  always-on reference, start-up and switched intermediate branches
* ==========================================================================================
* Schematic written apart from the layout; ports in the order the layout labels them.
.subckt bias VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS

* ---- reference ---------------------------------------------------------------------------
* The rhigh resistor carries the Vgs of M1 (not a Vgs difference), so its -2300 ppm/K
* cancels the falling Vgs of M1 at M1's current density.
XM1  a   x   VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM2  b   a   x   VSS sg13_lv_nmos w=4u l=1u ng=1
XP1  a   b   VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XP2  b   b   VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XR1  x   r1  VSS rhigh w=0.5u l=11.5u b=0 m=1
XR2  r1  r2  VSS rhigh w=0.5u l=11.5u b=0 m=1
XR3  r2  r3  VSS rhigh w=0.5u l=11.5u b=0 m=1
XR4  r3  r4  VSS rhigh w=0.5u l=11.5u b=0 m=1
XR5  r4  r5  VSS rhigh w=0.5u l=11.5u b=0 m=1
XR6  r5  r6  VSS rhigh w=0.5u l=11.5u b=0 m=1
XR7  r6  r7  VSS rhigh w=0.5u l=11.5u b=0 m=1
XR8  r7  r8  VSS rhigh w=0.5u l=11.5u b=0 m=1
XR9  r8  r9  VSS rhigh w=0.5u l=11.5u b=0 m=1
XR10 r9  VSS VSS rhigh w=0.5u l=11.5u b=0 m=1

* ---- off-state holding -------------------------------------------------------------------
* On a fast supply ramp these keep b at VDD and a at VSS, so the reference leaves its zero
* state through the start-up device and not through ramp coupling.
XCB  VDD b   VDD VDD sg13_lv_pmos w=10u l=4u ng=4
XCA  a   VSS cap_cmim w=10u l=10u

* ---- start-up ----------------------------------------------------------------------------
* Two long diodes pull s up with a few tens of nA; once a rises, XS2 holds s low.
XS4  t   t   VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
XS1  s   s   t   VDD sg13_lv_pmos w=0.3u l=8u ng=1
XS2  s   a   VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XS3  b   s   VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* ---- source branches ---------------------------------------------------------------------
* Each copy is 12 units of P2 behind a switch. Its dummy (S/D on EN) is a third of the copy,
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
XDP1_s VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XDP1_d a   VDD a   VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XDP2_s VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XDP2_d b   VDD b   VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XDCB VDD VDD VDD VDD sg13_lv_pmos w=2.5u l=4u ng=1 m=2
XDS4_s VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1 m=1
XDS4_d t   VDD t   VDD sg13_lv_pmos w=0.3u l=8u ng=1 m=1
XDS1_s t   VDD t   VDD sg13_lv_pmos w=0.3u l=8u ng=1 m=1
XDS1_d s   VDD s   VDD sg13_lv_pmos w=0.3u l=8u ng=1 m=1
XDS2_s VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XDS2_d s   VSS s   VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XDS3_s VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XDS3_d b   VSS b   VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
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
