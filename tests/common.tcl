package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root tech template.tcl]

# the library's cells, as signoff/cecasc.toml lists them
proc library_cells {} {
    set handle [open [file join $::root signoff cecasc.toml] r]
    set text [read $handle]
    close $handle
    if {![regexp {cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "signoff/cecasc.toml lists no cells"
    }
    return [regexp -all -inline {[A-Za-z0-9_]+} $list]
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# copy of the sources that the assembler reads, for planted faults, with
# those from which the Makefile reads its lists of cells
proc project_copy {} {
    set copy [makeDirectory copy_[clock clicks]]
    foreach item {tech gen tiles cdl Makefile char benches} {
        file copy [file join $::root $item] $copy
    }
    return $copy
}

proc apply_patch {copy patch} {
    exec patch -s -p1 -d $copy -i [file join $::root tests faults $patch]
}

# runs the assembler on one cell of a copy: {exit-status output}
proc assemble_copy {copy cell} {
    set status [catch {exec tclsh [file join $copy gen magic_run.tcl] $cell 2>@1} output]
    return [list $status $output]
}

# A folder with a script in place of ngspice, to be put first on PATH. The
# script prints a log and exits with a status.
proc fake_ngspice {log status} {
    set folder [makeDirectory ngspice_[clock clicks]]
    set handle [open [file join $folder ngspice] w]
    puts $handle "#!/bin/sh\ncat '$log'\nexit $status"
    close $handle
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}
