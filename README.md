# Diplet

Diplet is a Tcl library of hand-drawn Magic leaf cells and tilers on IHP SG13G2 (1.2 V devices only:
sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh, cap_cmim), and the analog blocks drawn from them. The first
block is the transmitter of a wearable impulse radar: a duty-cycled UWB monocycle pulse generator (two
triangle generators, an inverter delay chain, a complementary source-coupled shaper on 100 ohm) with its
always-on bias network. Built so far: the leaf cells (MOS finger row with end dummies, tap edge and
corner, cap_cmim unit, rppd and rhigh segments), the tap-ring, serpentine and interdigitated mirror
tilers, the row placement helpers, the sizing code, the shaper, the triangle pulse generator, the delay
chain, the bias reference with its switched intermediate branches, and the cascoded local mirrors that
feed both generators and the shaper from it. VDD is 1.2 V. No supply tolerance is specified or
characterised, and at 10% below 1.2 V the pulse fails its swing, T0 and lobe-ratio rows at ss, -20 C.

## Quick start (fresh machine)

    make        # builds every layout and netlist from source into build/ (sizing, GDS, Magic views)
    make test   # the project's tests (tclsh tests/all.tcl), then `signoff run` on each configuration

`bash .ci/run` is what CI runs: it installs the Debian packages the project calls (make, tcl, tcllib,
rsync) when they are missing, checks that the EDA tools and the kit are present, runs `make test`,
prints the open items of signoff/pending and its own wall time.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only
  SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list.
- Magic (run as `magic -dnull`) with the kit's ihp-sg13g2 tech files, ngspice with the kit's models,
  KLayout (the kit's DRC deck, through signoff, and `$PYTHON_EXE` with the klayout module for
  lib/diplet/gds_complete.py), tclsh 8.6 with tcllib (tcltest), GNU make.
- The kit is read from `$PDK_ROOT/ihp-sg13g2` (default /opt/pdk); nothing of it is copied here.

## Tree

    lib/diplet/          Tcl package: rules.tcl (kit rules as named constants), leaf/*.tcl, tile/*.tcl,
                         route.tcl (wires, via stacks, buses, pins and port labels), place.tcl (device
                         rows in tap rings), build.tcl (the Magic driver that turns one cell script
                         into .mag and a raw GDS in build/gds/raw), gds_complete.py (adds the
                         resistor layers that Magic leaves out, into build/gds/CELL.gds)
    cells/shaper/        shaper.tcl (layout generator), shaper.spice (schematic, written apart)
    cells/tpg/           tpg.tcl and tpg.spice, the triangle pulse generator
    cells/delay/         delay.tcl and delay.spice, the current-starved inverter delay chain
    cells/bias/          bias.tcl and bias.spice, the reference, start-up and intermediate branches
    cells/mirrors/       mirrors.tcl and mirrors.spice, the cascoded local mirrors with power-down
                         and their wake pre-charge
    sizing/              sizing code and its ngspice decks: run.tcl writes build/sizing.{tcl,param},
                         and tpg_run.tcl (the TPG on the extracted shaper, the delay chain on a
                         second TPG's input) build/sizing/tpg.txt
    benches/             ngspice decks (shaper.sp, tpg.sp, preview.sp: the first monocycle from both
                         generators, the chain and the shaper on the bias network's own currents;
                         iref.sp and startup.sp on the bias cell; mirrors.sp, the local mirrors'
                         wake and sleep; serpentine.sp and mirror.sp for the primitives)
    signoff/             pulsegen.toml, pulsegen_cross.toml (the reference with crossed passives),
                         prims.toml, the locked limits files, pending (open items)
    tests/               tcltest files and the runner (all.tcl); cases/ holds the project's own inputs
    doc/                 design_review.rst (the one review table: each finding and case, its
                         severity, fix, test or run, and state), one datasheet page a block
                         (shaper.md, tpg.md, delay.md, bias.md, mirrors.md, with the reference study decks in
                         bias_study/ and their table script bias_study.tcl) and one for the preview testbench
                         (preview.md), generated tables (*_table.md) with their generator
                         (bench_table.tcl), and the preview's plot (preview_tt27.svg) with its
                         generator (preview_plot.tcl)

The specification's limits are locked in signoff/*.limits.toml (copies, never edited). signoff/pending
lists every row, cell and fault of the specification not yet met or built; no release is cut while it
holds a row.
