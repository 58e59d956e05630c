source [file join [file dirname [info script]] common.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set tech_lef [file join $flow_home platforms sky130hs lef sky130_fd_sc_hs.tlef]
set cases [file join $root tests cases block]
foreach part {wire_length core_size timing_report} {
    source [file join $root block $part.tcl]
}
foreach part {library parse ladder interpolate} {
    source [file join $root char $part.tcl]
}

# copy of what the block flow, the function run and the timing run read
proc block_copy {} {
    set copy [makeDirectory block_[clock clicks]]
    foreach item {block lef lib verilog char} {
        file copy [file join $::root $item] $copy
    }
    return $copy
}

# runs the flow of a copy: {exit-status output}
proc flow_copy {copy} {
    set status [catch {exec env FLOW_HOME=$::flow_home openroad -exit -no_init -no_splash -threads 1 \
        [file join $copy block flow.tcl] 2>@1} output]
    return [list $status $output]
}

# the first line of a step's own message, with the copy's path as COPY
proc step_message {step output copy} {
    if {![regexp -line "^$step: .*\$" $output message]} {
        return "no $step message in: [string range $output end-300 end]"
    }
    return [string map [list $copy COPY] $message]
}

proc flow_message {output copy} {
    return [step_message flow $output $copy]
}

# a report figure of a copy's or the build's report
proc report_value {report name} {
    if {![regexp -line "^$name (.+)\$" $report -> value]} {
        error "the report has no $name"
    }
    return $value
}

# merges a DEF of tests/cases/block with the built GDS of the named cells
proc merge_case {def gds_cells {top row_slice}} {
    set lef [list $::tech_lef [file join $::root lef cecasc_site.lef]]
    foreach cell {tap_1 dcvs_spl_1 fill_1} {
        lappend lef [file join $::root lef $cell.lef]
    }
    set gds {}
    foreach cell $gds_cells {
        lappend gds [file join $::root build gds $cell.gds]
    }
    set out [file join [configure -tmpdir] merged_[clock clicks].gds]
    set status [catch {exec $::python [file join $::root block merge_gds.py] \
        --def [file join $::cases $def] --top $top --map [file join $::root block sky130.map] \
        --lef {*}$lef --gds {*}$gds --out $out 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string map [list $::root ROOT] [string trim $output]] $out]
}

# Routed length of the signal nets of a DEF, from the centre lines of its
# wires. A via's name may stand between two points of a wire, as the DEF
# that OpenROAD writes after extraction has it.
proc def_wire_length {def} {
    set text [read_file $def]
    if {![regexp {\nNETS \d+ ;(.*)\nEND NETS} $text -> nets]} {
        error "$def has no NETS section"
    }
    set total 0
    foreach {-> wire} [regexp -all -inline {(?:ROUTED|NEW)\s+\S+((?:\s*(?:\(\s*[-\d*]+\s+[-\d*]+(?:\s+\d+)?\s*\)|(?!NEW\M)[A-Za-z]\w*))+)} $nets] {
        set previous {}
        foreach {-> x y} [regexp -all -inline {\(\s*([-\d*]+)\s+([-\d*]+)(?:\s+\d+)?\s*\)} $wire] {
            if {[llength $previous]} {
                lassign $previous px py
                if {$x eq "*"} { set x $px }
                if {$y eq "*"} { set y $py }
                incr total [expr {abs($x - $px) + abs($y - $py)}]
            }
            set previous [list $x $y]
        }
    }
    return [expr {$total / 1000.0}]
}

test block-1.1 {the flow fails on a missing cell LEF and names it} -body {
    set copy [block_copy]
    file delete [file join $copy lef dcvs_spl_4.lef]
    lassign [flow_copy $copy] status output
    list $status [flow_message $output $copy]
} -result {1 {flow: no LEF for cell dcvs_spl_4, expected COPY/lef/dcvs_spl_4.lef}}

test block-1.2 {the flow fails on a missing LEF of a cell that it places itself} -body {
    set copy [block_copy]
    file delete [file join $copy lef fill_2.lef]
    lassign [flow_copy $copy] status output
    list $status [flow_message $output $copy]
} -result {1 {flow: no LEF for cell fill_2, expected COPY/lef/fill_2.lef}}

test block-1.3 {the flow fails on a missing site LEF} -body {
    set copy [block_copy]
    file delete [file join $copy lef cecasc_site.lef]
    lassign [flow_copy $copy] status output
    list $status [flow_message $output $copy]
} -result {1 {flow: missing file COPY/lef/cecasc_site.lef}}

test block-1.4 {the flow fails without FLOW_HOME} -body {
    set copy [block_copy]
    set status [catch {exec env -u FLOW_HOME openroad -exit -no_init -no_splash \
        [file join $copy block flow.tcl] 2>@1} output]
    list $status [flow_message $output $copy]
} -result {1 {flow: FLOW_HOME is not set}}

test block-1.5 {the flow fails on a missing Liberty} -body {
    set copy [block_copy]
    file delete [file join $copy lib cecasc__tt_025C_1v80.lib]
    lassign [flow_copy $copy] status output
    list $status [flow_message $output $copy]
} -result {1 {flow: missing file COPY/lib/cecasc__tt_025C_1v80.lib}}

# At a utilisation of 0.50 the logic cells alone fill the density of 0.5,
# and the taps take free area, so that no netlist fits.
test block-1.6 {the flow stops when global placement cannot keep its density} -body {
    set copy [block_copy]
    set path [file join $copy block floorplan.tcl]
    set text [read_file $path]
    if {![regsub -line {^set utilisation 0\.40$} $text {set utilisation 0.50} text]} {
        error "floorplan.tcl sets no utilisation of 0.40"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    lassign [flow_copy $copy] status output
    list $status [flow_message $output $copy]
} -result {1 {flow: global placement cannot keep the density 0.5, the core is too small for the cells}}

test block-1.8 {the flow fails on missing extraction rules} -body {
    set copy [block_copy]
    set fake_home [makeDirectory flow_home_[clock clicks]]
    set platform [file join $fake_home platforms sky130hs]
    file mkdir $platform
    foreach item [glob -directory [file join $::flow_home platforms sky130hs] *] {
        if {[file tail $item] ne "rcx_patterns.rules"} {
            file link -symbolic [file join $platform [file tail $item]] $item
        }
    }
    set status [catch {exec env FLOW_HOME=$fake_home openroad -exit -no_init -no_splash -threads 1 \
        [file join $copy block flow.tcl] 2>@1} output]
    list $status [string map [list $fake_home FLOW_HOME] [flow_message $output $copy]]
} -result {1 {flow: missing file FLOW_HOME/platforms/sky130hs/rcx_patterns.rules}}

test block-2.1 {a DEF whose cells all have GDS merges, and no cell is empty} -body {
    lassign [merge_case row_slice.def {tap_1 dcvs_spl_1 fill_1}] status output out
    set cells [exec $python -c "import klayout.db as db, sys
layout = db.Layout()
layout.read(sys.argv\[1\])
print(' '.join(sorted(f'{c.name}:{int(not c.is_empty())}' for c in layout.each_cell())))" $out]
    file delete $out
    list $status $cells
} -result {0 {dcvs_spl_1:1 fill_1:1 row_slice:1 tap_1:1}}

test block-2.2 {the merge fails on a cell with no GDS and names it} -body {
    lrange [merge_case row_slice.def {tap_1 dcvs_spl_1}] 0 1
} -result {1 {merge_gds: no GDS for cell fill_1}}

test block-2.3 {the merge names every cell with no GDS} -body {
    lrange [merge_case row_slice.def {dcvs_spl_1}] 0 1
} -result {1 {merge_gds: no GDS for cell fill_1, tap_1}}

test block-2.4 {the merge fails on a missing DEF} -body {
    lrange [merge_case nofile.def {tap_1 dcvs_spl_1 fill_1}] 0 1
} -result {1 {merge_gds: missing file ROOT/tests/cases/block/nofile.def}}

test block-2.5 {the merge fails on a DEF cut short} -body {
    lassign [merge_case garbled.def {tap_1 dcvs_spl_1 fill_1}] status output
    list $status [string match "merge_gds: cannot read ROOT/tests/cases/block/garbled.def: *" $output]
} -result {1 1}

test block-2.6 {the merge fails when the DEF holds another design} -body {
    lrange [merge_case row_slice.def {tap_1 dcvs_spl_1 fill_1} eqcmp8] 0 1
} -result {1 {merge_gds: ROOT/tests/cases/block/row_slice.def has no design eqcmp8}}

test block-3.1 {the wire length total adds the layer lines} -body {
    wire_length_total "\[INFO GRT-0279\] Detailed route wire length by layer:
Layer    Wire length  Percentage
--------------------------------
met1       96.67um    18%
met2      309.94um    60%
met3      106.59um    20%
--------------------------------"
} -result 513.2

test block-3.2 {an unread line of the wire length report fails} -body {
    wire_length_total "Layer    Wire length  Percentage
--------------------------------
met1       96.67um    18%
met2      309.94 um   60%
--------------------------------"
} -returnCodes error -result {unread line of the wire length report: met2      309.94 um   60%}

test block-3.3 {a wire length report with no layer fails} -body {
    wire_length_total "Layer    Wire length  Percentage
--------------------------------
--------------------------------"
} -returnCodes error -result {the wire length report gives no layer}

test block-3.4 {an empty wire length report fails} -body {
    wire_length_total ""
} -returnCodes error -result {the wire length report gives no layer}

test block-3.5 {the reported wire length agrees within 2 % with the centre lines of the built DEF} -body {
    set report [read_file [file join $root build block eqcmp8.rpt]]
    regexp -line {^wire_length_um ([\d.]+)$} $report -> reported
    set counted [def_wire_length [file join $root build block eqcmp8.def]]
    list [expr {$counted > 0}] [expr {abs($reported - $counted) <= 0.02 * $counted}]
} -result {1 1}

test block-3.6 {the reported cell area and utilisation agree with the instance counts and LEF sizes} -body {
    set report [read_file [file join $root build block eqcmp8.rpt]]
    set area 0.0
    foreach {-> cell count} [regexp -all -inline -line {^instances (\S+) (\d+)$} $report] {
        if {![string match fill_* $cell]} {
            set width [lindex [regexp -inline {SIZE\s+([\d.]+)} [read_file [file join $root lef $cell.lef]]] 1]
            set area [expr {$area + $count * $width * $template::row_height}]
        }
    }
    regexp -line {^cell_area_um2 ([\d.]+)$} $report -> reported_area
    regexp -line {^core_area_um2 ([\d.]+)$} $report -> core_area
    regexp -line {^utilisation ([\d.]+)$} $report -> utilisation
    list [expr {abs($reported_area - $area) < 0.1}] [expr {abs($utilisation - $area / $core_area) < 0.001}]
} -result {1 1}

test block-3.7 {the built DEF places every logic cell of the netlist} -body {
    set text [read_file [file join $root build block eqcmp8.def]]
    regexp {\nCOMPONENTS \d+ ;(.*)\nEND COMPONENTS} $text -> components
    set counts [dict create]
    foreach {-> master} [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $components] {
        if {![string match tap_* $master] && ![string match fill_* $master]} {
            dict incr counts $master
        }
    }
    lsort -stride 2 -index 0 $counts
} -result {dcvs_and2_1 4 dcvs_and2_2 2 dcvs_and2_4 1 dcvs_spl_1 16 dcvs_spl_2 2 dcvs_spl_4 1 dcvs_xor2_1 15 dcvs_xor2_2 1}

test block-3.8 {the and2 tree of the built DEF takes level 1 with swapped rails and the upper levels straight} -body {
    set text [read_file [file join $root build block eqcmp8.def]]
    regexp {\nNETS \d+ ;(.*)\nEND NETS} $text -> nets
    set pins [dict create]
    foreach {-> net connections} [regexp -all -inline -line {^\s*-\s+(\S+)((?:\s+\(\s*\S+\s+\S+\s*\))+)} $nets] {
        foreach {-> instance pin} [regexp -all -inline {\(\s*(\S+)\s+(\S+)\s*\)} $connections] {
            if {[string match match_* $instance]} {
                dict set pins $instance $pin $net
            }
        }
    }
    set result {}
    foreach instance [lsort [dict keys $pins]] {
        lappend result $instance [join [lsort -stride 2 -index 0 [dict get $pins $instance]]]
    }
    set result
} -result [list \
    match_0 {A differ_n[0] A_N differ[0] B differ_n[1] B_N differ[1] X level_1[0] X_N level_1_n[0]} \
    match_01 {A level_1[0] A_N level_1_n[0] B level_1[1] B_N level_1_n[1] X level_2[0] X_N level_2_n[0]} \
    match_1 {A differ_n[2] A_N differ[2] B differ_n[3] B_N differ[3] X level_1[1] X_N level_1_n[1]} \
    match_2 {A differ_n[4] A_N differ[4] B differ_n[5] B_N differ[5] X level_1[2] X_N level_1_n[2]} \
    match_23 {A level_1[2] A_N level_1_n[2] B level_1[3] B_N level_1_n[3] X level_2[1] X_N level_2_n[1]} \
    match_3 {A differ_n[6] A_N differ[6] B differ_n[7] B_N differ[7] X level_1[3] X_N level_1_n[3]} \
    match_all {A level_2[0] A_N level_2_n[0] B level_2[1] B_N level_2_n[1] X eq X_N eq_n}]

test block-3.9 {the built SPEF holds a net with its connections for each signal net of the built DEF} -body {
    set spef [read_file [file join $root build block eqcmp8.spef]]
    set def [read_file [file join $root build block eqcmp8.def]]
    regexp {\nNETS (\d+) ;} $def -> def_nets
    set nets [regexp -all -inline {\*D_NET [^\n]*\n\*CONN\n} $spef]
    set spef_nets [regexp -all {\*D_NET } $spef]
    list [regexp -line {^\*DESIGN "eqcmp8"$} $spef] [expr {$def_nets > 0}] \
        [expr {$spef_nets == $def_nets}] [expr {[llength $nets] == $def_nets}]
} -result {1 1 1 1}

# runs the function run of a copy: {exit-status output}
proc function_copy {copy} {
    set status [catch {exec tclsh [file join $copy block function.tcl] 2>@1} output]
    return [list $status $output]
}

test block-4.1 {the function run passes on eqcmp8 and counts its checks} -body {
    set copy [block_copy]
    lassign [function_copy $copy] status output
    list $status $output [read_file [file join $copy build block function.txt]]
} -result {0 {eqcmp8 function: 784 checks passed} {checks 784 failed 0
}}

test block-4.2 {the function run fails when one rail of a pair in the tree is miswired} -body {
    set copy [block_copy]
    apply_patch $copy block_rail_miswired.patch
    lassign [function_copy $copy] status output
    list $status [string match "function: * checks failed, see COPY/build/block/function.log" [step_message function $output $copy]] \
        [file exists [file join $copy build block function.txt]]
} -result {1 1 0}

test block-4.3 {the function run fails when the two rails of a pair are swapped} -body {
    set copy [block_copy]
    apply_patch $copy block_pair_swapped.patch
    lassign [function_copy $copy] status output
    list $status [string match "function: * checks failed, see COPY/build/block/function.log" [step_message function $output $copy]] \
        [regexp -line {^FAIL eq and eq_n at } $output]
} -result {1 1 1}

test block-4.4 {the function run fails on a missing model and names it} -body {
    set copy [block_copy]
    file delete [file join $copy verilog dcvs_and2_4.v]
    lassign [function_copy $copy] status output
    list $status [step_message function $output $copy]
} -result {1 {function: no model for cell dcvs_and2_4, expected COPY/verilog/dcvs_and2_4.v}}

test block-4.5 {the function run fails on a missing testbench} -body {
    set copy [block_copy]
    file delete [file join $copy block eqcmp8_tb.v]
    lassign [function_copy $copy] status output
    list $status [step_message function $output $copy]
} -result {1 {function: missing file COPY/block/eqcmp8_tb.v}}

test block-4.6 {a check at 1 ns, before the slowest path of the models settles, fails on outputs that move after it} -body {
    set copy [block_copy]
    set path [file join $copy block eqcmp8_tb.v]
    set text [read_file $path]
    if {![regsub -line {^(\s*localparam settle =) 5;$} $text {\1 1;} text]} {
        error "the testbench sets no settling time of 5 ns"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    lassign [function_copy $copy] status output
    list $status [regexp -line {^FAIL output after settling at } $output]
} -result {1 1}

test block-4.7 {the function run fails on a bench that gives no count of checks} -body {
    set copy [block_copy]
    set path [file join $copy block eqcmp8_tb.v]
    set text [read_file $path]
    if {![regsub -line {^\s*\$display\("eqcmp8_tb: .*$} $text {} text]} {
        error "the testbench prints no count of checks"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    lassign [function_copy $copy] status output
    list $status [step_message function $output $copy]
} -result {1 {function: the bench gives no count of checks, see COPY/build/block/function.log}}

test block-5.1 {a cell area that fills its sites exactly takes no further site} -body {
    # 7 rows of 3330 and 49 sites of 480, a square core, at a utilisation of 0.5
    core_size [expr {7 * 3330 * 49 * 480 / 2}] 0.5 480 3330
} -result {49 7}

test block-5.2 {a cell area one unit past whole sites takes one more site} -body {
    core_size [expr {7 * 3330 * 49 * 480 / 2 + 1}] 0.5 480 3330
} -result {50 7}

test block-5.3 {the rows round to the nearest whole number of the square core's side} -body {
    # sides of 2.49 and 2.51 rows
    set below [expr {(2.49 * 3330) ** 2}]
    set above [expr {(2.51 * 3330) ** 2}]
    list [lindex [core_size $below 1.0 480 3330] 1] [lindex [core_size $above 1.0 480 3330] 1]
} -result {2 3}

test block-5.4 {a core is at least one row high} -body {
    core_size 1 1.0 480 3330
} -result {1 1}

test block-5.5 {a cell area of zero fails} -body {
    core_size 0 0.4 480 3330
} -returnCodes error -result {cell area 0 is not positive}

test block-5.6 {a utilisation just past 1 fails} -body {
    core_size 1000000 1.01 480 3330
} -returnCodes error -result {utilisation 1.01 is not above 0 and at most 1}

test block-5.7 {a utilisation of zero fails} -body {
    core_size 1000000 0 480 3330
} -returnCodes error -result {utilisation 0 is not above 0 and at most 1}

test block-5.8 {a garbled cell area fails} -body {
    core_size 12x 0.4 480 3330
} -returnCodes error -result {cell area 12x is not positive}

test block-5.9 {the built core is the one that the rule gives for the netlist's cell area, inside a margin of six sites and one row} -body {
    set report [read_file [file join $root build block eqcmp8.rpt]]
    set area 0
    foreach {-> cell count} [regexp -all -inline -line {^instances (\S+) (\d+)$} $report] {
        if {![string match fill_* $cell] && ![string match tap_* $cell]} {
            set width [lindex [regexp -inline {SIZE\s+([\d.]+)} [read_file [file join $root lef $cell.lef]]] 1]
            incr area [expr {$count * round($width * 1000) * round($template::row_height * 1000)}]
        }
    }
    set text [read_file [file join $root block floorplan.tcl]]
    regexp -line {^set utilisation ([\d.]+)$} $text -> utilisation
    lassign [core_size $area $utilisation 480 3330] sites rows
    set core [format "%.2f x %.2f" [expr {$sites * 0.48}] [expr {$rows * 3.33}]]
    set die [format "%.2f x %.2f" [expr {$sites * 0.48 + 2 * 6 * 0.48}] [expr {($rows + 2) * 3.33}]]
    list [expr {[report_value $report core_um] eq $core}] [expr {[report_value $report die_um] eq $die}] \
        [expr {[report_value $report rows] == $rows}]
} -result {1 1 1}

# runs the timing run of a copy that holds the built block: {exit-status output}
proc timing_copy {copy} {
    file mkdir [file join $copy build block]
    foreach extension {odb spef} {
        set built [file join $::root build block eqcmp8.$extension]
        if {![file exists [file join $copy build block eqcmp8.$extension]]} {
            file copy $built [file join $copy build block]
        }
    }
    set status [catch {exec openroad -exit -no_init -no_splash -threads 1 [file join $copy block timing.tcl] 2>@1} output]
    return [list $status $output]
}

# a file of a copy cut to its first characters
proc cut_file {path length} {
    set text [read_file $path]
    set handle [open $path w]
    puts -nonewline $handle [string range $text 0 $length-1]
    close $handle
}

set worst_path [read_file [file join $cases worst_path.rpt]]

test block-6.1 {the timing path of a report gives its ends, arrival and cell arcs} -body {
    timing_path $worst_path
} -result {startpoint {b[2]} endpoint level arrival 0.4006 arcs {{instance split_b_2 cell dcvs_spl_1 from A to X_N edge v slew 0.2803 load 0.0040 delay 0.1500} {instance match_2 cell dcvs_and2_1 from B to X_N edge ^ slew 0.0311 load 0.0022 delay 0.2500}}}

test block-6.2 {an unread line of a timing report fails} -body {
    timing_path [string map {{match_2/X_N (dcvs_and2_1)} {match_2/X_N dcvs_and2_1}} $worst_path]
} -returnCodes error -result {unread line of the timing report: 0.0022    0.0205    0.2500    0.4005 ^ match_2/X_N dcvs_and2_1}

test block-6.3 {a timing report without a data arrival time fails} -body {
    timing_path [regsub -all -line {^.*data arrival time$} $worst_path {}]
} -returnCodes error -result {the timing report has no data arrival time}

test block-6.4 {a timing report cut before its arrival time fails} -body {
    timing_path [string range $worst_path 0 [string first "data arrival" $worst_path]-40]
} -returnCodes error -result {the timing report has no data arrival time}

test block-6.5 {a timing report without columns fails} -body {
    timing_path [string map {Cap Load} $worst_path]
} -returnCodes error -result {the timing report has no columns Cap, Slew, Delay and Time}

test block-6.6 {a report of no path fails} -body {
    timing_path "No paths found.\n"
} -returnCodes error -result {the timing report has no startpoint}

test block-6.7 {an empty timing report fails} -body {
    timing_path ""
} -returnCodes error -result {the timing report has no startpoint}

test block-6.8 {a timing report whose last pin does not arrive at the arrival time fails} -body {
    timing_path [string map {{0.4006 ^ level (out)} {0.4007 ^ level (out)}} $worst_path]
} -returnCodes error -result {the last pin of the timing report arrives at 0.4007, not at the data arrival time 0.4006}

test block-6.9 {a timing report with an output pin without its load fails} -body {
    timing_path [string map {{   0.0022    0.0205} {             0.0205}} $worst_path]
} -returnCodes error -result {the timing report gives no load on match_2/X_N}

test block-6.10 {the timing run fails on a missing Liberty} -body {
    set copy [block_copy]
    file delete [file join $copy lib cecasc__ss_100C_1v60.lib]
    lassign [timing_copy $copy] status output
    list $status [step_message timing $output $copy]
} -result {1 {timing: missing file COPY/lib/cecasc__ss_100C_1v60.lib}}

test block-6.11 {the timing run fails on a missing SPEF} -body {
    set copy [block_copy]
    file mkdir [file join $copy build block]
    file copy [file join $root build block eqcmp8.odb] [file join $copy build block]
    set status [catch {exec openroad -exit -no_init -no_splash -threads 1 [file join $copy block timing.tcl] 2>@1} output]
    list $status [step_message timing $output $copy]
} -result {1 {timing: missing file COPY/build/block/eqcmp8.spef}}

test block-6.12 {the timing run fails on a SPEF cut short} -body {
    set copy [block_copy]
    file mkdir [file join $copy build block]
    file copy [file join $root build block eqcmp8.spef] [file join $copy build block]
    cut_file [file join $copy build block eqcmp8.spef] 3000
    lassign [timing_copy $copy] status output
    list $status [regexp {STA-\d+} $output] [file exists [file join $copy build block timing.txt]]
} -result {1 1 0}

test block-6.13 {the timing run fails on a Liberty cut short} -body {
    set copy [block_copy]
    cut_file [file join $copy lib cecasc__tt_025C_1v80.lib] 20000
    lassign [timing_copy $copy] status output
    list $status [file exists [file join $copy build block timing.txt]]
} -result {1 0}

# The cell delays of a path, each from its arc's table in the Liberty at
# the reported input slew and load.
proc liberty_sum {path liberty} {
    set tree [ladder::liberty $liberty]
    set sum 0.0
    set input_edge ""
    foreach arc [dict get $path arcs] {
        dict with arc {}
        set type [expr {$edge eq "^" ? "cell_rise" : "cell_fall"}]
        set table [liberty_table $tree $cell $from $to $input_edge $edge $type]
        set points {}
        set i 0
        foreach row [dict get $table rows] {
            set j 0
            foreach value $row {
                dict set points [list $i $j] $value
                incr j
            }
            incr i
        }
        set sum [expr {$sum + [bilinear $points [dict get $table slews] [dict get $table loads] $slew $load]}]
        set input_edge $edge
    }
    return $sum
}

# The table of an arc of a cell. Where a pin has arcs of both senses to an
# output, as an exclusive-or has, the input edge picks the sense.
proc liberty_table {tree cell from to input_edge output_edge type} {
    set found {}
    foreach group [parse::groups [lindex $tree 0 3] cell] {
        if {[lindex $group 2] ne $cell} {
            continue
        }
        foreach pin [parse::groups [lindex $group 3] pin] {
            if {[lindex $pin 2] ne $to} {
                continue
            }
            foreach timing [parse::groups [lindex $pin 3] timing] {
                set body [lindex $timing 3]
                if {[parse::attribute $body related_pin] eq $from} {
                    lappend found $body
                }
            }
        }
    }
    if {![llength $found]} {
        error "the library has no arc of $cell from $from to $to"
    }
    if {[llength $found] > 1} {
        if {$input_edge eq ""} {
            error "$cell has [llength $found] arcs from $from to $to and the path gives no input edge"
        }
        set sense [expr {$input_edge eq $output_edge ? "positive_unate" : "negative_unate"}]
        set found [lmap body $found {
            expr {[parse::attribute $body timing_sense] eq $sense ? $body : [continue]}
        }]
        if {[llength $found] != 1} {
            error "$cell has [llength $found] arcs of $sense from $from to $to"
        }
    }
    return [ladder::table [lindex $found 0] $type]
}

test block-6.14 {the worst path at tt lies within 2 % of the sum of the Liberty delays of its arcs} -body {
    set path [timing_path [read_file [file join $root build block timing_tt_025C_1v80.rpt]]]
    set sum [liberty_sum $path [file join $root lib cecasc__tt_025C_1v80.lib]]
    set arrival [dict get $path arrival]
    list [expr {[llength [dict get $path arcs]] >= 2}] [expr {abs($arrival - $sum) <= 0.02 * $sum}]
} -result {1 1}

# The tables give 0.0651 ns for the fall of X_N of dcvs_spl_1 from A at
# 0.2803 ns and 4.0 fF, and 0.1001 ns for the rise of X_N of dcvs_and2_1
# from B at 0.0311 ns and 2.2 fF.
test block-6.15 {the sum of the Liberty delays of the report case is the sum of its two table values} -body {
    format %.4f [liberty_sum [timing_path $worst_path] [file join $root lib cecasc__tt_025C_1v80.lib]]
} -result 0.1652

test block-6.16 {the timing run gives one line for each corner, and ss is slower than tt} -body {
    set lines [split [string trim [read_file [file join $root build block timing.txt]]] \n]
    set figures {}
    foreach line $lines {
        if {![regexp {^(\S+) worst_path_ns ([\d.]+) from \S+ to \S+$} $line -> corner delay]} {
            error "unread line of timing.txt: $line"
        }
        dict set figures $corner $delay
    }
    list [dict keys $figures] [expr {[dict get $figures ss_100C_1v60] > [dict get $figures tt_025C_1v80]}]
} -result {{tt_025C_1v80 ss_100C_1v60} 1}

cleanupTests
