namespace eval session {}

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

# Runs a deck as one ngspice session in a new run folder and returns the
# values of its measurements and the session's time in s.
proc session::run {folder name text measures corner models netlists} {
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder $name.sp] w]
    puts $handle $text
    close $handle

    # ngspice reads .spiceinit from the folder it starts in. The kit's
    # models need the hsa behaviour, and each session runs on one thread.
    file link -symbolic [file join $folder models] [file dirname $models]
    file link -symbolic [file join $folder cells] $netlists
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle

    set here [pwd]
    cd $folder
    set log [file join $folder $name.log]
    set started [clock milliseconds]
    set status [catch {exec ngspice -b $name.sp > $log 2>@1}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    cd $here
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {$status != 0} {
        error "ngspice failed, log in $log"
    }
    set errors [regexp -all -inline -line -nocase {^.*\m(error|fatal)\M.*$} $output]
    if {[llength $errors]} {
        error "ngspice reported [lindex $errors 0], log in $log"
    }
    if {[catch {measure::read $output [dict keys $measures]} values]} {
        error "$values\nlog in $log"
    }
    if {[catch {measure::check_settled $values $measures [dict get $corner vdd]} message]} {
        error "$message\nlog in $log"
    }
    return [list $values $seconds]
}
