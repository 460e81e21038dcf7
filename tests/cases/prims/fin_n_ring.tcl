# Size sweep: nmos row at the smallest gate length, 2 active fingers of 1 um, in a ptap ring on
# VSS that also takes the dummy gates (R).
diplet::tile::ring name fin_n_ring tap ptap net VSS connect R inner [dict get [diplet::leaf::finger type nmos w_um 1 l_um 0.13 nf 2] cell]
