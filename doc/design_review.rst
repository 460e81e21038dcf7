Design review table
===================

This table holds every finding of the design review of the architecture, the one case of the
second review of the plan, and the findings of the shaper's change review. Findings 1 to 9 come from
the first round, findings 10 to 12 from the change review after the first shaper landed, case 1 from
the second review, findings 13 to 17 from the review of the balanced shaper before its layout,
findings 18 to 20 and 22 from the change review before the whole block, and finding 23 from the
crossings of passives against transistors that the specification asks for before the corners count
as closed.
Each entry gives the case that fails, its severity, the fix or the reason for none, the test or run
that covers it, and its state with its result and the commit of the run that gave it. Severity is
high when a row of the specification cannot be met without the fix, medium when a row is at risk
or a budget breaks, and low for margin or process. An entry whose part is not built names that part. Every figure names the run that made it.
In the failing cases of findings 1 to 17, figures marked "review run" come from ngspice runs made
during the review, and the other figures are the review's hand estimates.

1. Findings and cases
---------------------

The entries are listed below in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 20 20 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State and result
   * - 1
     - Shaper headroom in 1.2 V. At ss -20 C the pair needs a Vgs of about 0.81 V (NMOS) and
       0.82 V (PMOS) at 3 mA. Both halves driven straight from C and D would need about 0.97 V of
       gate swing, so the pair would never reach its knee.
     - High (swing)
     - C and D are AC-coupled onto separate NMOS and PMOS DC levels. The tail's switch is also its
       power-down, so no third device is placed in series.
     - ``make sizing`` (sizing/run.tcl) checks the stack at a lobe peak at ss, wcs, -20 C from an
       ngspice characterisation of the shaper's own devices (sizing/char.sp). The checks are
       (a) current path, (b) NMOS on-gate, (c) PMOS on-device current and (d) eq. 9 per half.
       tests/sizing.test holds each check just inside and just past its limit, and keeps the
       first form of (c) failing on the first design's figures. The shaper bench prints the tails'
       \|Vds\| at each lobe peak (shaper.vds_tail_n_mv, shaper.vds_tail_p_mv).
     - Built, every check passing. Check (c) first asked the PMOS on-device, its gate at its DC
       level, to carry the whole tail current at \|Vds\| 0.1 V; it failed by 499 mV on the first
       design and by 272 mV on this one, whose PMOS gates sit at VSS. On the schematic at the first
       lobe peak (ss -20 C) the on-device sits at \|Vds\| 0.35 V, because the output common mode
       falls during a lobe while the high output stays near rest, so (c) now asks for the whole tail
       current with the drain at the rest output level. In ``make sizing`` at commit 08ae784, (a)
       passes by 138 mV, (b) by 293 mV, (c) by 1.07 mA (5.87 mA against 4.80 mA at \|Vds\|
       0.40 V) and (d) by 29 mV (NMOS) and 14 mV (PMOS). A second simulation of (c) on the
       schematic gives 5.64 mA at 0.35 V; its \|Vds\| differs from the deck's by 48 mV, more than
       the test's 30 mV, and stays a listed miss (sizing-real-lobe-second-sim): the deck's rest
       model gives the common-mode device more of the PMOS current than the schematic does. The
       tails' \|Vds\| at the lobe peaks at ss -20 C, extracted, are 119 and 122 mV (NMOS) and 216
       and 218 mV (PMOS) (``signoff run signoff/pulsegen.toml`` at commit 08ae784).
   * - 2
     - Mirror gates held from the always-on bias. Holding mA mirror gates from an always-on uA diode
       needs ratios near 1:10^4, so the diode or the mirror's leakage breaks standby. The wake kick
       through Cgd gives a current error of 20 to 100%.
     - High (standby)
     - Two-level bias. Intermediate branches of 1:20 to 1:100 wake with EN together with the local
       mirrors, and only the reference is always on.
     - Standby bench at ff 85 C listing each always-on branch, and a printed wake figure (time for
       the tail to reach 90%).
     - Built. Only the reference and its start-up are always on (two branches of about 0.68 uA
       at tt 27 C); the six intermediate branches (about 8.2 uA each) and the two-stage local
       mirrors (1:7 or 1:11, then 2:10, 2:20 or 2:8) are switched by EN. The bias cell draws 1.797
       uA with EN low at ff 85 C (row bias_always_on, at most 2.5 uA; Bias reference, section 4).
       The mirrors leak 0.521 uA there, over their 0.35 uA allowance (stretch row mirrors_sleep;
       Local mirrors, section 6). The wake figure is the mirrors testbench's delivered current at
       2, 3.9 and 8 ns after EN (doc/mirrors_table.md). Runs: ``signoff run
       signoff/pulsegen.toml`` in a copy of the tree at commit 45742ea.
       The shaper's part is
       built. Its mirror inputs (IBN, IBP) and every node go to a rail with EN low. Extracted
       (``signoff run signoff/pulsegen.toml`` at commit 08ae784), shaper.isleep_ua is at most
       0.41 uA (ff 85 C) and shaper.wake_ns at most 1.90 ns.
   * - 3
     - Wake ordering. TPG A starts on the raw Command edge while its current source is still
       waking, so triangle A comes out slower and smaller than triangle B.
     - Medium (lobe ratio, T0)
     - GO is Command delayed by the settle time, and both TPGs and the delay chain start from GO.
     - The pulse bench prints the spacing and the peaks of both triangles.
     - Built for the monocycle path and met there; the wake one-shot and the settle delay that
       make GO are not built (the whole block). On the preview testbench (benches/preview.sp),
       GO starts TPG A and the delay chain, and the chain starts TPG B, all extracted, with bench
       currents that follow EN. The peaks on C and D are 563 to 593 mV and differ by at most
       2.1 mV at any of the 15 corner points, the peaks lie 201.4 to 291.4 ps apart, and the lobe
       ratio is 1.008 to 1.024 (``signoff run signoff/pulsegen.toml`` at commit 8b3aef5, Preview
       of the monocycle, section 2).
   * - 4
     - The rhigh beta multiplier misses +-25%. A plain DeltaVgs/R multiplier (K = 4, 1.42 uA) spans
       0.61 to 1.94 times its nominal over the 15 corner points (review run, rhigh at 1020, 1360
       and 1700 ohm/sq and -2300 ppm/K).
     - High (iref)
     - The compensation (series rppd, a weighted Vgs/R branch, or both) is chosen before layout.
       The 15 points are tabulated on the schematic with a target of +-20%, and the figure is the
       current distributed to the mirrors.
     - iref bench at every corner point on the schematic, then on the extracted bias cell. Three
       attempts are recorded before the row may stay unmet.
     - Built and met. The attempts are tabulated on the schematic at the 15 points and the two
       crossings of passives against transistors (Bias reference, section 5, ``tclsh
       doc/bias_study.tcl``). The cell sums a PTAT beta multiplier and a Vgs/R branch on rppd. Its
       delivered current (source branch A over iref_nom) is 0.944 to 1.149 over the 15 extracted
       points and 0.851 to 1.199 at the crossings (clean-clone CI run at commit 51a6160).
   * - 5
     - Source of the iref nominal. A nominal typed into the bench drifts from the design and can
       hide an error of a factor of 2.
     - Medium (iref_nominal)
     - The sizing step writes iref_nom into build/sizing.param from an ngspice run of the reference
       at tt 27 C, and the benches include it.
     - Row iref_nominal (extracted layout, tt, within 2%), and a sizing test that fails on a
       missing or garbled run output.
     - Built and met. ``make sizing`` runs sizing/bias.sp on the schematic at tt 27 C and writes
       iref_nom_ua = 8.153 into build/sizing.param; tests/sizing_bias.test refuses a missing line,
       a repeated line, a garbled value, an ngspice error line, an empty file and values just
       outside 1 to 100 uA, and a hand check (M1 alone swept, R from the kit's sheet resistance)
       gives 8.181 uA, ratio 0.997. Row iref_nominal reads 0.999 on the extracted layout.
   * - 6
     - The fault delay_two_stages can survive. With symmetric triangles a two-stage chain overlaps
       A and B, so T0 gets shorter and the lobes stay equal. Only the swing drops.
     - Low (process)
     - One [[fault]] entry on spec:t0, which becomes a listed miss with the symmetry analysis if it
       survives, and a second entry on spec:swing. The design is not made asymmetric to catch the
       fault. The fault no_startup gets one entry for each start-up row.
     - Both entries in signoff/pulsegen.toml, added with the part they test.
     - Open. The chain is built with its stage count as a generator parameter, and the rows that
       the entries name come with the whole block's testbench, so signoff/pending still lists
       unbuilt:fault:delay_two_stages and unbuilt:fault:no_startup. The case holds on the preview
       testbench: a two-stage copy of the chain (laid out and extracted in a copy of the tree,
       run at tt, ss and ff with ``signoff sim``) gives tau 92.6 to 124.9 ps, a T0 of 358.8 to
       520.5 ps (shorter, against 432.8 to 643.2 ps with four stages), 672.2 to 914.4 mV of swing
       and a lobe ratio of 0.946 to 0.982, so it meets the limits of spec:t0 and spec:swing at
       those nine points (Preview of the monocycle, section 4). If the whole block behaves the same,
       both entries survive and become listed misses with this analysis.
   * - 7
     - TPG nodes float in sleep. With the sources off, the cap and the comparator input drift to
       about VDD/2, and the comparator's inverters draw 10 to 25 uA of shoot-through current.
     - High (standby)
     - With EN low every high-impedance node (cap, comparator input, latch) is reset to a rail.
     - The standby bench prints the comparator input from the operating point and after a 100 us
       transient at ff 85 C.
     - Built and met in the triangle generator. With EN low, RST clamps OUT and node A (the
       comparator's input and latch) to VSS and the mirror gates go to their rails. The generator's
       testbench (benches/tpg.sp) prints node A from the operating point with EN low and after a
       100 us transient that follows a pulse, at every corner point (rows tpg_vcmp_op and
       tpg_vcmp_sleep, at most 60 mV): at most 0.005 mV and 4.3 mV. Its sleep current is at most
       0.215 uA at ff 85 C (row tpg_isleep, 0.25 uA) (``signoff run signoff/pulsegen.toml`` at
       commit a90dd0e, extracted). The shaper parks every node at a rail with EN low (the sleep
       devices of cells/shaper/shaper.spice). The block's standby bench is not built.
   * - 8
     - T0 budget at slow corners. A 12-stage chain gives 307 ps at tt and 365 ps at ss -20 C, and
       a 0.3 mA TPG gives 400 ps triangles, so T0 reaches 800 to 900 ps at ss (review run).
     - High (T0)
     - The nominal triangle is at most 220 ps (TPG current at least 0.65 mA). The chain's stages
       are current-starved from the TPG mirror, so tau tracks the triangle.
     - Sizing check of tau + triangle <= 650 ps at ss, wcs, -20 C, and the pulse bench at all 15
       corner points.
     - Built and met on the preview testbench. The chain's four stages are starved from TPG B's
       mirror gates. The sizing step's check takes tau from a run of the chain's schematic on a
       generator's GO input (sizing/delay.sp, 194.7 ps) and the triangle from a run of the
       generator's schematic on the extracted shaper (234.3 ps), both at ss, wcs, -20 C: 428.9 ps
       against 650 ps (``make sizing`` at commit 8b3aef5). Extracted, tau is 181.0 to 257.5 ps and
       the width 220.2 to 301.0 ps over the 15 corner points, and the preview's T0 is 432.8 to
       643.2 ps against the 700 ps of row preview_t0, binding (``signoff run
       signoff/pulsegen.toml`` at commit 8b3aef5). The starving widths were chosen on the extracted
       preview (Delay chain, section 5), because the first chain's extracted T0 reached 822 ps at
       ss 85 C. The block's row t0 comes with the whole block's testbench.
   * - 9
     - CI time. A whole run needs about 350 to 400 ngspice runs, and a naive ``tran 1p 1u`` did
       not finish in 10 minutes (review run).
     - Medium (CI budget)
     - Every bench has a time budget (explicit max step, breakpoints at the edges, one period,
       coarse between edges). The iref and start-up benches run on the bias cell alone, and the
       size sweep is small.
     - A whole ``signoff run`` timed on two cores before the whole block lands. .ci/run prints its
       own wall time.
     - Built for what exists, and within budget. The shaper bench runs 6.6 ns at a 5 ps max step,
       the generator's bench 7 ns at a 10 ps max step and then 100 us coarse, and the preview
       bench 7.4 ns at a 10 ps max step. Most of each run was the factorisation of the extracted
       netlists' matrix, so the sign-off configuration now selects ngspice's KLU solver
       ([spice] options), as do the sizing stage's run on the extracted shaper and the hand
       checks. The generator's bench at tt 27 C took 265 s with the default solver and 50 s with
       KLU, with every printed figure equal; the shaper's bench at ss -20 C took 77 s and 15 s,
       also with equal figures (scratch runs of the decks that signoff wrote). The CI wall time is
       in section 2.
   * - 10
     - TPG nodes float outside their ramps. Nothing holds C and D between EN and GO, so the NMOS
       gates falling through 0.6 pF pull them to -57 to -131 mV. Each triangle then ends 0.1 V
       above its start and floats. At ss -20 C this gives a lobe ratio of 1.79 and 531 mV, and T0
       never closes (an offset of 56 mV, 16% of the peak). With the nodes clamped outside their
       own ramps the same case gives 735 mV, a ratio of 0.72 and a T0 of 404 ps (review run on the
       shaper schematic with behavioural TPGs).
     - High (T0)
     - Each TPG node is clamped to VSS from EN rising until its start edge, and from the end of its
       discharge until EN falls.
     - The TPG bench prints V(C) and V(D) at GO and 1 ns after the pulse, at every corner point.
     - Built and met. RST clamps OUT to VSS from EN rising until the ramp starts, and after the
       discharge the discharge switch and its mirror device hold it at VSS until EN falls. The
       generator's testbench prints V(C) at GO and 1 ns after the triangle's last 10% crossing,
       and D's movement while C's triangle runs (D held by a second generator's clamp). At the 15
       corner points, extracted, \|V(C)\| is at most 0.36 mV at GO and 0.27 mV after the pulse
       (rows tpg_v_go and tpg_v_after, 2% of the peak), and D moves by 13 to 16 mV
       (``signoff run signoff/pulsegen.toml`` at commit a90dd0e).
   * - 11
     - The gate DC level is not settled at GO. Through the replica alone the PMOS gate level
       settles with a time constant of about 6 ns and is 101 to 158 mV short at GO = EN + 4 ns. The
       lobe ratio then moves with GO (ff -20 C: 0.90 at 1 ns, 0.82 at 4 ns, 0.77 settled). Waiting
       15 ns costs 78 to 95 pC, over the 60 pC budget (review runs).
     - Medium (lobe ratio, iavg budget)
     - A drive of the gate feed that is on only while waking, or smaller PMOS coupling caps with the
       pair resized. The held level must be within 10 mV of its settled value at GO.
     - The shaper bench prints the held level minus the settled level at GO, at every corner point.
     - Fixed. The PMOS gates no longer take their level from the slow PMOS replica: they are tied
       to VSS while the feed is on. The NMOS replica runs at 800 uA, its pass devices are 16 um
       with half-size devices that take up their released charge, and the gates are held from
       GO. The binding row shaper_hold_error (at most 10 mV) is met at every corner point: at most
       6.78 mV at ss 85 C, extracted (``signoff run signoff/pulsegen.toml`` at commit 08ae784),
       with GO 3.9 ns after EN.
       On the block's own currents the shaper's IBN, which feeds the gates' level, comes from the
       local mirrors, whose one-shot also drives the IBN pin up while waking (the wake drive of
       the feed); the shaper's IBN current at GO is 0.937 to 1.059 of its settled value (stretch
       row mirrors_wake_ibns; Local mirrors, section 5). The held level at GO on these currents is
       not yet printed by a testbench; the lobe ratio on the preview is 0.998 to 1.011 (Preview of
       the monocycle, section 2). Runs: ``signoff run signoff/pulsegen.toml`` in a copy of the
       tree at commit 45742ea.
   * - 12
     - The comparator's delay sets the triangle. Two inverters (Wp = 2 Wn) cross mid-rail 134 to
       198 ps after the node passes 0.6 V at 4.4 V/ns, for every size pair tried, with the switch
       gates driven ideally. At ss -20 C the node peaks at 1.14 to 1.20 V and the triangle lasts
       588 to 642 ps, so T0 is about 1.2 ns (review run).
     - High (T0)
     - The triangle is budgeted as the rise to the trip plus the comparator delay times the slope.
       The switch and comparator capacitance are counted in the node load, and the comparator
       senses a node that leads the output (the paper's node A).
     - The TPG bench prints the peak and the width at all 15 corner points with the real
       comparator and the shaper attached. The sizing check of tau + triangle takes the triangle
       from that bench.
     - Fixed in the triangle generator. The charge switch is an NMOS device driven by the
       comparator's first stage, and the comparator senses node A above it, which leads the output
       by the switch's drain-source voltage. The comparator takes 70 to 100 ps, the output is at
       477 to 508 mV when node A passes VDD/2, and the peak is 566 to 595 mV. The width is 219.0 to
       300.3 ps at the 15 corner points, extracted (``signoff run signoff/pulsegen.toml`` at
       commit a90dd0e). The five attempts that led there are in the Triangle pulse generator
       datasheet, section 5.
   * - Case 1
     - The TPG's current budget left out the shaper's gate load, so the TPG would charge about
       0.55 pF with a current sized for 100 fF (section 3).
     - High (T0)
     - The TPG's currents are sized for its own cap plus the shaper's measured input load, and
       every TPG bench runs with the shaper attached.
     - The shaper bench prints the load on C (shaper.cin_c_ff), held by the stretch row shaper_cin
       to 183 fF.
     - Fixed in the triangle generator, and the stretch row shaper_cin stays missed. The load on
       the balanced shaper is 325 to 341 fF at the 15 corner points, so shaper_cin is missed at
       every point. Every run of the generator carries the extracted shaper on its output. Its
       node carries about 0.69 pF at tt 27 C (charge current 3.39 mA over the slope 4.93 V/ns,
       extracted), and the sizing step prints the current that the node needs for the nominal
       0.6 V rise in 110 ps: 3.81 mA at ss, wcs, -20 C (``signoff run signoff/pulsegen.toml`` and
       ``make sizing`` at commit a90dd0e). tests/bench.test (tpg-slope-hand) holds the slope to the
       charge current over a hand sum of the node's capacitance within 25%.
   * - 13
     - The shaper takes about half the iavg budget. A 1 us cycle costs it 30.6 to 31.8 pC (ss -20
       and ff 85 C), and every ns of settle delay about 5.8 pC more (review run on the schematic).
       With triangle generators awake from EN the block nears the 60 pC of the row.
     - Medium (iavg)
     - No change to the design: the architecture gives the shaper's wake and pulse 33 pC, which
       the new binding row shaper_q_pulse holds. The settle delay cannot shrink without a faster
       NMOS feed, because the hold error grows (Shaper, section 5), and the triangle generators'
       currents flow only during their ramps.
     - Row shaper_q_pulse (at most 33 pC); the block's iavg row once the pulse bench exists.
     - Met for the shaper: at most 28.41 pC (ff -20 C, extracted, ``signoff run
       signoff/pulsegen.toml`` at commit 08ae784). The block's row stays on signoff/pending.
   * - 14
     - No margin between the feed's turn-off and the triangle. FEEDB crossed 50% up to 35 ps after
       the triangle began, so the pass devices were still on in its first part. With the triangle
       100 ps earlier a differential output of 25 to 61 mV stayed after the pulse, and the
       bench's T0 read short because its last crossing fell between the lobes (review run).
     - High (T0, lobe ratio)
     - The feed logic was sized up. The bench prints feed_off_ps (GO's midpoint to FEED under 10%
       and FEEDB over 90%) and starts the triangle 125 ps after GO's midpoint. T0 now runs to the
       end of the window when the output stays over 10% of its peak, and the output left after
       the pulse is printed (residual_mv). The triangle generators must start after the feed is
       off (description of unbuilt:block:tpg).
     - Row shaper_feed_off (at most 125 ps), row shaper_t0 with the corrected measurement.
     - Fixed: feed_off_ps is at most 97.8 ps (ss 85 C) and residual_mv at most 0.27 mV, extracted
       (``signoff run signoff/pulsegen.toml`` at commit 08ae784).
   * - 15
     - The settle delay conflicts with the latency row. The first peak comes about 4.1 ns after EN,
       about twice the 2 ns of the stretch row latency, and waking on the high Command level would
       break standby (review run).
     - Medium (latency, a stretch row)
     - None in the shaper now. The hold error sets the settle delay (Shaper, section 5); a faster
       NMOS feed is the way to a shorter one.
     - The stretch row latency, once the pulse bench exists.
     - Open. Not built (the whole block).
   * - 16
     - The common-mode loop acted in one direction only. The common-mode device carried only 0.38
       to 1.18 mA of the 4.7 mA, so with IBN 20% low and IBP 20% high it turned off and the
       output common mode rose to 845 to 902 mV, over the shaper_vcm row's 850 mV at 10 of the 15
       points (review run).
     - Medium (shaper_vcm)
     - The PMOS tail went from 32 to 24 fingers, so the common-mode device carries more of the
       PMOS current.
     - A schematic run of the testbench at the 15 corner points with iin_n_ua 640 and iin_p_ua 270
       (scratch copy, not a committed configuration), and row shaper_vcm at nominal inputs.
     - Fixed: in that run the output common mode is 685 to 826 mV, and at nominal inputs 553 to
       758 mV extracted (``signoff run signoff/pulsegen.toml`` at commit 08ae784).
   * - 17
     - The input pins sit where a cascoded mirror has little room. At rest IBP is 68 to 256 mV and
       IBN 749 to 884 mV; an uncascoded mirror already gives 182 of 225 uA into IBP at ss 85 C
       (review run). The shaper tolerates it: with IBP near zero the swing is 673 mV at ss 85 C.
     - Medium (interface)
     - Deferred to the bias network: its mirrors for these pins must work at these levels, or the
       replicas' levels move.
     - The bias network's benches with the shaper attached.
     - Open, and listed in the description of unbuilt:block:mirrors on signoff/pending.
   * - 18
     - The bias wake comes before the settle delay, and the intermediate switches kick the
       reference's gates.
     - High (T0, swing, iavg)
     - Charge-cancelling devices on b at each intermediate switch (MOS capacitors whose source and
       drain follow EN), sized on the extracted layout; the local mirrors' pre-charge follows with
       the mirrors.
     - Project rows kick_srca to kick_sinks: each delivered current 4 ns after EN rises over its
       settled value, 0.97 to 1.03 at every corner point (iref testbench).
     - Met for the intermediate branches: 0.999 to 1.018 (sources) and 0.983 to 1.003 (sinks) at
       the 15 extracted points. Without the devices a scratch schematic run with one copy moved b
       by -112 mV and the current by 72% at 4 ns. The local mirrors have a wake-only pre-charge of
       every diode and of the loads' pins; on the mirrors testbench their currents at 3.9 ns are
       0.937 to 1.088 of the settled values, so the rows mirrors_wake_ibna to mirrors_wake_ibns
       are stretch rows (cold points short, hot points over; three recorded attempts and the plan
       in Local mirrors, section 5) and mirrors_wake_ibps (0.972 to 0.996) is binding. On the
       preview the currents at GO are 0.935 to 1.087; the wake widens T0 at ss -20 C to 723.0 ps
       (Preview of the monocycle, section 2). Runs: ``signoff run signoff/pulsegen.toml`` in a
       copy of the tree at commit 45742ea.
   * - 19
     - The reference's spread has no per-corner budget.
     - High (T0, iavg)
     - Per-point targets: at least 0.85 of nominal at ss 85 C, at most about 1.2 at ff 85 C.
     - Project rows iref_ss85 and iref_ff85 on the iref testbench, and the 15-point tables of
       Bias reference, sections 4 and 5.
     - Met for the reference on the extracted layout: 0.944 at ss 85 C and 1.149 at ff 85 C
       (clean-clone CI run at commit 51a6160). The delivered currents (Local mirrors, section 4)
       are 1.05 and 0.99 of 240 uA at ss 85 C for the generators, and 1.42, 1.33 and 1.20 (shaper)
       at ff 85 C, over the 1.2 target, with the preview's charge at 39.9 pC there. The sizing T0
       check now runs at ss, wcs, 85 C on the schematics of the bias network: t0_est_ps 464.0,
       margin 186.0 ps (build/sizing/tpg.txt in the same run). The widest point of the preview moved to ss -20 C, where the wake, not the
       settled current, sets T0 (Preview of the monocycle, section 2).
   * - 20
     - The standby budget has no room for the reference as described.
     - High (istandby)
     - The reference's budget is 4 uA less the monocycle path's 0.947 uA and allowances of 0.35 uA
       (local mirrors) and 0.2 uA (wake control) at ff 85 C: 2.5 uA.
     - Project row bias_always_on (iref testbench, EN low, ff 85 C); the standby bench comes with
       the whole block.
     - Met: 1.761 uA on the extracted layout (clean-clone CI run at commit 51a6160). The mirrors'
       allowance is measured: 0.521 uA at ff 85 C, over its 0.35 uA (stretch row mirrors_sleep);
       the sum with the monocycle path's 0.947 uA is 3.229 uA. The wake control's allowance is not
       yet measured.
   * - 22
     - Start-up and iref run on a reference without its load.
     - High (startup rows, fault)
     - The iref and startup testbenches run the extracted bias cell with its intermediate branches
       loaded by kit diodes in the local mirrors' place, EN low through the ramp; the reading time
       is 300 ns after the ramp.
     - Rows startup_slow and startup_fast, and the fault entries no_startup_slow and
       no_startup_fast (tests/faults/no_startup.patch).
     - Rows met at the 15 extracted points (slow 0.950 to 1.167, fast 1.063 to 1.695), and both
       entries caught (clean-clone CI run at commit 51a6160): the copy without start-up reads at
       most 0.0008 of nominal on the fast ramp at every point, and stays at zero on the slow ramp
       at three points. At ff 85 C leakage starts it about 1 us after the fast ramp (0.157 of
       nominal at 1 us, 1.066 at 3 us), so it does not stay at zero for ten reading times
       (Bias reference, section 6).
   * - 23
     - Vgs/R reference on rhigh: 0.561 to 1.727 of nominal with passives against transistors.
     - High (iref_cross)
     - rppd sets the current: PTAT beta multiplier plus Vgs/R branch.
     - Row iref_cross.
     - Met: 0.851 to 1.199 (CI at 51a6160).

2. CI wall time (finding 9)
---------------------------

``bash .ci/run`` was run on a clean clone at commit 51a6160 with an empty environment (``env -i``,
keeping only PATH and PYTHON_EXE, HOME an empty folder) on eight cores, not pinned. It passed in
14 min 33 s by its own clock (``time``: 84 min 43 s of user CPU), with the redrawn bias cell and
the third configuration, signoff/pulsegen_cross.toml: 639 tests passed with one listed miss, the
pulsegen spec check took 514 s, prims and pulsegen ended SIGNOFF OPEN and pulsegen_cross SIGNOFF
PASS. It was not timed on two cores; its CPU time alone is about 42 min over two cores.

``bash .ci/run`` was run on a clean clone at commit 45742ea with an empty environment (``env -i``,
keeping only PATH and PYTHON_EXE, HOME an empty folder) on eight cores, not pinned. It passed in
23 min 4 s by its own clock (``time``: 133 min 45 s of user CPU): 610 tests passed with one listed
miss, the pulsegen spec check took 861 s with the new mirrors testbench (15 runs) and the preview
now carrying the bias cell and the mirrors, and both configurations ended SIGNOFF OPEN. It was not
timed on two cores; its CPU time alone is about 67 min over two cores, over the 60 min of finding
21. Plan: the preview cut to tt or retired when the pulse testbench lands (finding 21), and one
pulse run timed on two cores before its mismatch and fault entries.

``bash .ci/run`` was run on a clean clone at commit 8b3aef5 with an empty environment (``env -i``,
keeping only PATH and PYTHON_EXE) and pinned to two cores (``taskset -c 0,1``). It passed in
14 min 13 s by its own clock, with the delay chain and the preview bench added and the KLU solver
selected (finding 9): 358 tests passed with one listed miss, the pulsegen spec check took 741 s,
and both configurations ended SIGNOFF OPEN with each open item on signoff/pending. The runs before
the solver change follow.

``bash .ci/run`` was run on clean clones with an empty environment (``env -i``, keeping only PATH
and PDK_ROOT, with HOME pointing nowhere) and pinned to two cores (``taskset``). At commit 5303c5a,
with the generator's bench at a 5 ps max step, it passed in 59 min 1 s, of which the pulsegen
spec check took 3149 s. The step went to 10 ps, and at commit 143f0a4 it passed in 45 min 36 s
(304 tests passed, one listed miss, both configurations SIGNOFF OPEN with each open item on
signoff/pending). The generator's 15 corner points took about 25 minutes of that on two cores.

The earlier records follow.

``bash .ci/run`` was run on a clean clone at commit 0ac6cd8 with an empty environment (``env -i``,
keeping only PATH and PDK_ROOT, with HOME pointing nowhere) and pinned to two cores
(``taskset -c 0,1``). It passed and took 13 min 1 s by its own clock. The tests gave 252 passed and
one listed miss, and both configurations (prims and pulsegen) ended SIGNOFF OPEN with each open item
on signoff/pending. The same clone on eight cores took 3 min 25 s. Most of the time is the shaper
bench at the 15 corner points on the extracted netlist, which now runs 6.6 ns with the wake, the
hold and the charge figures. The previous record was 7 min 14 s on two cores at commit 2d22060;
before the bench's window was cut to 6.5 ns at a 5 ps step, the 15 runs alone took 2272 s on two
cores (commit 641d654).

3. Second review, case 1
------------------------

The triangle pulse generator (TPG) was budgeted for its own 100 fF cap_cmim only. Each TPG output
also drives the shaper, an NMOS and a PMOS gate through their coupling caps. The shaper was drawn
first, so the TPG and its mirrors would otherwise have been resized late.

The shaper bench (benches/shaper.sp) drives C with an ideal 0.6 V, 220 ps triangle and prints the
charge that this source delivers over the rise, per volt (shaper.cin_c_ff). On the first extracted
shaper it was 431 to 456 fF over the 15 corner points (``signoff run signoff/pulsegen.toml`` at
commit 4604c7f), and on the balanced shaper it is 325 to 341 fF (the same run at commit 08ae784,
Shaper, section 3). The sizing step's small-signal estimate of the same load is 232 fF (the
two coupling caps in series with their gates, with no Miller effect). The transient figure is the
one to size with.

With its own 100 fF and about 140 fF of switches and comparator, the TPG output of the balanced
shaper carries about 0.58 pF, so a 0.6 V rise in 110 ps needs about 3.2 mA, against the 0.3 to 1 mA
that the plan gave before this case. The case holds, and the load is larger than the review's
estimate of 370 fF in all.

The stretch row shaper_cin of signoff/pulsegen.toml holds shaper.cin_c_ff to 183 fF, which is what
1 mA can charge to 0.6 V in 110 ps with no cap of the TPG's own. It is not met. The rule for the TPG
is in the description of the open row unbuilt:block:tpg of signoff/pending. The sizing code prints
the TPG current that the load needs, from its small-signal estimate and from the bench's figure.

The case stays open until the TPG is built. The choice between a larger TPG current and a smaller
coupling network (less swing at the gates) will be made there.
