# Preview of the monocycle

## 1. Testbench
The preview testbench (benches/preview.sp) builds the first monocycle from drawn cells: TPG A on C,
the delay chain, TPG B on D and the shaper on 100 ohm, all four as extracted netlists ("rc"). EN
rises at 1 ns and GO 3.9 ns later, as on the shaper's and the generator's testbenches. GO starts
TPG A and the chain, and the chain's OUT starts TPG B (Design review table, finding 3). The inputs
come from the block's own bias network: the extracted bias cell and the extracted local mirrors
(Local mirrors, section 1) feed both generators and the shaper; GO is the only bench input. Earlier
runs (commit 8b3aef5 and before) used bench current sources of 240 uA, 800 uA and 225 uA that
followed EN. The chain's starving gates share TPG B's mirror inputs. An operating point with EN high
and GO low gives the settled delivered currents; the deck then runs one transient to 7.4 ns at a 10
ps max step.

The testbench prints the figures below.

| figure | meaning |
|---|---|
| vpp_mv | differential peak-to-peak output on 100 ohm |
| t0_ps | first to last crossing of 10% of the peak of \|Vout\| (to the end of the window if the output is still over 10% there) |
| lobe_ratio | peak of the positive lobe over the magnitude of the negative lobe |
| lobe1_mv, lobe2_mv | the two lobes' magnitudes in time order |
| spacing_ps | TPG A's peak to TPG B's peak, each peak's time taken as the midpoint of its two 90% crossings |
| tau_ps | GO at VDD/2 to the chain's OUT at VDD/2 |
| peak_a_mv, peak_b_mv | peaks of the triangles on C and D |
| start_ps | GO at VDD/2 to the output's first 10% crossing |
| residual_pct | largest \|Vout\| from 1 ns after the last 10% crossing to the end of the window, over the peak |
| q_pulse_pc | VDD charge from EN rising to the last 10% crossing, the bias network included |
| i_*_ua | each delivered current in the operating point with EN high and GO low |
| go_* | each delivered current at GO over its settled value |

The residual is the measure of the specification's ringing row, taken over the 0.5 to 0.8 ns that
the window leaves after the pulse. If less than 100 ps is left, the testbench prints no residual and
the row fails. The testbench also writes the waveforms of GO, C, D and Vout into its run folder
(preview_wave.txt) for the plot of section 3.

## 2. Results
The figures in this section come from `signoff run signoff/pulsegen.toml` in the clean-clone CI run
at commit 51a6160, on the bias network's own currents. The table of all 15 corner points is
doc/preview_table.md, which doc/bench_table.tcl generates from the run logs. The project's rows on
this testbench are summarised below with their worst value over the 15 corner points.

| row | limit | worst (extracted, 15 points) | where | bench sources, commit 8b3aef5 |
|---|---|---|---|---|
| preview_swing | >= 600 mV | 682.5 mV (682.5 to 926.8) | ss 85 C | 692.1 mV, ss 85 C |
| preview_t0 | <= 700 ps | 710.6 ps (428.6 to 710.6) | ss -20 C | 643.2 ps, ss 85 C |
| preview_lobe_ratio | 0.75 to 1.33 | 1.013 (1.004 to 1.013) | fs -20 C | 1.024, fs -20 C |
| preview_residual | <= 10% | 0.081% | ss 27 C | 0.076%, ss -20 C |
| preview_q_pulse | <= 43 pC | 39.9 pC (24.9 to 39.9) | ff 85 C | 36.1 pC, fs -20 C |

Row preview_t0 is missed at one point, ss -20 C (710.6 ps; ss 27 C gives 692.3 ps, ss 85 C 684.4
ps), so it is a stretch row now; the other rows are met at every point and stay binding. The
delivered currents at GO are 0.942 to 1.086 of their settled values (Local mirrors, section 5).

The widest point moved from ss 85 C to ss -20 C. There the chain's tau is 316.2 ps, against 251.8 ps
on bench sources, while the settled inputs are 1.01 and 0.98 of 240 uA. Run with the same layouts
and GO 6 ns or 10 ns after EN (scratch runs at ss -20 C on the reference before commit 0356773), T0
is 658.5 and 633.1 ps and tau 273.9 and 256.7 ps: the extra width is the wake. At a cold corner the generators' mirror gates (1.3 to 1.7 pF)
and the chain's starving gates still move at GO, because the bias network's currents rise over the
first ns after EN where bench sources stepped at once. Raising paths a and b from 30 to 35 (the
committed ratio) took T0 at ss -20 C from 737.3 ps (a sign-off run of a copy before that change) to
723.0 ps on that reference, and twice to four times the pre-charge on the generators' pins gave
718.4 and 713.1 ps (scratch runs, not committed). Plan: the pre-charge timed so that it grows when cold
(Local mirrors, section 5), and the settle delay of the wake block set from this testbench's T0 at
ss -20 C within the charge budget; the block's row t0 stays pending until the pulse testbench.

The 43 pC of row preview_q_pulse are the shaper's 33 pC (row shaper_q_pulse) and 5 pC for each
generator (row tpg_q_pulse); the bias network's own awake current now counts in it too.

## 3. The monocycle at tt 27 C
The plot below shows C, D and the output at tt 27 C from the run of section 2, with GO's midpoint
at 0 ns. doc/preview_plot.tcl draws it from the waveform file of that run
(`tclsh doc/preview_plot.tcl build/signoff/pulsegen/spec/preview/tt_temp_27/preview_wave.txt
doc/preview_tt27.svg 51a6160`); the waveform itself is not kept.

![Preview monocycle at tt 27 C](preview_tt27.svg)

## 4. The two-stage chain
The block's fault delay_two_stages cuts the chain to two stages. A copy of the tree with `stages 2`
in the chain's generator and stages 3 and 4 taken out of its schematic was laid out, extracted and
run with this testbench at tt, ss and ff (nine points, `signoff sim`; the copy is not kept). Tau fell
to 92.6 to 124.9 ps and the triangles overlapped, but the output kept 672.2 to 914.4 mV with a lobe
ratio of 0.946 to 0.982, and T0 shortened to 358.8 to 520.5 ps. Every preview row was still met. With
symmetric triangles the cut shortens T0 instead of lengthening it, and the shaper, driven past its
knee, loses little swing (3% at tt -20 C). This is the case of the Design review table, finding 6:
the fault's entries on spec:t0 and spec:swing come with the whole block's testbench.

## 5. Open points
- T0 is 10.6 ps over its row at ss -20 C on the bias network's own currents (section 2); it had 57
  ps of margin at ss 85 C on bench sources.
- Two extractions of the same layouts name the nets' pieces differently, and the figures move a
  little. Two sign-off runs of the same layouts, at commit 8b3aef5 and in the working tree just
  before it (whose testbench differed only in how the spacing is measured), gave 870.0 and 869.4 mV
  of swing at tt -20 C.

## 6. Not run
Mismatch, antenna and density rules were not run. The crossings of process and passive corners
were not run. GO comes a fixed 3.9 ns after EN, not from a Command edge through the wake one-shot.
