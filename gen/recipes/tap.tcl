# tap: an n-tap to VPWR under the top rail and a p-tap to VGND under the bottom one

namespace eval recipe {}

# Each tap needs the implant of its own type around it, so the bands are cut
# there. Each cut keeps 0.19 um from the row edge, and the band beyond it
# reaches 0.19 um across the edge, so that it is 0.38 um wide in a lone row.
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
        NSDM [list [list 0 [expr {-$overhang}] $width [lindex $ptap 0]] \
                   [list 0 [lindex $ptap 1] $width $well] \
                   [list 0 [lindex $ntap 0] $width [lindex $ntap 1]]] \
        PSDM [list [list 0 [lindex $ptap 0] $width [lindex $ptap 1]] \
                   [list 0 $well $width [lindex $ntap 0]] \
                   [list 0 [lindex $ntap 1] $width [expr {$top + $overhang}]]]]
    return [dict create sites 1 tiles {{tap 0 0}} wires {} labels {} hints $hints]
}
