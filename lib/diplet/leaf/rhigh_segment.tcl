# ==========================================================================================
# rhigh_segment.tcl  straight rhigh resistor segment with contact heads
# ==========================================================================================

namespace eval diplet::leaf {}

proc diplet::leaf::rhigh_segment_defaults {} {
    return {w_um 0.5 l_um 2.0 name {}}
}

# The shortest rhigh is the kit's device minimum (0.96 um), longer than rule Rhi.f asks.
proc diplet::leaf::rhigh_segment_check {params} {
    return [polyres_check rhigh_segment rhigh $params]
}

proc diplet::leaf::rhigh_segment_shapes {params} {
    return [polyres_shapes rhigh $params]
}

proc diplet::leaf::rhigh_segment_draw {params} {
    return [polyres_draw rhigh $params]
}

proc diplet::leaf::rhigh_segment {args} {
    return [diplet::util::generate rhigh_segment diplet::leaf $args]
}
