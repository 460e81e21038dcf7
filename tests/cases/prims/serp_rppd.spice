* ==========================================================================================
* serp_rppd.spice  four rppd segments in series with end dummies
* ==========================================================================================
.subckt serp_rppd PLUS MINUS
XR1 PLUS n1 sub rppd w=1u l=10u b=0 m=1
XR2 n1 n2 sub rppd w=1u l=10u b=0 m=1
XR3 n2 n3 sub rppd w=1u l=10u b=0 m=1
XR4 n3 MINUS sub rppd w=1u l=10u b=0 m=1
XRDL PLUS PLUS sub rppd w=1u l=10u b=0 m=1
XRDR MINUS MINUS sub rppd w=1u l=10u b=0 m=1
.ends serp_rppd
