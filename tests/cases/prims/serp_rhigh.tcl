# ==========================================================================================
# serp_rhigh.tcl  size sweep: rhigh serpentine of three segments
# ==========================================================================================
diplet::tile::serpentine name serp_rhigh type rhigh w_um 0.5 l_um 0.96 n 3 dummies 0
