# Size sweep: pmos row, odd finger count (the right dummy sits on a drain), 3 fingers of 2 um at
# l 0.25 um, in an ntap ring on VDD that also takes the dummy gates (R).
diplet::tile::ring name fin_p_ring tap ntap net VDD connect R inner [dict get [diplet::leaf::finger type pmos w_um 2 l_um 0.25 nf 3] cell]
