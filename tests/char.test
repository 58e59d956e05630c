source [file join [file dirname [info script]] common.tcl]
foreach part {library arcs deck measure liberty interpolate session} {
    source [file join $root char $part.tcl]
}

set cases [file join $root tests cases char]

# a table of the library's size, every value v + i + j / 10
proc full_table {{base 1.0}} {
    set table {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            dict set table [list $i $j] [expr {$base + $i + $j / 10.0}]
        }
    }
    return $table
}

# transitions at the slowest slew, one value for each load
proc slowest_row {values} {
    set table [full_table]
    set j 0
    foreach value $values {
        dict set table [list 6 $j] $value
        incr j
    }
    return $table
}

# runs a deck of tests/cases/char on the extracted netlist of a cell: its log
proc run_case {deck substitutions {cell dcvs_spl_1}} {
    set models [session::models]
    set netlist [file join $::root build extracted $cell.spice]
    set text [string map [concat [list MODELS $models NETLIST $netlist] $substitutions] [read_file [file join $::cases $deck]]]
    set folder [makeDirectory case_[clock clicks]]
    return [lindex [session::simulate $folder [file rootname $deck] $text {}] 1]
}

# The values of a Liberty table group of a timing arc, as a list of 49.
# With a sense the arc is the one of that sense and that when, and a when
# left empty is an arc without one.
proc arc_table {text cell output related table {sense {}} {when {}}} {
    set start [string first "cell (\"$cell\")" $text]
    set end [string first "    cell (" $text [expr {$start + 1}]]
    set cell_text [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    set pin_start [string first "pin (\"$output\")" $cell_text]
    set pin_text [string range $cell_text $pin_start end]
    regsub {\n        pin \(.*$} [string range $pin_text 1 end] {} pin_text
    foreach timing [lrange [split [string map [list "timing ()" \x01] $pin_text] \x01] 1 end] {
        if {$sense ne "" && (![regexp "timing_sense : \"$sense\";" $timing]
                || ($when eq "" ? [regexp {when :} $timing] : [string first "when : \"$when\";" $timing] < 0))} {
            continue
        }
        if {[regexp "related_pin : \"$related\";" $timing]
                && [regexp [format {%s \("delay_7x7"\) \{.*?values\(([^;]*)\);} $table] $timing -> values]} {
            return [regexp -all -inline {[0-9]+\.[0-9]+} $values]
        }
    }
    error "no $table of $cell $output from $related"
}

# Every delay of the specify blocks of Verilog files against its arc's
# table in a Liberty text, found by related pin, output, polarity and
# condition: the number of delays read and every one that is not entry
# [3][3] of its table alone.
proc specify_errors {library paths} {
    set errors {}
    set count 0
    foreach path $paths {
        set text [read_file $path]
        set cell [file rootname [file tail $path]]
        if {![regexp {^// delays from cecasc__tt_025C_1v80\.lib at .* table entry \[3\]\[3\]\n} $text]} {
            lappend errors "$cell: the first line does not state entry \[3\]\[3\] of the typical Liberty"
        }
        foreach {-> condition related polarity output rise fall} \
                [regexp -all -inline -line {^\s*(?:if \((.*)\) )?\((\w+) ([-+])=> (\w+)\) = \(([0-9.]+), ([0-9.]+)\);$} $text] {
            set sense [expr {$polarity eq "+" ? "positive_unate" : "negative_unate"}]
            set when [string map {~ !} $condition]
            foreach table {cell_rise cell_fall} value [list $rise $fall] {
                if {[catch {arc_table $library $cell $output $related $table $sense $when} values]} {
                    lappend errors "$cell $related to $output $sense [expr {$when eq "" ? "" : "when $when "}]$table: $values"
                    continue
                }
                set entries [lsearch -all -exact $values $value]
                if {$entries ne {24}} {
                    lappend errors "$cell $related to $output $table: $value is entry $entries of 49"
                }
                incr count
            }
        }
    }
    return [list $count $errors]
}

test char-1.1 {the reader takes measure and print lines and leaves other lines alone} -body {
    measure::read "Circuit: * deck\nm1_x_drise_0_0      =  8.891179e-11 targ=  5.9e-10 trig=  5.0e-10\nl1_current = 1.808465e-11\nNo. of Data Rows : 3520" \
        {m1_x_drise_0_0 l1_current}
} -result {m1_x_drise_0_0 8.891179e-11 l1_current 1.808465e-11}

test char-1.2 {a value that is no number fails} -body {
    measure::read "m1 = 1.2.3e-9 targ= 1e-9" {m1}
} -returnCodes error -result {measurement m1 has no number: m1 = 1.2.3e-9 targ= 1e-9}

test char-1.3 {a missing measurement fails} -body {
    measure::read "m1 = 1e-9\n" {m1 m2}
} -returnCodes error -result {measurement m2 is missing}

test char-1.4 {a failed measurement fails once, as failed} -body {
    measure::read " meas tran m2 trig v(a) val=0.9 rise=3 targ v(x) val=0.9 rise=1 failed!\nm1 = 1e-9" {m1 m2}
} -returnCodes error -result {measurement m2 failed}

test char-1.4.1 {a failed measurement of a .meas card fails as failed} -body {
    measure::read " .meas tran m2 trig v(a) val=0.9 rise=3 targ v(x) val=0.9 rise=1 failed!\nm1 = 1e-9" {m1 m2}
} -returnCodes error -result {measurement m2 failed}

test char-1.5 {a nan fails in the value and on the rest of the line} -body {
    list [catch {measure::read "m1 = nan" {m1}} first] $first \
        [catch {measure::read "m1 = 0.000000e+00 from= nan to= 1e-9" {m1}} second] $second
} -result {1 {measurement m1 has no number: m1 = nan} 1 {measurement m1 has no number: m1 = 0.000000e+00 from= nan to= 1e-9}}

test char-1.6 {a measurement printed twice fails} -body {
    measure::read "m1 = 1e-9\nm1 = 2e-9" {m1}
} -returnCodes error -result {measurement m1 appears twice}

test char-1.7 {an empty output fails} -body {
    measure::read "" {m1}
} -returnCodes error -result {measurement m1 is missing}

test char-2.1 {an output just over 2 % of the supply short of its rail fails, one just under passes} -body {
    set measures [dict create \
        a [dict create cell c output X kind settled edge rise] \
        b [dict create cell c output X_N kind settled edge fall]]
    list [catch {measure::check_settled {a 1.7645 b 0.0355} $measures 1.8}] \
        [catch {measure::check_settled {a 1.7635 b 0.0355} $measures 1.8} first] $first \
        [catch {measure::check_settled {a 1.7645 b 0.0365} $measures 1.8} second] $second
} -result {0 1 {c X is at 1.7635 V, not 1.8 V, at the end of a} 1 {c X_N is at 0.0365 V, not 0.0 V, at the end of b}}

test char-3.1 {of two side states the larger value is kept, in both orders} -body {
    set first [dict create a {2e-10 {kind delay state {B 0} slew 3 load 3}} b {3e-10 {kind delay state {B 1} slew 3 load 3}}]
    set second [dict create b {3e-10 {kind delay state {B 1} slew 3 load 3}} a {2e-10 {kind delay state {B 0} slew 3 load 3}}]
    list [liberty::collect $first {kind delay}] [liberty::collect $second {kind delay}]
} -result {{{3 3} 3e-10} {{3 3} 3e-10}}

test char-3.2 {the larger of two tables is taken point by point, in both orders} -body {
    set first {{0 0} 1.0 {0 1} 5.0}
    set second {{0 0} 2.0 {0 1} 4.0}
    list [liberty::larger $first $second] [liberty::larger $second $first] [liberty::larger {} $second]
} -result {{{0 0} 2.0 {0 1} 5.0} {{0 0} 2.0 {0 1} 5.0} {{0 0} 2.0 {0 1} 4.0}}

test char-3.3 {max_capacitance follows the slower edge, whether rise or fall} -body {
    set loads {1 2 3 4 5 6 7}
    set slow [slowest_row {0.2 0.4 0.6 0.8 1.0 1.2 1.4}]
    set fast [slowest_row {0.1 0.2 0.3 0.4 0.5 0.6 0.7}]
    list [liberty::max_capacitance $slow $fast $loads 0.9] [liberty::max_capacitance $fast $slow $loads 0.9]
} -result {4.5 4.5}

test char-3.4 {max_capacitance at a load, just past it, beyond the table and before it} -body {
    set loads {1 2 3 4 5 6 7}
    set rise [slowest_row {0.2 0.4 0.6 0.8 1.0 1.2 1.4}]
    list [liberty::max_capacitance $rise $rise $loads 0.8] \
        [liberty::max_capacitance $rise $rise $loads 0.81] \
        [liberty::max_capacitance $rise $rise $loads 1.41] \
        [catch {liberty::max_capacitance $rise $rise $loads 0.2} message] $message
} -result {4.0 4.05 7 1 {the output slew exceeds 0.2 s at the smallest load}}

test char-4.1 {a full table gives seven rows of seven scaled values} -body {
    set rows [liberty::rows [full_table] 2]
    list [llength $rows] [llength [lindex $rows 6]] [lindex $rows 0 0] [lindex $rows 6 6]
} -result {7 7 2.000000 15.200000}

test char-4.2 {a table with a missing point is refused} -body {
    liberty::rows [dict remove [full_table] {4 2}] 1
} -returnCodes error -result {table has no point at slew 4, load 2}

test char-4.3 {a point just past the largest index is refused, for slew and for load} -body {
    list [catch {liberty::rows [dict merge [full_table] {{7 0} 1.0}] 1} first] $first \
        [catch {liberty::rows [dict merge [full_table] {{0 7} 1.0}] 1} second] $second
} -result {1 {table point at slew 7, load 0 lies outside the index} 1 {table point at slew 0, load 7 lies outside the index}}

test char-5.1 {a corner that the limits do not name fails} -body {
    library::corner nokit_025C_1v80
} -returnCodes error -match glob -result {unknown corner nokit_025C_1v80, */signoff/cecasc.limits.toml names tt_025C_1v80, ss_100C_1v60}

test char-5.2 {the characteriser stops on a wrong corner before it simulates} -body {
    set status [catch {exec tclsh [file join $root char run.tcl] nokit_025C_1v80 2>@1} output]
    list $status [string map [list $root ROOT] [lindex [split $output \n] 0]]
} -result {1 {char: unknown corner nokit_025C_1v80, ROOT/signoff/cecasc.limits.toml names tt_025C_1v80, ss_100C_1v60}}

test char-5.4 {the characteriser stops without PDK_ROOT} -body {
    set status [catch {exec env -u PDK_ROOT tclsh [file join $root char run.tcl] tt_025C_1v80 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {char: PDK_ROOT is not set}}

test char-5.3 {the corners of the locked limits} -body {
    list [library::corner tt_025C_1v80] [library::corner ss_100C_1v60]
} -result {{name tt_025C_1v80 process tt vdd 1.8 temp 25} {name ss_100C_1v60 process ss vdd 1.6 temp 100}}

test char-6.1 {a garbled line of the measurements fails} -body {
    set path [makeFile "m1 1e-9 {kind delay}\nm2 oops {kind delay}" garbled.txt]
    string map [list $path PATH] [list [catch {liberty::read_measurements $path} message] $message]
} -result {1 {unread line of PATH: m2 oops {kind delay}}}

test char-6.2 {empty and missing measurement files fail} -body {
    set path [makeFile "" empty.txt]
    list [catch {liberty::read_measurements $path}] [catch {liberty::read_measurements [file join $cases nofile.txt]}]
} -result {1 1}

test char-7.1 {the splitter has one switching test with both outputs} -body {
    arcs::tests [library::cell dcvs_spl_1]
} -result {{input A state {} outputs {X positive_unate X_N negative_unate}}}

test char-7.2 {a dual-rail and2 is tested with the other pair at its enabling value} -body {
    arcs::tests {drive 1 inputs {A B} complements {A A_N B B_N} outputs {X A&B X_N !(A&B)}}
} -result {{input A state {B 1} outputs {X positive_unate X_N negative_unate}} {input B state {A 1} outputs {X positive_unate X_N negative_unate}}}

test char-7.3 {an xor2 is tested in both states of the other input, with both senses} -body {
    lmap test [arcs::tests {drive 1 inputs {A B} complements {} outputs {X A^B}}] {dict get $test outputs}
} -result {{X positive_unate} {X negative_unate} {X positive_unate} {X negative_unate}}

test char-7.4 {a partner takes the complement of its input} -body {
    arcs::pins {complements {A A_N}} {A 1 B 0}
} -result {A 1 B 0 A_N 0}

test char-7.5 {the switching input's partner is left to its own source} -body {
    arcs::pins {complements {A A_N B B_N}} {B 1}
} -result {B 1 B_N 0}

test char-8.1 {every Verilog delay is entry [3][3] of its arc's table in the typical Liberty, and no other entry} -body {
    specify_errors [read_file [file join $root lib cecasc__tt_025C_1v80.lib]] [lsort [glob [file join $root verilog *.v]]]
} -result {124 {}}

test char-8.2 {the table reader of test char-8.1 finds a planted change} -body {
    set library [read_file [file join $root lib cecasc__tt_025C_1v80.lib]]
    set values [arc_table $library dcvs_spl_2 X A cell_fall]
    set entry [lindex $values 24]
    set planted [string map [list $entry 9.999999] $library]
    lindex [arc_table $planted dcvs_spl_2 X A cell_fall] 24
} -result 9.999999

test char-8.3 {every conditional Verilog delay of the built xor2 cells is entry [3][3] of the arc of its sense and when} -body {
    set library [read_file [file join $root build lib cecasc__tt_025C_1v80.lib]]
    set paths [lmap cell {dcvs_xor2_1 dcvs_xor2_2} {file join $root build verilog $cell.v}]
    set conditions 0
    foreach path $paths {
        incr conditions [regexp -all -line {^\s*if \(~[AB]&[AB]_N|^\s*if \([AB]&~[AB]_N} [read_file $path]]
    }
    list {*}[specify_errors $library $paths] $conditions
} -result {64 {} 32}

test char-8.4 {a condition or sense that is not the arc's is found by the reader of test char-8.3} -body {
    set library [read_file [file join $root build lib cecasc__tt_025C_1v80.lib]]
    set path [file join $root build verilog dcvs_xor2_1.v]
    set result {}
    foreach swap {{"if (~B&B_N) (A +=>" "if (B&~B_N) (A +=>"} {"if (~B&B_N) (A +=>" "if (~B&B_N) (A -=>"}} {
        set planted [makeFile [string map $swap [read_file $path]] dcvs_xor2_1.v]
        lassign [specify_errors $library [list $planted]] count errors
        lappend result $count [llength $errors] [lindex $errors 0]
    }
    set result
} -result {30 2 {dcvs_xor2_1 A to X positive_unate when B&!B_N cell_rise: no cell_rise of dcvs_xor2_1 X from A} 30 2 {dcvs_xor2_1 A to X negative_unate when !B&B_N cell_rise: no cell_rise of dcvs_xor2_1 X from A}}

test char-8.5 {the Verilog writer fails on an arc that is neither positive nor negative unate} -body {
    set status [catch {exec tclsh [file join $root char verilog.tcl] [file join $cases non_unate.lib] [configure -tmpdir] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {verilog: dcvs_xor2_1: the arc from A to X is non_unate, which has no polarity}}

test char-9.1 {the partner-load study agrees with a separate ngspice run within 5 %} -body {
    set output [run_case partner_load.sp {}]
    set study {}
    foreach line [split [read_file [file join $root build char ss_100C_1v60 measurements.txt]] \n] {
        if {[llength $line] == 3 && [dict get [lindex $line 2] kind] eq "partner_delay"} {
            set record [lindex $line 2]
            dict set study [dict get $record factor] [dict get $record edge] [lindex $line 1]
        }
    }
    set errors {}
    foreach {factor name} {0.5 half 1 equal 2 twice} {
        foreach edge {rise fall} {
            if {![regexp -line "^${name}_$edge\\s*=\\s*(\\S+)" $output -> separate]} {
                lappend errors "no ${name}_$edge in the separate run"
                continue
            }
            set value [dict get $study $factor $edge]
            if {abs($value / $separate - 1) > 0.05} {
                lappend errors "$factor $edge: $value against $separate"
            }
        }
    }
    set errors
} -result {}

test char-9.2 {at the Liberty's max_capacitance the slower edge of X reaches 1.5 ns within 5 % in a separate run} -body {
    set library [read_file [file join $root lib cecasc__ss_100C_1v60.lib]]
    set start [string first {pin ("X")} $library]
    regexp {max_capacitance : ([0-9.]+);} [string range $library $start end] -> load
    set output [run_case max_capacitance.sp [list LOAD [format %.4f [expr {$load * 1e3}]]]]
    regexp -line {^x_rise\s*=\s*(\S+)} $output -> rise
    regexp -line {^x_fall\s*=\s*(\S+)} $output -> fall
    set slowest [expr {max($rise, $fall)}]
    list [expr {$load > 0.0005}] [expr {abs($slowest / 1.5e-9 - 1) <= 0.05}]
} -result {1 1}

test char-10.1 {a Liberty group cut short is refused by the reader} -body {
    source [file join $root char parse.tcl]
    set cut "library (\"x\") \{ cell (\"c\") \{ area : 1.0; \}"
    set wrong "library (\"x\") \{ area = 1.0; \}"
    list [catch {parse::liberty $cut} first] $first [catch {parse::liberty $wrong} second] \
        [string match "unread Liberty text: area = 1.0;*" $second]
} -result {1 {group library ("x") is not closed} 1 1}

test char-10.2 {the Verilog writer fails on a missing Liberty} -body {
    set status [catch {exec tclsh [file join $root char verilog.tcl] [file join $cases nokit.lib] [configure -tmpdir] 2>@1} output]
    list $status [string map [list $root ROOT] [lindex [split $output \n] 0]]
} -result {1 {verilog: cannot read ROOT/tests/cases/char/nokit.lib}}

test char-10.3 {the Liberty writer fails when a corner has no measurements} -body {
    set copy [makeDirectory char_[clock clicks]]
    foreach item {char signoff lef} {
        file copy [file join $root $item] $copy
    }
    set status [catch {exec tclsh [file join $copy char write.tcl] [file join $copy build lib] 2>@1} output]
    list $status [string map [list $copy COPY] [lindex [split $output \n] 0]]
} -result {1 {char: cannot read COPY/build/char/tt_025C_1v80/measurements.txt}}

test char-11.1 {bilinear interpolation of a plane is exact between and beyond the points} -body {
    set table {{0 0} 1.0 {1 0} 3.0 {0 1} 11.0 {1 1} 13.0}
    list [bilinear $table {0.0 1.0} {0.0 10.0} 0.5 5.0] [bilinear $table {0.0 1.0} {0.0 10.0} 2.0 0.0]
} -result {7.0 5.0}

test char-11.2 {the midpoints of an index are the geometric means, and a falling index is refused} -body {
    list [midpoints {1.0 4.0 16.0}] [catch {midpoints {1.0 0.5}} message] $message
} -result {{2.0 8.0} 1 {index 1.0 0.5 is not positive and rising}}

# a value printed by a deck of tests/cases/char, or an error
proc printed {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "the deck printed no $name"
    }
    return $value
}

# the values of an input pin's hidden power table under a condition
proc hidden_table {text cell pin when edge} {
    set start [string first "cell (\"$cell\")" $text]
    set end [string first "    cell (" $text [expr {$start + 1}]]
    set cell_text [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    set pin_start [string first "pin (\"$pin\")" $cell_text]
    set pin_end [string first "        pin (" $cell_text [expr {$pin_start + 1}]]
    set pin_text [string range $cell_text $pin_start $pin_end]
    foreach group [lrange [split [string map [list "internal_power ()" \x01] $pin_text] \x01] 1 end] {
        if {[regexp "when : \"[string map {& \\&} $when]\";" $group]
                && [regexp [format {%s_power \("energy_inputs_7"\) \{.*?values\(([^;]*)\);} $edge] $group -> values]} {
            return [regexp -all -inline -- {-?[0-9]+\.[0-9]+} $values]
        }
    }
    error "no hidden $edge power of $cell $pin when $when"
}

# measurements of the typical corner with some lines left out, and limits
# for every output, for the Liberty writer
proc measurements_without {pattern} {
    set measurements [liberty::read_measurements [file join $::root build char tt_025C_1v80 measurements.txt]]
    foreach name [dict keys $measurements $pattern] {
        dict unset measurements $name
    }
    set limits [dict create corner ss_100C_1v60]
    foreach cell [library::cell_names] {
        foreach output [dict keys [dict get [library::cell $cell] outputs]] {
            dict set limits $cell $output 0.1
        }
    }
    return [list $measurements $limits]
}

test char-12.1 {the leakage of dcvs_spl_1 with A low lies within 5 % of an operating point at a far lower gmin} -body {
    set library [read_file [file join $root lib cecasc__tt_025C_1v80.lib]]
    set start [string first {cell ("dcvs_spl_1")} $library]
    regexp {leakage_power \(\) \{\s*value : ([0-9.]+);\s*when : "!A";} [string range $library $start end] -> power
    set current [printed [run_case leakage.sp {}] current]
    set separate [expr {$current * 1.8 * 1e9}]
    list [expr {$power > 0}] [expr {abs($power / $separate - 1) <= 0.05}] [format %.3f [expr {$power * 1e3}]]
} -result {1 1 45.624}

test char-12.2 {the hidden power of A of dcvs_and2_1 with B low lies within 5 % of a separate run, on both edges} -body {
    set library [read_file [file join $root lib cecasc__tt_025C_1v80.lib]]
    set output [run_case hidden_power.sp {} dcvs_and2_1]
    set errors {}
    foreach edge {rise fall} {
        set value [lindex [hidden_table $library dcvs_and2_1 A !B&B_N $edge] 3]
        set separate [expr {[printed $output ${edge}_energy] * 1e12}]
        if {abs($value / $separate - 1) > 0.05} {
            lappend errors "$edge: $value pJ against $separate pJ"
        }
    }
    foreach name {x_end xn_end} level {0 1.8} {
        if {abs([printed $output $name] - $level) > 0.036} {
            lappend errors "$name is not at $level V"
        }
    }
    set errors
} -result {}

test char-12.3 {the smallest table point of dcvs_spl_1 lies within 1 % of a run at a 0.05 ps step} -body {
    set library [read_file [file join $root lib cecasc__tt_025C_1v80.lib]]
    set output [run_case small_load.sp {}]
    set errors {}
    foreach {output_pin name} {X x X_N xn} {
        foreach {table measure} {cell_rise delay_rise cell_fall delay_fall rise_transition slew_rise fall_transition slew_fall} {
            set value [lindex [arc_table $library dcvs_spl_1 $output_pin A $table] 0]
            set separate [expr {[printed $output ${name}_$measure] * 1e9}]
            if {abs($value / $separate - 1) > 0.01} {
                lappend errors "$output_pin $table: $value ns against $separate ns"
            }
        }
    }
    set errors
} -result {}

test char-12.4 {the reader of test char-12.2 finds a planted swap of the two edges} -body {
    set library [read_file [file join $root lib cecasc__tt_025C_1v80.lib]]
    set planted [string map {"rise_power (" "fall_power (" "fall_power (" "rise_power ("} $library]
    list [expr {[lindex [hidden_table $library dcvs_and2_1 A !B&B_N rise] 3] < 0}] \
        [expr {[lindex [hidden_table $planted dcvs_and2_1 A !B&B_N rise] 3] > 0}]
} -result {1 1}

test char-13.1 {a dual-rail and2 has a hidden test of each input with the other input low, the splitter none} -body {
    list [arcs::hidden {inputs {A B} complements {A A_N B B_N} outputs {X A&B X_N !(A&B)}}] \
        [arcs::hidden [library::cell dcvs_spl_1]]
} -result {{{input A state {B 0} levels {X 0 X_N 1}} {input B state {A 0} levels {X 0 X_N 1}}} {}}

test char-13.2 {the Liberty writer fails when one slew of a hidden test, or the whole test, is missing} -body {
    set corner [library::corner tt_025C_1v80]
    lassign [measurements_without h1_erise_3] measurements limits
    set first [list [catch {liberty::text $corner $measurements $limits} message] $message]
    lassign [measurements_without h1_*] measurements limits
    list {*}$first [catch {liberty::text $corner $measurements $limits} message] $message
} -result {1 {dcvs_and2_1 A has no hidden rise energy at !B&B_N and slew 3} 1 {dcvs_and2_1 A has no hidden energy at !B&B_N}}

test char-13.3 {every table point steps at half the edge expected at the load of the cell with the least load factor} -body {
    list [format %.4f [deck::smallest 0]] [format %.3g [deck::step [deck::smallest 0]]] [format %.3g [deck::step [deck::smallest 6]]]
} -result {0.0005 3.1e-12 5e-11}

# A library of one dual-rail exclusive-or from made-up measurements, in
# which every value of a test with the other input high is raised by step,
# and the test of the missing state has no delay. Returns the Liberty text.
proc xor_library {step {missing {}}} {
    set cell nokit_xor2_1
    set description {load_scale 2 inputs {A B} complements {A A_N B B_N} outputs {X A^B X_N !(A^B)}}
    set folder [makeDirectory xor_[clock clicks]]
    file mkdir [file join $folder lef]
    makeFile "MACRO $cell\n  SIZE 7.200 BY 3.330 ;\nEND $cell" [file join $folder lef $cell.lef]
    set saved [list $library::cells $library::root]
    set library::cells [dict create $cell $description]
    set library::root $folder

    set measurements {}
    set n 0
    foreach state [arcs::states {A B}] {
        dict set measurements m[incr n] [list 1e-11 [dict create cell $cell kind leakage state $state]]
    }
    foreach test [arcs::tests $description] {
        set input [dict get $test input]
        set state [dict get $test state]
        set base [expr {[lindex $state 1] ? 1e-10 + $step : 1e-10}]
        for {set i 0} {$i < 7} {incr i} {
            for {set j 0} {$j < 7} {incr j} {
                set record [dict create cell $cell input $input state $state slew $i load $j]
                foreach {output sense} [dict get $test outputs] {
                    foreach edge {rise fall} {
                        set value [expr {$base + $i * 1e-11 + $j * 1e-12 + ($edge eq "rise" ? 5e-13 : 0)}]
                        foreach {kind share} [expr {$state eq $missing ? {transition 0.5} : {delay 1 transition 0.5}}] {
                            dict set measurements m[incr n] [list [expr {$value * $share}] \
                                [dict merge $record [dict create output $output sense $sense edge $edge kind $kind]]]
                        }
                    }
                }
                foreach edge {rise fall} {
                    dict set measurements m[incr n] [list [expr {-$base * 1e-4}] [dict merge $record [dict create kind supply_charge edge $edge]]]
                    foreach pin [list $input ${input}_N] {
                        dict set measurements m[incr n] [list 2e-15 [dict merge $record [dict create kind input_charge pin $pin edge $edge]]]
                    }
                }
            }
        }
    }
    set limits [dict create corner ss_100C_1v60 $cell {X 0.1 X_N 0.1}]
    set status [catch {liberty::text [library::corner tt_025C_1v80] $measurements $limits} text]
    lassign $saved library::cells library::root
    if {$status} {
        error $text
    }
    return $text
}

# Each timing and internal power group of an output of the first cell of
# a Liberty text: its related pin, sense and when, and the first values of
# its two tables.
proc output_groups {text output kind} {
    source [file join $::root char parse.tcl]
    set cell [lindex [parse::groups [lindex [parse::liberty $text] 0 3] cell] 0 3]
    foreach pin [parse::groups $cell pin] {
        if {[lindex $pin 2] ne $output} {
            continue
        }
        set found {}
        foreach group [parse::groups [lindex $pin 3] $kind] {
            set body [lindex $group 3]
            set row [list [parse::attribute $body related_pin]]
            if {$kind eq "timing"} {
                lappend row [parse::attribute $body timing_sense]
            }
            lappend row [expr {[catch {parse::attribute $body when} when] ? "" : $when}]
            foreach table [expr {$kind eq "timing" ? {cell_rise cell_fall} : {rise_power fall_power}}] {
                lappend row [lindex [parse::numbers [parse::attribute [lindex [parse::groups $body $table] 0 3] values]] 0]
            }
            lappend found $row
        }
        return $found
    }
    error "no output $output"
}

test char-14.1 {a dual-rail xor2 is tested in both states of the other pair with both senses, and has no hidden test} -body {
    set description [library::cell dcvs_xor2_1]
    list [lmap test [arcs::tests $description] {list [dict get $test input] [dict get $test state] [dict get $test outputs]}] \
        [arcs::hidden $description]
} -result {{{A {B 0} {X positive_unate X_N negative_unate}} {A {B 1} {X negative_unate X_N positive_unate}} {B {A 0} {X positive_unate X_N negative_unate}} {B {A 1} {X negative_unate X_N positive_unate}}} {}}

test char-14.2 {each arc of an xor2 holds its own side state under its when, whichever state is slower} -body {
    list [output_groups [xor_library 1e-10] X timing] [output_groups [xor_library -0.5e-10] X timing]
} -result {{{A positive_unate !B&B_N 0.100500 0.100000} {A_N negative_unate !B&B_N 0.100500 0.100000} {A negative_unate B&!B_N 0.200500 0.200000} {A_N positive_unate B&!B_N 0.200500 0.200000} {B positive_unate !A&A_N 0.100500 0.100000} {B_N negative_unate !A&A_N 0.100500 0.100000} {B negative_unate A&!A_N 0.200500 0.200000} {B_N positive_unate A&!A_N 0.200500 0.200000}} {{A positive_unate !B&B_N 0.100500 0.100000} {A_N negative_unate !B&B_N 0.100500 0.100000} {A negative_unate B&!B_N 0.050500 0.050000} {A_N positive_unate B&!B_N 0.050500 0.050000} {B positive_unate !A&A_N 0.100500 0.100000} {B_N negative_unate !A&A_N 0.100500 0.100000} {B negative_unate A&!A_N 0.050500 0.050000} {B_N positive_unate A&!A_N 0.050500 0.050000}}}

test char-14.3 {each internal power group of an xor2 output holds the energy of its own side state, whichever is larger} -body {
    set result {}
    foreach step {1e-10 -0.5e-10} {
        set groups [output_groups [xor_library $step] X_N internal_power]
        lappend result [lmap group $groups {lrange $group 0 1}]
        foreach {low high} $groups {
            lappend result [expr {[lindex $high 2] > [lindex $low 2]}] [expr {[lindex $high 3] > [lindex $low 3]}]
        }
    }
    set result
} -result {{{A !B&B_N} {A B&!B_N} {B !A&A_N} {B A&!A_N}} 1 1 1 1 {{A !B&B_N} {A B&!B_N} {B !A&A_N} {B A&!A_N}} 0 0 0 0}

test char-14.4 {the Liberty writer fails on an xor2 without the delays of one side state} -body {
    list [catch {xor_library 1e-10 {B 1}} first] $first [catch {xor_library 1e-10 {A 0}} second] $second
} -result {1 {table has no point at slew 0, load 0} 1 {table has no point at slew 0, load 0}}

test char-14.5 {the delays of A of the built dcvs_xor2_1 in both states of B lie within 2 % of a separate run, each in the arc of its sense and when} -body {
    set library [read_file [file join $root build lib cecasc__tt_025C_1v80.lib]]
    set output [run_case xor2_arcs.sp {} dcvs_xor2_1]
    set errors {}
    foreach {output_pin sense when rise fall} {
        X positive_unate !B&B_N low_x_rise low_x_fall
        X negative_unate B&!B_N high_x_rise high_x_fall
        X_N negative_unate !B&B_N low_xn_rise low_xn_fall
        X_N positive_unate B&!B_N high_xn_rise high_xn_fall
    } {
        foreach table {cell_rise cell_fall} name [list $rise $fall] {
            set value [lindex [arc_table $library dcvs_xor2_1 $output_pin A $table $sense $when] 24]
            set separate [expr {[printed $output $name] * 1e9}]
            if {abs($value / $separate - 1) > 0.02} {
                lappend errors "$output_pin $sense when $when $table: $value ns against $separate ns"
            }
        }
    }
    set errors
} -result {}

cleanupTests
