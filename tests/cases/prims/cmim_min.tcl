# Size sweep: the smallest cap_cmim unit, MIM.a wide and just over MIM.f in area (1.14 x 1.145).
diplet::leaf::cmim_unit name cmim_min w_um 1.14 l_um 1.145
