namespace eval recipe {
    # The core's set_n node is pulled low by A in series with B, and its
    # reset_n node by A_N in parallel with B_N. The cross-coupled pfets pull
    # each node high. Each node drives one output inverter, X from set_n
    # and X_N from reset_n. Each role gives its fingers and their height for
    # every drive, an output inverter the heights of its nfets and its
    # pfets. A tree finger is one series stack or one parallel device.
    variable fingers {
        1 {tree {1 wide} cross {2 narrow} output {2 wide narrow}}
        2 {tree {2 wide} cross {4 narrow} output {4 wide narrow}}
        4 {tree {3 wide} cross {6 narrow} output {6 wide narrow}}
    }

    # The cell is one row of gates. From the left come the series tree,
    # P_RESET's pfets, the output inverters of X and of X_N, P_SET's pfets
    # and the parallel tree. The pfets of each node share its poly bar
    # with the output inverter that the node drives, and stand over no
    # nfet, so that the tree's diffusion ends a diffusion break from the
    # inverters'.

    # Gate contacts of the trees, which have no pfets above them, stand in
    # two rows, so that a contact beside a gate of another input clears its
    # poly.
    variable lower_row 1.505
    variable upper_row 2.0

    # A contact beside a gate stands off it by one of these, so that its
    # poly clears the next gate or its li1 clears the next column.
    variable contact_inset 0.1
    variable contact_offset 0.125

    # met1 tracks of the core nets. set_n runs from the series tree to
    # P_SET's drains and reset_n joins the parallel tree's columns on the
    # lower track, and reset_n reaches its gate bar and P_RESET's drains on
    # the upper one, which passes over the output pins only.
    variable lower_track 1
    variable upper_track 6

    # B's pin of two stacks reaches an mcon on this met1 track
    variable b_track 4
}

proc recipe::fingers {drive} {
    variable fingers
    return [draw::fingers dcvs_and2 $fingers $drive]
}

# the lowest y of a pin that passes over a tree's n contact column
proc recipe::tree_pin_bottom {height} {
    return [expr {[lindex [draw::ncontact_li $height] 1] + $template::li_spacing}]
}

# The series tree from the gate at x. One stack runs from VGND through B
# and A to set_n. Two stacks share their B contact and end in set_n on
# both sides, and a third stands left of them as one stack does. The last
# column is set_n, which the pfets after the tree share. Returns the set_n
# columns.
proc recipe::series_tree {x count height} {
    variable lower_row
    variable upper_row
    variable contact_inset
    variable contact_offset
    variable b_track
    set pitch $template::gate_pitch
    set offset $template::contact_end_offset
    set pin_bottom [tree_pin_bottom $height]
    lassign [draw::between_contacts] low_pin high_pin
    if {$count ni {1 2 3}} {
        error "dcvs_and2 takes one to three series fingers, not $count"
    }
    set columns {}

    # one stack, with B's contact left of its gate over its pin and A's
    # left of its own over the uncontacted stack
    if {$count != 2} {
        set b $x
        set a [expr {$x + $pitch}]
        draw::nfet $b $height $lower_row
        draw::nfet $a $height $upper_row
        draw::ncolumn [expr {$b - $offset}] $height 1
        lappend columns [expr {$a + $pitch / 2}]
        draw::ncolumn [lindex $columns end] $height
        draw::poly_contact [expr {$b - $contact_inset}] $lower_row
        draw::poly_contact [expr {$a - $contact_offset}] $upper_row
        set x [expr {$a + $pitch}]
        set a_contacts [list [expr {$a - $contact_offset}]]
        set b_pin [expr {$b - $pitch / 2}]
    }
    if {$count == 1} {
        draw::pin B $b_pin $pin_bottom $high_pin top
        draw::pin A [expr {$a - $pitch / 2}] $low_pin $high_pin bottom
        return $columns
    }

    # Two stacks. B's contact joins both B gates over the ground column,
    # and the A contacts are joined in li1 above B's pin, which reaches an
    # mcon centred on its met1 track.
    lassign [list $x [expr {$x + $pitch}] [expr {$x + 2 * $pitch}] [expr {$x + 3 * $pitch}]] a1 b1 b2 a2
    foreach gate [list $a1 $a2] {
        draw::nfet $gate $height $upper_row
    }
    foreach gate [list $b1 $b2] {
        draw::nfet $gate $height $lower_row
    }
    if {$count == 2} {
        lappend columns [expr {$a1 - $offset}]
        draw::ncolumn [lindex $columns end] $height
        set a_contacts {}
    }
    lappend columns [expr {$a2 + $pitch / 2}]
    draw::ncolumn [lindex $columns end] $height
    set ground [expr {$b1 + $pitch / 2}]
    draw::ncolumn $ground $height 1
    draw::poly_contact $ground $lower_row
    draw::poly_bar [expr {$b1 - [draw::gate_half]}] [expr {$b2 + [draw::gate_half]}] $lower_row
    set pin_top [expr {[template::track_y $b_track] + [draw::li_half]}]
    draw::pin B $ground $pin_bottom $pin_top bottom
    set bar [expr {$pin_top + $template::li_spacing + [draw::li_half]}]
    lappend a_contacts [expr {$a1 + $contact_offset}] [expr {$a2 - $contact_offset}]
    foreach contact [lrange $a_contacts end-1 end] {
        draw::poly_contact $contact $upper_row
    }
    draw::li_bar [expr {[lindex $a_contacts 0] - [draw::li_half]}] [expr {[lindex $a_contacts end] + [draw::li_half]}] $bar
    draw::pin A [expr {$a1 + $pitch / 2}] $low_pin [expr {$bar + [draw::li_half]}] bottom

    # the third stack's B joins the pair's on B's met1 track
    if {$count == 3} {
        draw::li_column $b_pin $pin_bottom $pin_top
        draw::mcon $b_pin $b_track
        draw::mcon $ground $b_track
        draw::met1 $b_pin $ground $b_track
    }
    return $columns
}

# The parallel tree from a reset_n column at x, which the pfets before it
# share. One finger of each input ends in a second reset_n column. Two or
# three fingers of each input stand in pairs around ground columns, A_N's
# before B_N's, with reset_n columns between them, and a third finger of
# each joins its pair in li1. Returns the reset_n columns.
proc recipe::parallel_tree {x count height} {
    variable lower_row
    variable upper_row
    variable contact_inset
    variable contact_offset
    set pitch $template::gate_pitch
    set offset $template::contact_end_offset
    set pin_bottom [tree_pin_bottom $height]
    set high_pin [lindex [draw::between_contacts] 1]
    if {$count ni {1 2 3}} {
        error "dcvs_and2 takes one to three parallel fingers, not $count"
    }
    set columns [list $x]

    # one finger of each, A_N's contact right of its gate over its pin on
    # the ground column, and B_N's right of its own over its pin beside the
    # last column, as the series tree's mirror
    if {$count == 1} {
        draw::ncolumn $x $height
        set a_n [expr {$x + $pitch / 2}]
        set b_n [expr {$a_n + $pitch}]
        draw::nfet $a_n $height $upper_row
        draw::nfet $b_n $height $lower_row
        draw::ncolumn [expr {$a_n + $pitch / 2}] $height 1
        lappend columns [expr {$b_n + $offset}]
        draw::ncolumn [lindex $columns end] $height
        draw::poly_contact [expr {$a_n + $contact_offset}] $upper_row
        draw::pin A_N [expr {$a_n + $pitch / 2}] $pin_bottom $high_pin bottom
        draw::poly_contact [expr {$b_n + $contact_inset}] $lower_row
        draw::pin B_N [expr {$b_n + $pitch / 2}] $pin_bottom $high_pin top
        return $columns
    }

    # Two fingers of each input stand around a ground column, A_N's before
    # B_N's, with a reset_n column between them. A third of each stands
    # between the pairs, beside a ground column of its own, and joins its
    # pair's poly bar, so that each input has one contact over its pair's
    # ground column.
    set gates [dict create A_N [list [expr {$x + $pitch / 2}] [expr {$x + 3 * $pitch / 2}]]]
    set grounds [dict create A_N [expr {$x + $pitch}]]
    lappend columns [expr {$x + 2 * $pitch}]
    if {$count == 3} {
        dict lappend gates A_N [expr {$x + 5 * $pitch / 2}]
        dict set gates B_N [list [expr {$x + 7 * $pitch / 2}]]
        draw::ncolumn [expr {$x + 3 * $pitch}] $height 1
        lappend columns [expr {$x + 4 * $pitch}]
        set x [expr {$x + 2 * $pitch}]
    }
    dict lappend gates B_N [expr {$x + 5 * $pitch / 2}] [expr {$x + 7 * $pitch / 2}]
    dict set grounds B_N [expr {$x + 3 * $pitch}]
    lappend columns [expr {$x + 7 * $pitch / 2 + $offset}]
    foreach column $columns {
        draw::ncolumn $column $height
    }
    dict for {name ground} $grounds {
        set fingers [dict get $gates $name]
        foreach gate $fingers {
            draw::nfet $gate $height $lower_row
        }
        draw::ncolumn $ground $height 1
        draw::poly_contact $ground $lower_row
        draw::poly_bar [expr {[lindex $fingers 0] - [draw::gate_half]}] [expr {[lindex $fingers end] + [draw::gate_half]}] $lower_row
        draw::pin $name $ground $pin_bottom $high_pin top
    }
    return $columns
}

proc recipe::plan {drive} {
    variable lower_track
    variable upper_track
    set pitch $template::gate_pitch
    set y $template::poly_contact_y

    set roles [fingers $drive]
    lassign [dict get $roles tree] tree_count tree_height
    set cross [dict get $roles cross]
    set output [dict get $roles output]
    lassign $output output_count output_n output_p
    set cross_count [lindex $cross 0]
    if {$tree_height ne $output_n || [lindex $cross 1] ne $output_p} {
        error "dcvs_and2 draws its nfets at one height and its pfets at another"
    }

    # series tree, then P_RESET from the set_n column, whose pfet side is
    # VPWR
    set set_columns [series_tree $pitch $tree_count $tree_height]
    set set_n [lindex $set_columns end]
    draw::pcolumn $set_n [lindex $cross 1] 1
    set first [expr {$set_n + $pitch / 2}]
    set reset_drains [draw::cross_pfets $first $cross]

    # the output inverters of X and of X_N between three source columns,
    # each gate bar with its contact over a source column
    set source [expr {$first + $cross_count * $pitch - $pitch / 2}]
    draw::ncolumn $source $output_n 1
    draw::pcolumn $source $output_p 1
    set x_gate [expr {$source + $pitch / 2}]
    set x_drains [draw::inverter $x_gate $output]
    set middle [expr {$x_gate + $output_count * $pitch - $pitch / 2}]
    set x_n_gate [expr {$middle + $pitch / 2}]
    set x_n_drains [draw::inverter $x_n_gate $output]
    set outer [expr {$x_n_gate + $output_count * $pitch - $pitch / 2}]

    # P_SET after the last source column, then the parallel tree from the
    # reset_n column that ends P_SET, whose pfet side is VPWR
    set p_set [expr {$outer + $pitch / 2}]
    set set_drains [draw::cross_pfets $p_set $cross]
    set reset_n [expr {$p_set + $cross_count * $pitch - $pitch / 2}]
    draw::pcolumn $reset_n [lindex $cross 1] 1
    set reset_columns [parallel_tree $reset_n $tree_count $tree_height]
    set last [lindex $reset_columns end]

    # set_n's gate bar spans P_RESET and the X inverter, with its contact
    # over the first source column, and the set_n column reaches it in li1
    # along the contact row
    draw::poly_bar [expr {$first - [draw::gate_half]}] [expr {$middle - $pitch / 2 + [draw::gate_half]}]
    draw::poly_contact $source
    draw::li_column $set_n [lindex [draw::ncontact_li $tree_height] 0] [expr {$y + [draw::li_half]}]
    draw::li_bar [expr {$set_n - [draw::li_half]}] [expr {$source + [draw::li_half]}]

    # reset_n's gate bar spans the X_N inverter and P_SET, with its contact
    # over the last source column
    draw::poly_bar [expr {$x_n_gate - [draw::gate_half]}] [expr {$reset_n - $pitch / 2 + [draw::gate_half]}]
    draw::poly_contact $outer

    # set_n joins P_SET's drains on the lower track
    set low [template::track_y $lower_track]
    set cross_bottom [lindex [draw::pcontact_li [lindex $cross 1]] 0]
    foreach x $set_columns {
        draw::mcon $x $lower_track
    }
    foreach x $set_drains {
        draw::li_column $x [expr {$low - [draw::li_half]}] $cross_bottom
        draw::mcon $x $lower_track
    }
    draw::met1 [lindex $set_columns 0] [lindex $set_drains end] $lower_track

    # reset_n joins the parallel tree's columns on the lower track, and its
    # gate contact and P_RESET's drains on the upper track
    foreach x $reset_columns {
        draw::mcon $x $lower_track
    }
    draw::met1 $reset_n $last $lower_track
    set high [template::track_y $upper_track]
    draw::li_column $reset_n [lindex [draw::ncontact_li $tree_height] 1] [expr {$high + [draw::li_half]}]
    draw::mcon $reset_n $upper_track
    draw::li_column $outer $y [expr {$high + [draw::li_half]}]
    draw::mcon $outer $upper_track
    foreach x $reset_drains {
        draw::li_column $x [expr {$high - [draw::li_half]}] $cross_bottom
        draw::mcon $x $upper_track
    }
    draw::met1 [lindex $reset_drains 0] $reset_n $upper_track

    draw::output_pin X [lindex $x_drains 0]
    draw::output_pin X_N [lindex $x_n_drains 0]
    return [draw::plan [draw::sites $last]]
}
