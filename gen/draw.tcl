namespace eval draw {
    variable folder
    variable tiles {}
    variable wires {}
    variable labels {}
    variable extents {}
}

# Starts a cell. Every offset below comes from tech/template.tcl or from
# the tile that owns it.
proc draw::begin {root} {
    variable folder [file join $root tiles]
    variable extents {}
    variable tiles {}
    variable wires {}
    variable labels {}
}

# the plan that the assembler takes, for a cell of a number of sites
proc draw::plan {sites} {
    variable tiles
    variable wires
    variable labels
    set width [template::width $sites]
    return [dict create sites $sites tiles $tiles wires $wires labels $labels \
        hints [template::implant_bands $width]]
}

# x1 y1 x2 y2 in um of a layer's shapes in a tile, from the tile's text
proc draw::extent {tile layer} {
    variable folder
    variable extents
    if {[dict exists $extents $tile $layer]} {
        return [dict get $extents $tile $layer]
    }
    set path [file join $folder $tile.mag]
    set lines [mag_text $path]
    if {[lsearch -exact $lines "magscale 1 2"] < 0} {
        error "$path is not drawn at magscale 1 2"
    }
    set xs {}
    set ys {}
    set inside 0
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    if {![llength $xs]} {
        error "tile $tile has no $layer"
    }
    set unit $template::mag_unit
    set box [list [expr {[tcl::mathfunc::min {*}$xs] * $unit}] [expr {[tcl::mathfunc::min {*}$ys] * $unit}] \
        [expr {[tcl::mathfunc::max {*}$xs] * $unit}] [expr {[tcl::mathfunc::max {*}$ys] * $unit}]]
    dict set extents $tile $layer $box
    return $box
}

# the fingers of a drive from a recipe's table
proc draw::fingers {family table drive} {
    if {![dict exists $table $drive]} {
        error "$family has no drive $drive"
    }
    return [dict get $table $drive]
}

proc draw::suffix {height} {
    if {$height ni {narrow wide}} {
        error "no finger height $height"
    }
    return [expr {$height eq "wide" ? "_wide" : ""}]
}

proc draw::tile {name x {y 0}} {
    variable tiles
    lappend tiles [list $name $x $y]
}

proc draw::rect {layer x1 y1 x2 y2} {
    variable wires
    lappend wires [list $layer $x1 $y1 $x2 $y2]
}

# half the width of a gate finger, of a poly bar and of an li1 strip
proc draw::gate_half {} {
    return [expr {$template::device_length / 2}]
}

proc draw::li_half {} {
    return [expr {$template::pin_width / 2}]
}

# half the width of the diffusion around a contact column
proc draw::contact_half {} {
    lassign [extent ncontact ndiff] x1
    return [expr {-$x1}]
}

# li1 ends of a contact column: bottom and top on n, bottom and top on p
proc draw::ncontact_li {height} {
    lassign [extent ncontact[suffix $height] locali] x1 y1 x2 y2
    return [list $y1 $y2]
}

proc draw::pcontact_li {height} {
    lassign [extent pcontact[suffix $height] locali] x1 y1 x2 y2
    return [list $y1 $y2]
}

# the lowest and highest y of an li1 strip that passes between an n and
# a p contact column of the narrow height
proc draw::between_contacts {} {
    return [list [expr {[lindex [ncontact_li narrow] 1] + $template::li_spacing}] \
        [expr {[lindex [pcontact_li narrow] 0] - $template::li_spacing}]]
}

# an n or p diffusion contact column, with the strap to its rail on a source
proc draw::ncolumn {x height {strap 0}} {
    tile ncontact[suffix $height] $x
    if {$strap} {
        tile vgnd_strap $x
    }
}

proc draw::pcolumn {x height {strap 0}} {
    tile pcontact[suffix $height] $x
    if {$strap} {
        tile vpwr_strap $x
    }
}

# Diffusion of a wide source column whose contact keeps the narrow
# tile, from the column's left side to its right.
proc draw::diffusion {row x height left right} {
    lassign [set template::${row}diff_$height] bottom top
    rect [expr {$row eq "n" ? "ndiffusion" : "pdiffusion"}] [expr {$x - $left}] $bottom [expr {$x + $right}] $top
}

# A source column where the finger height steps, wide on one side. The
# contact keeps one cut, and the wide diffusion ends short of the narrow
# gate by the poly to diffusion spacing, which leaves the wide gate its
# overhang (poly.7).
proc draw::step_column {row x wide_side} {
    if {$row eq "n"} {
        ncolumn $x narrow 1
    } else {
        pcolumn $x narrow 1
    }
    set short [expr {$template::gate_pitch / 2 - [gate_half] - $template::poly_diffusion_spacing}]
    if {$wide_side eq "left"} {
        diffusion $row $x wide [contact_half] $short
    } else {
        diffusion $row $x wide $short [contact_half]
    }
}

# An nfet finger with its poly from the diffusion up to y, and a pfet
# finger with its poly from y down to the diffusion.
proc draw::nfet {x height y} {
    tile nfet[suffix $height] $x
    rect polysilicon [expr {$x - [gate_half]}] [lindex [set template::ndiff_$height] 1] [expr {$x + [gate_half]}] $y
}

proc draw::pfet {x height y} {
    tile pfet[suffix $height] $x
    rect polysilicon [expr {$x - [gate_half]}] $y [expr {$x + [gate_half]}] [lindex [set template::pdiff_$height] 0]
}

# an nfet and a pfet finger sharing one gate from diffusion to diffusion
proc draw::gate {x n_height p_height} {
    tile nfet[suffix $n_height] $x
    tile pfet[suffix $p_height] $x
    rect polysilicon [expr {$x - [gate_half]}] [lindex [set template::ndiff_$n_height] 1] \
        [expr {$x + [gate_half]}] [lindex [set template::pdiff_$p_height] 0]
}

# a horizontal poly bar from x1 to x2, on the contact row unless y is given
proc draw::poly_bar {x1 x2 {y ""}} {
    if {$y eq ""} {
        set y $template::poly_contact_y
    }
    rect polysilicon $x1 [expr {$y - [gate_half]}] $x2 [expr {$y + [gate_half]}]
}

# A poly contact, and the poly bar from it to the far edge of a gate. The
# bar starts at the contact's outer edge.
proc draw::poly_contact {x {y ""}} {
    if {$y eq ""} {
        set y $template::poly_contact_y
    }
    tile polycontact $x $y
}

proc draw::gate_bar {contact gate {y ""}} {
    lassign [extent polycontact poly] x1
    if {$contact < $gate} {
        poly_bar [expr {$contact + $x1}] [expr {$gate + [gate_half]}] $y
    } else {
        poly_bar [expr {$gate - [gate_half]}] [expr {$contact - $x1}] $y
    }
}

proc draw::li_column {x y1 y2} {
    rect locali [expr {$x - [li_half]}] $y1 [expr {$x + [li_half]}] $y2
}

proc draw::li_bar {x1 x2 {y ""}} {
    if {$y eq ""} {
        set y $template::poly_contact_y
    }
    rect locali $x1 [expr {$y - [li_half]}] $x2 [expr {$y + [li_half]}]
}

# li1 along the contact row that joins columns at their centres
proc draw::li_join {columns {y ""}} {
    if {[llength $columns] > 1} {
        li_bar [expr {[lindex $columns 0] - [li_half]}] [expr {[lindex $columns end] + [li_half]}] $y
    }
}

# an li1 column that joins an n and a p contact column
proc draw::drain_column {x} {
    li_column $x [lindex [ncontact_li narrow] 0] [lindex [pcontact_li narrow] 1]
}

# A signal pin strip on a track, labelled across its width at its bottom
# or top end.
proc draw::pin {name x y1 y2 end} {
    variable labels
    li_column $x $y1 $y2
    set y [expr {$end eq "bottom" ? $y1 : $y2}]
    lappend labels [list $name $template::signal_layer [expr {$x - [li_half]}] $y [expr {$x + [li_half]}] $y]
}

# an output pin on the lower end of a drain column
proc draw::output_pin {name x} {
    variable labels
    set y [lindex [ncontact_li narrow] 0]
    lappend labels [list $name $template::signal_layer [expr {$x - [li_half]}] $y [expr {$x + [li_half]}] $y]
}

# an mcon with its met1 pad, centred on a met1 track
proc draw::mcon {x track} {
    tile mcon $x [template::track_y $track]
}

# met1 along a track between the pads of two mcons
proc draw::met1 {x1 x2 track} {
    lassign [extent mcon metal1] pad_x1 pad_y1 pad_x2 pad_y2
    set y [template::track_y $track]
    rect metal1 [expr {$x1 + $pad_x1}] [expr {$y + $pad_y1}] [expr {$x2 + $pad_x2}] [expr {$y + $pad_y2}]
}

# the sites of a cell whose last contact column stands at x
proc draw::sites {x} {
    set edge [expr {$x + [contact_half] + $template::diffusion_edge_clearance}]
    return [expr {int(ceil($edge / $template::gate_pitch - 1e-9))}]
}

# Cross-coupled pfets from the gate at x, with no nfet below them. Their
# columns alternate between VPWR and the node that they pull up, VPWR
# first, and end on VPWR. Returns the drain columns.
proc draw::cross_pfets {x cross} {
    lassign $cross count height
    if {$count % 2} {
        error "cross-coupled pfets take an even number of fingers, not $count"
    }
    set pitch $template::gate_pitch
    set below [expr {$template::poly_contact_y - [gate_half]}]
    set drains {}
    for {set k 0} {$k < $count} {incr k} {
        pfet [expr {$x + $k * $pitch}] $height $below
        set column [expr {$x + $k * $pitch + $pitch / 2}]
        if {$k % 2 == 0} {
            pcolumn $column $height
            lappend drains $column
        } elseif {$k < $count - 1} {
            pcolumn $column $height 1
        }
    }
    return $drains
}

# An output inverter from the gate at x between two source columns, with
# its drains between its fingers. The last source column stands half a
# pitch past the last gate, or end past it where that is given. Where the
# output names fewer pfet fingers than fingers, the pfets stand on the
# fingers at the side given, and the other fingers are nfets alone, so
# that the inverter switches nearer its low rail. Returns the drain
# columns.
proc draw::inverter {x output {end ""} {side left}} {
    lassign $output count n_height p_height p_count
    if {$count % 2} {
        error "an output inverter takes an even number of fingers, not $count"
    }
    if {$p_count eq ""} {
        set p_count $count
    }
    if {$p_count < 1 || $p_count > $count} {
        error "an output inverter of $count fingers takes 1 to $count pfets, not $p_count"
    }
    set pitch $template::gate_pitch
    if {$end eq ""} {
        set end [expr {$pitch / 2}]
    }
    set pfets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend pfets [expr {$side eq "left" ? $k < $p_count : $k >= $count - $p_count}]
    }
    set drains {}
    for {set k 0} {$k < $count} {incr k} {
        set gate [expr {$x + $k * $pitch}]
        if {[lindex $pfets $k]} {
            gate $gate $n_height $p_height
        } else {
            nfet $gate $n_height $template::poly_contact_y
        }
        set column [expr {$gate + ($k == $count - 1 ? $end : $pitch / 2)}]
        set p_side [expr {[lindex $pfets $k] || ($k < $count - 1 && [lindex $pfets $k+1])}]
        if {$k % 2 == 0} {
            ncolumn $column $n_height
            if {$p_side} {
                pcolumn $column $p_height
                drain_column $column
            } else {
                li_column $column [lindex [ncontact_li narrow] 0] [expr {$template::poly_contact_y + [li_half]}]
            }
            lappend drains $column
        } else {
            ncolumn $column $n_height 1
            if {$p_side} {
                pcolumn $column $p_height 1
            }
        }
    }
    li_join $drains
    return $drains
}
