* ==========================================================================================
* mirror_n1x6.spice  nmos 1:6 mirror with a diode input and one dummy at each end
* ==========================================================================================
* Each finger is two gates of 2 um around its own drain. The input drain is the gate (diode 1).
* The end dummies have source and drain on S and their gates on the ring's rail B.
.subckt mirror_n1x6 G S DO B
XMI G G S B sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMO DO G S B sg13_lv_nmos w=24u l=0.5u ng=12 m=1
XMD S B S B sg13_lv_nmos w=2u l=0.5u ng=1 m=2
.ends mirror_n1x6
