namespace eval recipe {
    # The core's set_n node is pulled low by A in series with B, and its
    # reset_n node by A_N in parallel with B_N. A cross-coupled pfet pulls
    # each node high. Each node drives a buffer of two inverters, the first
    # and the output stage, and X comes from reset_n, X_N from set_n. Each
    # role gives its fingers and their height for every drive, an inverter
    # the heights of its nfets and its pfets. A tree finger is one series
    # stack or one parallel device.
    variable fingers {
        1 {tree {1 wide} cross {1 narrow} first {1 narrow narrow} output {2 narrow narrow}}
        2 {tree {2 wide} cross {2 narrow} first {1 wide wide} output {2 wide wide}}
        4 {tree {2 wide} cross {2 narrow} first {1 wide wide} output {4 wide wide}}
    }

    # Gate contacts of the trees, which have no pfets above them, stand in
    # two rows, so that a contact beside a gate of another input clears its
    # poly. The gates of reset_n's side join on the upper row, which passes
    # under set_n's column to a contact on the parallel tree's first column.
    variable low_contact_y 1.505
    variable high_contact_y 2.0

    # met1 tracks of the two long core nets, which no via1 of a pin uses
    variable set_track 1
    variable reset_track 7

    variable tiles {}
    variable wires {}
    variable labels {}
}

proc recipe::fingers {drive} {
    variable fingers
    if {![dict exists $fingers $drive]} {
        error "dcvs_and2 has no drive $drive"
    }
    return [dict get $fingers $drive]
}

proc recipe::tile {name x {y 0}} {
    variable tiles
    lappend tiles [list $name $x $y]
}

proc recipe::rect {layer x1 y1 x2 y2} {
    variable wires
    lappend wires [list $layer $x1 $y1 $x2 $y2]
}

proc recipe::suffix {height} {
    return [expr {$height eq "wide" ? "_wide" : ""}]
}

# diffusion contacts of a column, with the straps of a source column
proc recipe::ncontact {x height {strap 0}} {
    tile ncontact[suffix $height] $x
    if {$strap} {
        tile vgnd_strap $x
    }
}

proc recipe::pcontact {x height {strap 0}} {
    tile pcontact[suffix $height] $x
    if {$strap} {
        tile vpwr_strap $x
    }
}

# A source column where the finger height steps. The contact keeps one
# cut in the narrow part, and the wide diffusion ends 0.09 um from the
# column towards the narrow gate, which keeps 0.075 um from that gate's
# poly (poly.4) and 0.25 um of overhang at the wide gate (poly.7).
proc recipe::step_column {row x wide_side} {
    if {$row eq "n"} {
        ncontact $x narrow 1
        set layer ndiffusion
    } else {
        pcontact $x narrow 1
        set layer pdiffusion
    }
    lassign [set template::${row}diff_wide] bottom top
    if {$wide_side eq "left"} {
        rect $layer [expr {$x - 0.125}] $bottom [expr {$x + 0.09}] $top
    } else {
        rect $layer [expr {$x - 0.09}] $bottom [expr {$x + 0.125}] $top
    }
}

# li1 top of a contact column, from the tiles
proc recipe::ncontact_top {height} {
    return [expr {$height eq "wide" ? 1.085 : 0.715}]
}

# an nfet finger with its poly from the diffusion up to y
proc recipe::ngate {x height y} {
    tile nfet[suffix $height] $x
    set top [lindex [set template::ndiff_$height] 1]
    rect polysilicon [expr {$x - 0.075}] $top [expr {$x + 0.075}] $y
}

# a pfet finger with its poly from the diffusion down to y
proc recipe::pgate {x height y} {
    tile pfet[suffix $height] $x
    set bottom [lindex [set template::pdiff_$height] 0]
    rect polysilicon [expr {$x - 0.075}] $y [expr {$x + 0.075}] $bottom
}

# an inverter finger, whose poly runs from one diffusion to the other
proc recipe::gate {x n_height p_height} {
    tile nfet[suffix $n_height] $x
    tile pfet[suffix $p_height] $x
    rect polysilicon [expr {$x - 0.075}] [lindex [set template::ndiff_$n_height] 1] \
        [expr {$x + 0.075}] [lindex [set template::pdiff_$p_height] 0]
}

proc recipe::poly_bar {x1 x2 y} {
    rect polysilicon $x1 [expr {$y - 0.075}] $x2 [expr {$y + 0.075}]
}

proc recipe::li_column {x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc recipe::li_bar {x1 x2 y} {
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# a pin strip on a track, labelled at its lower or upper end
proc recipe::pin {name x y1 y2 end} {
    variable labels
    li_column $x $y1 $y2
    set y [expr {$end eq "bottom" ? $y1 : $y2}]
    lappend labels [list $name locali [expr {$x - 0.085}] $y [expr {$x + 0.085}] $y]
}

# mcon with its met1 pad on a met1 track
proc recipe::via {x track} {
    tile via $x [template::track_y $track]
}

proc recipe::met1 {x1 x2 track} {
    set y [template::track_y $track]
    rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}]
}

# The series tree, nfets only. One finger runs from VGND through B and A
# to set_n. Two fingers share their B contact and end in set_n on both
# sides. Returns the set_n columns and the last gate.
proc recipe::series_tree {first count height} {
    variable low_contact_y
    variable high_contact_y
    set pitch $template::gate_pitch
    set top [ncontact_top $height]
    set pin_bottom [expr {$top + 0.17}]
    if {$count == 1} {
        lassign [list $first [expr {$first + $pitch}]] b a
        ngate $b $height $low_contact_y
        ngate $a $height $high_contact_y
        ncontact [expr {$b - 0.215}] $height 1
        set set_n [expr {$a + 0.215}]
        ncontact $set_n $height

        # B's contact stands left of its gate, A's left of its own, each
        # over its pin, and the rows keep A's contact clear of B's poly
        tile polycontact [expr {$b - 0.1}] $low_contact_y
        pin B [expr {$b - 0.24}] $pin_bottom 2.55 top
        tile polycontact [expr {$a - 0.125}] $high_contact_y
        pin A [expr {$a - 0.24}] 0.885 2.55 bottom
        return [list [list $set_n] $a]
    }
    if {$count == 2} {
        lassign [list $first [expr {$first + $pitch}] [expr {$first + 2 * $pitch}] [expr {$first + 3 * $pitch}]] a1 b1 b2 a2
        foreach gate [list $a1 $a2] {
            ngate $gate $height $high_contact_y
        }
        foreach gate [list $b1 $b2] {
            ngate $gate $height $low_contact_y
        }
        set columns [list [expr {$a1 - 0.215}] [expr {$a2 + 0.215}]]
        foreach x $columns {
            ncontact $x $height
        }
        set ground [expr {$b1 + 0.24}]
        ncontact $ground $height 1

        # B's contact joins both B gates over the ground column, and the
        # two A contacts are joined in li1 above B's pin. B's pin reaches
        # an mcon centred on the fourth met1 track, and A's bar keeps
        # 0.17 um above it.
        tile polycontact $ground $low_contact_y
        poly_bar [expr {$b1 - 0.075}] [expr {$b2 + 0.075}] $low_contact_y
        set pin_top [expr {[template::track_y 4] + 0.085}]
        pin B $ground $pin_bottom $pin_top bottom
        set bar [expr {$pin_top + 0.17 + 0.085}]
        tile polycontact [expr {$a1 + 0.125}] $high_contact_y
        tile polycontact [expr {$a2 - 0.125}] $high_contact_y
        li_bar [expr {$a1 + 0.04}] [expr {$a2 - 0.04}] $bar
        pin A [expr {$a1 + 0.24}] 0.885 [expr {$bar + 0.085}] bottom
        return [list $columns $a2]
    }
    error "dcvs_and2 takes one or two series fingers, not $count"
}

# The parallel tree, nfets only, from a reset_n column at first. One
# finger of each input ends in a second reset_n column, two fingers of each
# input end in two more. Returns the reset_n columns, the last contact and
# the x of the first column's li1 above its contact, which holds the
# contact of reset_n's gates on the upper row.
proc recipe::parallel_tree {first count height} {
    variable low_contact_y
    variable high_contact_y
    set pitch $template::gate_pitch
    set pin_bottom [expr {[ncontact_top $height] + 0.17}]
    ncontact $first $height
    set columns [list $first]
    if {$count == 1} {
        set a_n [expr {$first + 0.215}]
        set b_n [expr {$a_n + $pitch}]
        set ground [expr {$a_n + 0.24}]
        set last [expr {$b_n + 0.215}]
        ngate $a_n $height $low_contact_y
        ngate $b_n $height $high_contact_y
        ncontact $ground $height 1
        ncontact $last $height
        lappend columns $last

        # A_N's contact stands on its gate, clear of B_N's poly, and the
        # first column's li1 steps left of it. B_N's contact stands right of
        # its gate, clear of A_N's pin.
        tile polycontact $a_n $low_contact_y
        rect locali [expr {$a_n - 0.085}] [expr {$low_contact_y - 0.165}] $ground [expr {$low_contact_y + 0.165}]
        pin A_N $ground $pin_bottom 2.55 top
        tile polycontact [expr {$b_n + 0.1}] $high_contact_y
        pin B_N [expr {$b_n + 0.24}] $pin_bottom 2.55 bottom
        set riser [expr {$first - 0.19}]
        set top [ncontact_top $height]
        rect locali [expr {$riser - 0.085}] [expr {$top - 0.17}] [expr {$first + 0.085}] $top
        return [list $columns $last $riser]
    }
    if {$count == 2} {
        set x [expr {$first - 0.025}]
        foreach name {A_N B_N} {
            set one [expr {$x + 0.24}]
            set two [expr {$one + $pitch}]
            set ground [expr {$one + 0.24}]
            ngate $one $height $low_contact_y
            ngate $two $height $low_contact_y
            ncontact $ground $height 1
            tile polycontact $ground $low_contact_y
            poly_bar [expr {$one - 0.075}] [expr {$two + 0.075}] $low_contact_y
            pin $name $ground $pin_bottom 2.55 top
            set x [expr {$two + 0.24}]
            if {$name eq "A_N"} {
                ncontact $x $height
                lappend columns $x
            }
        }
        set last [expr {$x - 0.025}]
        ncontact $last $height
        lappend columns $last
        return [list $columns $last $first]
    }
    error "dcvs_and2 takes one or two parallel fingers, not $count"
}

# Fingers of an output stage from the gate at first, each with the column
# to its right, sources on odd fingers and the drains joined in li1 along
# the contact row. The last column stands last_offset from its gate.
# Returns the drain columns, the last column and the last gate.
proc recipe::output_fingers {first count n_height p_height last_offset} {
    set pitch $template::gate_pitch
    set drains {}
    for {set k 0} {$k < $count} {incr k} {
        set gate [expr {$first + $k * $pitch}]
        gate $gate $n_height $p_height
        set column [expr {$gate + ($k == $count - 1 ? $last_offset : 0.24)}]
        set source [expr {$k % 2}]
        ncontact $column $n_height $source
        pcontact $column $p_height $source
        if {!$source} {
            li_column $column 0.385 3.05
            lappend drains $column
        }
    }
    if {[llength $drains] > 1} {
        li_bar [expr {[lindex $drains 0] - 0.085}] [expr {[lindex $drains end] + 0.085}] $template::poly_contact_y
    }
    return [list $drains $column $gate]
}

proc recipe::plan {drive} {
    variable tiles {}
    variable wires {}
    variable labels {}
    variable set_track
    variable reset_track
    variable high_contact_y
    set y $template::poly_contact_y
    set pitch $template::gate_pitch

    set roles [fingers $drive]
    lassign [dict get $roles tree] tree_count tree_height
    lassign [dict get $roles cross] cross_count cross_height
    lassign [dict get $roles first] first_count first_n first_p
    lassign [dict get $roles output] output_count output_n output_p
    if {$output_count % 2 || $first_count != 1 || $cross_height ne "narrow"} {
        error "dcvs_and2 takes an even number of output fingers, one first-stage finger and narrow cross-coupled fingers"
    }

    # series tree at the left edge
    lassign [series_tree $pitch $tree_count $tree_height] set_columns last_gate

    # P_RESET and the first inverter of X_N, gated by set_n. The pfets'
    # contacts run from a reset_n or VPWR column to the VPWR column that
    # the inverter takes as its source.
    set first [expr {$last_gate + 2 * $pitch}]
    set reset_columns {}
    set set_pad {}
    for {set k 0} {$k <= $cross_count} {incr k} {
        set column [expr {$k == 0 ? $first - 0.215 : $first + ($k - 1) * $pitch + 0.24}]
        if {($cross_count - $k) % 2} {
            pcontact $column $cross_height
            lappend reset_columns $column
        } elseif {$k == $cross_count} {
            ncontact $column $first_n 1
            if {$first_p ne $cross_height} {
                step_column p $column right
            } else {
                pcontact $column $first_p 1
            }
            if {$set_pad eq ""} {
                set set_pad $column
            }
        } else {
            pcontact $column $cross_height 1
            if {$set_pad eq ""} {
                set set_pad $column
            }
        }
        if {$k < $cross_count} {
            pgate [expr {$first + $k * $pitch}] $cross_height [expr {$y - 0.075}]
        }
    }
    set gate [expr {$first + $cross_count * $pitch}]
    gate $gate $first_n $first_p
    set set_buffer [expr {$gate + 0.215}]
    ncontact $set_buffer $first_n
    pcontact $set_buffer $first_p
    li_column $set_buffer 0.385 3.05
    tile polycontact $set_pad $y
    poly_bar [expr {$set_pad - 0.165}] [expr {$gate + 0.075}] $y

    # Output stages of X_N and of X, which share a source column. Each
    # gate bar has its contact over the stage's outer source column.
    set first [expr {$gate + 2 * $pitch - 0.215}]
    ncontact $first $output_n 1
    pcontact $first $output_p 1
    tile polycontact $first $y
    li_bar [expr {$set_buffer - 0.085}] $first $y
    lassign [output_fingers [expr {$first + 0.215}] $output_count $output_n $output_p 0.24] \
        x_n_columns shared last_gate
    poly_bar [expr {$first - 0.165}] [expr {$last_gate + 0.075}] $y
    lassign [output_fingers [expr {$shared + 0.24}] $output_count $output_n $output_p 0.215] \
        x_columns reset_pad gate
    tile polycontact $reset_pad $y
    poly_bar [expr {$shared + 0.24 - 0.075}] [expr {$reset_pad + 0.165}] $y

    # first inverter of X and P_SET, gated by reset_n
    set gate [expr {$gate + 2 * $pitch}]
    set reset_buffer [expr {$gate - 0.215}]
    ncontact $reset_buffer $first_n
    pcontact $reset_buffer $first_p
    li_column $reset_buffer 0.385 3.05
    li_bar $reset_pad [expr {$reset_buffer + 0.085}] $y
    gate $gate $first_n $first_p
    set set_columns_p {}
    for {set k 0} {$k <= $cross_count} {incr k} {
        set column [expr {$gate + 0.24 + $k * $pitch}]
        if {$k == $cross_count} {
            set column [expr {$column - 0.025}]
        }
        if {$k % 2} {
            pcontact $column $cross_height
            lappend set_columns_p $column
        } elseif {$k == 0} {
            ncontact $column $first_n 1
            if {$first_p ne $cross_height} {
                step_column p $column left
            } else {
                pcontact $column $first_p 1
            }
        } else {
            pcontact $column $cross_height 1
        }
        if {$k < $cross_count} {
            pgate [expr {$gate + ($k + 1) * $pitch}] $cross_height [expr {$y - 0.075}]
        }
    }
    set last_gate [expr {$gate + $cross_count * $pitch}]
    poly_bar [expr {$gate - 0.075}] [expr {$last_gate + 0.075}] $y

    # Parallel tree after a break. reset_n's gates reach their contact over
    # the tree's first column on the upper row, from the last P_SET gate
    # under set_n's column, and clear of the tree's gates on the lower row.
    set tree_first [expr {$last_gate + 2 * $pitch - 0.215}]
    lassign [parallel_tree $tree_first $tree_count $tree_height] tree_columns end_x riser
    tile polycontact $riser $high_contact_y
    poly_bar [expr {$last_gate - 0.075}] [expr {$riser + 0.165}] $high_contact_y

    # set_n joins its tree columns and P_SET's drains on met1 track 1, and
    # its last tree column reaches the gate contact of P_RESET and the first
    # inverter of X_N in li1 along the contact row
    set low [template::track_y $set_track]
    foreach x $set_columns {
        via $x $set_track
    }
    li_column [lindex $set_columns end] 0.385 [expr {$y + 0.085}]
    li_bar [lindex $set_columns end] [expr {$set_pad + 0.085}] $y
    foreach x $set_columns_p {
        li_column $x [expr {$low - 0.085}] 2.9
        via $x $set_track
    }
    met1 [lindex $set_columns 0] [lindex $set_columns_p end] $set_track

    # reset_n joins its tree columns on met1 track 1 beyond set_n, and the
    # first tree column, P_RESET's drains and the reset_n gate contact on
    # met1 track 7
    foreach x $tree_columns {
        via $x $set_track
    }
    if {[llength $tree_columns] > 1} {
        met1 [lindex $tree_columns 0] [lindex $tree_columns end] $set_track
    }
    set top [template::track_y $reset_track]
    li_column $tree_first 0.385 [ncontact_top $tree_height]
    li_column $riser [expr {[ncontact_top $tree_height] - 0.17}] [expr {$top + 0.085}]
    via $riser $reset_track
    foreach x $reset_columns {
        li_column $x [expr {$top - 0.085}] 2.9
        via $x $reset_track
    }
    met1 [lindex $reset_columns 0] $riser $reset_track

    # output pins on the first drain column of each output stage
    foreach name {X_N X} columns [list $x_n_columns $x_columns] {
        set x [lindex $columns 0]
        lappend labels [list $name locali [expr {$x - 0.085}] 0.385 [expr {$x + 0.085}] 0.385]
    }

    set sites [expr {int(ceil(($end_x + 0.125 + 0.14) / $pitch - 1e-9))}]
    set width [template::width $sites]
    return [dict create sites $sites tiles $tiles wires $wires labels $labels \
        hints [template::implant_bands $width]]
}
