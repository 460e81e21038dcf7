* cmim_6x4: one cap_cmim of 6.2 x 4.5 um; top plate PLUS first.
.subckt cmim_6x4 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=6.2u l=4.5u
.ends cmim_6x4
