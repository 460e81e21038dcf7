# Bias reference

## 1. Always-on budget
Every branch that stays on while the block sleeps is budgeted at ff 85 C, where the other blocks
sleep at their highest. The specification allows 4 uA of standby current, reference included. The
budget of the reference is the sum below.

| item | current at ff 85 C | source |
|---|---|---|
| standby limit | 4.000 uA | specification, row istandby |
| monocycle path asleep (shaper, both generators, delay chain) | -0.947 uA | preview testbench, operating point with EN low (Delay chain, section 2) |
| allowance for the local mirrors asleep | -0.350 uA | allowance; measured 0.521 uA on the extracted mirrors (Local mirrors, section 6), over it |
| allowance for the wake control asleep | -0.200 uA | allowance, not yet measured (wake control not built) |
| reference, start-up and the intermediate branches asleep | 2.503 uA | remainder |

The project row bias_always_on holds the bias cell's supply current with EN low at ff 85 C to
2.5 uA. The reference runs three always-on branches, the beta multiplier's two of about 0.25 uA
each at tt 27 C on the schematic and the diode b with 0.68 uA, so that the branches, the start-up's static current
and the leakage of the switched branches stay well inside that sum at their highest point. On the
schematic at ff 85 C with EN low, P1 and P2 draw 0.359 and 0.357 uA, XPB 0.780 uA, the start-up
0.160 uA, and the cell 1.761 uA in all (scratch operating point, ngspice, with the iref
testbench's loads).

## 2. Circuit
The reference sums two currents in one PMOS diode (b). The first comes from a beta multiplier: M1
and MK (eight units of M1 with R1 in its source) carry equal currents through the mirror P1/P2,
so R1 carries the difference of their gate-source voltages, a PTAT voltage that does not depend
on the MOS corner to first order. M1's diode is closed through the follower M2, which drives
M1's gate x and the resistor R2, so the second current is Vgs(M1)/R2, which falls with
temperature. M2 sinks the second current from b, and M5, a copy of M1, sinks the first. The two
temperature slopes cancel in the sum. R1 and R2 are rppd (about 260 ohm/sq, +-10% over the
corners, +170 ppm/K), and a single rhigh segment at the top of R2 makes 7.5% of it. The
reference current therefore follows the MOS corner and the resistor corner each on its own, and
not through the kit's pairing of slow MOS with wcs passives (section 4 gives the pairing turned
round). The schematic is cells/bias/bias.spice.

The ports are listed below in the order the layout labels them.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground, no tolerance characterised |
| EN, ENB | input | enable of the intermediate branches (asserted high) and its complement |
| SINKA, SINKB, SINKS | output | current sinks for the local mirrors of generator A, generator B and the shaper |
| SRCA, SRCB, SRCS | output | current sources for the local mirrors of generator A, generator B and the shaper |

The devices have the sizes below.

| device | function | size |
|---|---|---|
| XM1 | sets x at the PTAT current | NMOS 2 um, L 2 um |
| XMK | beta multiplier's wide device, R1 in its source | NMOS 8 x 2 um, L 2 um |
| XM2 | follower from M1's drain to x and R2 | NMOS 4 um, L 1 um |
| XM5 | copy of M1 into b | NMOS 2 um, L 2 um |
| XP1, XP2 | PMOS mirror of the beta multiplier (XP2 the diode, gate p) | 0.5 um, L 4 um |
| XPB | diode b, carries the sum | PMOS 0.5 um, L 4 um |
| XRH, XRC1 to XRC36 | R2, from x to VSS | rhigh 0.5 x 11.5 um, then 36 x rppd 0.5 x 25 um, 500 kohm at tt 27 C (1) |
| XRP1 to XRP22 | R1, from MK's source y to VSS | 22 x rppd 0.5 x 25 um, 282 kohm at tt 27 C (1) |
| XCP, XCB, XCA | hold p and b at VDD and a at VSS on a fast ramp | PMOS 2 x 2.5 um, L 4 um each; cap_cmim 10 x 10 um |
| XS4, XS1, XS2 | start-up sense: two long diodes pull s up, XS2 (gate x) pulls it down | 0.3 um L 8 um; 5 um L 0.5 um |
| XCS | lifts s with a fast supply ramp | PMOS 4 x 0.5 um, L 4 um |
| XS3, XS7, XS5 | start-up drive: XS3 pulls p down, XS5 pulls b down through the diode XS7 | NMOS 1 um L 0.5 um; PMOS 4 um, NMOS 2 um, L 0.5 um |
| XQA, XQB, XQS | source copies, 12 units of XPB | 12 x 0.5 um, L 4 um |
| XVA, XVB, XVS | source switches, gate ENB | 2 um, L 0.13 um |
| XDA, XDB, XDS | charge-cancelling devices on b, S/D on EN | 4 x 0.5 um, L 4 um |
| XQF, XVF, XDF | fold copy (32 units), its switch and its charge-cancelling device (9 units) | 0.5 um, L 4 um |
| XNF, XZF | fold diode (3 fingers) and its pull-down while EN is low | 3 x 2 um, L 1 um; 0.5 um |
| XNA, XNB, XNS | sinks, one finger of the fold diode each | 2 um, L 1 um |

(1) By hand from the kit's resistor models, held against a run of one segment of each kind by the
hand check of iref_nom in tests/sizing_bias.test.

## 3. Operation
The reference and its start-up are always on. While EN is low, each copy's drain sits at VDD behind
its open switch and the fold gate f sits at VSS, so the switched branches draw only leakage. When
EN rises, each copy goes from a channel with no drain voltage into saturation and gives up part of
its channel charge, which would lift b's current by tens of percent for microseconds (the copies
make most of b's capacitance). The charge-cancelling devices take that charge back: their
source and drain move from VSS to VDD with EN, and their channel forms under b. Their size was set
on the extracted layout, where the rows also couple EN to b through their wiring: with XDF at 11
units, as the schematic's channel charge alone asks, the sinks read 0.954 to 0.975 of their settled
value 4 ns after EN (a `signoff run` of the first extracted layout in a copy of the tree), and 9 units
bring every branch within 3%. The present layout keeps them within 3% with the same sizes
(section 4).

On a supply ramp EN is low. XCP and XCB hold p and b at VDD and XCA holds a at VSS, so the loop
stays at zero until the start-up acts. The two long diodes then lift s, and on a fast ramp XCS
lifts it at once, because the diodes carry only nA. XS3 pulls p down, which starts the beta
multiplier, and XS5 pulls b down through XS7, so that the copies' gates do not wait for the
reference's own sub-microampere current. XS7 keeps b a threshold above VSS, so that M2 can always
lift x. Once x stands at M1's gate-source voltage, XS2 pulls s low and the start-up lets go. XS2
senses x and not a, because a rises with M2's gate-source voltage while the loop still carries a
few nA, and at ss -20 C a sense on a let go before the loop had left that state on a 100 us ramp.

## 4. Results
The figures below come from `signoff run signoff/pulsegen.toml` and `signoff run
signoff/pulsegen_cross.toml` on the extracted layout (parasitics "rc") in the clean-clone CI run at
commit 51a6160, with the nominal iref_nom_ua = 8.143 uA that `make sizing` writes from the
schematic at tt 27 C.

Each point of the iref testbench gives the source branch A's current over the nominal (rows iref
and iref_cross), sink branch A's (row iref_sink), and the kick figures 4 ns after EN rises. The
table below gives row iref at the 15 corner points, where the kit pairs slow MOS with wcs passives
and fast MOS with bcs passives, and row iref_cross at the two crossings, where that pairing is
turned round.

| MOS, passives | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt, typical | 1.000 | 0.998 | 1.021 |
| ss, wcs | 0.957 | 0.945 | 0.944 |
| ff, bcs | 1.062 | 1.075 | 1.149 |
| sf, typical | 1.052 | 1.047 | 1.059 |
| fs, typical | 0.951 | 0.953 | 0.989 |
| ss, bcs (crossing) | 1.199 | 1.181 | 1.174 |
| ff, wcs (crossing) | 0.851 | 0.867 | 0.944 |

The rows of the bias cell are summarised below.

| row | limit | extracted, 15 points (or as stated) |
|---|---|---|
| iref | 0.75 to 1.25 | 0.944 to 1.149 |
| iref_cross | 0.75 to 1.25 at tt and the two crossings | 0.851 to 1.199 |
| iref_ss85 (project) | at least 0.85 at ss 85 C | 0.944 |
| iref_ff85 (project) | at most 1.2 at ff 85 C | 1.149 |
| iref_sink (project) | 0.75 to 1.25 | 0.932 to 1.185 |
| iref_nominal | 0.98 to 1.02 at tt 27 C | 0.998 |
| iref_mc | 0.75 to 1.25, 40 samples at tt | 0.870 to 1.092 |
| branch_mismatch (stretch) | sigma of SRCB over SRCA, 40 samples | 0.48% |
| bias_always_on (project) | at most 2.5 uA at ff 85 C | 1.761 uA |
| kick_srca, kick_srcb, kick_srcs (project) | 0.97 to 1.03 | 0.999 to 1.021 |
| kick_sinka, kick_sinkb, kick_sinks (project) | 0.97 to 1.03 | 0.988 to 1.002 |
| startup_slow | at least 0.5 | 0.950 to 1.167 |
| startup_fast | at least 0.5 | 1.063 to 1.695 |

The start-up testbench ramps VDD over 100 us and over 1 ns with EN low, raises EN 100 ns before
the reading time, 300 ns after the ramp's end, and reads source branch A. On the 1 ns ramp the
start-up pulls b below its operating level, so the reference reads up to 1.695 times the nominal
at the reading time (ff -20 C). A Command within a few microseconds of power-up therefore meets
larger currents; this is not yet a row.

Note that branch_mismatch reads two delivered branches (SRCB over SRCA), not the reference's own
branches: the extracted netlist gives no way to read a current inside the cell.

The pulse at the crossings was checked on the preview testbench (Preview of the monocycle), run by
`signoff sim` at ss with bcs passives through a configuration of the preview's cells on the
crossing corners that is not kept. The swing is 657.1 mV at -20 C and 639.7 mV at 85 C at commit
51a6160, against 657.4 and 614.8 mV with the previous reference (the same run at commit aab7e83),
and T0 is 654.6 and 648.9 ps. At ff with wcs passives (51a6160 only) the swing is 950.8 and 815.5
mV and T0 455.0 and 445.1 ps.

## 5. The compensation and its attempts
Each table below gives the current over its tt 27 C value at the 15 corner points and at the two
crossings of section 4, made by `tclsh doc/bias_study.tcl doc/bias_study/NAME.sp` at the commit of
this page (schematic, each deck's own output device). The targets are at least 0.85 at ss 85 C, at
most about 1.2 at ff 85 C, and 0.75 to 1.25 everywhere, the crossings included.

The cell's reference (sum.sp, its resistor chains as single devices) spans 0.943 to 1.130 at the
15 points and 0.852 to 1.206 at the crossings. Most of what remains is the rppd sheet (1/R moves
0.91 to 1.11), because the MOS corner moves the PTAT and the Vgs/R parts in opposite directions.

| corner | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 1.003 | 1.000 | 1.016 |
| ss | 0.960 | 0.947 | 0.943 |
| ff | 1.066 | 1.077 | 1.130 |
| sf | 1.055 | 1.049 | 1.058 |
| fs | 0.954 | 0.955 | 0.981 |
| ss, bcs passives | 1.206 | 1.187 | 1.177 |
| ff, wcs passives | 0.852 | 0.865 | 0.920 |

Nominal 0.6863 uA at tt 27 C; 0.943 to 1.130 of nominal at the 15 points, 0.852 to 1.206 at the crossings.

A plain DeltaVgs/R beta multiplier with rhigh (plain.sp, K = 4) is PTAT, and the resistor's own
coefficient adds to the slope.

| corner | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.766 | 1.000 | 1.396 |
| ss | 0.605 | 0.782 | 1.079 |
| ff | 1.052 | 1.388 | 1.967 |
| sf | 0.788 | 1.025 | 1.428 |
| fs | 0.745 | 0.974 | 1.363 |
| ss, bcs passives | 1.110 | 1.451 | 2.038 |
| ff, wcs passives | 0.573 | 0.747 | 1.042 |

Nominal 0.9676 uA at tt 27 C; 0.605 to 1.967 of nominal at the 15 points, 0.573 to 2.038 at the crossings.

Half of that multiplier's resistance in series rppd (series.sp) flattens the slope only partly.

| corner | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.813 | 1.000 | 1.286 |
| ss | 0.680 | 0.834 | 1.070 |
| ff | 1.013 | 1.250 | 1.610 |
| sf | 0.834 | 1.025 | 1.315 |
| fs | 0.789 | 0.975 | 1.255 |
| ss, bcs passives | 1.068 | 1.306 | 1.669 |
| ff, wcs passives | 0.644 | 0.797 | 1.032 |

Nominal 1.082 uA at tt 27 C; 0.680 to 1.610 of nominal at the 15 points, 0.644 to 1.669 at the crossings.

The multiplier on rppd alone (rppd.sp) keeps the PTAT slope of the voltage.

| corner | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.877 | 1.000 | 1.169 |
| ss | 0.800 | 0.908 | 1.056 |
| ff | 0.971 | 1.113 | 1.310 |
| sf | 0.901 | 1.025 | 1.197 |
| fs | 0.853 | 0.974 | 1.142 |
| ss, bcs passives | 1.023 | 1.163 | 1.357 |
| ff, wcs passives | 0.759 | 0.869 | 1.019 |

Nominal 1.235 uA at tt 27 C; 0.800 to 1.310 of nominal at the 15 points, 0.759 to 1.357 at the crossings.

The Vgs/R loop with rhigh (vgsr.sp, the bare core of the cell's previous reference) is flat over
temperature and inside the row at the 15 points, but only because the kit pairs slow MOS, whose
Vgs is higher, with wcs resistors, whose sheet is higher. With the passives turned round the two
move the current the same way.

| corner | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.986 | 1.000 | 0.992 |
| ss | 0.887 | 0.908 | 0.917 |
| ff | 1.173 | 1.181 | 1.153 |
| sf | 1.068 | 1.095 | 1.109 |
| fs | 0.907 | 0.909 | 0.879 |
| ss, bcs passives | 1.594 | 1.672 | 1.763 |
| ff, wcs passives | 0.639 | 0.620 | 0.558 |

Nominal 0.8195 uA at tt 27 C; 0.879 to 1.181 of nominal at the 15 points, 0.558 to 1.763 at the crossings.

Two forms of the branches were tried in scratch runs that were not kept. Sinks copied straight
from M1's gate spread 0.79 to 1.30, because M1's drain and its copies' drains sat at different
voltages, and a cascode on the copies took its gate from node a, which EN's edge then kicked by
166 mV. Both were replaced by the fold from b.

## 6. The fault without start-up
The fault entries no_startup_slow and no_startup_fast remove the start-up's pull-downs XS3, XS5 and
XS7 from a copy of the cell (layout and schematic, tests/faults/no_startup.patch). In the run of
section 4 both entries are caught. On the fast ramp the copy reads 0.0004 to 0.0008 of nominal at
all 15 points. On the slow ramp it stays at zero at ss, sf and tt -20 C, and leakage starts it
during the 100 us ramp at the other twelve points.

Without its start-up the copy does not stay at zero for ten reading times (3 us) at ff 85 C. On
the extracted copy (`signoff sim signoff/pulsegen.toml startup --corner ff --at tread=T`, the patch
applied in a copy of the tree at commit 51a6160) source branch A reads 0.010 of nominal 0.6 us
after the fast ramp, 0.157 after 1 us, 0.535 after 1.5 us and 1.066 after 3 us, so leakage starts
the loop in about 1 us there. At ff -20 C it stays at 0.0006 after 3 us.

## 7. Not run
Antenna and density rules, mismatch of the start-up rows, and the local mirrors' own loads (the
testbenches use kit diodes sized for about 10 uA in their place). The crossings of passives against
transistors are run for row iref_cross alone; the start-up, kick and always-on rows are run at the
15 corner points only.
