source [file join [file dirname [info script]] common.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set tech_lef [file join $flow_home platforms sky130hs lef sky130_fd_sc_hs.tlef]
set cases [file join $root tests cases block]
source [file join $root block wire_length.tcl]

# copy of what the block flow reads
proc block_copy {} {
    set copy [makeDirectory block_[clock clicks]]
    foreach item {block lef} {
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

proc flow_message {output copy} {
    if {![regexp -line {^flow: .*$} $output message]} {
        return "no flow message in: [string range $output end-300 end]"
    }
    return [string map [list $copy COPY] $message]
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

# routed length of the signal nets of a DEF, from the centre lines of its wires
proc def_wire_length {def} {
    set text [read_file $def]
    if {![regexp {\nNETS \d+ ;(.*)\nEND NETS} $text -> nets]} {
        error "$def has no NETS section"
    }
    set total 0
    foreach {-> wire} [regexp -all -inline {(?:ROUTED|NEW)\s+\S+((?:\s*\(\s*[-\d*]+\s+[-\d*]+(?:\s+\d+)?\s*\))+)} $nets] {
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
} -result {dcvs_and2_1 4 dcvs_and2_2 2 dcvs_and2_4 1 dcvs_spl_1 16 dcvs_spl_2 2 dcvs_spl_4 1}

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
    match_0 {A a_out_n[0] A_N a_out[0] B b_out_n[0] B_N b_out[0] X level_1[0] X_N level_1_n[0]} \
    match_01 {A level_1[0] A_N level_1_n[0] B level_1[1] B_N level_1_n[1] X level_2[0] X_N level_2_n[0]} \
    match_1 {A a_out_n[1] A_N a_out[1] B b_out_n[1] B_N b_out[1] X level_1[1] X_N level_1_n[1]} \
    match_2 {A a_out_n[2] A_N a_out[2] B b_out_n[2] B_N b_out[2] X level_1[2] X_N level_1_n[2]} \
    match_23 {A level_1[2] A_N level_1_n[2] B level_1[3] B_N level_1_n[3] X level_2[1] X_N level_2_n[1]} \
    match_3 {A a_out_n[3] A_N a_out[3] B b_out_n[3] B_N b_out[3] X level_1[3] X_N level_1_n[3]} \
    match_all {A level_2[0] A_N level_2_n[0] B level_2[1] B_N level_2_n[1] X eq X_N eq_n}]

# Runs the gate-level testbench on a netlist with the committed Verilog
# models: {exit-status last-line}. A missing simulator is an error.
proc gate_level {netlist} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set folder [makeDirectory gate_level_[clock clicks]]
    set models [lsort [glob [file join $::root verilog *.v]]]
    exec iverilog -g2005 -o [file join $folder sim] [file join $::cases eqcmp8_tb.v] $netlist {*}$models
    set status [catch {exec vvp -n [file join $folder sim]} output]
    set lines [split [string trim $output] \n]
    set verdict [lindex [lsearch -all -inline -regexp $lines {^(PASS|FAIL)$}] end]
    return [list $status $verdict]
}

test block-4.1 {eqcmp8 gives the splitters' rails and eq of the and2 tree for every value of a and b} -body {
    gate_level [file join $root block eqcmp8.v]
} -result {0 PASS}

test block-4.2 {the gate-level run fails when one rail of a pair in the tree is miswired} -body {
    set copy [block_copy]
    apply_patch $copy block_rail_miswired.patch
    gate_level [file join $copy block eqcmp8.v]
} -result {0 FAIL}

cleanupTests
