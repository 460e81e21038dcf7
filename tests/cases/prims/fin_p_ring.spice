* fin_p_ring: pmos row of 3 active fingers, w 2 um each, l 0.25 um, in an ntap ring on VDD.
* End dummies: the left one on S, the right one on D (an odd row ends on a drain), gates on VDD.
.subckt fin_p_ring G S D VDD
XM1 D G S VDD sg13_lv_pmos w=6u l=0.25u ng=3 m=1
XMDL S VDD S VDD sg13_lv_pmos w=2u l=0.25u ng=1 m=1
XMDR D VDD D VDD sg13_lv_pmos w=2u l=0.25u ng=1 m=1
.ends fin_p_ring
