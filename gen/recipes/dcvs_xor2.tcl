namespace eval recipe {
    # The core shares the A pair between two B pairs. A pulls node a low
    # and A_N node a_n. From node a, B_N pulls set_n and B pulls reset_n,
    # and from node a_n, B pulls set_n and B_N pulls reset_n. The
    # cross-coupled pfets are those of dcvs_and2. A tree finger is one
    # device of each of the six. An output inverter gives its fingers, the
    # heights of its nfets and pfets, and how many fingers carry a pfet.
    # Half do, so that an output falls as soon as its node starts to rise,
    # because a core node that rises charges node a or a_n through the B
    # pair as well, and with a pfet on every finger both outputs stayed
    # high for 196 ps at ss.
    variable fingers {
        1 {tree {1 wide} cross {2 narrow} output {2 wide narrow 1}}
        2 {tree {2 wide} cross {4 narrow} output {4 wide narrow 2}}
    }

    # The cell is one row of gates. From the left come the tree, P_RESET's
    # pfets, the output inverters of X and of X_N and P_SET's pfets, so
    # that X and X_N stand side by side and a router gives both rails
    # wires of one length. Each input's gates nest inside the next one's,
    # B_N's outermost, so that each input joins its gates in one poly bar
    # above those it encloses.
    #
    # One finger is one diffusion whose node a_n stands at its first and
    # fifth columns and node a at its third and last, joined on the lowest
    # two met1 tracks. set_n leaves the tree on the lowest track, past the
    # last column of node a_n.
    variable single_gates {B_N B A A_N B B_N}
    variable single_nodes {a_n reset_n a VGND a_n set_n a}

    # Two fingers are two diffusions, the devices of node a_n in the first
    # and those of node a in the second, each finger pair around a shared
    # column. Each input's contact and pin stand over a column between
    # its gates, named here by the column's place in its diffusion.
    variable paired_gates {{B_N B_N B B A_N A_N} {A A B B B_N B_N}}
    variable paired_nodes {{a_n reset_n a_n set_n a_n VGND a_n} {a VGND a reset_n a set_n a}}
    variable paired_pins {B_N {1 5} B {0 3} A_N {0 5} A {1 1}}

    # A's and A_N's contacts stand this far from their single gates, away
    # from each other, so that their poly keeps 0.21 um to each other and
    # to the B gates beyond them.
    variable input_shift 0.03

    # A's and A_N's contacts stand on this row, low enough that the li1
    # joining each to its pin ends below the pin's lower track, where the
    # strip must keep its width. Their cuts keep 0.195 um from the
    # diffusion, where licon.14 asks for 0.19 um.
    variable input_row 1.46

    # the poly spacing by which each row of paired contacts clears the
    # pads of the row below (poly.2)
    variable poly_spacing 0.21

    # met1 tracks. Nodes a and a_n join on the lowest two, and set_n runs
    # on the lowest from the tree to its gate contact and P_SET's drains.
    # reset_n rises to track 3 and runs below the input pins to P_RESET's
    # drains, and from them on track 6 to its gate contact. The input pins
    # reach an mcon on tracks 4 and 5.
    variable node_tracks {single {a 2 a_n 1 set_n 1} paired {a 2 a_n 2 set_n 1}}
    variable reset_track 3
    variable cross_track 6
    variable pin_tracks {4 5}
}

proc recipe::fingers {drive} {
    variable fingers
    return [draw::fingers dcvs_xor2 $fingers $drive]
}

# half the height of a poly contact's li1, and of an mcon's cut
proc recipe::contact_half_height {} {
    return [lindex [draw::extent polycontact locali] 3]
}

proc recipe::via_half {} {
    return [lindex [draw::extent mcon viali] 3]
}

# the y of the top and of the bottom of an mcon's cut on a track
proc recipe::via_top {track} {
    return [expr {[template::track_y $track] + [via_half]}]
}

proc recipe::via_bottom {track} {
    return [expr {[template::track_y $track] - [via_half]}]
}

# li1 from a pin strip to a poly contact at y, as high as the contact's
# li1, so that no notch is left between them
proc recipe::join_pin {pin contact y} {
    set half [contact_half_height]
    set left [expr {min($pin, $contact) - [draw::li_half]}]
    set right [expr {max($pin, $contact) + [draw::li_half]}]
    draw::rect locali $left [expr {$y - $half}] $right [expr {$y + $half}]
}

# The tree of one finger from its first gate at x. Each input's gates run
# up to the row of its contacts, A's and A_N's lowest, then B's and then
# B_N's, so that B's poly bar passes over A and A_N and B_N's over all.
# A B and a B_N contact stand on the last gate of its input, with its pin
# right of it. Returns the last column and the columns of each node.
proc recipe::single_tree {x height} {
    variable single_gates
    variable single_nodes
    variable input_shift
    variable input_row
    variable pin_tracks
    set pitch $template::gate_pitch
    set offset $template::contact_end_offset
    set contact_half [contact_half_height]

    # contact rows: a B contact clears the top of the pin beside it, and a
    # B_N contact the top of the B pin
    set pin_bottom [expr {[lindex [draw::ncontact_li $height] 1] + $template::li_spacing}]
    set pin_top [via_top [lindex $pin_tracks end]]
    set rows [dict create A $input_row A_N $input_row]
    dict set rows B [expr {$pin_top + $template::li_spacing + $contact_half}]
    dict set rows B_N [expr {[dict get $rows B] + 2 * $contact_half + $template::li_spacing}]

    set diffusion [diffusion $x $height $single_gates $single_nodes $rows]
    set gates [dict get $diffusion gates]
    set nodes [dict get $diffusion nodes]

    # A and A_N, the left one's contact and pin left of its gate and the
    # other's right of it, each joined in li1 to its pin over the column
    # beside it and labelled at the pin's top, above the join
    set inner [lsort -command [list by_gate $gates] {A A_N}]
    foreach name $inner side {-1 1} {
        lassign [dict get $gates $name] gate
        set contact [expr {$gate + $side * $input_shift}]
        set pin [expr {$gate + $side * $pitch / 2}]
        draw::poly_contact $contact [dict get $rows $name]
        join_pin $pin $contact [dict get $rows $name]
        draw::pin $name $pin $pin_bottom $pin_top top
    }

    # B and B_N join their gates in poly bars, each with its contact on its
    # last gate and its pin right of it
    foreach name {B B_N} {
        set fingers [dict get $gates $name]
        set y [dict get $rows $name]
        set gate [lindex $fingers end]
        set pin [expr {$gate + $pitch / 2}]
        draw::poly_bar [expr {[lindex $fingers 0] - [draw::gate_half]}] [expr {$gate + [draw::gate_half]}] $y
        draw::poly_contact $gate $y
        join_pin $pin $gate $y
        draw::pin $name $pin $pin_bottom [expr {$y + $contact_half}] bottom
    }
    return [list [dict get $diffusion last] $nodes]
}

# the order of two inputs by their first gate
proc recipe::by_gate {gates first second} {
    return [expr {[lindex [dict get $gates $first] 0] < [lindex [dict get $gates $second] 0] ? -1 : 1}]
}

# The tree of two fingers from its first gate at x. The second diffusion
# starts one diffusion break past the first. Each input's gates run up to
# its row, and its poly bar spans them with its contact over its column.
# Returns the last column and the columns of each node.
proc recipe::paired_tree {x height} {
    variable paired_gates
    variable paired_nodes
    variable paired_pins
    variable input_row
    variable poly_spacing
    variable pin_tracks
    set pitch $template::gate_pitch
    set offset $template::contact_end_offset
    set contact_half [contact_half_height]
    set pad_half [lindex [draw::extent polycontact poly] 3]

    set rows [dict create A $input_row A_N $input_row]
    dict set rows B [expr {$input_row + $pad_half + $poly_spacing + [draw::gate_half]}]
    dict set rows B_N [expr {[dict get $rows B] + $pad_half + $poly_spacing + [draw::gate_half]}]

    # both diffusions
    set gates [dict create]
    set nodes [dict create]
    set places {}
    foreach names $paired_gates columns $paired_nodes {
        set diffusion [diffusion $x $height $names $columns $rows]
        dict for {name fingers} [dict get $diffusion gates] {
            dict lappend gates $name {*}$fingers
        }
        dict for {node xs} [dict get $diffusion nodes] {
            dict lappend nodes $node {*}$xs
        }
        lappend places [dict get $diffusion columns]
        set last [dict get $diffusion last]
        set x [next_gate [expr {$last + 2 * [draw::contact_half] + $template::diffusion_spacing + $offset}]]
    }

    # each input's bar, contact and pin
    set pin_top [via_top [lindex $pin_tracks end]]
    dict for {name place} $paired_pins {
        lassign $place diffusion k
        set column [lindex $places $diffusion $k]
        set fingers [dict get $gates $name]
        set y [dict get $rows $name]
        draw::poly_bar [expr {[lindex $fingers 0] - [draw::gate_half]}] [expr {[lindex $fingers end] + [draw::gate_half]}] $y
        draw::poly_contact $column $y
        set bottom [expr {min([lindex [draw::ncontact_li $height] 1] + $template::li_spacing, $y - $contact_half)}]
        draw::pin $name $column $bottom [expr {max($pin_top, $y + $contact_half)}] bottom
    }
    return [list $last $nodes]
}

# One diffusion of the tree from its first gate at x, with each gate's poly
# up to its input's row. Returns each input's gates, each node's columns,
# every column and the last one.
proc recipe::diffusion {x height names nodes rows} {
    set pitch $template::gate_pitch
    set offset $template::contact_end_offset
    set gates {}
    foreach name $names k [lsearch -all $names *] {
        set gate [expr {$x + $k * $pitch}]
        draw::nfet $gate $height [dict get $rows $name]
        dict lappend gates $name $gate
    }
    set columns {}
    set found {}
    set last [expr {[llength $nodes] - 1}]
    foreach node $nodes k [lsearch -all $nodes *] {
        if {$k == 0} {
            set column [expr {$x - $offset}]
        } elseif {$k == $last} {
            set column [expr {$x + ($k - 1) * $pitch + $offset}]
        } else {
            set column [expr {$x + ($k - 0.5) * $pitch}]
        }
        draw::ncolumn $column $height [expr {$node eq "VGND"}]
        dict lappend found $node $column
        lappend columns $column
    }
    return [dict create gates $gates nodes $found columns $columns last [lindex $columns end]]
}

# The tree of a drive from its first gate at x. Nodes a and a_n join on
# their tracks, and reset_n rises to its track. Returns the last column,
# set_n's track and columns and reset_n's columns.
proc recipe::tree {x tree} {
    variable node_tracks
    variable reset_track
    lassign $tree count height
    if {$count ni {1 2}} {
        error "dcvs_xor2 takes one or two tree fingers, not $count"
    }
    set style [expr {$count == 1 ? "single" : "paired"}]
    lassign [${style}_tree $x $height] last nodes
    set tracks [dict get $node_tracks $style]

    foreach node {a a_n} {
        set track [dict get $tracks $node]
        set columns [dict get $nodes $node]
        foreach column $columns {
            draw::mcon $column $track
        }
        draw::met1 [lindex $columns 0] [lindex $columns end] $track
    }
    foreach column [dict get $nodes reset_n] {
        draw::li_column $column [lindex [draw::ncontact_li $height] 0] [via_top $reset_track]
        draw::mcon $column $reset_track
    }
    set set_track [dict get $tracks set_n]
    foreach column [dict get $nodes set_n] {
        draw::mcon $column $set_track
    }
    return [list $last $set_track [dict get $nodes set_n] [dict get $nodes reset_n]]
}

# the least distance from a column whose li1 runs past the n contacts to
# the next n contact column
proc recipe::column_clearance {} {
    return [expr {2 * [draw::li_half] + $template::li_spacing}]
}

# the next site boundary at or after x
proc recipe::next_gate {x} {
    set pitch $template::gate_pitch
    return [expr {ceil($x / $pitch - 1e-9) * $pitch}]
}

proc recipe::plan {drive} {
    variable reset_track
    variable cross_track
    set pitch $template::gate_pitch
    set offset $template::contact_end_offset

    set roles [fingers $drive]
    set cross [dict get $roles cross]
    lassign $cross cross_count cross_height
    set output [dict get $roles output]
    lassign $output output_count output_n output_p

    # the tree from the first site boundary
    lassign [tree $pitch [dict get $roles tree]] tree_end set_track set_columns reset_columns

    # P_RESET from a VPWR column that takes set_n's gate contact below it,
    # one contact column's clearance past the tree
    set p_reset [next_gate [expr {$tree_end + [column_clearance] + $pitch / 2}]]
    set set_column [expr {$p_reset - $pitch / 2}]
    draw::pcolumn $set_column $cross_height 1
    set reset_drains [draw::cross_pfets $p_reset $cross]

    # the output inverters of X and of X_N between three source columns,
    # each with its pfets next to the cross-coupled pfets of its node's bar
    set source [expr {$p_reset + $cross_count * $pitch - $pitch / 2}]
    draw::ncolumn $source $output_n 1
    draw::pcolumn $source $output_p 1
    set x_gate [expr {$source + $pitch / 2}]
    set x_drains [draw::inverter $x_gate $output "" left]
    set middle [expr {$x_gate + $output_count * $pitch - $pitch / 2}]
    set x_n_gate [expr {$middle + $pitch / 2}]
    set x_n_drains [draw::inverter $x_n_gate $output "" right]
    set outer [expr {$x_n_gate + $output_count * $pitch - $pitch / 2}]

    # P_SET after the last source column, ending the cell on a VPWR column
    set p_set [expr {$outer + $pitch / 2}]
    set set_drains [draw::cross_pfets $p_set $cross]
    set last [expr {$p_set + ($cross_count - 1) * $pitch + $offset}]
    draw::pcolumn $last $cross_height 1

    # set_n's gate bar spans P_RESET and the X inverter, and reset_n's the
    # X_N inverter and P_SET, with its contact over the last source column
    draw::poly_bar $set_column [expr {$middle - $pitch / 2 + [draw::gate_half]}]
    draw::poly_contact $set_column
    draw::poly_bar [expr {$x_n_gate - [draw::gate_half]}] [expr {$last - $offset + [draw::gate_half]}]
    draw::poly_contact $outer

    # set_n leaves the tree on its track to its gate contact and P_SET's
    # drains, whose columns have no nfet below them
    set cross_bottom [lindex [draw::pcontact_li $cross_height] 0]
    draw::mcon $set_column $set_track
    draw::li_column $set_column [via_bottom $set_track] $template::poly_contact_y
    foreach x $set_drains {
        draw::li_column $x [via_bottom $set_track] $cross_bottom
        draw::mcon $x $set_track
    }
    draw::met1 [lindex $set_columns 0] [lindex $set_drains end] $set_track

    # reset_n reaches P_RESET's drains below the pins, and from them its
    # gate contact over the X and X_N pins
    foreach x $reset_drains {
        draw::li_column $x [via_bottom $reset_track] $cross_bottom
        draw::mcon $x $reset_track
        draw::mcon $x $cross_track
    }
    draw::met1 [lindex $reset_columns 0] [lindex $reset_drains end] $reset_track
    draw::li_column $outer $template::poly_contact_y [via_top $cross_track]
    draw::mcon $outer $cross_track
    draw::met1 [lindex $reset_drains 0] $outer $cross_track

    draw::output_pin X [lindex $x_drains 0]
    draw::output_pin X_N [lindex $x_n_drains 0]
    return [draw::plan [draw::sites $last]]
}
