* ==========================================================================================
* mirrors.spice  cascoded local mirrors with power-down and a wake-only pre-charge
* ==========================================================================================
* Schematic written apart from the layout; ports in the order the layout labels them. Every
* device row of the layout ends in a dummy finger each side (XD*), gate on the row's rail.
* Two stages a path: the bias network's 8 uA branch feeds a unit diode and a short-channel copy
* (stage 1), whose current feeds a wide-swing cascoded stage 2. The gates of each stage carry few
* units, so each settles within a few tenths of a ns once the wake pre-charge has brought it near
* its level. Paths a and b feed the triangle generators (240 uA into IBN, 240 uA out of IBP),
* path s the shaper (800 uA into IBN, 225 uA out of IBP).
.subckt mirrors VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS IBNA IBPA IBNB IBPB IBNS IBPS

* ---- wake one-shot: WK high for three inverter delays after EN rises -----------------------
Xo1n e1 EN VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
Xo1p e1 EN VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1
Xo2n e2 e1 VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
Xo2p e2 e1 VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1
Xo3n e3 e2 VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
Xo3p e3 e2 VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1
Xk1n WKB EN k1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xk2n k1 e3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xk1p WKB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xk2p WKB e3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xkin WK WKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xkip WK WKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* ---- paths into IBN: SRC -> NMOS 1:k1 -> PMOS wide-swing cascode 2:10 (2:20 for s) ----------
* Stage 1: SRCx is the unit diode's gate; its copy pulls the stage-2 current out of pcx, the
* cascode gates. The rppd resistor from pgx (main gates) to pcx sets the cascodes' gate IR below
* the main gates, enough to keep the main devices saturated.
XN1a SRCA SRCA VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1
XN2a pca  SRCA VSS VSS sg13_lv_nmos w=7u l=0.25u ng=7
XRa  pga  pca  VSS rppd w=0.5u l=8u b=0 m=1
XPMa pxa  pga  VDD VDD sg13_lv_pmos w=14u l=0.2u ng=2
XPCa pga  pca  pxa VDD sg13_lv_pmos w=14u l=0.25u ng=2
XPOa pya  pga  VDD VDD sg13_lv_pmos w=70u l=0.2u ng=10
XPKa IBNA pca  pya VDD sg13_lv_pmos w=70u l=0.25u ng=10

XN1b SRCB SRCB VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1
XN2b pcb  SRCB VSS VSS sg13_lv_nmos w=7u l=0.25u ng=7
XRb  pgb  pcb  VSS rppd w=0.5u l=8u b=0 m=1
XPMb pxb  pgb  VDD VDD sg13_lv_pmos w=14u l=0.2u ng=2
XPCb pgb  pcb  pxb VDD sg13_lv_pmos w=14u l=0.25u ng=2
XPOb pyb  pgb  VDD VDD sg13_lv_pmos w=70u l=0.2u ng=10
XPKb IBNB pcb  pyb VDD sg13_lv_pmos w=70u l=0.25u ng=10

XN1s SRCS SRCS VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1
XN2s pcs  SRCS VSS VSS sg13_lv_nmos w=11u l=0.25u ng=11
XRs  pgs  pcs  VSS rppd w=0.5u l=4u b=0 m=1
XPMs pxs  pgs  VDD VDD sg13_lv_pmos w=14u l=0.2u ng=2
XPCs pgs  pcs  pxs VDD sg13_lv_pmos w=14u l=0.25u ng=2
XPOs pys  pgs  VDD VDD sg13_lv_pmos w=140u l=0.2u ng=20
XPKs IBNS pcs  pys VDD sg13_lv_pmos w=140u l=0.25u ng=20

* ---- paths out of IBP: SINK -> PMOS 1:k1 -> NMOS wide-swing cascode 2:10 -------------------
* The shaper's IBP pin sits at 0.07 to 0.26 V, where no cascode fits: its stage 2 is a plain
* 2:8 NMOS mirror.
XP1a SINKA SINKA VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XP2a nca   SINKA VDD VDD sg13_lv_pmos w=14u l=0.2u ng=7
XRna nca   nga   VSS rppd w=0.5u l=5u b=0 m=1
XNMa nxa   nga   VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XNCa nga   nca   nxa VSS sg13_lv_nmos w=10u l=0.13u ng=2
XNOa nya   nga   VSS VSS sg13_lv_nmos w=50u l=0.13u ng=10
XNKa IBPA  nca   nya VSS sg13_lv_nmos w=50u l=0.13u ng=10

XP1b SINKB SINKB VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XP2b ncb   SINKB VDD VDD sg13_lv_pmos w=14u l=0.2u ng=7
XRnb ncb   ngb   VSS rppd w=0.5u l=5u b=0 m=1
XNMb nxb   ngb   VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XNCb ngb   ncb   nxb VSS sg13_lv_nmos w=10u l=0.13u ng=2
XNOb nyb   ngb   VSS VSS sg13_lv_nmos w=50u l=0.13u ng=10
XNKb IBPB  ncb   nyb VSS sg13_lv_nmos w=50u l=0.13u ng=10

XP1s SINKS SINKS VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1
XP2s ncs   SINKS VDD VDD sg13_lv_pmos w=14u l=0.2u ng=7
XNMs ncs   ncs   VSS VSS sg13_lv_nmos w=10u l=0.25u ng=2
XNOs IBPS  ncs   VSS VSS sg13_lv_nmos w=40u l=0.25u ng=8

* ---- wake pre-charge: currents into each stage's diode while WK is high --------------------
* Each diode limits its own gate near the level of its current plus the pre-charge, and settles
* back once WK falls.
XB1a SRCA WKB VDD VDD sg13_lv_pmos w=0.22u l=0.5u ng=1
XB1b SRCB WKB VDD VDD sg13_lv_pmos w=0.22u l=0.5u ng=1
XB1s SRCS WKB VDD VDD sg13_lv_pmos w=0.22u l=0.5u ng=1
XB2a pga  WK  VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XB2b pgb  WK  VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XB2s pgs  WK  VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XB3a SINKA WK VSS VSS sg13_lv_nmos w=0.2u l=0.5u ng=1
XB3b SINKB WK VSS VSS sg13_lv_nmos w=0.2u l=0.5u ng=1
XB3s SINKS WK VSS VSS sg13_lv_nmos w=0.2u l=0.5u ng=1
XB4a nga  WKB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XB4b ngb  WKB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* ---- wake drive: second-stage cascode gates and the loads' input pins while WK is high -------
XB5a pca  WK  VSS VSS sg13_lv_nmos w=0.2u l=0.5u ng=1
XB5b pcb  WK  VSS VSS sg13_lv_nmos w=0.2u l=0.5u ng=1
XB5s pcs  WK  VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1
XB6a nca  WKB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XB6b ncb  WKB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XB7a IBPA WK  VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XB7b IBPB WK  VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XB8a IBNA WKB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XB8b IBNB WKB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XB9s IBNS WKB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1

* ---- sleep: every gate at its off rail while EN is low --------------------------------------
XZ1a SRCA  ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XZ1b SRCB  ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XZ1s SRCS  ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XZ2a pca   EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XZ2b pcb   EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XZ2s pcs   EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XZ3a pga   EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XZ3b pgb   EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XZ3s pgs   EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XZ4a SINKA EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XZ4b SINKB EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XZ4s SINKS EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XZ5a nca   ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XZ5b ncb   ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XZ5s ncs   ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XZ6a nga   ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XZ6b ngb   ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- end dummies -------------------------------------------------------------------------
* Every device row of the layout ends in a dummy finger each side, gate and bulk on the row's
* rail. A mirror's two end dummies lie on its source, which is the rail, so LVS drops them.
XDo1n_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XDo1n_d  e1    VSS e1    VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XDo1p_s  VDD   VDD VDD   VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XDo1p_d  e1    VDD e1    VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XDo2n_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XDo2n_d  e2    VSS e2    VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XDo2p_s  VDD   VDD VDD   VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XDo2p_d  e2    VDD e2    VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XDo3n_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XDo3n_d  e3    VSS e3    VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XDo3p_s  VDD   VDD VDD   VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XDo3p_d  e3    VDD e3    VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XDk1n_s  k1    VSS k1    VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDk1n_d  WKB   VSS WKB   VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDk2n_s  VSS   VSS VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDk2n_d  k1    VSS k1    VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDk1p_s  VDD   VDD VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDk1p_d  WKB   VDD WKB   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDk2p_s  VDD   VDD VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDk2p_d  WKB   VDD WKB   VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDkin_s  VSS   VSS VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDkin_d  WK    VSS WK    VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDkip_s  VDD   VDD VDD   VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDkip_d  WK    VDD WK    VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XDN1a    VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2
XDPMa    VDD   VDD VDD   VDD sg13_lv_pmos w=7u l=0.2u ng=1 m=2
XDP1a    VDD   VDD VDD   VDD sg13_lv_pmos w=1u l=0.2u ng=1 m=2
XDNMa    VSS   VSS VSS   VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
XDPCa    pxa   VDD pxa   VDD sg13_lv_pmos w=7u l=0.25u ng=1 m=2
XDPKa    pya   VDD pya   VDD sg13_lv_pmos w=7u l=0.25u ng=1 m=2
XDNCa    nxa   VSS nxa   VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
XDNKa    nya   VSS nya   VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
XDN1b    VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2
XDPMb    VDD   VDD VDD   VDD sg13_lv_pmos w=7u l=0.2u ng=1 m=2
XDP1b    VDD   VDD VDD   VDD sg13_lv_pmos w=1u l=0.2u ng=1 m=2
XDNMb    VSS   VSS VSS   VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
XDPCb    pxb   VDD pxb   VDD sg13_lv_pmos w=7u l=0.25u ng=1 m=2
XDPKb    pyb   VDD pyb   VDD sg13_lv_pmos w=7u l=0.25u ng=1 m=2
XDNCb    nxb   VSS nxb   VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
XDNKb    nyb   VSS nyb   VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2
XDN1s    VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2
XDPMs    VDD   VDD VDD   VDD sg13_lv_pmos w=7u l=0.2u ng=1 m=2
XDP1s    VDD   VDD VDD   VDD sg13_lv_pmos w=1u l=0.2u ng=1 m=2
XDNMs    VSS   VSS VSS   VSS sg13_lv_nmos w=5u l=0.25u ng=1 m=2
XDPCs    pxs   VDD pxs   VDD sg13_lv_pmos w=7u l=0.25u ng=1 m=2
XDPKs    pys   VDD pys   VDD sg13_lv_pmos w=7u l=0.25u ng=1 m=2
XDB1a_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XDB1a_d  SRCA  VDD SRCA  VDD sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XDB1b_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XDB1b_d  SRCB  VDD SRCB  VDD sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XDB1s_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XDB1s_d  SRCS  VDD SRCS  VDD sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XDB2a_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XDB2a_d  pga   VSS pga   VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XDB2b_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XDB2b_d  pgb   VSS pgb   VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XDB2s_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 m=1
XDB2s_d  pgs   VSS pgs   VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 m=1
XDB3a_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.2u l=0.5u ng=1 m=1
XDB3a_d  SINKA VSS SINKA VSS sg13_lv_nmos w=0.2u l=0.5u ng=1 m=1
XDB3b_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.2u l=0.5u ng=1 m=1
XDB3b_d  SINKB VSS SINKB VSS sg13_lv_nmos w=0.2u l=0.5u ng=1 m=1
XDB3s_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.2u l=0.5u ng=1 m=1
XDB3s_d  SINKS VSS SINKS VSS sg13_lv_nmos w=0.2u l=0.5u ng=1 m=1
XDB4a_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XDB4a_d  nga   VDD nga   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XDB4b_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XDB4b_d  ngb   VDD ngb   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XDB5a_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.2u l=0.5u ng=1 m=1
XDB5a_d  pca   VSS pca   VSS sg13_lv_nmos w=0.2u l=0.5u ng=1 m=1
XDB5b_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.2u l=0.5u ng=1 m=1
XDB5b_d  pcb   VSS pcb   VSS sg13_lv_nmos w=0.2u l=0.5u ng=1 m=1
XDB5s_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=1
XDB5s_d  pcs   VSS pcs   VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=1
XDB6a_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XDB6a_d  nca   VDD nca   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XDB6b_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XDB6b_d  ncb   VDD ncb   VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XDB7a_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XDB7a_d  IBPA  VSS IBPA  VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XDB7b_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XDB7b_d  IBPB  VSS IBPB  VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XDB8a_s  VDD   VDD VDD   VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XDB8a_d  IBNA  VDD IBNA  VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XDB8b_s  VDD   VDD VDD   VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XDB8b_d  IBNB  VDD IBNB  VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XDB9s_s  VDD   VDD VDD   VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XDB9s_d  IBNS  VDD IBNS  VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XDZ1a_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ1a_d  SRCA  VSS SRCA  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ1b_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ1b_d  SRCB  VSS SRCB  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ1s_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ1s_d  SRCS  VSS SRCS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ2a_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ2a_d  pca   VDD pca   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ2b_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ2b_d  pcb   VDD pcb   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ2s_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ2s_d  pcs   VDD pcs   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ3a_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ3a_d  pga   VDD pga   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ3b_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ3b_d  pgb   VDD pgb   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ3s_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ3s_d  pgs   VDD pgs   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ4a_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ4a_d  SINKA VDD SINKA VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ4b_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ4b_d  SINKB VDD SINKB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ4s_s  VDD   VDD VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ4s_d  SINKS VDD SINKS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XDZ5a_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ5a_d  nca   VSS nca   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ5b_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ5b_d  ncb   VSS ncb   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ5s_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ5s_d  ncs   VSS ncs   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ6a_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ6a_d  nga   VSS nga   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ6b_s  VSS   VSS VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDZ6b_d  ngb   VSS ngb   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends mirrors
