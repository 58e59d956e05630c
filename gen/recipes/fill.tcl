namespace eval recipe {}

proc recipe::plan {drive} {
    if {$drive ni {1 2 4}} {
        error "fill has no width $drive"
    }
    set width [template::width $drive]
    set hints [template::implant_bands $width]
    return [dict create sites $drive tiles {} wires {} labels {} hints $hints]
}
