source [file join [file dirname [info script]] common.tcl]
source [file join $root char measure.tcl]
source [file join $root char session.tcl]

set cases [file join $root tests cases session]

# A copy of the runners with the build's netlists and typical measurements,
# so that a run leaves build/ alone.
proc runner_copy {} {
    set copy [makeDirectory runner_[clock clicks]]
    file copy [file join $::root benches] [file join $::root char] $copy
    file mkdir [file join $copy signoff] [file join $copy build char tt_025C_1v80]
    file copy [file join $::root signoff cecasc.limits.toml] [file join $copy signoff]
    file link -symbolic [file join $copy build extracted] [file join $::root build extracted]
    file copy [file join $::root build char tt_025C_1v80 measurements.txt] [file join $copy build char tt_025C_1v80]
    return $copy
}

# every caller of the runner, its command in a copy and its log there
set callers {
    char {command {char/run.tcl tt_025C_1v80} log build/char/tt_025C_1v80/char.log}
    midpoints {command {char/midpoints.tcl tt_025C_1v80} log build/char/midpoints/tt_025C_1v80/midpoints.log}
    output_stage {command {benches/output_stage.tcl -netlists NETLISTS tt_025C_1v80} log build/benches/output_stage/tt_025C_1v80/output_stage.log}
    clock_load {command benches/clock_load.tcl log build/benches/clock_load/clock_load.log}
}

# a caller run in a copy on a planted log: its exit status and first line
proc planted_run {caller log status} {
    set copy [runner_copy]
    set fake [fake_ngspice [file join $::cases $log] $status]
    set command [string map [list NETLISTS [file join $::root build extracted]] [dict get $::callers $caller command]]
    set status [catch {exec env PATH=$fake:$::env(PATH) tclsh [file join $copy [lindex $command 0]] {*}[lrange $command 1 end] 2>@1} output]
    return [list $status [string map [list $copy COPY] [lindex [split $output \n] 0]]]
}

# A deck run in this process on a planted log. auto_execok keeps what it
# found, so its record is dropped whenever PATH changes.
proc planted_simulate {log text names} {
    set fake [fake_ngspice [makeFile $log planted.log] 0]
    set path $::env(PATH)
    set ::env(PATH) $fake:$path
    array unset ::auto_execs
    set folder [makeDirectory session_[clock clicks]]
    set status [catch {session::simulate $folder deck $text $names} result]
    set ::env(PATH) $path
    array unset ::auto_execs
    return [list $status [string map [list $folder FOLDER] $result]]
}

test session-1.1 {a clean log, the steps of an operating point that converges and a failed measurement's own lines fail no run} -body {
    session::errors [join {
        "Note: Compatibility modes selected: hs a"
        "Warning: Dynamic gmin stepping failed"
        "Note: Starting true gmin stepping"
        "Note: True gmin stepping completed"
        "m1 = 8.891179e-11 targ= 5.9e-10 trig= 5.0e-10"
        "Error: measure  m2  trig(TARG) : out of interval"
        " meas tran m2 trig v(a) val=0.9 rise=3 targ v(x) val=0.9 rise=1 failed!"
        "Note: Simulation executed from .control section"
    } \n]
} -result {}

test session-1.2 {every kind of failed run is found by its line} -body {
    set missed {}
    foreach line {
        {Error: no such vector nonode}
        {ERROR: fatal error in ngspice, exit(1)}
        {doAnalyses: TRAN:  Timestep too small; time = 1.23457e-09, timestep = 1.25e-22: trouble with node "a"}
        {tran simulation(s) aborted}
        {foo: no such command available in ngspice}
        {Unable to open file "nokit.spice": No such file or directory.}
        {Too few parameters for subcircuit type "nokit" (instance: xx1)}
        {could not find a valid modelname}
    } {
        if {[session::errors "Note: Compatibility modes selected: hs a\n$line\n"] ne [list $line]} {
            lappend missed $line
        }
    }
    set missed
} -result {}

test session-1.3 {the measurements of a deck are those of its cards and its control section, in lower case} -body {
    session::measurements [join {
        "* deck"
        ".meas tran Saff_charge integ i(v1) from=1n to=2n"
        ".measure tran b find v(x) at=1n"
        ".control"
        "  meas tran m1_x trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1"
        "let l1_current = 1"
        ".endc"
    } \n]
} -result {saff_charge b m1_x}

test session-1.4 {a measurement of the deck that the caller does not name must still give a number} -body {
    planted_simulate "Note: Simulation executed from .control section\nm1 = 1e-9\n" \
        "* deck\n.meas tran m1 find v(a) at=1n\n.meas tran m2 find v(a) at=2n\n.end" {m1}
} -result {1 {measurement m2 is missing
log in FOLDER/deck.log}}

test session-1.5 {a measurement that prints an error line fails by its name} -body {
    planted_simulate "Error: measure  m1  trig(TARG) : out of interval\n meas tran m1 trig v(a) val=0.9 rise=3 targ v(x) val=0.9 rise=1 failed!\n" \
        "* deck\n.control\nmeas tran m1 trig v(a) val=0.9 rise=3 targ v(x) val=0.9 rise=1\n.endc\n.end" {m1}
} -result {1 {measurement m1 failed
log in FOLDER/deck.log}}

test session-1.6 {a deck whose measurements all give numbers returns them, the log and the time} -body {
    lassign [planted_simulate "m1 = 1e-9\nm2 = 2e-9\n" "* deck\n.meas tran m1 find v(a) at=1n\n.end" {m2}] status result
    list $status [lindex $result 0] [lindex $result 1] [string is double -strict [lindex $result 2]]
} -result {0 {m1 1e-9 m2 2e-9} {m1 = 1e-9
m2 = 2e-9
} 1}

# every caller on every planted log
set number 0
foreach {log status message} {
    error_line.txt 0 {ngspice failed: Error: RHS "v(nonode)" invalid}
    timestep.txt 0 {ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 1.23457e-09, timestep = 1.25e-22: trouble with node "a"}
    exit_status.txt 1 {ngspice exited with status 1}
} {
    dict for {caller description} $callers {
        test session-2.[incr number] "$caller exits with 1 on $log and names the failure" \
            -body [list planted_run $caller $log $status] \
            -result [list 1 "$caller: $message, log in COPY/[dict get $description log]"]
    }
}

cleanupTests
