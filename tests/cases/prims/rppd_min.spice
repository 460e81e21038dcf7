* ==========================================================================================
* rppd_min.spice  smallest rppd segment (0.5 x 0.5 um), bulk on sub
* ==========================================================================================
.subckt rppd_min PLUS MINUS
XR1 PLUS MINUS sub rppd w=0.5u l=0.5u b=0 m=1
.ends rppd_min
