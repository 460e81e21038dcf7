# ==========================================================================================
# mirror_n1x6.tcl  size sweep: nmos 1:6 mirror for the mirror bench
# ==========================================================================================
diplet::tile::mirror name mirror_n1x6 type nmos w_um 2 l_um 0.5 m 1 n 6 dummies 1 diode 1
