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
2.5 uA. The reference runs two branches of about 0.68 uA each at tt 27 C, so that both branches,
the start-up's static current and the leakage of the switched branches stay well inside that sum
at their highest point. On the schematic at ff 85 C the two branches draw 0.768 and 0.760 uA, the
start-up 0.161 uA, and the cell 1.799 uA in all (scratch operating point, ngspice, with the
testbench's loads).

## 2. Circuit
The reference is a self-biased loop of the beta multiplier's form (two NMOS devices, a PMOS
mirror and one rhigh resistor), but its resistor carries the gate-source voltage of M1 rather than
a difference of two gate-source voltages. M2 follows M1's drain and drives the resistor, whose
current the PMOS mirror returns to M1, so I = Vgs(M1)/R. The resistor's temperature coefficient
(-2300 ppm/K) cancels the falling Vgs of M1 at M1's current density (2/2 um at 0.68 uA), and the
slow and fast corners move Vgs and the sheet resistance in the same direction, so their effects on
the current partly cancel as well. The schematic is cells/bias/bias.spice.

The ports are listed below in the order the layout labels them.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground |
| EN, ENB | input | enable of the intermediate branches (asserted high) and its complement |
| SINKA, SINKB, SINKS | output | current sinks for the local mirrors of generator A, generator B and the shaper |
| SRCA, SRCB, SRCS | output | current sources for the local mirrors of generator A, generator B and the shaper |

The devices have the sizes below.

| device | function | size |
|---|---|---|
| XM1 | sets the resistor's voltage | NMOS 2 um, L 2 um |
| XM2 | source follower into the resistor | NMOS 4 um, L 1 um |
| XP1, XP2 | PMOS mirror (XP2 the diode, gate b) | 0.5 um, L 4 um |
| XR1 to XR10 | rhigh serpentine | 10 x 0.5 x 11.5 um, about 376 kohm |
| XCB, XCA | hold b at VDD and a at VSS on a fast ramp | PMOS 4 x 2.5 um, L 4 um; cap_cmim 10 x 10 um |
| XS4, XS1, XS2, XS3 | start-up: two long diodes pull s up, XS2 (gate a) pulls it down, XS3 pulls b down | 0.3 um L 8 um; 1 um L 0.5 um |
| XQA, XQB, XQS | source copies, 12 units of XP2 | 12 x 0.5 um, L 4 um |
| XVA, XVB, XVS | source switches, gate ENB | 2 um, L 0.13 um |
| XDA, XDB, XDS | charge-cancelling devices on b, S/D on EN | 4 x 0.5 um, L 4 um |
| XQF, XVF, XDF | fold copy (32 units), its switch and its charge-cancelling device (9 units) | 0.5 um, L 4 um |
| XNF, XZF | fold diode (3 fingers) and its pull-down while EN is low | 3 x 2 um, L 1 um; 0.5 um |
| XNA, XNB, XNS | sinks, one finger of the fold diode each | 2 um, L 1 um |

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
bring every branch within 3%.

On a supply ramp EN is low. XCB holds b at VDD and XCA holds a at VSS, so the loop stays at zero
until the start-up acts. The two long diodes then lift s, XS3 pulls b down, and once a rises XS2
pulls s low again.

## 4. Results
The figures below come from `signoff run signoff/pulsegen.toml` on the extracted layout
(parasitics "rc") in a copy of the working tree that was committed with this page, with the
nominal iref_nom_ua = 8.154 uA that `make sizing` writes from the schematic at tt 27 C.

Each point of the iref testbench gives the source branch A's current over the nominal (row iref),
sink branch A's (row iref_sink), and the worst of the six kick figures 4 ns after EN rises.

| row | limit | extracted, 15 points (or as stated) |
|---|---|---|
| iref | 0.75 to 1.25 | 0.866 to 1.173 |
| iref_ss85 (project) | at least 0.85 at ss 85 C | 0.912 |
| iref_ff85 (project) | at most 1.2 at ff 85 C | 1.127 |
| iref_sink (project) | 0.75 to 1.25 | 0.886 to 1.208 |
| iref_nominal | 0.98 to 1.02 at tt 27 C | 0.999 |
| iref_mc | 0.75 to 1.25, 40 samples at tt | 0.947 to 1.022 |
| branch_mismatch (stretch) | sigma of SRCB over SRCA, 40 samples | 0.46% |
| bias_always_on (project) | at most 2.5 uA at ff 85 C | 1.797 uA |
| kick_srca, kick_srcb, kick_srcs (project) | 0.97 to 1.03 | 0.999 to 1.018 |
| kick_sinka, kick_sinkb, kick_sinks (project) | 0.97 to 1.03 | 0.983 to 1.003 |
| startup_slow | at least 0.5 | 0.878 to 1.182 |
| startup_fast | at least 0.5 | 2.385 to 3.296 |

The start-up testbench ramps VDD over 100 us and over 1 ns with EN low, raises EN 100 ns before
the reading time, 300 ns after the ramp's end, and reads source branch A. On the 1 ns ramp the
reference overshoots: 2.4 to 3.3 times the nominal at the reading time (extracted, table above),
and 1.17 at ff 85 C 3 us after the ramp (`signoff sim --schematic --at tread=3u`, scratch run). A Command within a few microseconds of power-up therefore meets
larger currents; this is not yet a row.

Note that branch_mismatch reads two delivered branches (SRCB over SRCA), not the reference's own
two branches: the extracted netlist gives no way to read a current inside the cell.

## 5. The compensation and its attempts
Each table below gives the current over its tt 27 C value at the 15 corner points, made by
`tclsh doc/bias_study.tcl doc/bias_study/NAME.sp` at the commit of this page (schematic, each
deck's own output device). The targets are at least 0.85 at ss 85 C, at most about 1.2 at ff
85 C, and 0.75 to 1.25 everywhere.

Attempt 1, the plain DeltaVgs/R beta multiplier with rhigh (plain.sp, K = 4), spans 0.605 to
1.967. The mobility and the resistor both raise the current with temperature.

| corner | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.766 | 1.000 | 1.396 |
| ss | 0.605 | 0.782 | 1.079 |
| ff | 1.052 | 1.388 | 1.967 |
| sf | 0.788 | 1.025 | 1.428 |
| fs | 0.745 | 0.974 | 1.363 |

Attempt 2, the same multiplier with half of its resistance in series rppd (series.sp), spans 0.680
to 1.610. A multiplier on rppd alone (rppd.sp, no rhigh) spans 0.800 to 1.310 and still misses at
ff 85 C.

| corner | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.813 | 1.000 | 1.286 |
| ss | 0.680 | 0.834 | 1.070 |
| ff | 1.013 | 1.250 | 1.610 |
| sf | 0.834 | 1.025 | 1.315 |
| fs | 0.789 | 0.975 | 1.255 |

Attempt 3, the Vgs/R loop with rhigh (vgsr.sp, the bare core of the cell), spans 0.879 to 1.181
and was kept.

| corner | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.986 | 1.000 | 0.992 |
| ss | 0.887 | 0.908 | 0.917 |
| ff | 1.173 | 1.181 | 1.153 |
| sf | 1.068 | 1.095 | 1.109 |
| fs | 0.907 | 0.909 | 0.879 |

Two forms of the branches were tried in scratch runs that were not kept. Sinks copied straight
from M1's gate spread 0.79 to 1.30, because M1's drain and its copies' drains sat at different
voltages, and a cascode on the copies took its gate from node a, which EN's edge then kicked by
166 mV. Both were replaced by the fold from b.

## 6. The fault without start-up
The fault entries no_startup_slow and no_startup_fast remove XS3 from a copy of the cell (layout
and schematic, tests/faults/no_startup.patch). In the `signoff run` of section 4 both entries are
caught. On the fast ramp the copy reads 0.0003 to 0.0008 of nominal at all 15 points. On the slow
ramp it stays at zero at the nine points at -20 C and at ss, sf and tt 27 C, and leakage starts it
during the 100 us ramp at the other six (ff 27 C, fs 27 C and every 85 C point).

On the schematic the copy left zero by leakage 4.4 us after the fast ramp at ff 85 C (scratch run),
so ten times the reading time (3 us) is met with little margin there.
On the extracted copy at ff 85 C (`signoff sim signoff/pulsegen.toml startup --corner ff --at
tread=3u`, the patch applied in a copy of the tree), source branch A carries 0.137 uA 3 us after
the fast ramp, 0.017 of nominal: the loop is leaving zero by then, so the copy stays far under the
row's 0.5 but not at zero for the whole ten reading times.

## 7. Not run
Antenna and density rules, mismatch of the start-up rows, and the local mirrors' own loads (the
testbenches use kit diodes sized for about 10 uA in their place).
