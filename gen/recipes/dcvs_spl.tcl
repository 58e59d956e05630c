namespace eval recipe {
    variable unit_width 5.28

    # The splitter is an input inverter, one nfet on each side and
    # cross-coupled pfet loads. A unit holds one finger of every device,
    # with gates at 0.48 (A below, X above), 1.92 (inverter output below,
    # X_N above) and 2.40 (the inverter).
    variable unit_tiles {
        {nfet 0.48 0} {pfet 0.48 0}
        {nfet 1.92 0} {pfet 1.92 0}
        {nfet 2.40 0} {pfet 2.40 0}
        {ncontact 0.72 0} {pcontact 0.72 0}
        {ncontact 1.68 0} {pcontact 1.68 0}
        {ncontact 2.16 0} {pcontact 2.16 0}
        {vgnd_strap 2.16 0} {vpwr_strap 2.16 0}
        {polycontact 0.34 1.455}
        {polycontact 1.06 2.355}
        {polycontact 1.34 1.875}
        {polycontact 1.34 1.035}
        {via 1.08 0.915}
    }

    variable unit_wires {
        {polysilicon 0.405 0.76 0.555 1.53}
        {polysilicon 0.555 1.38 2.325 1.53}
        {polysilicon 2.325 0.76 2.475 2.675}
        {polysilicon 0.405 2.28 0.555 2.675}
        {polysilicon 0.555 2.28 0.895 2.43}
        {polysilicon 1.845 0.76 1.995 1.11}
        {polysilicon 1.475 0.96 1.845 1.11}
        {polysilicon 1.845 1.80 1.995 2.675}
        {polysilicon 1.475 1.80 1.845 1.95}
        {locali 0.635 0.385 0.805 3.05}
        {locali 0.805 1.79 1.255 1.96}
        {locali 1.595 0.385 1.765 3.05}
        {locali 1.145 2.27 1.595 2.44}
        {locali 0.155 0.885 0.325 2.11}
        {locali 0.975 0.83 1.255 1.12}
    }
}

# tiles and wires of a unit at origin, or of its mirror image about origin
proc recipe::unit {origin mirrored} {
    variable unit_tiles
    variable unit_wires
    set tiles {}
    foreach tile $unit_tiles {
        lassign $tile name x y
        lappend tiles [list $name [expr {$mirrored ? $origin - $x : $origin + $x}] $y]
    }
    set wires {}
    foreach wire $unit_wires {
        lassign $wire layer x1 y1 x2 y2
        if {$mirrored} {
            lappend wires [list $layer [expr {$origin - $x2}] $y1 [expr {$origin - $x1}] $y2]
        } else {
            lappend wires [list $layer [expr {$origin + $x1}] $y1 [expr {$origin + $x2}] $y2]
        }
    }
    return [list $tiles $wires]
}

# a source column to both rails at x
proc recipe::source_column {x} {
    return [list [list ncontact $x 0] [list pcontact $x 0] [list vgnd_strap $x 0] [list vpwr_strap $x 0]]
}

# the inverter output column at x, with its via to the strap on track 0.925
proc recipe::drain_column {x} {
    set tiles [list [list ncontact $x 0] [list pcontact $x 0] [list via $x 0.915]]
    set wires [list [list locali [expr {$x - 0.085}] 0.385 [expr {$x + 0.085}] 3.05]]
    return [list $tiles $wires]
}

proc recipe::plan {drive} {
    variable unit_width

    # Drive 1 is one unit. Drive 2 is a unit and its mirror image, which share
    # the inverter drain, and drive 4 is two such pairs side by side. End
    # contacts stand 0.215 um from their gate, interior ones 0.24 um.
    if {$drive == 1} {
        set sites 6
        lassign [unit 0 0] tiles wires
        lappend tiles {*}[source_column 0.265]
        lassign [drain_column 2.615] drain_tiles drain_wires
        lappend tiles {*}$drain_tiles
        lappend wires {*}$drain_wires
        set x_columns {1.68}
        set xn_columns {0.72}
        set a_columns {0.24}
        set strap_columns {1.08 2.615}
    } elseif {$drive in {2 4}} {
        set pairs [expr {$drive / 2}]
        set sites [expr {11 * $pairs}]
        set tiles {}
        set wires {}
        set x_columns {}
        set xn_columns {}
        set a_columns {}
        set strap_columns {}
        for {set pair 0} {$pair < $pairs} {incr pair} {
            set origin [expr {$pair * $unit_width}]
            set mirror [expr {$origin + $unit_width}]
            foreach {unit_origin mirrored} [list $origin 0 $mirror 1] {
                lassign [unit $unit_origin $mirrored] unit_tiles unit_wires
                lappend tiles {*}$unit_tiles
                lappend wires {*}$unit_wires
            }
            lappend tiles {*}[source_column [expr {$origin + 0.265}]]
            lappend tiles {*}[source_column [expr {$mirror - 0.265}]]
            lassign [drain_column [expr {$origin + 2.64}]] drain_tiles drain_wires
            lappend tiles {*}$drain_tiles
            lappend wires {*}$drain_wires

            # the A bars of the two units cross the shared drain in poly
            lappend wires [list polysilicon [expr {$origin + 2.475}] 1.38 [expr {$origin + 2.805}] 1.53]

            lappend x_columns [expr {$origin + 1.68}] [expr {$mirror - 1.68}]
            lappend xn_columns [expr {$origin + 0.72}] [expr {$mirror - 0.72}]
            lappend a_columns [expr {$origin + 0.24}] [expr {$mirror - 0.24}]
            lappend strap_columns [expr {$origin + 1.08}] [expr {$mirror - 1.08}]
        }
    } else {
        error "dcvs_spl has no drive $drive"
    }
    set width [template::width $sites]

    # inverter output strap on track 0.925, over the X column that stands
    # between the inverter and the gate it drives
    set strap_columns [lsort -real $strap_columns]
    lappend wires [list metal1 [expr {[lindex $strap_columns 0] - 0.145}] 0.80 \
        [expr {[lindex $strap_columns end] + 0.145}] 1.03]

    # the two pairs of drive 4 meet with their A strips two tracks apart
    foreach {left right} [lrange [lsort -real $a_columns] 1 end-1] {
        lappend wires [list locali [expr {$left - 0.085}] 0.885 [expr {$right + 0.085}] 1.055]
    }

    # output straps on tracks 1.665 (X) and 2.405 (X_N) join the units
    if {$drive > 1} {
        foreach {columns y} [list $x_columns 1.665 $xn_columns 2.405] {
            set first [lindex [lsort -real $columns] 0]
            set last [lindex [lsort -real $columns] end]
            lappend wires [list metal1 [expr {$first - 0.145}] [expr {$y - 0.115}] \
                [expr {$last + 0.145}] [expr {$y + 0.115}]]
            foreach x $columns {
                lappend tiles [list via $x $y]
            }
        }
    }

    set labels {
        {A locali 0.155 2.11 0.325 2.11}
        {X_N locali 0.635 0.385 0.805 0.385}
        {X locali 1.595 0.385 1.765 0.385}
    }

    set hints [template::implant_bands $width]
    return [dict create sites $sites tiles $tiles wires $wires labels $labels hints $hints]
}
