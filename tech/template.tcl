# row template of cecasc, in um unless a name says otherwise

namespace eval template {
    variable site_width 0.48
    variable row_height 3.33
    variable site_name cecasc

    # met1 routing tracks run at y = track_offset + k * track_pitch
    variable track_offset 0.185
    variable track_pitch 0.37
    variable track_count 9

    # li1 pin columns run at x = pin_offset + k * site_width
    variable pin_offset 0.24
    variable pin_width 0.17

    # a pin strip crosses at least pin_track_count of the met1 tracks from
    # pin_track_first to pin_track_last, where a via1 clears the rails
    variable pin_track_first 2
    variable pin_track_last 6
    variable pin_track_count 2

    variable rail_height 0.30
    variable rail_contact_margin 0.095

    variable nwell_bottom 1.57
    variable nwell_band_min 1.34
    variable nwell_band_max 1.78
    variable nwell_overhang_max 0.19

    # implant bands reach this far across the top and bottom edges, where they
    # overlap the same band of the mirrored row
    variable implant_overhang 0.19

    variable device_width_min 0.42
    variable device_length 0.15
    variable gate_pitch 0.48

    # a contact at the end of a diffusion stands contact_end_offset from its
    # gate, diffusions of one cell keep diffusion_spacing apart, and a
    # diffusion keeps diffusion_edge_clearance from the cell's sides
    variable contact_end_offset 0.215
    variable diffusion_spacing 0.27
    variable diffusion_edge_clearance 0.14
    variable poly_diffusion_spacing 0.075
    variable li_spacing 0.17

    # the unit of a tile's coordinates, which are drawn at magscale 1 2
    variable mag_unit 0.005

    # diffusion of the narrow fingers and of the wide ones, bottom and top
    variable ndiff_narrow {0.34 0.76}
    variable pdiff_narrow {2.675 3.095}
    variable ndiff_wide {0.34 1.18}
    variable pdiff_wide {1.835 3.095}

    # the row of poly contacts between the diffusions, and the least distance
    # of a finger height step from the wide gate's poly (poly.7)
    variable poly_contact_y 1.505
    variable height_step_clearance 0.25

    variable nfet_model sky130_fd_pr__nfet_01v8
    variable pfet_model sky130_fd_pr__pfet_01v8

    variable tap_cell tap_1
    variable output_ports {HI LO Q Q_N X X_N Y}
    variable supply_ports {VGND VNB VPB VPWR}

    # Magic layers of the labels
    variable supply_layers {VGND metal1 VNB pwell VPB nwell VPWR metal1}
    variable signal_layer locali
}

proc template::width {sites} {
    variable site_width
    return [expr {$sites * $site_width}]
}

proc template::track_y {k} {
    variable track_offset
    variable track_pitch
    return [expr {$track_offset + $k * $track_pitch}]
}

proc template::pin_x {k} {
    variable pin_offset
    variable site_width
    return [expr {$pin_offset + $k * $site_width}]
}

# nsdm below the n-well edge and psdm above it, across the whole width
proc template::implant_bands {width} {
    variable nwell_bottom
    variable row_height
    variable implant_overhang
    return [list \
        NSDM [list [list 0 [expr {-$implant_overhang}] $width $nwell_bottom]] \
        PSDM [list [list 0 $nwell_bottom $width [expr {$row_height + $implant_overhang}]]]]
}
