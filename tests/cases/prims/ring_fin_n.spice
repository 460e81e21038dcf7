* ring_fin_n: nmos row of 1 finger, w 5 um, l 0.5 um, in a ptap ring on VSS; the dummy gates
* are the port R. End dummies: the left one on S, the right one on D.
.subckt ring_fin_n G S D R VSS
XM1 D G S VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XMDL S R S VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XMDR D R D VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=1
.ends ring_fin_n
