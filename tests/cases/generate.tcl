set here [file dirname [file normalize [info script]]]
set out [expr {[llength $argv] ? [lindex $argv 0] : $here}]

# Coordinates are Magic's internal units of 0.005 um. The base cell is three
# sites wide, with rails, wells, an nfet, a pfet in the n-well and the pin
# strip A on the track at x = 0.24 um.
set width 288
set base_paint {
    nwell {{-38 314 326 666}}
    pwell {{0 0 288 314}}
    metal1 {{0 0 288 60} {0 606 288 666}}
    locali {{31 100 65 422}}
    scnmos {{129 68 159 152}}
    ndiff {{96 68 129 152} {159 68 192 152}}
    scpmos {{129 535 159 619}}
    pdiff {{96 535 129 619} {159 535 192 619}}
    poly {{129 42 159 68} {129 152 159 535} {129 619 159 645}}
}
set base_labels {
    {A locali 31 422 65 422 input}
    {VGND metal1 0 0 0 60 ground}
    {VPWR metal1 0 606 0 666 power}
    {VNB pwell 0 0 0 314 ground}
    {VPB nwell 0 314 0 666 power}
    {VGND metal1 288 0 288 60 ground}
    {VPWR metal1 288 606 288 666 power}
    {VNB pwell 288 0 288 314 ground}
    {VPB nwell 288 314 288 666 power}
}

# the tap cell, one site wide, with the p-tap and n-tap of tiles/ptap.mag
# and tiles/ntap.mag
set tap_paint {
    nwell {{-38 314 134 666}}
    pwell {{0 0 96 314}}
    metal1 {{0 0 96 60} {0 606 96 666}}
    psubdiff {{27 63 69 145}}
    psubdiffcont {{31 87 65 121}}
    nsubdiff {{27 521 69 603}}
    nsubdiffcont {{31 545 65 579}}
    locali {{31 53 65 137} {31 529 65 613}}
    viali {{31 19 65 53} {31 613 65 647}}
}
set tap_labels {
    {VGND metal1 0 0 0 60 ground}
    {VPWR metal1 0 606 0 666 power}
    {VNB pwell 0 0 0 314 {}}
    {VPB nwell 0 314 0 666 {}}
    {VGND metal1 96 0 96 60 ground}
    {VPWR metal1 96 606 96 666 power}
    {VNB pwell 96 0 96 314 {}}
    {VPB nwell 96 314 96 666 {}}
}

# an n-tap in the n-well of the base cell at x = 1.20 um, and its strap to VPWR
set ntap {nsubdiff {{219 521 261 603}} nsubdiffcont {{223 545 257 579}}}
set ntap_strap {locali {{223 529 257 613}} viali {{223 613 257 647}}}

# A label is {text layer x1 y1 x2 y2 use}, where use is the port's use,
# input for a signal, or {} for a label that is no port.
proc mag_text {paint labels {uses {}} {fixed {0 0 288 666}}} {
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1797800000\n"
    dict for {layer rects} $paint {
        append text "<< $layer >>\n"
        foreach rect $rects {
            append text "rect [join $rect]\n"
        }
    }
    foreach use $uses {
        lassign $use cell x y box
        append text "use $cell ${cell}_0\ntimestamp 1797800000\ntransform 1 0 $x 0 1 $y\nbox [join $box]\n"
    }
    append text "<< labels >>\n"
    set ports {}
    foreach label $labels {
        lassign $label name layer x1 y1 x2 y2 use
        append text "rlabel $layer $x1 $y1 $x2 $y2 0 $name\n"
        if {$use eq ""} {
            continue
        }
        if {![dict exists $ports $name]} {
            dict set ports $name [expr {[dict size $ports] + 1}]
        }
        set class [expr {$use in {power ground} ? "bidirectional" : $use}]
        set kind [expr {$use in {power ground} ? $use : "signal"}]
        append text "port [dict get $ports $name] nsew $kind $class\n"
    }
    append text "<< properties >>\nstring FIXED_BBOX [join $fixed]\n<< end >>\n"
    return $text
}

proc write_case {name text} {
    set path [file join $::out $name.mag]
    file mkdir [file dirname $path]
    set handle [open $path wb]
    puts -nonewline $handle $text
    close $handle
}

proc with_label {labels index label} {
    return [lreplace $labels $index $index $label]
}

proc without {labels name} {
    return [lsearch -all -inline -not -index 0 $labels $name]
}

proc merged {paint extra} {
    dict for {layer rects} $extra {
        dict lappend paint $layer {*}$rects
    }
    return $paint
}

set base [mag_text $base_paint $base_labels]
write_case base $base
set tap_box {0 0 96 666}
write_case tap_1/tap_1 [mag_text $tap_paint $tap_labels {} $tap_box]

# format
write_case format_crlf [string map [list \n \r\n] $base]
write_case format_truncated [string range $base 0 [expr {[string length $base] / 2}]]
write_case format_wrong_tech [string map {{tech sky130A} {tech nokit}} $base]
write_case format_empty ""
write_case format_unknown_layer [mag_text [merged $base_paint {metal9 {{100 200 120 220}}}] $base_labels]
write_case format_triangle [string map [list "<< metal1 >>\n" "<< metal1 >>\ntri 100 200 120 220 se\n"] $base]
write_case format_unparsed_line [string map [list "<< labels >>\n" "<< labels >>\nrlabel locali 31 422\n"] $base]

# origin
set shifted_paint {}
dict for {layer rects} $base_paint {
    dict set shifted_paint $layer [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 + 1}] $y1 [expr {$x2 + 1}] $y2
    }]
}
set shifted_labels [lmap label $base_labels {
    lassign $label name layer x1 y1 x2 y2 use
    list $name $layer [expr {$x1 + 1}] $y1 [expr {$x2 + 1}] $y2 $use
}]
write_case origin_shifted [mag_text $shifted_paint $shifted_labels {} {1 0 289 666}]

# leaf
write_case leaf_subcell [mag_text $base_paint $base_labels {{leaf_child 200 300 {0 0 34 34}}}]
write_case leaf_child [mag_text {locali {{0 0 34 34}}} {} {} {0 0 34 34}]

# label_shape
write_case label_point [mag_text $base_paint [with_label $base_labels 0 {A locali 48 422 48 422 input}]]
write_case label_point_font [string map {{rlabel locali 31 422 65 422 0 A} {flabel locali s 48 422 48 422 0 FreeSans 160 0 0 0 A}} $base]
write_case label_box [mag_text $base_paint [with_label $base_labels 0 {A locali 31 400 65 422 input}]]
write_case label_internal_line [mag_text $base_paint [concat $base_labels {{gate poly 129 300 159 300 {}}}]]

# label_place
write_case label_off_end [mag_text $base_paint [with_label $base_labels 0 {A locali 31 423 65 423 input}]]
write_case label_on_space [mag_text $base_paint [with_label $base_labels 0 {A space 31 423 65 423 input}]]
write_case label_partly_off [mag_text $base_paint [with_label $base_labels 0 {A locali 41 422 75 422 input}]]
write_case label_inside [mag_text $base_paint [with_label $base_labels 0 {A locali 31 300 65 300 input}]]
write_case label_vertical_signal [mag_text $base_paint [with_label $base_labels 0 {A locali 31 100 31 422 input}]]
write_case label_off_track [mag_text [dict replace $base_paint locali {{32 100 66 422}}] \
    [with_label $base_labels 0 {A locali 32 422 66 422 input}]]
write_case metal1_edge [mag_text [merged $base_paint {metal1 {{0 160 100 206}}}] $base_labels]
write_case poly_edge [mag_text [merged $base_paint {poly {{200 300 288 330}}}] $base_labels]
write_case signal_on_edge [mag_text [dict replace $base_paint locali {{31 200 65 666}}] \
    [with_label $base_labels 0 {A locali 31 666 65 666 input}]]
write_case rail_label_inside [mag_text $base_paint [concat $base_labels {{VGND metal1 144 0 144 60 ground}}]]

# label_layer
write_case label_layer_metal1 [mag_text [dict replace $base_paint locali {} metal1 {{0 0 288 60} {0 606 288 666} {34 100 62 422}}] \
    [with_label $base_labels 0 {A metal1 34 422 62 422 input}]]

write_case supply_label_layer [mag_text [merged $base_paint {metal2 {{0 0 288 60}}}] \
    [lreplace [lreplace $base_labels 5 5 {VGND metal2 288 0 288 60 ground}] 1 1 {VGND metal2 0 0 0 60 ground}]]

# label_width
write_case label_narrow [mag_text $base_paint [with_label $base_labels 0 {A locali 32 422 65 422 input}]]
write_case rail_label_short [mag_text $base_paint [with_label $base_labels 5 {VGND metal1 288 0 288 50 ground}]]

# signal_width
write_case strip_0175 [mag_text [dict replace $base_paint locali {{31 100 66 422}}] \
    [with_label $base_labels 0 {A locali 31 422 66 422 input}]]
write_case strip_0180 [mag_text [dict replace $base_paint locali {{30 100 66 422}}] \
    [with_label $base_labels 0 {A locali 30 422 66 422 input}]]
write_case strip_tip [mag_text [dict replace $base_paint locali {{18 100 78 420} {31 420 65 422}}] $base_labels]
write_case strip_one_track [mag_text [dict replace $base_paint locali {{31 334 65 422}}] $base_labels]

# same_name and two_names
write_case same_name [mag_text [dict replace $base_paint locali {{31 100 65 422} {223 100 257 422}}] \
    [concat $base_labels {{A locali 223 422 257 422 input}}]]
write_case two_names [mag_text $base_paint \
    [concat [with_label $base_labels 0 {Out locali 31 422 65 422 input}] {{out locali 31 100 65 100 input}}]]
write_case ntap_in_logic [mag_text [merged [merged $base_paint $ntap] $ntap_strap] $base_labels]

# size
write_case size_fixed_bbox [mag_text $base_paint $base_labels {} {0 0 288 660}]
set wide_paint [dict replace $base_paint nwell {{-38 314 330 666}} pwell {{0 0 292 314}} \
    metal1 {{0 0 292 60} {0 606 292 666}}]
set wide_labels [lmap label $base_labels {
    lassign $label name layer x1 y1 x2 y2 use
    list $name $layer [expr {$x1 == 288 ? 292 : $x1}] $y1 [expr {$x2 == 288 ? 292 : $x2}] $y2 $use
}]
write_case size_width [mag_text $wide_paint $wide_labels {} {0 0 292 666}]
set tall_paint [dict replace $base_paint nwell {{-38 314 326 680}} metal1 {{0 0 288 60} {0 620 288 680}}]
set tall_labels [lmap label $base_labels {
    lassign $label name layer x1 y1 x2 y2 use
    list $name $layer $x1 [expr {$name eq "VPWR" ? 620 : $y1}] $x2 [expr {$name in {VPWR VPB} ? 680 : $y2}] $use
}]
write_case size_tall [mag_text $tall_paint $tall_labels {} {0 0 288 680}]

# power_labels
write_case no_vpb_label [mag_text $base_paint [without $base_labels VPB]]
write_case rails_swapped [mag_text $base_paint [lmap label $base_labels {
    lset label 0 [string map {VGND VPWR VPWR VGND} [lindex $label 0]]
}]]
write_case wells_not_ports [mag_text $base_paint [lmap label $base_labels {
    expr {[lindex $label 0] in {VNB VPB} ? [lreplace $label 6 6 {}] : $label}
}]]

# rails
write_case rail_thin [mag_text [dict replace $base_paint metal1 {{0 0 288 40} {0 626 288 666}}] \
    [lmap label $base_labels {
        lassign $label name layer x1 y1 x2 y2 use
        list $name $layer $x1 [expr {$name eq "VPWR" ? 626 : $y1}] $x2 [expr {$name eq "VGND" ? 40 : $y2}] $use
    }]]
write_case rail_contact_margin [mag_text [merged $base_paint {viali {{127 626 161 660}}}] $base_labels]
write_case rail_notched [mag_text [dict replace $base_paint metal1 {{0 0 96 60} {96 0 192 40} {192 0 288 60} {0 606 288 666}}] \
    $base_labels]
write_case vpwr_one_edge [mag_text $base_paint [lsearch -all -inline -not $base_labels {VPWR metal1 288 606 288 666 power}]]
write_case pwell_short [mag_text [dict replace $base_paint pwell {{0 0 288 300}}] \
    [lmap label $base_labels {
        lassign $label name layer x1 y1 x2 y2 use
        list $name $layer $x1 $y1 $x2 [expr {$name eq "VNB" ? 300 : $y2}] $use
    }]]

# well
set high_labels [lmap label $base_labels {
    lassign $label name layer x1 y1 x2 y2 use
    list $name $layer $x1 [expr {$name eq "VPB" ? 315 : $y1}] $x2 $y2 $use
}]
write_case well_edge_high [mag_text [dict replace $base_paint nwell {{-38 315 326 666}}] $high_labels]
write_case well_overhang_left [mag_text [dict replace $base_paint nwell {{-39 314 326 666}}] $base_labels]
write_case well_overhang_right [mag_text [dict replace $base_paint nwell {{-38 314 327 666}}] $base_labels]
write_case pfet_outside_well [mag_text [dict replace $base_paint \
    scpmos {{129 180 159 264}} pdiff {{96 180 129 264} {159 180 192 264}} \
    poly {{129 42 159 68} {129 152 159 180} {129 264 159 290}}] $base_labels]

write_case pfet_drawn_overlap [mag_text [dict replace $base_paint \
    scpmos {} pdiff {{96 180 192 264}} poly {{129 42 159 68} {129 152 159 290}}] $base_labels]

# a pin whose tracks are taken by met1 of other nodes, which the checker does not judge yet
write_case pin_blocked [mag_text [merged $base_paint {metal1 {{10 160 100 206} {10 234 100 280} {10 308 100 354} {10 382 100 428}}}] \
    $base_labels]

# tap_policy
write_case ntap_unstrapped [mag_text [merged $base_paint $ntap] $base_labels]
write_case tap_without_ptap/tap_1 [mag_text [dict remove $tap_paint psubdiff psubdiffcont] \
    $tap_labels {} $tap_box]
write_case tap_ntap_unstrapped/tap_1 [mag_text [dict replace $tap_paint viali {{31 19 65 53}} \
    locali {{31 53 65 137} {31 529 65 600}}] $tap_labels {} $tap_box]
