# Delay chain

## 1. Circuit
The delay chain is the inverter chain of "UWB CMOS Monocycle Pulse Generator" (sections II and
IV-B). It delays GO by tau before it reaches the second triangle generator (TPG B), so that the
triangle on D follows the one on C by about one triangle. Each stage is a current-starved inverter:
a starving NMOS device under the inverter's NMOS device and a starving PMOS device over its PMOS
device. The starving gates take the mirror gates of a triangle generator, so the chain's edges are
set by currents that follow the generator's charge and discharge currents, and tau tracks the
triangle over the corners. The schematic is cells/delay/delay.spice.

The ports are listed below in the order the layout labels them.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground, no tolerance characterised |
| IN | input | GO |
| OUT | output | GO delayed by tau, to TPG B's GO |
| EN, ENB | input | enable (asserted high) and its complement |
| IBN | input | the discharge mirror's gate of TPG B (its IBN pin); no current flows into the chain |
| IBP | input | the charge mirror's gate of TPG B (its IBP pin); no current flows into the chain |

The devices have the sizes below. Every stage is the same.

| device | function | size |
|---|---|---|
| Xsn1 to Xsn4 | starving NMOS, gate NB | 2 x 4.5 um, L 0.5 um |
| Xin1 to Xin4 | inverter NMOS | 2 x 1 um, L 0.13 um |
| Xip1 to Xip4 | inverter PMOS | 2 x 2 um, L 0.13 um |
| Xsp1 to Xsp4 | starving PMOS, gate PB | 4 x 4.5 um, L 0.5 um |
| Xpn, Xqp | pass devices, IBN to NB (gate EN) and IBP to PB (gate ENB) | 2 um, L 0.13 um |
| Xpu, Xqd | NB to VDD (gate EN) and PB to VSS (gate ENB) while EN is low | 1 um, L 0.13 um |

The starving devices have the length of the generator's mirror diodes (0.5 um), so that each
carries a fixed multiple of the diode's current when saturated: the NMOS device has 0.9 times the
width of the generator's 10 um NMOS diode and the PMOS device 1.8 times that of its 10 um PMOS
diode. With 240 uA at each of the generator's inputs, this is about 216 uA into each falling edge and
430 uA out of each rising edge. The chain draws current only while its nodes switch.

## 2. Operation
While EN is low, NB sits at VDD and PB at VSS, so every starving device is fully on and the chain is
a plain inverter chain. With GO low every node is at a rail, and no inverter input lies near its
trip point. When EN rises, the pass devices join NB and PB to the generator's mirror gates, which
wake with the generator's input currents. GO's rising edge then runs through four starved stages,
and OUT rises tau later. The stage count is the generator's parameter `stages` (even, at least 2,
default 4).

Tau tracks the triangle in two ways. Across the process corners both follow the same devices'
speed. Across the bias current, the starving currents scale with the generator's inputs: on the
schematic at tt 27 C, tau grows by 8% (133.0 to 143.3 ps) when the inputs fall from 240 to 200 uA,
while the triangle's ramps scale as the inverse of the currents (a scratch testbench outside the
project: the chain on a generator's two mirror diodes, loaded by one inverter of 1 and 2 um). Tau
therefore follows the bias current only in part.

A scratch run of the preview testbench (doc/preview.md) with an operating point at EN low added
(`signoff sim`, extracted, ff) put s1 and s3 at VDD, s2 and OUT at VSS, NB at VDD and PB at VSS.
The whole monocycle path (two generators, the chain and the shaper) drew 0.085, 0.185 and 0.947 uA
there at -20, 27 and 85 C. The shaper's and the two generators' own sleep currents at ff 85 C add
up to 0.84 uA (their rows at commit a90dd0e), so the chain's share is about 0.1 uA.

## 3. Layout
The layout generator is cells/delay/delay.tcl. It places the project's finger rows in tap rings
through the shared row helpers (lib/diplet/place.tcl) and routes them through the routing helpers
(lib/diplet/route.tcl). Each stage is one column, from the top: starving PMOS, inverter PMOS,
inverter NMOS, starving NMOS. The columns run from IN at the left edge to OUT at the right edge,
with PB along the top and NB along the bottom. The four pass devices form a column of their own at
the left end. The chain's nodes stay on Metal1 and Metal2, and the stage inputs cross the gap
between the PMOS and NMOS bands. IN, EN, ENB, IBN and IBP are labelled on Metal2 at the left edge
and OUT on Metal2 at the right edge. VDD and VSS are Metal1 rails along the top and bottom.

The layout figures below come from `signoff run signoff/pulsegen.toml` at commit 8b3aef5.

| check | result |
|---|---|
| size | 882.4 um2 (delay.area_um2) |
| kit DRC | pass |
| LVS | pass (44 devices) |
| PEX | pass (91.8 fF of wiring in all) |

Summed from the extracted netlist of the same commit (a coupling counts on both of its nets), each
inner chain node (s1 to s3) carries 5.1 fF of wiring, OUT 2.5 fF, IN 3.2 fF, vn1 3.6 fF and vp1
4.8 fF.

## 4. Results
Tau is measured on the preview testbench (doc/preview.md), where the extracted chain drives the GO
input of the extracted TPG B and shares its mirror gates, with 240 uA at the generator's inputs.
From `signoff run signoff/pulsegen.toml` at commit 8b3aef5 (doc/preview_table.md), tau from GO at
VDD/2 to OUT at VDD/2 is 181.0 to 257.5 ps over the 15 corner points. It is shortest at ff -20 C and
longest at ss 85 C, and the triangle's width in the same run (tpg.width_ps) is 220.2 and 301.0 ps
at the same two points.

The sizing step (`make sizing`, sizing/tpg_run.tcl) runs the chain's schematic on the schematic of
TPG B's input at ss, wcs, -20 C (sizing/delay.sp) and the generator's schematic on the extracted
shaper (sizing/tpg.sp). At commit 8b3aef5 it gives tau 194.7 ps and a width of 234.3 ps, so
tau + triangle is 428.9 ps against the 650 ps budget. The extracted chain is slower: 251.8 ps at
ss -20 C on the preview testbench, and with the width of the same run (275.0 ps) the extracted
tau + triangle there is 526.8 ps. Since commit 45742ea both sizing runs take ss, wcs, 85 C and the
bias network's currents (Triangle pulse generator, section 4); on the preview with those
currents the chain's tau is 171.6 to 326.2 ps, longest at ss -20 C (Preview of the monocycle,
section 2).

A hand check in tests/bench.test (delay-tau-hand) compares tau with the stage count times one
stage's delay, at tt 27 C on the schematic, at every `make test`. One stage is stage 2 of the
schematic, driven by a copy of itself and loaded by a third copy, and its delay is the mean of its
rising and falling output delays. At commit 8b3aef5 tau is 169.7 ps against 4 x 46.9 ps = 187.5 ps
(ratio 0.905, 25% allowed). The ratio lies under 1 because the first stage sees GO's 50 ps edge and
the last drives only the generator's small GO inverter.

## 5. Sizing, the attempts
The stage count and the starving widths were first chosen on the schematic, with a scratch
testbench outside the project: the chain on a generator's mirror diodes at 240 uA, loaded by one
inverter of 1 and 2 um. A 12-stage chain with 2 and 4 um starving devices took 1.37 ns at tt
27 C, far more than one triangle, and wider starving devices made the stage delay depend more on
the inverters than on the current. Four stages of 5 and 10 um starving devices (two fingers of
2.5 um and four of 2.5 um) gave 271 ps at tt 27 C and 255 to 308 ps at five corner points, within
1.00 to 1.16 times the extracted triangle width at each point, and 14% more delay for 17% less
input current.

That chain was laid out and run with the preview testbench at the 15 corner points (extracted, in a
copy of the tree). The extracted chain was 68 ps slower than the schematic at tt 27 C, because of
its wiring, and the triangles' spacing (410 ps at tt 27 C, 470 ps at ss 85 C) left a flat gap between
the lobes. T0 was 681 to 723 ps at tt and 796 to 822 ps at ss, over the 700 ps of the preview's row.
The starving devices were then widened in copies of the tree, each laid out, extracted and run with
the preview testbench at tt and ss (`signoff sim signoff/pulsegen.toml preview --corner tt`, and
the same at ss). The table gives tau at two points, T0 over the three temperatures of each corner,
the swing at ss 85 C (the smallest) and the lobe ratio over both corners.

| starving NMOS / PMOS | tau tt 27 C ps | tau ss 85 C ps | T0 tt ps | T0 ss ps | vpp ss 85 C mV | lobe ratio |
|---|---|---|---|---|---|---|
| 5 / 10 um | 353.0 | 406.8 | 681 to 723 | 796 to 822 | 687.1 | 0.996 to 1.001 |
| 7 / 14 um | 257.6 | 307.0 | 572 to 592 | 683 to 703 | 686.4 | 0.997 to 1.002 |
| 8 / 16 um | 231.6 | 278.6 | 541 to 558 | 649 to 670 | 688.7 | 1.002 to 1.008 |
| 9 / 18 um | 212.7 | 257.6 | 518 to 533 | 617 to 643 | 692.3 | 1.014 to 1.019 |
| 10 / 20 um | 198.3 | 241.3 | 501 to 515 | 589 to 624 | 695.3 | 1.024 to 1.036 |

The swing does not fall as the triangles close up, and the lobe ratio moves slowly away from 1. The
design takes 9 and 18 um, which leaves 57 ps of T0 at ss 85 C and puts the peaks about 0.94 triangle
widths apart at tt 27 C.

## 6. Open points
- The chain's rising and falling delays differ (194.7 and 181.2 ps at ss -20 C on the schematic).
  Only the rising edge starts TPG B.
- The hand check's ratio (0.905) reflects the chain's first and last stages, which see other edges
  and loads than an inner stage.
- The fault delay_two_stages (a copy with two stages) is not yet a [[fault]] entry, because the rows
  it must fail belong to the whole block's testbench. A two-stage copy run with the preview
  testbench (section 4 of doc/preview.md) meets every preview row.

## 7. Not run
Mismatch, antenna and density rules were not run. The chain was run with bench currents at the
generator's inputs, not with the bias network's mirrors, and was not run with a bias current other
than 240 uA on the extracted netlists.
