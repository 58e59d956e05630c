source [file join [file dirname [info script]] common.tcl]
source [file join $root tests netlist.tcl]

proc spice {name} {
    return [file join $::root build spice $name.spice]
}

# width of a finger of a height on one side
proc finger_width {diffusion height} {
    lassign [set template::${diffusion}_$height] bottom top
    return [format %.2f [expr {$top - $bottom}]]
}

# the fingers that a recipe declares, as the netlist procs give them
proc declared_fingers {family drive} {
    namespace eval recipe {}
    source [file join $::root gen draw.tcl]
    source [file join $::root gen recipes $family.tcl]
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    set declared {}
    set roles [recipe::fingers $drive]
    if {$family eq "dcvs_spl"} {
        dict for {role entry} $roles {
            lassign $entry count height
            dict set declared [list $role $n] [list $count [finger_width ndiff $height]]
            dict set declared [list $role $p] [list $count [finger_width pdiff $height]]
        }
        return $declared
    }
    lassign [dict get $roles tree] count height
    foreach role {a b a_n b_n} {
        dict set declared [list $role $n] [list $count [finger_width ndiff $height]]
    }
    lassign [dict get $roles cross] count height
    foreach role {set reset} {
        dict set declared [list $role $p] [list $count [finger_width pdiff $height]]
    }
    lassign [dict get $roles output] count n_height p_height
    foreach role {x x_n} {
        dict set declared [list $role $n] [list $count [finger_width ndiff $n_height]]
        dict set declared [list $role $p] [list $count [finger_width pdiff $p_height]]
    }
    return $declared
}

test drive-1.1 {each drive of the splitter holds the fingers that its recipe declares for each role} -body {
    set errors {}
    foreach drive {1 2 4} {
        foreach error [netlist::finger_errors [declared_fingers dcvs_spl $drive] \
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

test drive-3.1 {each drive of dcvs_and2 holds the fingers that its recipe declares for each role} -body {
    set errors {}
    foreach drive {1 2 4} {
        foreach error [netlist::finger_errors [declared_fingers dcvs_and2 $drive] \
                [netlist::and2_fingers [spice dcvs_and2_$drive]]] {
            lappend errors "dcvs_and2_$drive $error"
        }
    }
    set errors
} -result {}

test drive-3.2 {dcvs_and2 has four tree roles, two cross-coupled pfets and two output inverters} -body {
    lsort [dict keys [netlist::and2_fingers [spice dcvs_and2_1]]]
} -result {{a sky130_fd_pr__nfet_01v8} {a_n sky130_fd_pr__nfet_01v8} {b sky130_fd_pr__nfet_01v8} {b_n sky130_fd_pr__nfet_01v8} {reset sky130_fd_pr__pfet_01v8} {set sky130_fd_pr__pfet_01v8} {x sky130_fd_pr__nfet_01v8} {x sky130_fd_pr__pfet_01v8} {x_n sky130_fd_pr__nfet_01v8} {x_n sky130_fd_pr__pfet_01v8}}

test drive-3.3 {the drives of dcvs_and2 differ in their declared fingers, so that a swapped netlist fails} -body {
    list [llength [netlist::finger_errors [declared_fingers dcvs_and2 1] [netlist::and2_fingers [spice dcvs_and2_2]]]] \
        [llength [netlist::finger_errors [declared_fingers dcvs_and2 2] [netlist::and2_fingers [spice dcvs_and2_1]]]]
} -result {10 10}

test drive-3.4 {a pfet that pulls no core node up has no and2 role} -body {
    netlist::and2_fingers [file join $::root tests cases drive and2_stray_pfet.spice]
} -returnCodes error -match glob -result {device X16 of * has no and2 role}

test drive-3.5 {an and2 netlist without the X_N output stage fails} -body {
    netlist::and2_fingers [file join $::root tests cases drive and2_no_inverter.spice]
} -returnCodes error -match glob -result {* has no single inverter driving X_N, *}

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

test drive-5.1 {a role twice as wide passes at factor 2} -body {
    netlist::stepping_errors $one {{n gate=A} 0.84 {p gate=X} 0.84} 2
} -result {}

test drive-5.2 {a stepped role narrower than the factor fails} -body {
    llength [netlist::stepping_errors $one {{n gate=A} 0.84 {p gate=X} 0.42} 2]
} -result 1

test drive-5.3 {the same pair in the other order fails too} -body {
    llength [netlist::stepping_errors {{n gate=A} 0.84 {p gate=X} 0.42} $one 2]
} -result 2

test drive-5.4 {a role missing from the stepped netlist fails} -body {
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
