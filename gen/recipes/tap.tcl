namespace eval recipe {}

# An n-tap to VPWR lies under the top rail and a p-tap to VGND under the
# bottom one. Each tap needs the implant of its own type around it, so the
# bands are cut there, 0.19 um from the row edge. Magic keeps one mask-hint
# box only where one lies below zero, so the nsdm strip below the p-tap is
# left to the overhang of the row below. The psdm strip above the n-tap
# reaches 0.19 um across the top edge like the band of every cell.
proc recipe::plan {drive} {
    if {$drive != 1} {
        error "tap has no drive $drive"
    }
    set width [template::width 1]
    set well $template::nwell_bottom
    set top $template::row_height
    set overhang $template::implant_overhang
    set ptap {0.19 0.85}
    set ntap {2.48 3.14}
    set hints [list \
        NSDM [list [list 0 [lindex $ntap 0] $width [lindex $ntap 1]]] \
        PSDM [list [list 0 [lindex $ptap 0] $width [lindex $ptap 1]] \
                   [list 0 $well $width [lindex $ntap 0]] \
                   [list 0 [lindex $ntap 1] $width [expr {$top + $overhang}]]]]
    return [dict create sites 1 tiles {{ptap 0.24 0} {ntap 0.24 0}} wires {} labels {} hints $hints]
}
