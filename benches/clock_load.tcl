set root [file normalize [file join [file dirname [info script]] ..]]
set bench [file join $root benches clock_load.sp]
set folder [file join $root build benches clock_load]
set corner tt
set vdd 1.8
set temperature 25

proc fail {message} {
    puts stderr "clock_load: $message"
    exit 1
}

# tools and kit files
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set kit_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
foreach path [list $bench $models $kit_cells] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# run deck with its header
set handle [open $bench r]
set lines [split [read $handle] \n]
close $handle
set figures {}
foreach line $lines {
    if {[regexp -nocase {^\.meas\S*\s+tran\s+(\S+)} $line -> name]} {
        lappend figures [string tolower $name]
    }
}
if {[llength $figures] == 0} {
    fail "$bench has no .meas line"
}

file delete -force $folder
file mkdir $folder
set header [list \
    ".lib \"$models\" $corner" \
    ".include \"$kit_cells\"" \
    ".param vdd=$vdd" \
    ".temp $temperature"]
set handle [open [file join $folder clock_load.sp] w]
puts $handle [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
close $handle

# ngspice reads .spiceinit from the folder it starts in. The kit's models
# need the hsa behaviour, and the bench runs on one thread like the
# characteriser.
set handle [open [file join $folder .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $handle

# one ngspice run
cd $folder
set log [file join $folder clock_load.log]
set status [catch {exec ngspice -b clock_load.sp > $log 2>@1} message]
set handle [open $log r]
set text [read $handle]
close $handle
set errors [regexp -all -inline -line -nocase {^.*\m(error|fatal|failed)\M.*$} $text]
if {$status != 0 || [llength $errors] > 0} {
    foreach line $errors {
        puts stderr "clock_load: $line"
    }
    fail "ngspice failed, log in $log"
}

# figures
set missing 0
# ngspice reports a measure outside the run as from= nan with a value of 0,
# so a nan anywhere on the line fails the figure.
foreach name $figures {
    if {![regexp -line -nocase "^\[ \t\]*$name\[ \t\]*=\[ \t\]*(\\S+)(.*)\$" $text -> value rest]
            || ![string is double -strict $value]
            || [regexp -nocase {\m(nan|inf)\M} "$value $rest"]} {
        puts stderr "clock_load: no number for $name, log in $log"
        set missing 1
        continue
    }
    puts "$name = $value"
}
if {$missing} {
    exit 1
}
