source [file join [file dirname [info script]] common.tcl]
source [file join $root tests netlist.tcl]

proc spice {name} {
    return [file join $::root build spice $name.spice]
}

# the fingers that the recipe declares, as netlist::splitter_fingers gives them
proc declared_fingers {drive} {
    namespace eval recipe {}
    source [file join $::root gen recipes dcvs_spl.tcl]
    set declared {}
    dict for {role entry} [recipe::fingers $drive] {
        lassign $entry count height
        foreach model {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} diff {ndiff pdiff} {
            lassign [set template::${diff}_$height] bottom top
            dict set declared [list $role $model] [list $count [format %.2f [expr {$top - $bottom}]]]
        }
    }
    return $declared
}

test drive-1.1 {each drive of the splitter holds the fingers that its recipe declares for each role} -body {
    set errors {}
    foreach drive {1 2 4} {
        foreach error [netlist::finger_errors [declared_fingers $drive] \
                [netlist::splitter_fingers [spice dcvs_spl_$drive]]] {
            lappend errors "dcvs_spl_$drive $error"
        }
    }
    set errors
} -result {}

test drive-1.2 {the splitter's three inverters each have an nfet and a pfet role} -body {
    lsort [dict keys [netlist::splitter_fingers [spice dcvs_spl_1]]]
} -result {{input sky130_fd_pr__nfet_01v8} {input sky130_fd_pr__pfet_01v8} {x sky130_fd_pr__nfet_01v8} {x sky130_fd_pr__pfet_01v8} {x_n sky130_fd_pr__nfet_01v8} {x_n sky130_fd_pr__pfet_01v8}}

test drive-1.3 {more fingers built than declared fail, and fewer, in both orders} -body {
    set two {{x n} {2 0.84}}
    set four {{x n} {4 0.84}}
    list [netlist::finger_errors $two $four] [netlist::finger_errors $four $two]
} -result {{{x n has 4 fingers of 0.84 um, declared 2 of 0.84 um}} {{x n has 2 fingers of 0.84 um, declared 4 of 0.84 um}}}

test drive-1.4 {a finger of another height, and a role on one side only, fail} -body {
    list [netlist::finger_errors {{x n} {2 0.84}} {{x n} {2 0.42}}] \
        [netlist::finger_errors {{x n} {2 0.84}} {{x n} {2 0.84} {x p} {2 1.26}}]
} -result {{{x n has 2 fingers of 0.42 um, declared 2 of 0.84 um}} {{x p is built but not declared}}}

test drive-2.1 {every nfet and pfet is the 01v8 device at 0.42 um or wider and 0.15 um long} -body {
    set errors {}
    foreach cell [library_cells] {
        set path [spice $cell]
        if {![file exists $path]} {
            lappend errors "$cell has no extracted netlist"
            continue
        }
        if {![regexp {\nX} [read_file $path]]} {
            continue
        }
        foreach error [netlist::device_errors [netlist::devices $path] \
                $template::device_width_min $template::device_length] {
            lappend errors "$cell $error"
        }
    }
    set errors
} -result {}

set narrow {X1 X VGND A VNB sky130_fd_pr__nfet_01v8 0.415 0.15}
set wide {X2 X VGND A VNB sky130_fd_pr__nfet_01v8 0.42 0.15}

test drive-2.2 {a device 0.005 um under the floor is refused and one at the floor passes} -body {
    netlist::device_errors [list $wide $narrow] 0.42 0.15
} -result {{X1 is 0.415 um wide}}

test drive-2.3 {a special nfet and a device of another length are refused} -body {
    netlist::device_errors [list \
        {X3 X VGND A VNB sky130_fd_pr__special_nfet_01v8 0.42 0.15} \
        {X4 X VGND A VNB sky130_fd_pr__nfet_01v8 0.42 0.155}] 0.42 0.15
} -result {{X3 is sky130_fd_pr__special_nfet_01v8} {X4 is 0.155 um long}}

# the comparison on made-up roles
set one {{n gate=A} 0.42 {p gate=X} 0.42}

test drive-3.1 {a role twice as wide passes at factor 2} -body {
    netlist::stepping_errors $one {{n gate=A} 0.84 {p gate=X} 0.84} 2
} -result {}

test drive-3.2 {a stepped role narrower than the factor fails} -body {
    llength [netlist::stepping_errors $one {{n gate=A} 0.84 {p gate=X} 0.42} 2]
} -result 1

test drive-3.3 {the same pair in the other order fails too} -body {
    llength [netlist::stepping_errors {{n gate=A} 0.84 {p gate=X} 0.42} $one 2]
} -result 2

test drive-3.4 {a role missing from the stepped netlist fails} -body {
    netlist::stepping_errors $one {{n gate=A} 0.84} 2
} -result {{p gate=X is in one netlist only}}

test drive-4.1 {a garbled device line fails} -setup {
    set path [makeFile "X0 A B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42\n" garbled.spice]
} -body {
    netlist::role_widths $path
} -returnCodes error -match glob -result {unparsed device line*}

test drive-4.2 {a netlist without devices fails} -setup {
    set path [makeFile "* empty\n.end\n" empty.spice]
} -body {
    netlist::role_widths $path
} -returnCodes error -match glob -result {no device in*}

test drive-4.3 {a missing netlist fails} -body {
    netlist::role_widths [file join $root build spice nokit_1.spice]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
