* ==========================================================================================
* rhigh_min.spice  smallest rhigh segment (0.5 x 0.96 um), bulk on sub
* ==========================================================================================
.subckt rhigh_min PLUS MINUS
XR1 PLUS MINUS sub rhigh w=0.5u l=0.96u b=0 m=1
.ends rhigh_min
