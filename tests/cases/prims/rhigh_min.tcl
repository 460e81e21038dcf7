# Size sweep: the smallest rhigh segment, Rhi.a wide and the kit's rhigh_minL long (0.5 x 0.96 um).
diplet::leaf::rhigh_segment name rhigh_min w_um 0.5 l_um 0.96
