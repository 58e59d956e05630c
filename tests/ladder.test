source [file join [file dirname [info script]] common.tcl]
foreach part {library parse ladder} {
    source [file join $root char $part.tcl]
}

set cases [file join $root tests cases ladder]

# the violations of a case as lines
proc case_lines {name family} {
    return [lmap violation [ladder::check [file join $::cases $name.lib] $family] {ladder::line $violation}]
}

# the violations of limit.lib with a max_capacitance of X of dcvs_spl_1
proc limit_lines {limit} {
    set text [string map [list LIMIT $limit] [read_file [file join $::cases limit.lib]]]
    return [lmap violation [ladder::violations [parse::liberty $text] dcvs_spl] {ladder::line $violation}]
}

# the ladder of families in both committed libraries, with the worst point of each
proc library_ladder {families} {
    set errors {}
    foreach corner $library::corners {
        set path [file join $::root lib cecasc__$corner.lib]
        foreach family $families {
            set violations [ladder::check $path $family]
            if {[llength $violations]} {
                lappend errors "$family $corner: [llength $violations] points, worst [ladder::line [ladder::worst $violations]]"
            }
        }
    }
    return $errors
}

test ladder-1.1 {each drive of the splitters and of dcvs_and2 is faster than the next lower one in both libraries} -body {
    library_ladder {dcvs_spl dcvs_and2}
} -result {}

test ladder-1.2 {dcvs_xor2_2 is faster than dcvs_xor2_1 in both libraries} -body {
    library_ladder {dcvs_xor2}
} -result {}

test ladder-1.3 {every family of the ladder is judged in both libraries} -body {
    lsort [dict keys $ladder::families]
} -result {dcvs_and2 dcvs_spl dcvs_xor2}

test ladder-2.1 {hand-made families whose ladder holds pass} -body {
    list [case_lines spl dcvs_spl] [case_lines and2 dcvs_and2]
} -result {{} {}}

test ladder-2.2 {a drive 4 slower than drive 2 at one point fails there} -body {
    case_lines spl_4_slower dcvs_spl
} -result {{dcvs_spl_4 against dcvs_spl_2, tt_025C_1v80, A to X cell_rise, slew 10 ps, load 16 fF: 130.000 ps against 115.000 ps}}

test ladder-2.3 {a drive 1 faster than drive 2 at one point fails there} -body {
    case_lines and2_1_faster dcvs_and2
} -result {{dcvs_and2_2 against dcvs_and2_1, tt_025C_1v80, A to X_N cell_fall, slew 280 ps, load 2 fF: 155.000 ps against 150.000 ps}}

test ladder-2.4 {equal delays fail, and a higher drive faster by the smallest step passes} -body {
    list [case_lines equal dcvs_spl] [case_lines smallest_step dcvs_spl]
} -result {{{dcvs_spl_4 against dcvs_spl_2, tt_025C_1v80, A to X cell_fall, slew 10 ps, load 16 fF: 110.000 ps against 110.000 ps}} {}}

test ladder-2.5 {an exclusive-or family whose ladder holds passes, and one slower arc of one sense fails there} -body {
    list [case_lines xor2 dcvs_xor2] [case_lines xor2_2_slower dcvs_xor2]
} -result {{} {{dcvs_xor2_2 against dcvs_xor2_1, tt_025C_1v80, A negative_unate to X cell_rise, slew 10 ps, load 2 fF: 200.000 ps against 60.000 ps}}}

test ladder-3.1 {a load just past the lower drive's max_capacitance is not judged, one at it and one just below are} -body {
    list [limit_lines 0.007999] [limit_lines 0.008000] [limit_lines 0.008001]
} -result {{} {{dcvs_spl_2 against dcvs_spl_1, tt_025C_1v80, A to X cell_rise, slew 10 ps, load 8 fF: 130.000 ps against 120.000 ps}} {{dcvs_spl_2 against dcvs_spl_1, tt_025C_1v80, A to X cell_rise, slew 10 ps, load 8 fF: 130.000 ps against 120.000 ps}}}

test ladder-3.2 {a max_capacitance below every load of the higher drive's table fails, as nothing is judged} -body {
    list [catch {limit_lines 0.001999} message] $message [llength [limit_lines 0.002000]]
} -result {1 {dcvs_spl_2 against dcvs_spl_1, A to X cell_rise: no load of the higher drive's table lies within max_capacitance 0.001999} 0}

test ladder-3.3 {a load beyond the lower drive's table is refused, not extrapolated} -body {
    case_lines beyond_table dcvs_spl
} -returnCodes error -result {dcvs_spl_2 against dcvs_spl_1, A to X cell_rise: load 0.032000 lies outside the lower drive's table, 0.001000 to 0.016000, and is not extrapolated}

test ladder-3.4 {the lower drive is read at its table loads and between them, and refused just past either end} -body {
    set loads {0.001 0.004 0.016}
    set row {0.05 0.08 0.2}
    list [ladder::interpolate $loads $row 0.004] [ladder::interpolate $loads $row 0.016] \
        [format %.6f [ladder::interpolate $loads $row 0.002]] \
        [catch {ladder::interpolate $loads $row 0.000999}] [catch {ladder::interpolate $loads $row 0.016001}]
} -result {0.08 0.2 0.060000 1 1}

test ladder-3.5 {the worst violation is the largest excess of the higher drive's delay, in both orders} -body {
    set small {higher_delay 0.12 lower_delay 0.1}
    set large {higher_delay 0.5 lower_delay 0.45}
    list [ladder::worst [list $small $large]] [ladder::worst [list $large $small]] [ladder::worst {}]
} -result {{higher_delay 0.5 lower_delay 0.45} {higher_delay 0.5 lower_delay 0.45} {}}

test ladder-4.1 {a missing Liberty fails} -body {
    string map [list $cases CASES] [list [catch {ladder::check [file join $cases nofile.lib] dcvs_spl} message] $message]
} -result {1 {cannot read CASES/nofile.lib}}

test ladder-4.2 {a Liberty cut off in a cell fails} -body {
    string map [list $cases CASES] [list [catch {case_lines garbled dcvs_spl} message] $message]
} -result {1 {CASES/garbled.lib: group timing () is not closed}}

test ladder-4.3 {a family without one of its drives fails} -body {
    case_lines no_cell dcvs_spl
} -returnCodes error -result {the library has no cell dcvs_spl_4}

test ladder-4.4 {an arc that one drive of a pair lacks fails} -body {
    case_lines and2_no_arc dcvs_and2
} -returnCodes error -result {dcvs_and2_4 has no arc from B to X}

test ladder-4.5 {an output without max_capacitance fails} -body {
    case_lines no_max_capacitance dcvs_spl
} -returnCodes error -result {dcvs_spl_1 X: no attribute max_capacitance}

test ladder-4.6 {tables of other slews, a short row and a value that is no number fail} -body {
    list [catch {case_lines other_slews dcvs_spl} first] $first \
        [catch {case_lines short_row dcvs_spl} second] $second \
        [catch {ladder::rows {"0.05, 0.08x"}} third] $third
} -result {1 {dcvs_spl_4 against dcvs_spl_2, A to X cell_rise: the slews differ, 0.010000, 0.280000 against 0.010000, 0.300000} 1 {dcvs_spl_2 X: arc from A: cell_fall has a row of 2 values for 3 loads} 1 {no number: 0.08x}}

test ladder-4.7 {two arcs of one sense from one pin, and a family without a ladder, fail} -body {
    list [catch {case_lines xor2_same_sense dcvs_xor2} first] $first \
        [catch {case_lines xor2 dcvs_nokit} second] $second
} -result {1 {dcvs_xor2_1 X: 2 arcs from B of the senses positive_unate, positive_unate} 1 {no drive ladder for the family dcvs_nokit}}

cleanupTests
