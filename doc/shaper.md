# Shaper

## 1. Circuit
The shaper is the complementary source-coupled pair of "UWB CMOS Monocycle Pulse Generator"
(sections III and IV-C), loaded by 100 ohm across OUTP and OUTN. C and D reach the NMOS and the PMOS
gates through separate cap_cmim, so that each half needs only the swing of eq. 9, and the switch in
each tail is its power-down. The schematic is cells/shaper/shaper.spice.

The ports are listed below in the order the layout labels them.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground, no tolerance characterised |
| C | input | first triangle, coupled to gn1 and gp1 (drains on OUTN) |
| D | input | second triangle, coupled to gn2 and gp2 (drains on OUTP) |
| OUTP, OUTN | output | differential output, 100 ohm across them |
| IBN | input | NMOS bias current into the pin (800 uA); its voltage is the NMOS gate level and the NMOS tail's gate |
| IBP | input | PMOS bias current out of the pin (225 uA); its voltage is the PMOS tail's gate |
| EN, ENB | input | enable (asserted high) and its complement |
| GO | input | asserted after the settle delay; from its rising edge the gate levels are held |

The main devices have the sizes below.

| device | size |
|---|---|
| NMOS pair | 12 x 5 um, L 0.13 um |
| PMOS pair | 24 x 5 um, L 0.13 um (Wp/Wn = 2) |
| NMOS tail, switch | 24 x 5 um, L 0.5 um; 24 x 5 um, L 0.13 um |
| PMOS tail, switch | 24 x 5 um, L 0.5 um; 48 x 5 um, L 0.13 um |
| common-mode device | 60 x 5 um, L 0.13 um |
| coupling caps | 20 x 20 um (NMOS gates), 28 x 28 um (PMOS gates) |
| common-mode sense caps | 14 x 14 um, OUTP and OUTN to VCM |

Each tail is a triode copy (L 0.5 um) of a replica at the same gate and drain voltage. The NMOS
replica (pair, switch and tail devices of 4 x 5 um) is fed with 800 uA at IBN, and its pair device is
diode-connected, so IBN is the NMOS gates' DC level and the NMOS tail carries six times the replica's
current. The PMOS replica (2 x 5 um) is fed with 225 uA and biases the PMOS tail only, which carries
twelve times its current. The rest of the PMOS half's current comes from the common-mode device, whose
gate VCM senses the output common mode.

The gates' DC feed is on only while FEED is high. A NOR of ENB and GO gives FEED (EN high and GO low)
and an inverter gives FEEDB. While FEED is high, PMOS pass devices tie the NMOS gates to IBN, NMOS
pass devices tie the PMOS gates to VSS, and transmission gates tie VCM to both outputs. From GO
through the pulse every gate holds its level on its coupling cap, and VCM holds its level on the
sense caps, which carry the output common mode to the common-mode device within each lobe. Half-size
devices switched the other way take up the charge that the NMOS gates' pass devices release at GO.

Because the PMOS gates sit at VSS, the PMOS pair is fully on at rest and the triangle on its gate
turns one device off. The NMOS gates sit at the level where each pair device carries half the tail
current, and the triangle turns one device further on. Each lobe therefore starts from the same held
state, so the second lobe no longer rides on what the first left behind.

With EN low every node is at a rail. The NMOS gates sit at VDD and IBN at VSS, the PMOS gates and IBP
at VSS, and the outputs and VCM at VDD. At wake the charge of the NMOS gates lifts IBN at once, and
the replica pulls it back to its level before GO.

## 2. Layout
The layout generator is cells/shaper/shaper.tcl, which places the project's finger and cap leaf cells
and routes them through the library's routing helpers (lib/diplet/route.tcl). Every device is one
finger row with end dummies in its own tap ring, with ptap on VSS and ntap on VDD. The long devices
are split into two rows mirrored about the axis, and the two lobes' nets are mirror images about it.
The six caps lie over the rows, which use Metal1 to Metal4.

The layout figures below come from `signoff run signoff/pulsegen.toml` at commit 08ae784.

| check | result |
|---|---|
| size | 84.9 x 50.9 um, 4320 um2 (shaper.area_um2) |
| kit DRC | pass |
| LVS | pass (81 devices after merging, 11 ports) |
| PEX | pass (967 fF of wiring) |

## 3. Results
The figures in this section come from `signoff run signoff/pulsegen.toml` at commit a90dd0e on the
extracted netlist with "rc" parasitics. The layout is the one of commit 08ae784, now drawn through the
shared row helpers (lib/diplet/place.tcl), and its GDS is unchanged (KLayout XOR, no difference). The
extracted netlist numbers its nodes differently, and against the run at commit 08ae784 the voltages
moved by at most 1.6 mV, T0 by at most 1.3 ps and the lobe ratio by at most 0.004. The testbench
(benches/shaper.sp) raises EN at 1 ns and GO 3.9 ns later, and drives C and D with an ideal 0.6 V,
220 ps triangle monocycle that starts 150 ps after GO's edge. The input currents follow EN and are
drawn from VDD. The table of all 15 corner points is doc/shaper_table.md, which
doc/bench_table.tcl generates from the run logs.

The shaper's own rows are summarised below with their worst value over the 15 corner points.

| row | limit | worst (extracted, 15 points) | where | state |
|---|---|---|---|---|
| shaper_swing | vpp >= 700 mV | 633.0 mV (633.0 to 893.9) | ss 85 C | stretch, missed at ss -20, 27 and 85 C and fs 85 C |
| shaper_t0 | T0 <= 500 ps | 466.6 ps (419.1 to 466.6) | ss -20 C | binding, met |
| shaper_lobe_ratio | 0.75 to 1.33 | 1.007 to 1.012 | ss -20 C | binding, met |
| shaper_isleep | <= 0.5 uA | 0.409 uA | ff 85 C | binding, met |
| shaper_vcm | 400 to 850 mV | 553 to 758 mV | ss -20 / ff 85 C | binding, met |
| shaper_wake | <= 6 ns | 1.90 ns | fs -20 C | binding, met |
| shaper_hold_error | <= 10 mV | 6.76 mV | ss 85 C | binding, met |
| shaper_q_pulse | <= 33 pC | 28.41 pC | ff -20 C | binding, met |
| shaper_feed_off | <= 125 ps | 98.1 ps | ss 85 C | binding, met |
| shaper_cin | <= 183 fF | 340.6 fF (324.8 to 340.6) | ff -20 C | stretch, missed everywhere (second review, case 1) |

The two lobes are printed in time order (lobe1_mv, lobe2_mv); the first is the larger by 0.7 to
1.2%. The gate level 300 ps after the first triangle lies at most 2.6 mV under its settled value
(gate_undershoot_mv), and the output left 0.3 ns after the drive is under 0.3 mV (residual_mv).
The tails' |Vds| at the lobe peaks at ss -20 C are 119 and 122 mV (NMOS) and 216 and 219 mV (PMOS).

The charge figure has a hand calculation beside it in tests/bench.test, which runs at every
`make test` and allows 15%. At tt 27 C on the schematic, q_pulse_pc is 26.96 pC against the awake
current times the window, 5.82 mA x 4.415 ns = 25.70 pC.

The crossings of process and passive corners that the kit allows were run once, outside CI, with
`signoff sim` on a scratch configuration at commit 08ae784 (the same extracted netlist).

| corner | vpp mV | T0 ps | lobe ratio | hold error mV | Q pulse pC | load on C fF |
|---|---|---|---|---|---|---|
| ss, bcs passives, -20 C | 688.2 | 458.5 | 1.005 | 3.78 | 26.21 | 320.9 |
| ff, wcs passives, 85 C | 787.8 | 421.1 | 1.012 | 5.72 | 28.31 | 342.0 |

Every binding row holds at both crossings. The swing misses its stretch row at ss with bcs
passives, and the load on C at ff with wcs passives is 1.3 fF over the highest of the 15 points.

## 4. Balance and swing, the attempts
The first shaper (commit 71c44d0) gave a lobe ratio of 0.60 to 0.83 on the extracted layout. The
first lobe in time was the smaller whichever input fired first, because the second lobe rode on what
the first left behind: the common-mode loop, whose gate fell during the first lobe, pushed extra
PMOS current into the second. Each change below was run on the schematic at the 15 corner points
with the ideal drive. Attempts 1 and 2 ran in a scratch copy of the project during this change;
attempt 3 is the design at commit 08ae784 (`signoff sim signoff/pulsegen.toml shaper --schematic`).

| attempt | change | swing (mV) | lobe ratio | hold error (mV) |
|---|---|---|---|---|
| 1 | gates and VCM held from GO (feed and sense switches on FEED), PMOS gates still from the replica | 485 to 609 | 1.03 to 1.08 | 26 to 40 |
| 2 | attempt 1 plus two 20 x 20 um caps from the outputs to VCM | 674 to 905 | 0.97 to 1.00 | 26 to 40 |
| 3 | PMOS gates fed from VSS, NMOS replica at 800 uA, common-mode device 300 um, PMOS tail 120 um, 14 x 14 um sense caps, larger pass devices with charge compensation | 723 to 985 | 1.000 to 1.005 | at most 3.6 |

Attempt 1 balanced the lobes but halved the swing, which showed that the common-mode loop had been
lending the second lobe its swing. Attempt 2 gave that help to both lobes alike. Attempt 3 removed
the slow PMOS replica from the gates' feed (its 6 ns settling was the hold error) and met every row on
the schematic. On the extracted layout attempt 3 gives 634 to 896 mV, about 90 mV less at the slow
corners, so the swing row stays a stretch row with its best figure, 634.3 mV at ss 85 C.

The swing is bounded by the 1.2 V headroom. At ss 85 C the tail carries 4.8 mA, so full steering
would give 960 mV pp, and the shaper steers about two thirds of it. More tail current lowered the
output common mode and gave less swing (on the schematic of a step before attempt 3, ss 85 C gave
677, 652 and 611 mV for NMOS input currents of 400, 450 and 520 uA). A wider
PMOS pair (32 instead of 24 fingers) gave 28 mV more at ss 85 C on the schematic but added 43 fF to
the load on C, which the triangle generators must drive. The specification's own floor on the whole
block is 600 mV, which the shaper exceeds at every corner point.

## 5. Open points
- The swing row (700 mV) is missed at four slow corner points, as section 4 explains.
- The load on C is 325 to 341 fF. The triangle generator drives it (Triangle pulse generator
  datasheet), and its node carries about 0.69 pF in all (charge current over rise slope at tt
  27 C, extracted).
- The settle delay of 3.9 ns is set by the hold error and the swing. With the design of commit
  08ae784 on the schematic (15 corner points, the testbench's tsettle changed in a scratch copy),
  1.9 ns gives a hold error of 28.0 mV, 2.4 ns 16.0 mV and 2.9 ns 8.9 mV, with the least swing
  falling from 723 to 662 mV and the charge per pulse from 27.7 to 16.0 pC. A shorter wake, which
  the latency row and the iavg budget would favour, needs a faster NMOS feed (Design review table,
  findings 13 and 15).
- The triangle generators must start their ramps after the feed has turned off (shaper.feed_off_ps,
  at most 98 ps after GO's midpoint). The testbench starts them 150 ps after GO's edge, and the
  triangle generator starts 216 to 334 ps after GO's midpoint (row tpg_start).
- The input pins sit at IBN 0.75 to 0.88 V and IBP 0.07 to 0.26 V at rest, where a cascoded mirror
  has little room (Design review table, finding 17).

## 6. Not run
Mismatch was not run on the extracted shaper; the change review ran 8 samples on the schematic at
tt 27 C (lobe ratio 0.985 to 1.011). Antenna and density rules were not run, and no package or pad
model was simulated. Its own testbench drives it with ideal triangles; the triangle generator's testbench drives C
with a real generator (Triangle pulse generator datasheet), and no run has driven both inputs with
real generators or fed it from bias mirrors.
