Second review of the plan: cases
================================

Cases found by reading the plan and the specification (second review). Each was checked with the
shortest simulation that shows it; the cases that held are entered here, each with the row of the
project's own configuration that keeps it, and its state.

Case 1: the triangle generator's current budget leaves out the shaper's gate load
----------------------------------------------------------------------------------

The plan budgets the triangle pulse generator (TPG) for its own 100 fF cap_cmim only, but each TPG
output also drives the shaper: an NMOS and a PMOS gate through their coupling caps. The shaper is
drawn first, so the TPG and its mirrors would be resized late.

*Run.* The shaper bench (benches/shaper.sp) drives C with an ideal 0.6 V, 220 ps triangle and
prints the charge that source delivers over the rise, per volt: shaper.cin_c_ff. On the extracted
shaper it is 431 to 456 fF over the 15 corner points (``signoff run signoff/pulsegen.toml`` at
commit 4604c7f, docs/shaper_table.md). The sizing step's small-signal estimate of the same load
(the two coupling caps in series with their gates, no Miller effect) is 232 fF: the transient
figure is the one to size with.

*Held.* With the TPG's own 100 fF the TPG output carries about 0.55 pF, so a 0.6 V rise in 110 ps
needs about 3 mA, against the architecture's 0.3 to 1 mA. The case holds, and is larger than the
review's estimate of 370 fF in all.

*Kept as.* The stretch row ``shaper_cin`` of signoff/pulsegen.toml holds shaper.cin_c_ff to 183 fF,
what 1 mA can charge to 0.6 V in 110 ps with no cap of the TPG's own; it is not met. The rule is in the
description of the open row ``unbuilt:block:tpg`` of signoff/pending: the TPG's currents are sized for
its cap plus the shaper's measured input load, and every TPG bench runs with the shaper attached.
The sizing code prints the TPG current that the load needs beside the architecture's range.

*State.* Still open, and listed: the TPG is not built yet (the next issue builds it); the choice
between a larger TPG current and a smaller coupling network (less swing at the gates) is made there.
