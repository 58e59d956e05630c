# splitter: input inverter, one nfet on each side, cross-coupled pfet loads
#
# The unit tile holds one finger of every device, and drive k places k units.

namespace eval recipe {
    variable unit_width 5.28
}

proc recipe::plan {drive} {
    variable unit_width

    # drive 1 is one unit, drive 2 a mirrored pair sharing the inverter
    # drain, and drive 4 two pairs side by side
    if {$drive == 1} {
        set sites 6
        set tiles {
            {spl_unit 0 0}
            {src_end 0.265 0}
            {drain_end 2.615 0}
        }
        set x_columns {1.68}
        set xn_columns {0.72}
        set a_columns {0.24}
    } elseif {$drive in {2 4}} {
        set pairs [expr {$drive / 2}]
        set sites [expr {11 * $pairs}]
        set tiles {}
        set x_columns {}
        set xn_columns {}
        set a_columns {}
        for {set pair 0} {$pair < $pairs} {incr pair} {
            set origin [expr {$pair * $unit_width}]
            set mirror [expr {$origin + $unit_width}]
            lappend tiles [list src_end [expr {$origin + 0.265}] 0]
            lappend tiles [list spl_unit $origin 0]
            lappend tiles [list drain_mid [expr {$origin + 2.64}] 0]
            lappend tiles [list spl_unit $mirror 0 h]
            lappend tiles [list src_end [expr {$mirror - 0.265}] 0 h]
            lappend x_columns [expr {$origin + 1.68}] [expr {$mirror - 1.68}]
            lappend xn_columns [expr {$origin + 0.72}] [expr {$mirror - 0.72}]
            lappend a_columns [expr {$origin + 0.24}] [expr {$mirror - 0.24}]
        }
    } else {
        error "dcvs_spl has no drive $drive"
    }
    set width [template::width $sites]

    # inverter output strap on track 0.925
    set wires [list [list metal1 0.935 0.80 [expr {$width - 0.935}] 1.03]]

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
