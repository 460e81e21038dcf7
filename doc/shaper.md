# Shaper

## 1. Circuit
The shaper is the complementary source-coupled pair of "UWB CMOS Monocycle Pulse Generator"
(sections III and IV-C), loaded by 100 ohm across OUTP and OUTN. The fix of design-review finding 1
is built in. C and D reach the NMOS and the PMOS gates through separate cap_cmim onto separate DC
levels, and the switch in each tail is its power-down. The schematic is cells/shaper/shaper.spice.

The ports are listed below in the order the layout labels them.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground |
| C | input | first triangle, coupled to one NMOS and one PMOS gate (drains on OUTN) |
| D | input | second triangle, coupled to the other NMOS and PMOS gate (drains on OUTP) |
| OUTP, OUTN | output | differential output, 100 ohm across them |
| IBN | input | NMOS bias current, fed into the pin, whose voltage is the NMOS gate DC level |
| IBP | input | PMOS bias current, drawn out of the pin, whose voltage is the PMOS gate DC level |
| EN, ENB | input | enable (asserted high) and its complement |

The pairs and the coupling caps have the sizes below.

| device | size |
|---|---|
| NMOS pair | 12 x 5 um, L 0.13 um |
| PMOS pair | 24 x 5 um, L 0.13 um (Wp/Wn = 2) |
| NMOS coupling caps | 20 x 20 um cap_cmim |
| PMOS coupling caps | 28 x 28 um cap_cmim |

Each tail is a triode copy (L 0.5 um) of a 1/24 replica of one half at rest. The replica's pair
device is diode-connected and is the input pin (IBN or IBP). The pin's voltage is therefore both
the pair's gate DC level and the tail's gate voltage, so the tail carries 24 times the replica's
current at the replica's Vds. An input of 225 uA gives a tail of 5.2 to 5.8 mA awake (section 3,
corner table).

The switches in series with the tails (gates on EN and ENB) are the power-down, so no third series
device is needed.

The output common mode is held by a loop. A transmission-gate resistor from each output to VCM
senses it, and VCM drives a PMOS device from VDD to the PMOS pair's sources, beside the fixed two
thirds of the PMOS tail. At DC the PMOS half must carry the NMOS tail's current, and the loop sets
the common mode where it does.

Each gate is connected to the top plate of its coupling cap. While the shaper is awake, pass
devices connect the gates to IBN and IBP.

With EN low every node is at a rail. The NMOS gates sit at VDD and IBN at VSS. The PMOS gates and
IBP sit at VSS, and the outputs and VCM at VDD. At wake the charge of the NMOS gates lifts IBN at
once, and the replicas pull the levels in.

## 2. Layout
The layout generator is cells/shaper/shaper.tcl. Every device is one finger row with end dummies in
its own tap ring, with ptap on VSS and ntap on VDD. The long devices are split into two rows
mirrored about the axis. The four caps lie over the rows, which use Metal1 to Metal4. Their gate
plates face the middle, where a corridor brings them down to the pairs.

The layout figures below come from `signoff run signoff/pulsegen.toml` at commit 4604c7f.

| check | result |
|---|---|
| size | 64.0 x 50.8 um, 3255 um2 (shaper.area_um2) |
| kit DRC | pass |
| LVS | pass (88 devices, 10 ports) |
| PEX | pass (826.9 fF and 6757 resistors of wiring) |

## 3. Results
The figures in this section come from `signoff run signoff/pulsegen.toml` at commit 4604c7f on the
extracted netlist with "rc" parasitics. The run used two cores and took 8 min, 482 s of which were
the 15 bench runs. The bench (benches/shaper.sp) drives C and D with an ideal 0.6 V, 220 ps
triangle monocycle 4 ns after EN rises. The table of all 15 corner points is doc/shaper_table.md,
which doc/shaper_table.tcl generates from the run logs.

The shaper's own rows are summarised below with their worst value over the 15 corner points.

| row | limit | worst (extracted, 15 points) | where | state |
|---|---|---|---|---|
| shaper_swing | vpp >= 700 mV | 679.6 mV (range 679.6 to 893.1) | ss 85 C | stretch, missed at ss 85 C only |
| shaper_t0 | T0 <= 500 ps | 422.0 ps (405.5 to 422.0) | ss -20 C | binding, met |
| shaper_lobe_ratio | 0.75 to 1.33 | 0.604 (0.604 to 0.825) | ss -20 C | stretch, missed at 10 points |
| shaper_isleep | <= 0.5 uA | 0.311 uA | ff 85 C | binding, met |
| shaper_vcm | 400 to 850 mV | 616 to 780 mV | ss -20 / ff 85 C | binding, met |
| shaper_wake | <= 6 ns | 0.90 ns | ff -20 C | stretch, met |
| shaper_cin | <= 183 fF | 455.8 fF (431 to 456) | sf -20 C | stretch, missed everywhere (second review, case 1) |

Design-review finding 1 asks for the tails' |Vds| at the lobe peaks. At ss -20 C they are 110 and
119 mV for the NMOS tail and 220 and 185 mV for the PMOS tail (first and second lobe). The sizing
step's stack check (c) fails on this design (Design review table, finding 1). At its DC gate level
the PMOS on-device carries 1.5 mA at |Vds| 0.1 V, not the whole tail current. The output still
reaches 680 to 893 mV because the on-devices run at larger |Vds| and the current is never all
steered.

A standalone ngspice run of the same bench (benches/shaper.sp) on the schematic gave 832.5 mV at
tt 27 C, against 792.1 mV extracted, so the layout costs 5% of the swing. The commit of the
standalone run was not recorded.

## 4. Open points
The figures below come from the run of section 3 unless another run is named.

- The swing at ss 85 C is 680 mV, against the row's 700 mV. The specification's own floor is 600 mV
  on the whole block. The tail runs at 5.2 mA there, and about two thirds of it is steered. The row
  stays a stretch row until it is met at every point. The next steps are the tail current from the
  local mirrors of the bias network, which is not built yet, and the common-mode dynamics below.
- The lobe ratio is 0.60 to 0.83, and the first lobe is the smaller one. In each lobe the common
  source of the PMOS pair rises, because one device must carry the whole PMOS current at its DC
  gate level. The PMOS triode tail then delivers less while the NMOS tail delivers more, and the
  output common mode falls. The first lobe meets that fall with the PMOS side short of headroom.
  The block's own lobe_ratio row (0.75 to 1.33) is pending. A faster common-mode loop or a PMOS
  tail that is a current source are the candidates.
- The gate levels still move by 9 to 30 mV per ns when the pulse comes (bias_drift_mv_per_ns).
  Most of it is IBP, which must charge the 1.3 pF PMOS coupling caps through the replica. With the
  pulse 8 ns after EN and a 2 ps step (the bench at commit 641d654), the extracted shaper gave
  769 mV at tt 27 C, against 792 mV here. The bench does not print the held level minus the
  settled level at GO yet (Design review table, finding 11).
- The load on C is 431 to 456 fF. With its own 100 fF, the triangle generator therefore needs
  about 3 mA for a 0.6 V rise in 110 ps (Design review table, section 3).

## 5. Not run
Mismatch was not run, as there is no Monte Carlo run on the shaper alone. Antenna and density rules
were not run, and no package or pad model was simulated.
