# Triangle pulse generator

## 1. Circuit
The triangle pulse generator (TPG) is the circuit of "UWB CMOS Monocycle Pulse Generator" (sections
II-A and IV-B). On its start a constant current charges its output node until a comparator of two
inverters trips, and a constant current then discharges the node. Its output drives one input of the
shaper (C for the first generator, D for the second), so the node carries the generator's 100 fF
cap_cmim, the shaper's input and the generator's own switches. The schematic is
cells/tpg/tpg.spice.

The ports are listed below in the order the layout labels them.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground, no tolerance characterised |
| OUT | output | the triangle, held at VSS outside its own ramps |
| GO | input | start; the ramp begins two inverter delays and a NAND delay after its rising edge |
| EN, ENB | input | enable (asserted high) and its complement |
| IBN | input | discharge bias current into the pin (240 uA); the discharge mirror is 32 times its diode |
| IBP | input | charge bias current out of the pin (240 uA); the charge mirror is 24 times its diode |

The devices have the sizes below. L is 0.13 um unless given.

| device | function | size |
|---|---|---|
| Xpd, Xpo | charge mirror, diode and output | 2 and 48 x 5 um, L 0.5 um (PMOS) |
| Xnd, Xno | discharge mirror, diode and output | 2 and 64 x 5 um, L 0.5 um (NMOS) |
| Xms | start switch, mirror output to node A | 16 x 5 um (PMOS), gate RST |
| Xchg | charge switch, node A to OUT | 12 x 5 um (NMOS), gate a1 |
| Xdis | discharge switch, OUT to the mirror output | 12 x 5 um (NMOS), gate U |
| Xc1n, Xc1p | comparator, first stage to the charge switch (A to a1) | 12 um (NMOS), 24 um (PMOS) |
| Xc1bn, Xc1bp | comparator, first stage to the second (A to a1b) | 12 um (NMOS), 24 um (PMOS) |
| Xc2n, Xc2p | comparator, second stage (a1b to U) | 12 um (NMOS), 24 um (PMOS) |
| XCt | node capacitor | cap_cmim 8.1 x 8.1 um (99.7 fF) |
| Xclo, Xrsa | clamps of OUT and node A, gate RST | 10 um and 2 um (NMOS) |
| start logic | RST = NAND(EN, GO after two inverters) | inverters 1/2 um and 2/4 um, NAND 8 um |
| Xslibp, Xslibn | mirror gates to their rails while EN is low | 1 um |

The charge switch is an NMOS device whose gate is the comparator's first stage (a1), and the
comparator senses node A, above the charge switch (the paper's node A). While the output rises, the
charge switch's gate-source voltage falls, so node A runs ahead of the output by the switch's
drain-source voltage, which grows with the output. The comparator therefore trips with the output at
477 to 508 mV, and its own delay carries the output the rest of the way to the peak. When a1
falls, the charge switch opens and node A rises to VDD on the charge current, which holds the
comparator (the latch) until RST rises. The discharge switch then connects OUT to the discharge
mirror. The comparator's first stage is two equal inverters on node A, one for the charge switch's
gate (a1) and one for the second stage (a1b), so that the charge switch's 60 um gate does not slow
the path to the discharge switch. Each path is two inverters with Wp = 2 Wn.

The charge mirror's output device is wide, because the start switch and the charge switch leave it
about 0.2 V of headroom during the rise (a run of the first schematic at ss 85 C). The discharge
mirror's output device is wide so that it keeps its current lower on the fall, which shortens the
fall's tail. With 240 uA at each input, the charge current over the rise is 2.88 to 3.94 mA on the extracted
layout (i_charge_ma, section 4) against 5.76 mA for an ideal 24:1 mirror.

## 2. Operation
While EN is low, RST is high: OUT and node A are clamped to VSS, a1 sits at VDD and U at VSS, the
mirror gates are pulled to their rails and the start switch is open, so no inverter input lies near
its trip point. When EN rises, the mirrors wake and the clamps keep OUT at VSS. GO's rising edge,
after two inverters and the NAND, lowers RST: the clamps release and the start switch closes. The
output passes 10% of its peak 216 to 334 ps after GO's midpoint, after the shaper's gate feed has
turned off (at most 98 ps, row shaper_feed_off). The node then charges until the comparator trips,
and discharges to VSS.
After the discharge, the discharge switch and the mirror's output device hold OUT at VSS until EN
falls.

## 3. Layout
The layout generator is cells/tpg/tpg.tcl. It places the project's finger and cap leaf cells through
the shared row helpers (lib/diplet/place.tcl) and routes them through the routing helpers
(lib/diplet/route.tcl). Every device is one finger row with end dummies in its own tap ring, and the
two mirror outputs are split into two rows each. The current path (charge mirror, start switch,
charge switch, OUT, discharge switch, discharge mirror) runs down the right edge, where OUT is
labelled on Metal2, and the logic and comparator fill the left side, where GO, EN, ENB, IBN and IBP
are labelled on Metal4. The capacitor lies over the middle rows. The fast nets carry one Metal2 bar
per net and row, so that OUT couples little to node A and to nd.

The layout figures below come from `signoff run signoff/pulsegen.toml` at commit a90dd0e.

| check | result |
|---|---|
| size | 2195 um2 (tpg.area_um2) |
| kit DRC | pass |
| LVS | pass |
| PEX | pass (378.7 fF of wiring in all) |

The extracted wiring capacitance of the fast nets, summed from the netlist of `signoff extract`, is
given below (a coupling counts on both of its nets).

| net | wiring fF | largest parts |
|---|---|---|
| OUT | 39.5 | A 13.0, nd 12.4, VSS 8.7 |
| A | 48.1 | ps 15.9, OUT 13.0, VSS 7.2 |
| a1, a1b, U | 18.2, 18.7, 24.1 | VSS and VDD |
| nd | 65.3 | VSS 38.2, IBN 13.4, OUT 12.4 |
| RST | 30.9 | VDD 7.4, U 5.2 |

## 4. Results
The figures in this section come from `signoff run signoff/pulsegen.toml` at commit a90dd0e on the
extracted netlists ("rc") of the generator and of the shaper. The testbench (benches/tpg.sp) raises
EN at 1 ns and GO 3.9 ns later, as the shaper's testbench does. The generator under test drives C of
the shaper, a second generator whose GO stays low holds D, and both take 240 uA at each input from
bench sources that follow EN. The generator under test has its own supply, so its charge and sleep
current include its input currents. After the pulse, EN falls at 7.5 ns, and a second, coarse
transient runs to 100 us. The table of all 15 corner points is doc/tpg_table.md, which
doc/bench_table.tcl generates from the run logs.

The generator's rows are summarised below with their worst value over the 15 corner points. Every
row is met at every point, so every row is binding.

| row | limit | worst (extracted, 15 points) | where |
|---|---|---|---|
| tpg_width | <= 325 ps | 300.3 ps (219.0 to 300.3) | ss 85 C |
| tpg_start | >= 125 ps | 215.6 ps (215.6 to 333.8) | ff -20 C |
| tpg_v_go | <= 2% of the peak | 0.06% (0.36 mV) | sf -20 C |
| tpg_v_after | <= 2% of the peak | 0.05% (0.27 mV) | ff 85 C |
| tpg_isleep | <= 0.25 uA | 0.215 uA | ff 85 C |
| tpg_q_pulse | <= 5 pC | 3.06 pC | ss 85 C |
| tpg_vcmp_op | <= 60 mV | 0.005 mV | ff 85 C |
| tpg_vcmp_sleep | <= 60 mV | 4.3 mV | ss 27 C |

The peak is 566 to 595 mV, and the output is at 477 to 508 mV when node A passes VDD/2. The
comparator takes 70 to 100 ps from node A at VDD/2 to U at VDD/2. D, held by its own generator's
clamp, moves by 13 to 16 mV while C's triangle runs. At ss -20 C, the corner of the T0 budget, the
width is 274.1 ps, so tau + triangle stays within 650 ps for a delay chain of up to 375 ps there.

The sleep current at ff 85 C, 0.215 uA, is 14% under its row. The width at ss 85 C, 300.3 ps, is
8% under its row.

After this run the testbench's first transient went from a 5 ps to a 10 ps max step (commit
143f0a4), because the two-core CI run took 59 min 1 s with the 5 ps step. In the clean-clone CI run
at commit 143f0a4 (45 min 36 s on two cores), against the table, the width moved by at most 1.2 ps
(220.1 to 300.9 ps), the peak by at most 2.6 mV and the other figures by less. Every row is met
there too.

The rise slope has a hand calculation beside it in tests/bench.test (tpg-slope-hand), which runs
the testbench at tt 27 C on the extracted netlists at every `make test` and allows 25%. The hand
sum of the node's capacitance takes the capacitor (kit model), the extracted wiring of OUT and node
A to other nets, the junctions, gates and overlaps of the devices on them at zero bias (kit model
parameters) and the shaper's measured input load (332.4 fF), and divides the charge current by it.
At commit a90dd0e the measured slope is 4.93 V/ns against 4.66 V/ns by hand (3.39 mA over 728 fF,
of which 157 fF are the comparator's gates on node A), a ratio of 1.057. On the first layout (commit
d4bc8f2) it was 4.69 V/ns against 4.81 V/ns (641 fF), a ratio of 0.975. The gates are counted at
their full oxide capacitance, so the hand sum runs high.

The sizing step characterises the generator's schematic on the extracted shaper at ss, wcs, -20 C
(sizing/tpg.sp, `make sizing`). At commit a90dd0e it gives a width of 234.3 ps, a peak of 593 mV,
a node of 698 fF by charge per volt and a charge current of 3.55 mA over the rise, and the node needs
3.81 mA for the nominal 0.6 V rise in 110 ps. At that commit tau was taken as one triangle, and
the T0 estimate was 468.5 ps against 650 ps. Since commit 8b3aef5 tau comes from a run of the delay
chain's schematic (Delay chain, section 4), and the estimate is 428.9 ps. The extracted layout adds
40 ps to the width (274.1 ps, above). Since commit 45742ea the check runs at ss, wcs, 85 C, the widest
point of the bench-source preview (Design review table, finding 19), with the generators' inputs
delivered by the bias network's schematics instead of bench sources: 251.1 and 244.6 uA at GO, and
the estimate is 468.7 ps (build/sizing/tpg.txt of the sign-off copy at that commit).

## 5. The comparator's delay, the attempts
The plan first sized the generator as I/C alone. The design review's run (Design review table,
finding 12) showed that two inverters sensing the output cross mid-rail 134 to 198 ps after the
output passes 0.6 V at ss -20 C, so the output reaches 1.14 to 1.20 V and the triangle lasts 588 to
642 ps, which leaves no room for the delay chain in the 650 ps budget. The attempts below sense node
A instead. Each was run with the testbench (benches/tpg.sp) on a variant of the schematic, with the
extracted shaper of commit 08ae784 on C and 240 uA at both inputs, in a scratch folder outside the
project. Attempt 5 is the design.

| attempt | change | corner | peak mV | rise ps | fall ps | width ps | C at trip mV | comparator ps |
|---|---|---|---|---|---|---|---|---|
| 1 | PMOS charge switch (4 x 5 um) on U, comparator 2/8 um, start switch 8 fingers, discharge 32 fingers | ss -20 C | 302 | 110 | 109 | 219 | -12 | 136 |
| 1 |  | tt 27 C | 288 | 96 | 108 | 204 | -12 | 116 |
| 1 |  | ff 85 C | 299 | 81 | 114 | 195 | -11 | 101 |
| 2 | attempt 1 with an NMOS charge switch on a1 | ss -20 C | 575 | 141 | 214 | 355 | 396 | 169 |
| 2 |  | tt 27 C | 579 | 132 | 191 | 323 | 407 | 143 |
| 2 |  | ff 85 C | 576 | 124 | 178 | 302 | 406 | 126 |
| 3 | comparator 12/12 um, start switch 16 fingers, discharge mirror 48 fingers, charge switch 6 fingers | ss -20 C | 488 | 109 | 128 | 237 | 403 | 86 |
| 3 |  | tt 27 C | 484 | 100 | 124 | 223 | 417 | 73 |
| 3 |  | ff 85 C | 480 | 99 | 116 | 214 | 423 | 64 |
| 4 | attempt 3 with a charge switch of 12 fingers | ss -20 C | 593 | 132 | 142 | 274 | 491 | 105 |
| 4 |  | tt 27 C | 585 | 123 | 133 | 256 | 500 | 89 |
| 4 |  | ff 85 C | 578 | 117 | 128 | 245 | 505 | 77 |
| 5 | attempt 4 with a second first-stage inverter for the second stage, charge mirror 48 fingers, discharge mirror 64 fingers, discharge switch 12 fingers | ss -20 C | 593 | 123 | 112 | 234 | 491 | 81 |
| 5 |  | tt 27 C | 576 | 114 | 106 | 220 | 499 | 69 |
| 5 |  | ff 85 C | 564 | 108 | 103 | 211 | 502 | 59 |

Attempt 1 follows the paper's figure with a PMOS charge switch driven by U. With its gate at VSS the
PMOS device needs its source (node A) about 0.9 V above VSS to carry 3.8 mA into a node at VSS, so
node A starts above the comparator's trip point, the comparator fires at once and the triangle
stops at 0.29 to 0.30 V. Attempt 2 turns the charge switch into an NMOS device driven by a1, which
carries the current near VSS and lets node A lead the output. Its comparator (2 and 8 um NMOS) was
too weak for the charge and discharge switches, so the output waited 60 to 80 ps on a plateau before
the discharge began, and the triangle lasted 302 to 355 ps. Attempt 3 sizes the comparator up (12
um in both stages), widens the start switch (16 fingers), whose drop held the charge current to 2.5 mA
at ss 85 C, and gives the discharge mirror 48 fingers, which shortened the fall's tail. It meets the
width budget with room, but its peak of 480 to 488 mV is under the 0.6 V drive that the shaper is
sized for. At ss -20 C eq. 9 needs a peak of at least 568 mV (PMOS half) and 534 mV (NMOS half),
from the gate swings and overdrives in the sizing report. Attempt 4 doubles the charge switch to 12
fingers, which lowers its drain-source voltage, so node A leads the output by less and the
comparator trips later. The peak rises to 578 to 593 mV for 30 to 37 ps more width.

Attempt 4 was laid out and run at the 15 corner points on its extracted netlist
(`signoff run signoff/pulsegen.toml` at commit d4bc8f2). The layout added 40 to 50 ps to every
width, mostly in the fall and in the comparator (108 to 131 ps from node A at VDD/2 to U at VDD/2),
and the width reached 333.5 ps at ss 27 C and 349.8 ps at ss 85 C, over the row's 325 ps. At ss
-20 C it was 320.7 ps, which left 4 ps for the budget. Attempt 5 takes the load of the charge
switch's gate off the path to the discharge switch with a second first-stage inverter, and widens
both mirrors' outputs (more current at the same headroom) and the discharge switch. On the schematic
it is 34 to 40 ps shorter than attempt 4 at the three corner points run, and its peak is at most
14 mV lower.

## 6. Open points
- The width row is met with 25 ps to spare at ss 85 C. The delay chain tracks it, and the preview
  testbench (Preview of the monocycle, section 2) runs both generators with the chain and the
  shaper.
- The sizing step takes the triangle from the schematic on the extracted shaper, as the budget
  asks, and reads 40 ps short of the extracted layout at ss -20 C.
- The charge mirror's output runs with about 0.2 V of headroom at the top of the rise, so the charge
  current depends on the corner (2.88 to 3.94 mA). The bias network's mirrors feed the inputs; their
  output levels at IBN and IBP are the diode voltages of this generator.
- The start lies 216 to 334 ps after GO, 91 to 209 ps later than the shaper needs. It adds to the
  latency, and a shorter start logic can take it back.
- The sleep current at ff 85 C is 14% under its row.

## 7. Not run
Mismatch, antenna and density rules were not run. The crossings of process and passive corners
were not run. This testbench runs one generator with the shaper and bench currents; the preview
testbench adds the delay chain and the second generator firing. Neither runs the bias network's
mirrors.
