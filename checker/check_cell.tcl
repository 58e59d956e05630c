namespace eval check {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable violations {}
    variable unit
}

proc check::flag {rule message {x ""} {y ""}} {
    variable violations
    variable unit
    if {$x ne ""} {
        append message " at ([um $x], [um $y]) um"
    }
    lappend violations "$rule: $message"
}

# um with three decimals, or four where the value lies on a half grid step
proc check::um {value} {
    variable unit
    set text [format %.4f [expr {$value * $unit}]]
    if {[string index $text end] eq "0"} {
        return [string range $text 0 end-1]
    }
    return $text
}

# paint rects by type, labels, uses with their placement and the fixed box,
# in internal units
proc check::parse {lines} {
    set per_lambda [expr {double([lindex [tech lambda] 1]) / [lindex [tech lambda] 0]}]
    set scale $per_lambda
    set skipped {checkpaint error_p error_s error_ps}
    set paint {}
    set labels {}
    set uses {}
    set fixed {}
    set section ""
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section ni [concat $skipped labels properties end] && [tech layers $section] eq ""} {
                error "line $number names the unknown layer $section"
            }
            continue
        }

        # lines that hold nothing the rules judge
        if {($key eq "timestamp" && [llength $words] == 2) || ($key in {array box} && $section eq "use")} {
            continue
        }

        if {$key eq "magscale" && [llength $words] == 3 && $section eq ""} {
            set scale [expr {$per_lambda * [lindex $words 1] / double([lindex $words 2])}]
        } elseif {$key eq "rect" && [llength $words] == 5 && $section ni {"" labels properties use}} {
            set rect [scaled $scale [lrange $words 1 4] $number]
            if {$section ni $skipped} {
                dict lappend paint [tech layers $section] $rect
            }
        } elseif {$key in {rlabel flabel} && $section eq "labels"} {
            set sticky [expr {[lindex $words 2] eq "s"}]
            set fields [expr {$key eq "rlabel" ? 8 : 13}]
            if {[llength $words] < $fields + $sticky} {
                error "line $number is a label line with too few fields"
            }
            set start [expr {2 + $sticky}]
            set rect [scaled $scale [lrange $words $start [expr {$start + 3}]] $number]
            set text [join [lrange $words [expr {$fields + $sticky - 1}] end]]
            # a label on no paint layer keeps its word, such as space
            set layer [tech layers [lindex $words 1]]
            if {$layer eq ""} {
                set layer [lindex $words 1]
            }
            lappend labels [dict create text $text layer $layer rect $rect port 0]
        } elseif {$key eq "port" && $section eq "labels" && [llength $labels]} {
            set last [lindex $labels end]
            dict set last port 1
            lset labels end $last
        } elseif {$key eq "string" && $section eq "properties"} {
            if {[lindex $words 1] eq "FIXED_BBOX" && [llength $words] == 6} {
                set fixed [scaled $scale [lrange $words 2 5] $number]
            }
        } elseif {$key eq "use" && [llength $words] >= 3} {
            set section use
            lappend uses [list [lindex $words 1] 0 0]
        } elseif {$key eq "transform" && $section eq "use" && [llength $words] == 7} {
            lset uses end 1 [scaled $scale [lrange $words 3 3] $number]
            lset uses end 2 [scaled $scale [lrange $words 6 6] $number]
        } else {
            error "line $number is not read by the checker: $line"
        }
    }
    return [list $paint $labels $uses $fixed]
}

proc check::scaled {scale values number} {
    set result {}
    foreach value $values {
        if {![string is integer -strict $value]} {
            error "line $number holds $value where an integer belongs"
        }
        set internal [expr {$value * $scale}]
        if {$internal != round($internal)} {
            error "line $number lies off Magic's internal grid"
        }
        lappend result [expr {int(round($internal))}]
    }
    return $result
}

# the contact types of the tech and the layers each one joins
proc check::residues {} {
    set handle [open [tech filename] r]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set first [lsearch -exact $lines contact]
    set last [lsearch -exact -start [expr {$first + 1}] $lines end]
    if {$first < 0 || $last < 0} {
        error "the tech file [tech filename] has no contact section"
    }
    set residues {}
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        set words [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
        if {[llength $words] < 3} {
            continue
        }
        set names {}
        foreach word $words {
            lappend names [tech layers $word]
        }
        dict set residues [lindex $names 0] [lrange $names 1 end]
    }
    return $residues
}

# rects of every type that carries the layer
proc check::conductor {paint residues layer} {
    set rects {}
    dict for {type list} $paint {
        if {$type eq $layer || ([dict exists $residues $type] && $layer in [dict get $residues $type])} {
            lappend rects {*}$list
        }
    }
    return $rects
}

proc check::clip {rects box} {
    lassign $box bx1 by1 bx2 by2
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $bx1)}]
        set y1 [expr {max($y1, $by1)}]
        set x2 [expr {min($x2, $bx2)}]
        set y2 [expr {min($y2, $by2)}]
        if {$x1 < $x2 && $y1 < $y2} {
            lappend result [list $x1 $y1 $x2 $y2]
        }
    }
    return $result
}

proc check::bbox {rects} {
    if {![llength $rects]} {
        return {}
    }
    lassign [lindex $rects 0] bx1 by1 bx2 by2
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]
        set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]
        set by2 [expr {max($by2, $y2)}]
    }
    return [list $bx1 $by1 $bx2 $by2]
}

# merged intervals along an axis of the rects that cross the band from low to
# high on the other axis
proc check::intervals {rects axis low high} {
    set spans {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$axis eq "x" && $y1 < $high && $y2 > $low} {
            lappend spans [list $x1 $x2]
        } elseif {$axis eq "y" && $x1 < $high && $x2 > $low} {
            lappend spans [list $y1 $y2]
        }
    }
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span a b
        if {[llength $merged] && $a <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($b, [lindex $merged end 1])}]
        } else {
            lappend merged $span
        }
    }
    return $merged
}

# how the band covers the span from a to b: full, partial or none
proc check::coverage {rects axis low high a b} {
    set touched 0
    foreach span [intervals $rects $axis $low $high] {
        lassign $span s1 s2
        if {$s1 <= $a && $s2 >= $b} {
            return full
        }
        if {$s1 < $b && $s2 > $a} {
            set touched 1
        }
    }
    return [expr {$touched ? "partial" : "none"}]
}

proc check::span_containing {rects axis low high a b} {
    foreach span [intervals $rects $axis $low $high] {
        if {[lindex $span 0] <= $a && [lindex $span 1] >= $b} {
            return $span
        }
    }
    return {}
}

# whether the rects cover the box, slab by slab
proc check::covers {rects box} {
    lassign $box bx1 by1 bx2 by2
    set rects [clip $rects $box]
    set edges [list $by1 $by2]
    foreach rect $rects {
        lappend edges [lindex $rect 1] [lindex $rect 3]
    }
    set edges [lsort -integer -unique $edges]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        if {[coverage $rects x $low $high $bx1 $bx2] ne "full"} {
            return 0
        }
    }
    return 1
}

proc check::shape {label} {
    lassign [dict get $label rect] x1 y1 x2 y2
    if {$x1 == $x2 && $y1 == $y2} {
        return point
    } elseif {$y1 == $y2} {
        return horizontal
    } elseif {$x1 == $x2} {
        return vertical
    }
    return box
}

# A label lies on its conductor's end when the conductor fully covers one
# side of the line and leaves the other side bare. The result is the span of
# the conductor along the line on the covered side, or an error word.
proc check::end_span {rects label} {
    lassign [dict get $label rect] x1 y1 x2 y2
    if {[shape $label] eq "horizontal"} {
        lassign [list x $y1 $x1 $x2] axis at a b
    } else {
        lassign [list y $x1 $y1 $y2] axis at a b
    }
    set below [coverage $rects $axis [expr {$at - 1}] $at $a $b]
    set above [coverage $rects $axis $at [expr {$at + 1}] $a $b]
    if {$below ne "full" && $above ne "full"} {
        return off
    }
    if {!("none" in [list $below $above])} {
        return inside
    }
    set low [expr {$below eq "full" ? $at - 1 : $at}]
    return [span_containing $rects $axis $low [expr {$low + 1}] $a $b]
}

# The span of a strip's end holds from the end inward over the returned
# range of the other axis, judged slab by slab between the rects' edges.
proc check::strip_run {rects label span} {
    lassign [dict get $label rect] x1 at
    lassign $span s1 s2
    set edges {}
    foreach rect $rects {
        lappend edges [lindex $rect 1] [lindex $rect 3]
    }
    set step [expr {[coverage $rects x [expr {$at - 1}] $at $s1 $s2] eq "full" ? -1 : 1}]
    set inward {}
    foreach edge $edges {
        if {($edge - $at) * $step > 0} {
            lappend inward $edge
        }
    }
    set inward [lsort -integer -unique $inward]
    if {$step < 0} {
        set inward [lreverse $inward]
    }
    set reach $at
    foreach edge $inward {
        set row [expr {min($reach, $reach + $step)}]
        if {[span_containing $rects x $row [expr {$row + 1}] $s1 $s2] ne $span} {
            break
        }
        set reach $edge
    }
    return [lsort -integer [list $at $reach]]
}

proc check::labels_rules {box paint residues labels} {
    lassign $box bx1 by1 bx2 by2
    set supply_layers $template::supply_layers
    set pin_offset [expr {round($template::pin_offset / $check::unit)}]
    set pitch [expr {round($template::site_width / $check::unit)}]

    foreach label $labels {
        set name [dict get $label text]
        set layer [dict get $label layer]
        lassign [dict get $label rect] x1 y1 x2 y2
        set supply [dict exists $supply_layers $name]
        set shape [shape $label]

        if {!$supply && ![dict get $label port]} {
            if {$shape ne "point"} {
                flag label_shape "internal label $name is a $shape label, not a point label" $x1 $y1
            }
            continue
        }
        if {$shape ni {horizontal vertical}} {
            flag label_shape "label $name is a $shape label, not a line label" $x1 $y1
        }
        set want [tech layers $template::signal_layer]
        if {$supply} {
            set want [tech layers [dict get $supply_layers $name]]
        }
        # a label on space is reported by its placement
        if {$layer ne $want && $layer ne "space"} {
            flag label_layer "label $name is on $layer, not $want" $x1 $y1
        }
        if {$shape ni {horizontal vertical}} {
            continue
        }

        # placement on the conductor's end
        if {$supply} {
            if {$shape ne "vertical" || $x1 ni [list $bx1 $bx2]} {
                flag label_place "supply label $name is not a vertical line on the cell's left or right edge" $x1 $y1
                continue
            }
        } elseif {$shape ne "horizontal"} {
            flag label_place "signal label $name is not a horizontal line across the end of a vertical strip" $x1 $y1
            continue
        }
        set rects [clip [conductor $paint $residues $layer] $box]
        set span [end_span $rects $label]
        if {$span eq "off" && $layer eq "space"} {
            flag label_place "label $name lies on space" $x1 $y1
            continue
        } elseif {$span eq "off"} {
            flag label_place "label $name is not wholly on $layer" $x1 $y1
            continue
        } elseif {$span eq "inside"} {
            flag label_place "label $name lies inside its conductor, not on its end" $x1 $y1
            continue
        }
        lassign $span s1 s2
        set offset [expr {$s1 + $s2 - 2 * $bx1 - 2 * $pin_offset}]
        if {!$supply && $offset % (2 * $pitch) != 0} {
            flag label_place "signal $name is centred at x = [um [expr {($s1 + $s2) / 2.0 - $bx1}]] um, off the pin tracks" $x1 $y1
        }

        # widths
        set length [expr {$shape eq "horizontal" ? $x2 - $x1 : $y2 - $y1}]
        set least [tech drc width $layer]
        if {$length < $least} {
            flag label_width "label $name is [um $length] um long, under the [um $least] um minimum width of $layer" $x1 $y1
        }
        if {$s2 - $s1 < $least} {
            flag label_width "the conductor of $name is [um [expr {$s2 - $s1}]] um wide at its end, under the [um $least] um minimum" $x1 $y1
        }
        if {$s2 - $s1 != $length} {
            flag label_width "label $name covers [um $length] um of the [um [expr {$s2 - $s1}]] um end of its conductor" $x1 $y1
        }
        if {!$supply && $s2 - $s1 != $least} {
            flag signal_width "signal $name is [um [expr {$s2 - $s1}]] um wide, not the [um $least] um minimum width of $layer" $x1 $y1
        }

        # the strip keeps its width across enough pin tracks
        if {!$supply} {
            lassign [strip_run $rects $label $span] low high
            set crossed 0
            for {set k $template::pin_track_first} {$k <= $template::pin_track_last} {incr k} {
                set track [expr {$by1 + round([template::track_y $k] / $check::unit)}]
                incr crossed [expr {$track >= $low && $track <= $high}]
            }
            if {$crossed < $template::pin_track_count} {
                flag signal_width "signal $name keeps its end width from y = [um [expr {$low - $by1}]] to [um [expr {$high - $by1}]] um and crosses $crossed of the $template::pin_track_count pin tracks it needs" $x1 $y1
            }
        }
    }
}

# A shape at the cell's side or at its top or bottom edge would touch the
# shape of the neighbour or of the mirrored row, so only the wells and the
# metal1 rails may reach an edge.
proc check::edge_rule {box paint residues} {
    lassign $box bx1 by1 bx2 by2
    set rail [expr {round($template::rail_height / $check::unit)}]
    set rails [conductor $paint $residues [tech layers metal1]]
    set wells [list [tech layers nwell] [tech layers pwell]]
    dict for {type rects} $paint {
        if {$type in $wells} {
            continue
        }
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$rect in $rails && ($y2 <= $by1 + $rail || $y1 >= $by2 - $rail)} {
                continue
            }
            if {$x1 <= $bx1 || $y1 <= $by1} {
                flag edge "$type reaches the cell's edge" $x1 $y1
            } elseif {$x2 >= $bx2 || $y2 >= $by2} {
                flag edge "$type reaches the cell's edge" $x2 $y2
            }
        }
    }
}

# the cell box is one row high and whole sites wide, and the abstract's
# fixed box is the cell box
proc check::size_rule {box fixed} {
    lassign $box bx1 by1 bx2 by2
    set height [expr {round($template::row_height / $check::unit)}]
    set site [expr {round($template::site_width / $check::unit)}]
    if {$by2 - $by1 != $height} {
        flag size "the cell is [um [expr {$by2 - $by1}]] um high, not the row height of [um $height] um"
    }
    if {($bx2 - $bx1) % $site != 0} {
        flag size "the cell is [um [expr {$bx2 - $bx1}]] um wide, not a whole number of [um $site] um sites"
    }
    if {$fixed ne $box} {
        flag size "FIXED_BBOX is [join [lmap value $fixed {um $value}]] um, not the cell box [join [lmap value $box {um $value}]] um"
    }
}

# the metal1 rails run across the cell at the template's height, and no
# cut on them comes nearer the row edge than the mirrored row allows
proc check::rails_rule {box paint residues} {
    lassign $box bx1 by1 bx2 by2
    set rail [expr {round($template::rail_height / $check::unit)}]
    set height [expr {round($template::row_height / $check::unit)}]
    set margin [expr {round($template::rail_contact_margin / $check::unit)}]
    set metal [conductor $paint $residues [tech layers metal1]]
    foreach name {VGND VPWR} low [list $by1 [expr {$by1 + $height - $rail}]] {
        if {![covers $metal [list $bx1 $low $bx2 [expr {$low + $rail}]]]} {
            flag rails "metal1 does not cover the $name rail from y = [um [expr {$low - $by1}]] to [um [expr {$low - $by1 + $rail}]] um across the cell" $bx1 $low
        }
    }
    dict for {type rects} $paint {
        if {![dict exists $residues $type] || [tech layers metal1] ni [dict get $residues $type]} {
            continue
        }
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$y1 < $by1 + $margin || $y2 > $by1 + $height - $margin} {
                flag rails "a $type cut lies nearer than [um $margin] um to the row edge" $x1 $y1
            }
        }
    }
}

# Each supply has a vertical label on both sides of the cell over its band
# of the template, and each is a port but the wells of the tap cell.
proc check::power_rule {cell box labels} {
    lassign $box bx1 by1 bx2 by2
    set rail [expr {round($template::rail_height / $check::unit)}]
    set height [expr {round($template::row_height / $check::unit)}]
    set well [expr {round($template::nwell_bottom / $check::unit)}]
    set bands [dict create VGND [list 0 $rail] VPWR [list [expr {$height - $rail}] $height] \
        VNB [list 0 $well] VPB [list $well $height]]
    foreach name $template::supply_ports {
        set found {}
        foreach label $labels {
            if {[dict get $label text] eq $name} {
                lappend found $label
            }
        }
        if {![llength $found]} {
            flag power_labels "no $name label"
            continue
        }
        lassign [dict get $bands $name] low high
        foreach edge [list $bx1 $bx2] side {left right} {
            set want [list $edge [expr {$by1 + $low}] $edge [expr {$by1 + $high}]]
            set placed 0
            foreach label $found {
                set placed [expr {$placed || [dict get $label rect] eq $want}]
            }
            if {!$placed} {
                flag power_labels "$name has no label on the $side edge from y = [um $low] to [um $high] um"
            }
        }
        set wells [expr {$cell eq $template::tap_cell && $name in {VNB VPB}}]
        foreach label $found {
            if {![dict get $label port] && !$wells} {
                flag power_labels "label $name is no port" {*}[lrange [dict get $label rect] 0 1]
            }
        }
    }
}

proc check::well_rule {box paint} {
    lassign $box bx1 by1 bx2 by2
    set nwell [tech layers nwell]
    set rects {}
    if {[dict exists $paint $nwell]} {
        set rects [dict get $paint $nwell]
    }
    set bottom [expr {$by1 + round($template::nwell_bottom / $check::unit)}]
    set overhang [expr {round($template::nwell_overhang_max / $check::unit)}]
    if {![covers $rects [list $bx1 $bottom $bx2 $by2]]} {
        flag well "the n-well does not cover the cell's width from y = [um [expr {$bottom - $by1}]] um to the top edge" $bx1 $bottom
    }
    set pwell [tech layers pwell]
    if {![dict exists $paint $pwell] || ![covers [dict get $paint $pwell] [list $bx1 $by1 $bx2 $bottom]]} {
        flag well "the p-well does not cover the cell's width from the bottom edge to y = [um [expr {$bottom - $by1}]] um" $bx1 $by1
    }
    set extent [bbox $rects]
    if {[llength $extent]} {
        lassign $extent x1 y1 x2 y2
        if {$y1 != $bottom} {
            flag well "the n-well's lower edge is at y = [um [expr {$y1 - $by1}]] um, not [um [expr {$bottom - $by1}]] um" $x1 $y1
        }
        if {$y2 > $by2} {
            flag well "the n-well reaches y = [um [expr {$y2 - $by1}]] um, above the top edge" $x1 $y2
        }
        if {$bx1 - $x1 > $overhang} {
            flag well "the n-well reaches [um [expr {$bx1 - $x1}]] um past the left edge, more than [um $overhang] um" $x1 $y1
        }
        if {$x2 - $bx2 > $overhang} {
            flag well "the n-well reaches [um [expr {$x2 - $bx2}]] um past the right edge, more than [um $overhang] um" $x2 $y1
        }
    }
    dict for {type list} $paint {
        if {![regexp {ptransistor|pfet} $type]} {
            continue
        }
        foreach rect $list {
            if {![covers $rects $rect]} {
                flag well "a pfet ($type) lies outside the n-well" {*}[lrange $rect 0 1]
            }
        }
    }
}

proc check::tap_rule {cell paint} {
    set found {}
    dict for {type list} $paint {
        if {[regexp {^(?:mv)?([np])substrate} $type -> kind] && ![dict exists $found $kind]} {
            dict set found $kind [lrange [lindex $list 0] 0 1]
        }
    }
    foreach kind {n p} article {an a} {
        if {$cell ne $template::tap_cell && [dict exists $found $kind]} {
            flag tap_policy "logic cell holds $article $kind-tap" {*}[dict get $found $kind]
        }
        if {$cell eq $template::tap_cell && ![dict exists $found $kind]} {
            flag tap_policy "tap cell holds no $kind-tap"
        }
    }
}

# node names from Magic's extraction: node and substrate records, and the
# equiv records that give a node a second name
proc check::extraction {cell} {
    extract path [pwd]
    extract all
    set path [file join [pwd] $cell.ext]
    if {![file exists $path]} {
        error "extraction wrote no $cell.ext"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set nodes {}
    set owner {}
    foreach line [split $text \n] {
        if {[regexp {^(?:node|substrate) "([^"]*)" \S+ \S+ (-?\d+) (-?\d+)} $line -> name x y]} {
            lappend nodes [dict create names [list $name] x $x y $y]
            dict set owner $name [expr {[llength $nodes] - 1}]
        } elseif {[regexp {^equiv "([^"]*)" "([^"]*)"} $line -> first second]} {
            if {![dict exists $owner $first]} {
                error "$cell.ext gives a second name to $first, which names no node"
            }
            set index [dict get $owner $first]
            set node [lindex $nodes $index]
            dict lappend node names $second
            lset nodes $index $node
        }
    }
    if {![llength $nodes]} {
        error "$cell.ext holds no node"
    }
    return $nodes
}

proc check::name_rules {cell nodes labels} {
    set labelled [lsort -unique [lmap label $labels {dict get $label text}]]
    set allowed {}
    if {$cell eq $template::tap_cell} {
        set allowed {{VPB VPWR} {VGND VNB}}
    }
    set joined {}
    set count {}
    foreach node $nodes {
        set names {}
        foreach name [dict get $node names] {
            if {$name in $labelled} {
                lappend names $name
            }
        }
        set names [lsort -unique $names]
        foreach name $names {
            dict incr count $name
        }
        if {[llength $names] > 1 && $names ni $allowed} {
            flag two_names "one node carries the names [join $names {, }]" [dict get $node x] [dict get $node y]
        }
        if {$names in $allowed} {
            lappend joined $names
        }
    }

    # the taps of the tap cell tie each well to its rail
    foreach pair $allowed {
        if {$pair ni $joined} {
            flag tap_policy "the tap cell does not join [join $pair { and }]"
        }
    }
    dict for {name number} $count {
        if {$number > 1} {
            flag same_name "label $name names $number unconnected nodes"
        }
    }
}

proc check::run {path} {
    variable unit [cif scale out]
    source [file join $check::root tech template.tcl]
    source [file join $check::root gen mag_text.tcl]

    if {[catch {
        set written [parse [mag_text $path]]
    } message]} {
        flag format $message
        return
    }
    set cell [file rootname [file tail $path]]

    # Magic paints overlapping rects of a hand-written file into other types,
    # such as poly over pdiff into a pfet, so the rules judge the cell as
    # Magic saves it after loading.
    locking disable
    load [file normalize $path]
    if {[cellname list self] ne $cell} {
        error "Magic loaded [cellname list self], not $cell"
    }
    set nodes [extraction $cell]
    save [file join [pwd] loaded]
    set written_labels [lmap label [lindex $written 1] {dict get $label text}]
    lassign [parse [mag_text [file join [pwd] loaded.mag]]] paint labels uses fixed
    set loaded_labels [lmap label $labels {dict get $label text}]
    if {[lsort $loaded_labels] ne [lsort $written_labels]} {
        flag format "Magic loads the labels [lsort $loaded_labels] from the labels [lsort $written_labels]"
        return
    }

    # the cell box leaves the n-well overhang out
    set nwell [tech layers nwell]
    set inner {}
    dict for {type list} $paint {
        if {$type ne $nwell} {
            lappend inner {*}$list
        }
    }
    foreach label $labels {
        lappend inner [dict get $label rect]
    }
    set box [bbox $inner]
    if {![llength $box]} {
        flag origin "the cell has no paint outside the n-well"
        return
    }
    if {[lrange $box 0 1] ne {0 0}} {
        flag origin "the lower-left corner lies off the origin" {*}[lrange $box 0 1]
    }

    foreach use $uses {
        lassign $use child x y
        flag leaf "the cell uses the sub-cell $child" $x $y
    }

    size_rule $box $fixed

    set residues [residues]
    labels_rules $box $paint $residues $labels
    edge_rule $box $paint $residues
    power_rule $cell $box $labels
    rails_rule $box $paint $residues
    well_rule $box $paint
    tap_rule $cell $paint
    name_rules $cell $nodes $labels
}

# Magic exits with 0 after a script error, so every error ends in FAIL and
# exit status 1. The runner reads only the lines after the report's first
# line, because Magic's own messages come before it.
if {[catch {
    if {![info exists env(CHECK_FILE)]} {
        error "CHECK_FILE names no file"
    }
    check::run $env(CHECK_FILE)
} message]} {
    puts "report of checker/check_cell.tcl"
    puts "ERROR: $message"
    puts FAIL
    exit 1
}
puts "report of checker/check_cell.tcl"
foreach line $check::violations {
    puts $line
}
if {[llength $check::violations]} {
    puts FAIL
    exit 1
}
puts PASS
quit -noprompt
