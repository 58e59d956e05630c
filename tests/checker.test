source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases]

# runs the checker on one file: {verdict rule-ids error-lines}, where the
# verdict is PASS or FAIL from the runner's last line
proc check_file {path folder} {
    set status [catch {exec [info nameofexecutable] [file join $::root checker run.tcl] $path $folder 2>@1} output]
    set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
    set rules {}
    set errors {}
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^([a-z_]+): } $line -> rule]} {
            lappend rules $rule
        } else {
            lappend errors $line
        }
    }
    set verdict [lindex [split [lindex $lines end]] end]
    if {($verdict eq "PASS") != ($status == 0)} {
        lappend errors "exit status $status with the verdict $verdict"
    }
    return [list $verdict [lsort -unique $rules] $errors]
}

# rows of tests/cases/README.md: {file rules}
proc case_table {} {
    set rows {}
    foreach line [split [read_file [file join $::cases README.md]] \n] {
        if {[regexp {^\| `([^`]+)` \| ([^|]+) \|} $line -> file rules]} {
            lappend rows $file [lsort [split [string map {{ } {}} [string trim $rules]] ,]]
        }
    }
    if {![llength $rows]} {
        error "tests/cases/README.md has no case rows"
    }
    return $rows
}

proc case_files {folder} {
    set files {}
    foreach path [glob -nocomplain -directory $folder *.mag */*.mag] {
        lappend files [string range $path [string length $folder/] end]
    }
    return [lsort $files]
}

test checker-1.2 {every .mag file in tests/cases has a row in the case table, and every row but the missing file has a file} -body {
    set rows [dict keys [case_table]]
    set files [case_files $cases]
    set errors {}
    foreach file $files {
        if {$file ni $rows} {
            lappend errors "$file has no row"
        }
    }
    foreach row $rows {
        if {$row ni $files && $row ne "format_missing.mag"} {
            lappend errors "$row has no file"
        }
    }
    set errors
} -result {}

test checker-1.3 {the committed cases equal a fresh run of their generator} -body {
    set fresh [makeDirectory fresh_cases]
    exec tclsh [file join $cases generate.tcl] $fresh
    set errors {}
    foreach file [lsort -unique [concat [case_files $cases] [case_files $fresh]]] {
        set committed [file join $cases $file]
        set made [file join $fresh $file]
        if {![file exists $committed] || ![file exists $made]} {
            lappend errors "$file is in one folder only"
        } elseif {[read_file $committed] ne [read_file $made]} {
            lappend errors "$file differs"
        }
    }
    set errors
} -result {}

# one test a case, named after it, so that a case the checker does not catch
# yet can stand in tests/misses
dict for {file rules} [case_table] {
    if {$rules eq "sub-cell"} {
        continue
    }
    set name [string map {/ _} [file rootname $file]]
    set want [expr {$rules eq "none" ? [list PASS {} {}] : [list FAIL $rules {}]}]
    test checker-case-$name "case $file gives [join $rules {, }]" -body {
        check_file [file join $cases $file] [makeDirectory case_$name]
    } -result $want
}

test checker-2.1 {the checker fails when Magic is not on the path, and says so} -body {
    set saved $env(PATH)
    set folder [file dirname [auto_execok magic]]
    set env(PATH) [join [lsearch -all -inline -not -exact [split $env(PATH) :] $folder] :]
    try {
        check_file [file join $cases base.mag] [makeDirectory no_magic]
    } finally {
        set env(PATH) $saved
    }
} -result {FAIL {} {{ERROR: magic is not on the path}}}

test checker-2.2 {the runner without a file exits with 2} -body {
    list [catch {exec tclsh [file join $root checker run.tcl]} output] [lindex $::errorCode 2] $output
} -result {1 2 {usage: tclsh checker/run.tcl CELL.mag [FOLDER]}}

test checker-2.3 {the runner keeps what else its run folder holds} -body {
    set folder [makeDirectory kept]
    makeFile note note.txt $folder
    lassign [check_file [file join $cases base.mag] $folder] verdict
    list $verdict [file exists [file join $folder note.txt]]
} -result {PASS 1}

test checker-2.4 {the runner refuses a run folder that holds the cell} -body {
    set folder [makeDirectory holds_cell]
    file copy -force [file join $cases base.mag] $folder
    list [catch {exec tclsh [file join $root checker run.tcl] [file join $folder base.mag] $folder} output] \
        [lindex $::errorCode 2] [file exists [file join $folder base.mag]]
} -result {1 2 1}

test checker-3.1 {a splitter whose A label lies past its strip's end is built and then rejected} -setup {
    set copy [project_copy]
    apply_patch $copy label_off_strip.patch
} -body {
    lassign [assemble_copy $copy dcvs_spl_1] status output
    list $status [check_file [file join $copy build mag dcvs_spl_1.mag] [file join $copy build check]]
} -result {0 {FAIL label_place {}}}

cleanupTests
