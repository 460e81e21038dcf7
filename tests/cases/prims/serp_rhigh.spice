* ==========================================================================================
* serp_rhigh.spice  three rhigh segments in series, bulk on sub
* ==========================================================================================
.subckt serp_rhigh PLUS MINUS
XR1 PLUS n1 sub rhigh w=0.5u l=0.96u b=0 m=1
XR2 n1 n2 sub rhigh w=0.5u l=0.96u b=0 m=1
XR3 n2 MINUS sub rhigh w=0.5u l=0.96u b=0 m=1
.ends serp_rhigh
