# Review table

The project's own table of the architecture's design review ("Design review of the architecture, first
round"): each finding by number, the test or run that shows it, its state and its result. A finding whose
part is not built yet names the part (issue) that builds it. Figures name the run that made them.

| # | finding | test or run that shows it | state | result |
|---|---|---|---|---|
| 1 | shaper headroom in 1.2 V | sizing/run.tcl (`make sizing`): the stack at a lobe peak at ss, wcs, -20 C from an ngspice characterisation of the shaper's own devices (sizing/char.sp), checks (a) current path, (b) NMOS on-gate, (c) PMOS on-gate, (d) eq. 9 per half; tests/sizing.test holds each check 1 mV inside and past its limit. The shaper bench prints the tails' \|Vds\| at each lobe peak (shaper.vds_tail_n_mv, shaper.vds_tail_p_mv) | built here | (a) passes by 52 mV, (b) by 268 mV, (d) by 13 mV (N) and 9 mV (P); (c) fails by 499 mV: at its DC gate level the PMOS on-device carries 1.5 mA at 0.1 V, not the 5.4 mA tail current. The test sizing-design-real stays a listed miss (tests/misses.txt). The shaper still reaches 680 to 893 mV extracted (15 points, commit 4604c7f) because the on-devices run at larger \|Vds\| and the current is never all steered. Tails' \|Vds\| at the lobe peaks at ss -20 C, extracted: NMOS 110 / 119 mV, PMOS 220 / 185 mV (docs/shaper_table.md) |
| 2 | always-on held mirror gates | standby bench at ff 85 C listing each always-on branch; wake figure | bias and mirrors issue | the shaper's part is built: its mirror inputs (IBN, IBP) and every node go to a rail with EN low; extracted, shaper.isleep_ua is at most 0.31 uA (ff 85 C) and shaper.wake_ns at most 0.90 ns, while the gate levels still drift 9 to 30 mV/ns at the pulse (docs/shaper.md) |
| 3 | wake ordering (GO) | pulse bench: spacing and both triangle peaks | triangle generator issue (GO is a bench input there), whole block | not built |
| 4 | rhigh beta multiplier misses +-25% | iref bench at 15 points on the schematic, then extracted; three recorded attempts | bias issue | not built |
| 5 | source of the iref nominal | sizing writes iref_nom from an ngspice run; row iref_nominal | bias issue | not built |
| 6 | delay_two_stages can survive | [[fault]] entries on spec:t0 and spec:swing | triangle generator and delay issue, whole block | not built |
| 7 | TPG nodes float in sleep | standby bench: comparator input from .op and after 100 us at ff 85 C | triangle generator issue | not built; the shaper already parks every node at a rail with EN low (cells/shaper/shaper.spice, sleep devices) |
| 8 | T0 budget at slow corners | sizing check tau + triangle <= 650 ps at ss, wcs, -20 C; pulse bench at 15 points | triangle generator and delay issue | not built; the shaper on the ideal 220 ps monocycle adds nothing to T0 (shaper.t0_ps 405 to 422 ps extracted, 15 points). The second review's case 1 (doc/design_review.rst) shows the TPG's load is about 0.5 pF, not 100 fF |
| 9 | CI time | .ci/run prints its own wall time; each bench has a short window with an explicit max step | built here | shaper bench: 6.5 ns at a 5 ps max step, about 1 min a run on the extracted netlist (15 runs: 482 s on two cores, commit 4604c7f); .ci/run wall time: see below |

## CI wall time (finding 9)

`bash .ci/run` on a clean clone at commit 2d22060, with an empty environment (`env -i`, only PATH
and PDK_ROOT kept, HOME pointing nowhere) and pinned to two cores (`taskset -c 0,1`): green,
7 min 14 s by its own clock (tests 180 passed and one listed miss; prims SIGNOFF OPEN, pulsegen
SIGNOFF OPEN, each open item on signoff/pending). Most of it is the shaper bench at 15 corner
points on the extracted netlist. Before the bench's window was cut to 6.5 ns at a 5 ps step, the
same 15 runs took 2272 s on two cores (commit 641d654): a whole run then passed 38 minutes.
