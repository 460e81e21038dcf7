* serp_rppd: four rppd segments of 1 x 10 um in series from PLUS to MINUS (n1 to n3 are the straps
* between them), and a dummy segment of the same size at each end with both heads on the nearest
* end terminal. No tap: every bulk is the substrate, a net of its own (sub).
.subckt serp_rppd PLUS MINUS
XR1 PLUS n1 sub rppd w=1u l=10u b=0 m=1
XR2 n1 n2 sub rppd w=1u l=10u b=0 m=1
XR3 n2 n3 sub rppd w=1u l=10u b=0 m=1
XR4 n3 MINUS sub rppd w=1u l=10u b=0 m=1
XRDL PLUS PLUS sub rppd w=1u l=10u b=0 m=1
XRDR MINUS MINUS sub rppd w=1u l=10u b=0 m=1
.ends serp_rppd
