source [file join [file dirname [info script]] common.tcl]

proc built {copy cell} {
    file exists [file join $copy build mag $cell.mag]
}

test assembler-1.1 {the unchanged copy builds a cell} -setup {
    set copy [project_copy]
} -body {
    lassign [assemble_copy $copy fill_1] status output
    list $status [built $copy fill_1] [lindex [split [string trim $output] \n] end]
} -result {0 1 {fill_1: PASS}}

test assembler-1.2 {a recipe that raises an error inside Magic fails the build and leaves no cell} -setup {
    set copy [project_copy]
    apply_patch $copy recipe_error.patch
} -body {
    lassign [assemble_copy $copy dcvs_spl_1] status output
    list $status [built $copy dcvs_spl_1] [string match {*ERROR: invalid command name "template::widht"*} $output]
} -result {1 0 1}

test assembler-1.3 {the make target of such a cell fails} -setup {
    set copy [project_copy]
    apply_patch $copy recipe_error.patch
} -body {
    catch {exec make -C $copy build/mag/dcvs_spl_1.mag 2>@1} output
    list [string match {*Error 1*} $output] [built $copy dcvs_spl_1]
} -result {1 0}

test assembler-1.4 {a wire on a layer unknown to the tech fails the build} -setup {
    set copy [project_copy]
    apply_patch $copy unknown_layer.patch
} -body {
    lassign [assemble_copy $copy dcvs_spl_1] status output
    list $status [built $copy dcvs_spl_1] [string match {*unknown layer metal9*} $output]
} -result {1 0 1}

test assembler-2.1 {a tile with carriage returns fails the build with a clear message} -setup {
    set copy [project_copy]
    set path [file join $copy tiles site.mag]
    set text [read_file $path]
    set handle [open $path wb]
    puts -nonewline $handle [string map [list \n \r\n] $text]
    close $handle
} -body {
    lassign [assemble_copy $copy fill_1] status output
    list $status [built $copy fill_1] [string match {*site.mag holds carriage returns*} $output]
} -result {1 0 1}

test assembler-2.2 {a truncated tile fails the build with a clear message} -setup {
    set copy [project_copy]
    set path [file join $copy tiles nfet.mag]
    set text [read_file $path]
    set handle [open $path w]
    puts -nonewline $handle [string range $text 0 [expr {[string length $text] / 2}]]
    close $handle
} -body {
    lassign [assemble_copy $copy dcvs_spl_1] status output
    list $status [built $copy dcvs_spl_1] [string match {*nfet.mag is truncated*} $output]
} -result {1 0 1}

test assembler-2.3 {a tile of another tech fails the build} -setup {
    set copy [project_copy]
    set path [file join $copy tiles ptap.mag]
    set text [string map {{tech sky130A} {tech nokit}} [read_file $path]]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
} -body {
    lassign [assemble_copy $copy tap_1] status output
    list $status [built $copy tap_1] [string match {*ptap.mag is not of the sky130A tech (tech nokit)*} $output]
} -result {1 0 1}

test assembler-2.4 {a missing tile fails the build} -setup {
    set copy [project_copy]
    file delete [file join $copy tiles ncontact.mag]
} -body {
    lassign [assemble_copy $copy dcvs_spl_1] status output
    list $status [built $copy dcvs_spl_1] [string match {*ncontact.mag does not exist*} $output]
} -result {1 0 1}

test assembler-2.5 {a cell without a schematic fails the build} -setup {
    set copy [project_copy]
    file delete [file join $copy cdl fill_2.cdl]
} -body {
    lassign [assemble_copy $copy fill_2] status output
    list $status [built $copy fill_2] [string match {*no schematic*fill_2.cdl*} $output]
} -result {1 0 1}

test assembler-2.6 {a cell of an unknown family fails the build} -setup {
    set copy [project_copy]
    set handle [open [file join $copy cdl nokit_1.cdl] w]
    puts $handle ".subckt nokit_1 VGND VNB VPB VPWR\n.ends"
    close $handle
} -body {
    lassign [assemble_copy $copy nokit_1] status output
    list $status [built $copy nokit_1] [string match {*no recipe for family nokit*} $output]
} -result {1 0 1}

cleanupTests
