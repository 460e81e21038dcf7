* cmim_min: one cap_cmim of 1.14 x 1.145 um; top plate PLUS first.
.subckt cmim_min PLUS MINUS
XC1 PLUS MINUS cap_cmim w=1.14u l=1.145u
.ends cmim_min
