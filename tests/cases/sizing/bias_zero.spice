* Test case for tests/sizing_bias.test: a bias cell of ideal sources with the schematic's ports that
* stands for the reference in its zero state. Every output carries 20 pA and node x sits at 5 mV, so
* iref_nom_ua comes out at 2e-05, under the sanity window.
.subckt bias VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS
Ia   VDD    SRCA   dc 20p
Ib   VDD    SRCB   dc 20p
Is   VDD    SRCS   dc 20p
Ika  SINKA  VSS    dc 20p
Ikb  SINKB  VSS    dc 20p
Iks  SINKS  VSS    dc 20p
Vx   x      VSS    dc 5m
.ends bias
