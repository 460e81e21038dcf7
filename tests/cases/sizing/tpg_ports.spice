* ==========================================================================================
* tpg_ports.spice  TPG subcircuit with IBN and IBP swapped
* ==========================================================================================
.subckt tpg VDD VSS OUT GO EN ENB IBP IBN
R1 VDD VSS 1k
.ends tpg
