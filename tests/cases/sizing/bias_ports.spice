* Test case for tests/sizing_bias.test: a bias cell whose SRCA and SRCB ports are swapped against
* the order that sizing/bias.sp connects, so the stage must refuse it before any run.
.subckt bias VDD VSS EN ENB SINKA SINKB SINKS SRCB SRCA SRCS
Ia   VDD    SRCA   dc 5u
Ib   VDD    SRCB   dc 6u
Is   VDD    SRCS   dc 7u
Ika  SINKA  VSS    dc 3u
Ikb  SINKB  VSS    dc 4u
Iks  SINKS  VSS    dc 2.5u
Vx   x      VSS    dc 0.3
.ends bias
