# Size sweep: an rhigh serpentine of three of the shortest segments (0.5 x 0.96 um) in series, no
# dummies: MINUS at the top of the last segment.
diplet::tile::serpentine name serp_rhigh type rhigh w_um 0.5 l_um 0.96 n 3 dummies 0
