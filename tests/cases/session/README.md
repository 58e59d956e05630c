# ngspice session cases

These logs stand in for ngspice in `tests/session.test`. The test writes a
script named `ngspice` that prints one log and exits with a given status,
puts its folder first on `PATH` and runs every caller of the shared runner
in `char/session.tcl` on it: the characteriser `char/run.tcl`, the
interpolation study `char/midpoints.tcl`, the output-stage testbench
`benches/output_stage.tcl` and the clock-load testbench
`benches/clock_load.tcl`. Each log stops before any measurement, so a caller
that misses the failure still fails, but on a missing measurement, and the
test tells the two apart by the message.

| log | what it is | exit status | expected result |
|---|---|---|---|
| `error_line.txt` | the log of ngspice 45 for a small deck whose `.control` section writes a vector that does not exist, with `Error: RHS "v(nonode)" invalid` | 0 | every caller exits with 1 and names that line |
| `timestep.txt` | the start of the same log and a transient stopped by `Timestep too small`, written by hand in ngspice's format, without the line `tran simulation(s) aborted` that ngspice prints after it | 0 | every caller exits with 1 and names the time-step line |
| `exit_status.txt` | the start of the same log, cut off after the initial transient solution as if ngspice had crashed | 1 | every caller exits with 1 and gives ngspice's exit status |
