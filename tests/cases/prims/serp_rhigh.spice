* serp_rhigh: three rhigh segments of 0.5 x 0.96 um in series from PLUS to MINUS, no dummies. No
* tap: every bulk is the substrate, a net of its own (sub).
.subckt serp_rhigh PLUS MINUS
XR1 PLUS n1 sub rhigh w=0.5u l=0.96u b=0 m=1
XR2 n1 n2 sub rhigh w=0.5u l=0.96u b=0 m=1
XR3 n2 MINUS sub rhigh w=0.5u l=0.96u b=0 m=1
.ends serp_rhigh
