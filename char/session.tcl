namespace eval session {
    # A log line that fails a run. ngspice prints some failures without the
    # word error, such as a transient aborted on its time step.
    variable failures {\m(error|fatal)\M|timestep too small|simulation(\(s\))? aborted|no such command|unable to open|too (few|many) parameters|could not find a valid modelname}

    # A measurement that finds no crossing prints an error line of its own.
    # The runner reads every measurement of the deck, so it leaves that line
    # to the reader, which names the measurement.
    variable measurement {^\s*error: measure\M}
}

# the kit's model library, once ngspice and the kit are found
proc session::models {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "cannot read $models"
    }
    return $models
}

# The corner that a characteriser script's one argument names, the kit's
# models and the netlists that signoff extract writes, which the arcs check
# simulates.
proc session::inputs {argv script} {
    if {[llength $argv] != 1} {
        error "usage: tclsh $script CORNER"
    }
    set corner [library::corner [lindex $argv 0]]
    set models [models]
    set netlists {}
    foreach cell [library::cell_names] {
        set netlist [file join $library::root build extracted $cell.spice]
        if {![file readable $netlist]} {
            error "cannot read $netlist, run make lib first"
        }
        dict set netlists $cell $netlist
    }
    return [list $corner $models $netlists]
}

# ngspice reads .spiceinit from the folder it starts in. The kit's models
# need the hsa behaviour, and each session runs on one thread.
proc session::spiceinit {folder} {
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle
}

# the lines of an ngspice log that fail the run
proc session::errors {text} {
    variable failures
    variable measurement
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase $failures $line] && ![regexp -nocase $measurement $line]} {
            lappend errors [string trim $line]
        }
    }
    return $errors
}

# the measurements that a deck names, in lower case as ngspice prints them
proc session::measurements {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -line -nocase {^[ \t]*\.?meas(?:ure)?[ \t]+\S+[ \t]+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Runs a deck as one ngspice session in a folder. Returns the values of
# the named measurements and of every measurement of the deck, the log and
# the session's time in s.
proc session::simulate {folder name text names} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set folder [file normalize $folder]
    file mkdir $folder
    set handle [open [file join $folder $name.sp] w]
    puts $handle $text
    close $handle
    spiceinit $folder

    set here [pwd]
    cd $folder
    set log [file join $folder $name.log]
    set started [clock milliseconds]
    set status [catch {exec ngspice -b $name.sp > $log 2>@1} message options]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    cd $here
    set output ""
    if {[file readable $log]} {
        set handle [open $log r]
        set output [read $handle]
        close $handle
    }

    set errors [errors $output]
    if {[llength $errors]} {
        error "ngspice failed: [lindex $errors 0], log in $log"
    }
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { error "ngspice exited with status [lindex $code 2], log in $log" }
            CHILDKILLED { error "ngspice was killed by [lindex $code 2], log in $log" }
            default { error "ngspice did not run: $message" }
        }
    }
    foreach name [measurements $text] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    if {[catch {measure::read $output $names} values]} {
        error "$values\nlog in $log"
    }
    return [list $values $output $seconds]
}

# Runs the characteriser's deck in a new run folder and returns the values
# of its measurements and the session's time in s. Because circbyline takes
# its lines in lower case, the folder links the models and the netlists.
proc session::run {folder name text measures corner models netlists} {
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder models] [file dirname $models]
    file link -symbolic [file join $folder cells] $netlists
    lassign [simulate $folder $name $text [dict keys $measures]] values -> seconds
    if {[catch {measure::check_settled $values $measures [dict get $corner vdd]} message]} {
        error "$message\nlog in [file join $folder $name.log]"
    }
    return [list $values $seconds]
}
