# Size sweep: a rectangular cap_cmim unit with several Vmim cuts (6.2 x 4.5 um).
diplet::leaf::cmim_unit name cmim_6x4 w_um 6.2 l_um 4.5
