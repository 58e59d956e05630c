proc assemble {root cell} {
    source [file join $root tech template.tcl]
    source [file join $root gen mag_text.tcl]
    source [file join $root gen tiles.tcl]

    if {![regexp {^(.+)_([0-9]+)$} $cell -> family drive]} {
        error "cell name $cell is not FUNCTION_DRIVE"
    }
    set recipe [file join $root gen recipes $family.tcl]
    if {![file exists $recipe]} {
        error "no recipe for family $family at $recipe"
    }
    source [file join $root gen draw.tcl]
    source $recipe
    draw::begin $root
    set plan [recipe::plan $drive]
    set ports [cdl_ports [file join $root cdl $cell.cdl] $cell]

    # place tiles in a holder cell
    tiles::begin $root ${cell}_holder
    set sites [dict get $plan sites]
    for {set k 0} {$k < $sites} {incr k} {
        tiles::place site [template::width $k] 0
    }
    foreach placement [dict get $plan tiles] {
        tiles::place {*}$placement
    }
    tiles::merge $cell

    # n-well overhang at both sides, which diff/tap.8 needs for a pfet near the edge
    set width [template::width $sites]
    set overhang $template::nwell_overhang_max
    box [expr {-$overhang}]um ${template::nwell_bottom}um [expr {$width + $overhang}]um ${template::row_height}um
    paint nwell

    # wires between tiles
    foreach wire [dict get $plan wires] {
        lassign $wire layer x1 y1 x2 y2
        known_layer $layer
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    # labels and ports
    set labels [concat [supply_labels $width] [dict get $plan labels]]
    label_ports $labels $ports [expr {$cell eq $template::tap_cell}]

    # abstract properties
    # The property command reads FIXED_BBOX and MASKHINTS in lambda and keeps
    # them in internal units, so values are given in lambda and read back.
    set internal [cif scale out]
    set lambda [expr {$internal * [lindex [tech lambda] 1] / [lindex [tech lambda] 0]}]
    set bbox [list 0 0 $width $template::row_height]
    property FIXED_BBOX [scaled_box $lambda {*}$bbox]
    if {[property FIXED_BBOX] != [scaled_box $internal {*}$bbox]} {
        error "FIXED_BBOX reads back as [property FIXED_BBOX], not [scaled_box $internal {*}$bbox]"
    }
    property LEFclass CORE
    property LEFsite $template::site_name
    property LEFsymmetry "X Y"
    set hints [dict get $plan hints]
    set handle [open hints.txt w]
    foreach layer {NSDM PSDM} {
        property MASKHINTS_$layer [hint_values $lambda [dict get $hints $layer]]
        foreach rect [dict get $hints $layer] {
            puts $handle "$layer $rect"
        }
    }
    close $handle

    # views
    set build [file join $root build]
    foreach dir {mag gds spice lef} {
        file mkdir [file join $build $dir]
    }
    # save writes into the run folder, because save with a path renames the cell
    save $cell
    file copy -force $cell.mag [file join $build mag $cell.mag]
    gds write [file join $build gds $cell.gds]
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o [file join $build spice $cell.spice]
    # -nomaster keeps the wells out of the rail pins of the tap cell, because
    # the sky130hs technology LEF has no well layers and OpenROAD drops a
    # pin with a shape on an unknown layer
    lef write [file join $build lef $cell.lef] -nomaster
    lef_header [file join $build lef $cell.lef]

    foreach view [list mag/$cell.mag gds/$cell.gds spice/$cell.spice lef/$cell.lef] {
        if {![file exists [file join $build $view]] || [file size [file join $build $view]] == 0} {
            error "view $view was not written"
        }
    }
}

# paint and label only print a message for an unknown layer
proc known_layer {layer} {
    if {[lsearch -exact [tech layers *] $layer] < 0} {
        error "unknown layer $layer"
    }
}

# Magic 8.3.629 keeps only the first mask-hint box of a property in which any
# coordinate is negative, so such a property may hold one box only.
proc hint_values {lambda rects} {
    set values {}
    foreach rect $rects {
        lappend values {*}[scaled_box $lambda {*}$rect]
    }
    if {[llength $rects] > 1 && [lindex [lsort -integer $values] 0] < 0} {
        error "mask hints below zero in a list of several boxes: $rects"
    }
    return $values
}

proc scaled_box {unit x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [expr {round($value / $unit)}]
    }
    return $values
}

proc cdl_ports {path cell} {
    if {![file exists $path]} {
        error "no schematic $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "$path has no .subckt $cell"
}

proc supply_labels {width} {
    set top $template::row_height
    set rail $template::rail_height
    set well $template::nwell_bottom
    set layers $template::supply_layers
    set labels {}
    foreach x [list 0 $width] {
        lappend labels [list VGND [dict get $layers VGND] $x 0 $x $rail]
        lappend labels [list VPWR [dict get $layers VPWR] $x [expr {$top - $rail}] $x $top]
        lappend labels [list VNB [dict get $layers VNB] $x 0 $x $well]
        lappend labels [list VPB [dict get $layers VPB] $x $well $x $top]
    }
    return $labels
}

# In the tap cell each well is one net with its rail, and Magic's lef write
# keeps one pin a net, so there the well labels stay names and are no ports.
proc label_ports {labels ports is_tap} {
    set use {VGND ground VNB ground VPWR power VPB power}
    set placed {}
    foreach item $labels {
        lassign $item name layer x1 y1 x2 y2
        set index [lsearch -exact $ports $name]
        known_layer $layer
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        if {$index < 0} {
            if {$is_tap && $name in {VNB VPB}} {
                continue
            }
            error "label $name is not a port of the schematic ($ports)"
        }
        port make [expr {$index + 1}]

        # port use and class go by name, because the box of a well label
        # also touches the rail label at the same edge
        if {[dict exists $use $name]} {
            port $name use [dict get $use $name]
            port $name class bidirectional
        } else {
            port $name use signal
            port $name class [expr {$name in $template::output_ports ? "output" : "input"}]
        }
        lappend placed $name
    }
    foreach name $ports {
        if {[lsearch -exact $placed $name] < 0} {
            error "schematic port $name has no label in the layout"
        }
    }
}

proc lef_header {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts $handle "# generated by gen/assemble.tcl from tiles/ and gen/recipes/, do not edit"
    puts -nonewline $handle $text
    close $handle
}

if {[catch {
    set root [file normalize $::env(CECASC_ROOT)]
    assemble $root $::env(CELL)
} message]} {
    puts "ERROR: $message"
    puts FAIL
    exit 1
}
puts PASS
quit -noprompt
