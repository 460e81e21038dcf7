* Test case for tests/sizing_bias.test: a bias cell of ideal sources with the schematic's ports. Each
* output carries its own current (SRCA 5, SRCB 6 and SRCS 7 uA delivered, SINKA 3, SINKB 4 and SINKS
* 2.5 uA drawn) and node x sits at 0.3 V, so sizing/bias.sp must give each in its own figure, positive.
.subckt bias VDD VSS EN ENB SINKA SINKB SINKS SRCA SRCB SRCS
Ia   VDD    SRCA   dc 5u
Ib   VDD    SRCB   dc 6u
Is   VDD    SRCS   dc 7u
Ika  SINKA  VSS    dc 3u
Ikb  SINKB  VSS    dc 4u
Iks  SINKS  VSS    dc 2.5u
Vx   x      VSS    dc 0.3
.ends bias
