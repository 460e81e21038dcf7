* fin_n_ring: nmos row of 2 active fingers, w 1 um each, l 0.13 um, in a ptap ring on VSS.
* The end dummies are listed: each has source and drain on the net of its inner neighbour
* (here S at both ends) and its gate on R, which the ring joins to VSS.
.subckt fin_n_ring G S D VSS
XM1 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMD S VSS S VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
.ends fin_n_ring
