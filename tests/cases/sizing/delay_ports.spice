* ==========================================================================================
* delay_ports.spice  delay subcircuit with IN and OUT swapped
* ==========================================================================================
.subckt delay VDD VSS OUT IN EN ENB IBN IBP
R1 VDD VSS 1k
.ends delay
