# Size sweep: the smallest rppd segment, Rppd.a wide and Rppd.e long (0.5 x 0.5 um).
diplet::leaf::rppd_segment name rppd_min w_um 0.5 l_um 0.5
