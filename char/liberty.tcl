namespace eval liberty {}

# measurements of a run folder as a dict of name and {value record}
proc liberty::read_measurements {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set measurements {}
    foreach line [split [string trimright $text \n] \n] {
        if {[catch {llength $line} length] || $length != 3
                || ![string is double -strict [lindex $line 1]]
                || [catch {dict size [lindex $line 2]}]} {
            error "unread line of $path: $line"
        }
        lassign $line name value record
        dict set measurements $name [list $value $record]
    }
    if {![dict size $measurements]} {
        error "$path holds no measurement"
    }
    return $measurements
}

# The table of one kind of measurement, as a dict of {slew load} and value.
# Where several records fall on one point, such as the side states of an
# input, the largest value is kept.
proc liberty::collect {measurements match} {
    set table {}
    dict for {name entry} $measurements {
        lassign $entry value record
        set hit 1
        dict for {key wanted} $match {
            if {![dict exists $record $key] || [dict get $record $key] ne $wanted} {
                set hit 0
                break
            }
        }
        if {!$hit} {
            continue
        }
        set point [list [dict get $record slew] [dict get $record load]]
        if {![dict exists $table $point] || $value > [dict get $table $point]} {
            dict set table $point $value
        }
    }
    return $table
}

# the rows of a 7 by 7 table, each value scaled, refused unless every
# point of the index is there and no other
proc liberty::rows {table scale} {
    set size [llength $library::slews]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            if {![dict exists $table [list $i $j]]} {
                error "table has no point at slew $i, load $j"
            }
            lappend row [format %.6f [expr {[dict get $table [list $i $j]] * $scale}]]
        }
        lappend rows $row
    }
    dict for {point value} $table {
        lassign $point i j
        if {![string is integer -strict $i] || ![string is integer -strict $j]
                || $i < 0 || $j < 0 || $i >= $size || $j >= $size} {
            error "table point at slew $i, load $j lies outside the index"
        }
    }
    return $rows
}

proc liberty::index {values} {
    return "\"[join [lmap value $values {format %.6f $value}] {, }]\""
}

proc liberty::table_text {indent name template index_1 index_2 rows} {
    set lines [list "$indent$name (\"$template\") \{" \
        "$indent    index_1([index $index_1]);" \
        "$indent    index_2([index $index_2]);"]
    set quoted [lmap row $rows {format {"%s"} [join $row {, }]}]
    lappend lines "$indent    values([join $quoted ", \\\n$indent        "]);" "$indent\}"
    return [join $lines \n]
}

# The load at which an output's slower edge reaches the largest input slew
# of the table, at that slew, by straight-line interpolation between loads.
# Beyond the largest load it is the largest load.
proc liberty::max_capacitance {rise fall loads target} {
    set last [expr {[llength $loads] - 1}]
    set slowest [llength $library::slews]
    incr slowest -1
    set previous {}
    for {set j 0} {$j <= $last} {incr j} {
        set value [expr {max([dict get $rise [list $slowest $j]], [dict get $fall [list $slowest $j]])}]
        if {$value >= $target} {
            if {$j == 0} {
                error "the output slew exceeds [format %.3g $target] s at the smallest load"
            }
            lassign $previous load_before value_before
            set load [lindex $loads $j]
            return [expr {$load_before + ($load - $load_before) * ($target - $value_before) / ($value - $value_before)}]
        }
        set previous [list [lindex $loads $j] $value]
    }
    return [lindex $loads $last]
}

# the area of a cell from its LEF, width times height
proc liberty::area {lef} {
    if {![file readable $lef]} {
        error "cannot read $lef"
    }
    set handle [open $lef r]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$lef has no SIZE"
    }
    return [expr {$width * $height}]
}

# a state of pin values as a Liberty condition
proc liberty::condition {values} {
    return [join [lmap {pin value} $values {expr {$value ? $pin : "!$pin"}}] &]
}

# internal energy of each event of a switching test, in J, as a dict of
# edge and table: supply energy less leakage over the window and less
# C V^2 for each output that the event charges
proc liberty::energy {measurements cell input state outputs vdd leakage} {
    set scale [dict get [library::cell $cell] load_scale]
    set energy {}
    foreach edge {rise fall} {
        set match [dict create cell $cell input $input state $state kind supply_charge edge $edge]
        set charge [collect $measurements $match]
        # the final state in the order of the cell's inputs, as the leakage states are
        set final {}
        foreach pin [dict get [library::cell $cell] inputs] {
            dict set final $pin [expr {$pin eq $input ? $edge eq "rise" : [dict get $state $pin]}]
        }
        set leak [dict get $leakage [condition [arcs::pins [library::cell $cell] $final]]]
        set table {}
        dict for {point value} $charge {
            lassign $point i j
            set ramp [expr {[lindex $library::slews $i] * 1e-9 / 0.6}]
            set load [lindex $library::loads $j]
            set joules [expr {-$value * $vdd - $leak * [deck::window $ramp $load]}]
            foreach {output sense} $outputs {
                set rises [expr {($sense eq "positive_unate") == ($edge eq "rise")}]
                if {$rises} {
                    set joules [expr {$joules - $load * $scale * 1e-12 * $vdd * $vdd}]
                }
            }
            dict set table $point $joules
        }
        dict set energy $edge $table
    }
    return $energy
}

# Internal energy of each hidden test of an input, in J, as a list of
# state, edge and a dict of slew index and energy: supply energy less
# leakage over the window, since no output charges.
proc liberty::hidden_energy {measurements cell input vdd leakage} {
    set description [library::cell $cell]
    set found {}
    dict for {name entry} $measurements {
        lassign $entry value record
        if {[dict get $record kind] ne "hidden_charge" || [dict get $record cell] ne $cell
                || [dict get $record input] ne $input} {
            continue
        }
        set state [dict get $record state]
        set edge [dict get $record edge]
        set final {}
        foreach pin [dict get $description inputs] {
            dict set final $pin [expr {$pin eq $input ? $edge eq "rise" : [dict get $state $pin]}]
        }
        set leak [dict get $leakage [condition [arcs::pins $description $final]]]
        dict set found $state $edge [dict get $record slew] \
            [expr {-$value * $vdd - $leak * [dict get $record window]}]
    }
    return $found
}

# the larger value at each point of two tables
proc liberty::larger {first second} {
    if {![dict size $first]} {
        return $second
    }
    set table $first
    dict for {point value} $second {
        if {![dict exists $table $point] || $value > [dict get $table $point]} {
            dict set table $point $value
        }
    }
    return $table
}

# the whole library of one corner
proc liberty::text {corner measurements limits} {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set slews $library::slews
    set slowest [lindex $slews end]
    set limit_corner [dict get $limits corner]
    lassign $library::point point_slew point_load

    set lines [list "/* generated by char/write.tcl from the measurements of char/run.tcl, do not edit */" \
        "/* Every table point loads the partner output of a dual-rail pair with the same" \
        "   capacitance as the measured output. The max_capacitance of an output is the" \
        "   load at which its slower edge reaches the largest input slew of the tables," \
        "   [format %.3f $slowest] ns, at that input slew at $limit_corner. Pin capacitance is the" \
        "   charge drawn over the swing at input slew [format %.3f [lindex $slews $point_slew]] ns and" \
        "   load index [expr {$point_load + 1}]. Internal energy is the supply energy less leakage" \
        "   and less C V^2 for each output that the edge charges, shared equally by the" \
        "   outputs that switch. An input edge that leaves the outputs unchanged carries" \
        "   its energy on the driven pin of its pair, under the state of the other inputs," \
        "   at load index [expr {$point_load + 1}]. Leakage is taken from an operating point with gmin at" \
        "   1e-15 S. Every figure comes from ngspice with the kit's combined models," \
        "   libs.tech/combined/sky130.lib.spice section [dict get $corner process], with which signoff simulates" \
        "   again. */" \
        "library (\"cecasc__$name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    bus_naming_style : \"%s\[%d\]\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1.0, \"pf\");" \
        "    revision : 1.0;" \
        "    default_cell_leakage_power : 0.0;" \
        "    default_fanout_load : 1.0;" \
        "    default_inout_pin_cap : 0.0;" \
        "    default_input_pin_cap : 0.0;" \
        "    default_output_pin_cap : 0.0;" \
        "    default_leakage_power_density : 0.0;" \
        "    default_max_transition : [format %.6f $slowest];" \
        "    default_operating_conditions : \"$name\";" \
        "    operating_conditions (\"$name\") \{" \
        "        voltage : [format %.6f $vdd];" \
        "        process : 1.0;" \
        "        temperature : [format %.6f [dict get $corner temp]];" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    nom_process : 1.0;" \
        "    nom_temperature : [format %.6f [dict get $corner temp]];" \
        "    nom_voltage : [format %.6f $vdd];" \
        "    voltage_map (\"VPWR\", [format %.6f $vdd]);" \
        "    voltage_map (\"VPB\", [format %.6f $vdd]);" \
        "    voltage_map (\"VGND\", 0.0);" \
        "    voltage_map (\"VNB\", 0.0);" \
        "    input_threshold_pct_fall : 50.0;" \
        "    input_threshold_pct_rise : 50.0;" \
        "    output_threshold_pct_fall : 50.0;" \
        "    output_threshold_pct_rise : 50.0;" \
        "    slew_derate_from_library : 1.0;" \
        "    slew_lower_threshold_pct_fall : 20.0;" \
        "    slew_lower_threshold_pct_rise : 20.0;" \
        "    slew_upper_threshold_pct_fall : 80.0;" \
        "    slew_upper_threshold_pct_rise : 80.0;" \
        "    lu_table_template (\"delay_7x7\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    power_lut_template (\"energy_7x7\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    power_lut_template (\"energy_inputs_7\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}"]

    foreach cell [library::cell_names] {
        set description [library::cell $cell]
        set loads [library::loads $cell]
        set inputs [dict get $description inputs]
        set complements [dict get $description complements]

        # leakage in every state of the driven inputs, in W
        set leakage {}
        dict for {measure entry} $measurements {
            lassign $entry value record
            if {[dict get $record kind] eq "leakage" && [dict get $record cell] eq $cell} {
                dict set leakage [condition [arcs::pins $description [dict get $record state]]] [expr {$value * $vdd}]
            }
        }
        set states [arcs::states $inputs]
        if {[dict size $leakage] != [llength $states]} {
            error "$cell has leakage for [dict size $leakage] of [llength $states] input states"
        }

        lappend lines "    cell (\"$cell\") \{"
        set total 0.0
        dict for {when power} $leakage {
            lappend lines "        leakage_power () \{" \
                "            value : [format %.6f [expr {$power * 1e9}]];" \
                "            when : \"$when\";" "        \}"
            set total [expr {$total + $power}]
        }
        lappend lines "        area : [format %.6f [area [file join $library::root lef $cell.lef]]];" \
            "        cell_leakage_power : [format %.6f [expr {$total / [dict size $leakage] * 1e9}]];"
        lappend lines \
            "        pg_pin (\"VGND\") \{" "            pg_type : \"primary_ground\";" "            related_bias_pin : \"VNB\";" "            voltage_name : \"VGND\";" "        \}" \
            "        pg_pin (\"VNB\") \{" "            pg_type : \"pwell\";" "            physical_connection : \"device_layer\";" "            voltage_name : \"VNB\";" "        \}" \
            "        pg_pin (\"VPB\") \{" "            pg_type : \"nwell\";" "            physical_connection : \"device_layer\";" "            voltage_name : \"VPB\";" "        \}" \
            "        pg_pin (\"VPWR\") \{" "            pg_type : \"primary_power\";" "            related_bias_pin : \"VPB\";" "            voltage_name : \"VPWR\";" "        \}"

        # input pins, the charge drawn at the stated point over the swing
        set pins $inputs
        dict for {driven partner} $complements {
            lappend pins $partner
        }
        foreach pin [lsort $pins] {
            set capacitance {}
            foreach edge {rise fall} {
                set table [collect $measurements [dict create cell $cell kind input_charge pin $pin edge $edge]]
                set charge {}
                dict for {point value} $table {
                    dict set charge $point [expr {abs($value)}]
                }
                if {![dict exists $charge $library::point]} {
                    error "$cell has no input charge of $pin at the stated point"
                }
                dict set capacitance $edge [expr {[dict get $charge $library::point] / $vdd * 1e12}]
            }
            set rise [dict get $capacitance rise]
            set fall [dict get $capacitance fall]
            lappend lines "        pin (\"$pin\") \{" \
                "            capacitance : [format %.6f [expr {($rise + $fall) / 2}]];" \
                "            direction : \"input\";" \
                "            fall_capacitance : [format %.6f $fall];"
            set hidden [hidden_energy $measurements $cell $pin $vdd $leakage]
            foreach test [arcs::hidden $description] {
                if {[dict get $test input] ne $pin} {
                    continue
                }
                set when [condition [arcs::pins $description [dict get $test state]]]
                if {![dict exists $hidden [dict get $test state]]} {
                    error "$cell $pin has no hidden energy at $when"
                }
                set edges [dict get $hidden [dict get $test state]]
                set tables {}
                foreach edge {fall rise} {
                    set values {}
                    for {set i 0} {$i < [llength $slews]} {incr i} {
                        if {![dict exists $edges $edge $i]} {
                            error "$cell $pin has no hidden $edge energy at $when and slew $i"
                        }
                        lappend values [format %.6f [expr {[dict get $edges $edge $i] * 1e12}]]
                    }
                    lappend tables "                ${edge}_power (\"energy_inputs_7\") \{" \
                        "                    index_1([index $slews]);" \
                        "                    values(\"[join $values {, }]\");" \
                        "                \}"
                }
                lappend lines "            internal_power () \{" {*}$tables \
                    "                when : \"$when\";" \
                    "            \}"
            }
            lappend lines \
                "            max_transition : [format %.6f $slowest];" \
                "            related_ground_pin : \"VGND\";" \
                "            related_power_pin : \"VPWR\";" \
                "            rise_capacitance : [format %.6f $rise];" \
                "        \}"
        }

        # outputs, with the worst side state at every point
        dict for {output function} [dict get $description outputs] {
            lappend lines "        pin (\"$output\") \{" \
                "            direction : \"output\";" \
                "            function : \"$function\";"
            # One arc for each input and sense, with the slowest of its side
            # states at every point. Where an input switches the output in
            # both senses, as in an exclusive-or, each arc takes the
            # condition of its side states as its when.
            set arcs {}
            foreach test [arcs::tests $description] {
                set input [dict get $test input]
                if {![dict exists [dict get $test outputs] $output]} {
                    continue
                }
                set sense [dict get $test outputs $output]
                set key [list $input $sense]
                set states [expr {[dict exists $arcs $key states] ? [dict get $arcs $key states] : {}}]
                dict set arcs $key states [linsert $states end [condition [arcs::pins $description [dict get $test state]]]]
                set energy [energy $measurements $cell $input [dict get $test state] [dict get $test outputs] $vdd $leakage]
                set share [expr {[llength [dict get $test outputs]] / 2}]
                foreach edge {rise fall} {
                    set out_edge [expr {($sense eq "positive_unate") == ($edge eq "rise") ? "rise" : "fall"}]
                    set scaled {}
                    dict for {point value} [dict get $energy $edge] {
                        dict set scaled $point [expr {$value / $share}]
                    }
                    set previous [expr {[dict exists $arcs $key power_$out_edge] ? [dict get $arcs $key power_$out_edge] : {}}]
                    dict set arcs $key power_$out_edge [larger $previous $scaled]
                }
            }
            dict for {key arc} $arcs {
                set input [lindex $key 0]
                set when {}
                if {[llength [lsearch -all -index 0 -exact [dict keys $arcs] $input]] > 1} {
                    set states [dict get $arc states]
                    set when [expr {[llength $states] == 1 ? [lindex $states 0] : "([join $states {) | (}])"}]
                }
                dict set arcs $key when $when
            }
            dict for {key arc} $arcs {
                set when [dict get $arc when]
                lappend lines "            internal_power () \{" \
                    [table_text "                " fall_power energy_7x7 $slews $loads [rows [dict get $arc power_fall] 1e12]] \
                    "                related_pin : \"[lindex $key 0]\";" \
                    [table_text "                " rise_power energy_7x7 $slews $loads [rows [dict get $arc power_rise] 1e12]] \
                    {*}[expr {$when eq "" ? {} : [list "                when : \"$when\";"]}] \
                    "            \}"
            }
            lappend lines "            max_capacitance : [format %.6f [expr {[dict get $limits $cell $output] * 1}]];" \
                "            max_transition : [format %.6f $slowest];" \
                "            related_ground_pin : \"VGND\";" \
                "            related_power_pin : \"VPWR\";"
            dict for {key arc} $arcs {
                lassign $key input sense
                set when [dict get $arc when]
                set related [list $input $sense]
                if {[dict exists $complements $input]} {
                    lappend related [dict get $complements $input] [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}]
                }
                set tables {}
                foreach {kind edge} {delay fall delay rise transition fall transition rise} {
                    dict set tables $kind$edge [collect $measurements [dict create cell $cell input $input output $output sense $sense kind $kind edge $edge]]
                }
                foreach {pin pin_sense} $related {
                    lappend lines "            timing () \{" \
                        [table_text "                " cell_fall delay_7x7 $slews $loads [rows [dict get $tables delayfall] 1e9]] \
                        [table_text "                " cell_rise delay_7x7 $slews $loads [rows [dict get $tables delayrise] 1e9]] \
                        [table_text "                " fall_transition delay_7x7 $slews $loads [rows [dict get $tables transitionfall] 1e9]] \
                        "                related_pin : \"$pin\";" \
                        [table_text "                " rise_transition delay_7x7 $slews $loads [rows [dict get $tables transitionrise] 1e9]] \
                        "                timing_sense : \"$pin_sense\";" \
                        "                timing_type : \"combinational\";" \
                        {*}[expr {$when eq "" ? {} : [list "                when : \"$when\";"]}] \
                        "            \}"
                }
            }
            lappend lines "        \}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]
}
