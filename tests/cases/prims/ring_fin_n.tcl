# Size sweep: the ring tiler alone around a wide nmos row (1 finger of 5 um, l 0.5 um); the
# dummy gates stay a port (R) of their own.
diplet::tile::ring name ring_fin_n tap ptap net VSS inner [dict get [diplet::leaf::finger type nmos w_um 5 l_um 0.5 nf 1] cell]
