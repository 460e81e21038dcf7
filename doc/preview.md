# Preview of the monocycle

## 1. Testbench
The preview testbench (benches/preview.sp) builds the first monocycle from drawn cells: TPG A on C,
the delay chain, TPG B on D and the shaper on 100 ohm, all four as extracted netlists ("rc"). EN
rises at 1 ns and GO 3.9 ns later, as on the shaper's and the generator's testbenches. GO starts
TPG A and the chain, and the chain's OUT starts TPG B (Design review table, finding 3). The bias
network is not built, so bench current sources that follow EN stand in for its local mirrors: 240
uA at each input of both generators, and the shaper's 800 uA (IBN) and 225 uA (IBP). All of them
are drawn from VDD. The chain's starving gates share TPG B's mirror inputs. The deck runs one
transient to 7.4 ns at a 10 ps max step.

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
| q_pulse_pc | VDD charge from EN rising to the last 10% crossing, bench currents included |

The residual is the measure of the specification's ringing row, taken over the 0.5 to 0.8 ns that
the window leaves after the pulse. If less than 100 ps is left, the testbench prints no residual and
the row fails. The testbench also writes the waveforms of GO, C, D and Vout into its run folder
(preview_wave.txt) for the plot of section 3.

## 2. Results
The figures in this section come from `signoff run signoff/pulsegen.toml` at commit 8b3aef5. The
table of all 15 corner points is doc/preview_table.md, which doc/bench_table.tcl generates from the
run logs. The project's rows on this testbench are summarised below with their worst value over the
15 corner points. Every row is met at every point, so every row is binding.

| row | limit | worst (extracted, 15 points) | where |
|---|---|---|---|
| preview_swing | >= 600 mV | 692.1 mV (692.1 to 942.5) | ss 85 C |
| preview_t0 | <= 700 ps | 643.2 ps (432.8 to 643.2) | ss 85 C |
| preview_lobe_ratio | 0.75 to 1.33 | 1.024 (1.008 to 1.024) | fs -20 C |
| preview_residual | <= 10% | 0.076% | ss -20 C |
| preview_q_pulse | <= 43 pC | 36.1 pC (34.4 to 36.1) | fs -20 C |

The chain's tau is 181.0 to 257.5 ps, and the triangles' peaks lie 201.4 to 291.4 ps apart. The
peaks on C and D are 563 to 593 mV and differ by at most 2.1 mV at any point, so TPG A, which starts
3.9 ns after EN, and TPG B, which starts a tau later, give the same triangle. The lobes are within
2.4% of each other. The output passes 10% of its peak 230 to 341 ps after GO.

The 43 pC of row preview_q_pulse are the shaper's 33 pC (row shaper_q_pulse) and 5 pC for each
generator (row tpg_q_pulse). The chain's own charge is a few fC a pulse.

## 3. The monocycle at tt 27 C
The plot below shows C, D and the output at tt 27 C from the run of section 2, with GO's midpoint
at 0 ns. doc/preview_plot.tcl draws it from the waveform file of that run
(`tclsh doc/preview_plot.tcl build/signoff/pulsegen/spec/preview/tt_temp_27/preview_wave.txt
doc/preview_tt27.svg 8b3aef5`); the waveform itself is not kept.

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
- T0 has 57 ps of margin at ss 85 C, where the triangle is widest. The bias network's spread moves
  both the triangle and tau, and tau follows the bias current only in part (doc/delay.md, section 2).
- Two extractions of the same layouts name the nets' pieces differently, and the figures move a
  little. Two sign-off runs of the same layouts, at commit 8b3aef5 and in the working tree just
  before it (whose testbench differed only in how the spacing is measured), gave 870.0 and 869.4 mV
  of swing at tt -20 C.

## 6. Not run
Mismatch, antenna and density rules were not run. The crossings of process and passive corners
were not run. The testbench runs on bench currents, not on the bias network's mirrors, and with GO
a fixed 3.9 ns after EN, not from a Command edge through the wake one-shot.
