# Characterisation

The characteriser in `char/` turns the extracted netlists of the cells into
one Liberty library per corner and one Verilog model per cell. It simulates
the netlists that `signoff extract signoff/cecasc.toml` writes to
`build/extracted/`, because signoff's arcs check simulates those same
netlists again. The assembler's own extraction is never used.

## Running it

| command | does |
|---|---|
| `make lib` | extracts the cells, runs one ngspice session per corner and writes `build/lib/cecasc__CORNER.lib` |
| `make verilog` | writes `build/verilog/CELL.v` from the typical library |
| `make update-views` | copies the built LEF, Liberty and Verilog over the committed views |
| `tclsh char/run.tcl CORNER` | one corner's session in `build/char/CORNER/` |
| `tclsh char/midpoints.tcl CORNER` | the interpolation study of the table index, in `build/char/midpoints/CORNER/` |

With `make -j2` the two corners run side by side, each as one ngspice process
with one thread in its own run folder. A corner's folder holds the deck
`char.sp`, the log, `measurements.txt` with one line for each measurement
(its name, value and what it is) and `session.txt` with the session's time.
`char/write.tcl` reads the measurements of every corner and writes both
libraries and `build/lib/report.txt`, the figures that no Liberty attribute
holds. The corners are those of `signoff/cecasc.limits.toml`, and a corner
that the limits do not name stops the characteriser with a message.

## The cells and their arcs

`char/library.tcl` describes each characterised cell by its load factor, its
inputs and its outputs with their Liberty functions. A dual-rail input names
its partner, which switches with it. The arcs follow from the functions. For
each input, every state of the other inputs in which an output follows the
input is a switching test, and the output's sense in that state is the arc's
sense. Where several states switch an output in one sense, each table point
keeps the slowest state. Tap and fill cells have no output and are not
characterised.

An input of an exclusive-or switches the outputs in every state of the
other input, with the sense that the state gives. A of `dcvs_xor2_1` moves X
up with A when B is low and down when B is high, so the arc from A to X is
non-unate. The Liberty gives such an input one arc for each sense, each
with a `when` that names the states of the other pair in which it holds,
as the kit's xor2 gives a positive and a negative unate arc for each pin.

| related pin | output | `timing_sense` | `when` |
|---|---|---|---|
| `A` | `X` | `positive_unate` | `!B&B_N` |
| `A_N` | `X` | `negative_unate` | `!B&B_N` |
| `A` | `X` | `negative_unate` | `B&!B_N` |
| `A_N` | `X` | `positive_unate` | `B&!B_N` |

B's arcs take the states of A, and X_N's arcs the opposite senses. Each
arc's tables hold the one state of its `when`, which is the state that
signoff's arcs check simulates for it, and a timing tool finds the sense of
every edge. A single `non_unate` arc would hold the slower of the two states
for both input edges, and would give the Verilog no polarity. The output's
`internal_power` is split in the same way, one group for each arc of a
driven input with the same `when`. An input with one sense keeps one arc
without a `when`, so the splitters and `dcvs_and2` are written as before.
Every edge of A or B moves the outputs of an exclusive-or, so its input pins
have no hidden tests and no `internal_power` of their own.

## The deck

One deck per corner covers every cell, arc, input slew and load. Every
switching test is an instance of its own with its own supply source, so that
the supply energy of each is measured apart. The input is a straight ramp
from rail to rail, which rises at 0.5 ns and falls one window later, so that
one transient gives both edges. A ramp of slew s runs from 0 to 100 % in
s / 0.6, as the Liberty's 20 % and 80 % thresholds imply. Both outputs of a
pair carry the table's load at every point (design review R4). The deck then
runs one transient for each of the 49 table points, changing the ramp, the
load and the window with `alterparam`.

Every figure comes from ngspice with the kit's combined models,
`libs.tech/combined/sky130.lib.spice`, in the section of the corner's
process. signoff's arcs check simulates with the same set, and the kit's
other set, `libs.tech/ngspice`, moves absolute delays by −11 to +18 %
("Design review of the architecture", fourth round). The Liberty header names the set.

| measurement | definition |
|---|---|
| delay | from the input's 50 % crossing to the output's 50 % crossing |
| slew | between the output's 20 % and 80 % crossings |
| settling | the output must lie within 2 % of the supply of its rail when the next edge starts, or the characteriser stops |
| input charge | the integral of the input source's current over the window of the edge |
| supply energy | the supply voltage times the integral of the supply current over the window |
| hidden energy | the supply energy of an input edge that leaves every output unchanged |
| leakage | the supply current of a static instance in each state of the inputs, from an operating point with gmin at 1e-15 S |

The window grows with the ramp and the load, 0.6 ns + 2 s / 0.6 + 0.12 ns
for each fF of the index load, so that the slowest output at ss settles.
The largest time step is half the fastest output edge expected at the
smallest load that the transient simulates, the index load times the least
load factor of the library. That edge, 4.5 ps and 3.4 ps for each fF, fits
the fastest 20 % to 80 % slews of `dcvs_spl_1` at tt, so the step runs from
about 4 ps at the smallest point to 50 ps. A DCVS output switches fast at a
small load even when its input ramp is slow, so the step depends on the
load alone. The step alone did not converge the fastest edges, because a
measurement interpolates between time points. With the transient's own
tolerances the smallest loads' slews came out 1 to 5 % slow, so the
switching circuit also runs with `reltol=1e-5` and `trtol=1`. Test
`char-12.3` runs the smallest point of `dcvs_spl_1` at tt in a separate deck
at a step of 0.05 ps and finds all eight delays and slews of the point
within 1 %.

ngspice adds its gmin of 1e-12 S across every junction by default, which
is about 2 pA for each reverse-biased junction at 1.8 V and as large as the
leakage of a small cell. The leakage circuit therefore sets gmin to
1e-15 S. Test `char-12.1` compares the leakage of `dcvs_spl_1` with A low
with an operating point at 1e-18 S in a separate deck, within 5 %.

The leakage instances and the partner-load study form a second circuit,
built in the same session with `circbyline`, so that they add nothing to the
49 transients. The hidden tests form a third circuit, with one instance for
each state of the other inputs in which an input edge moves no output, at
the stated load index. Its input rises and falls once at every table slew
in one transient. A first pair of edges is not measured, because the
operating point leaves the inner node of a series stack where no earlier
edge would have left it. The outputs must still lie at their rails at the
end of each window. Because `circbyline` takes its lines in lower case, the
runner links the kit's model folder and `build/extracted/` into the run
folder as `models` and `cells`.

## The ngspice session

The characteriser, the interpolation study and both testbenches in
`benches/` run ngspice through one runner, `session::simulate` in
`char/session.tcl`. It writes the deck and a `.spiceinit` into the run
folder, because ngspice reads that file from the folder it starts in. The
file selects the hsa compatibility mode that the kit's models need and one
thread for the session. The runner then reads the log and the measurements.

A session fails, and its caller exits with 1, on any of these.

| failure | example of the log line |
|---|---|
| ngspice exits with a status other than 0 | |
| a line with the word error or fatal | `Error: no such vector nonode` |
| a transient stopped on its time step | `doAnalyses: TRAN:  Timestep too small; ...` |
| an aborted simulation | `tran simulation(s) aborted` |
| an unknown command | `foo: no such command available in ngspice` |
| a file that cannot be opened | `Unable to open file "nokit.spice"` |
| a subcircuit called with the wrong number of pins | `Too few parameters for subcircuit type "nokit"` |
| a device without a model | `could not find a valid modelname` |
| a measurement that failed, is missing, appears twice or holds a nan | `meas tran m1 ... failed!` |

A measurement that finds no crossing prints a line `Error: measure` of its
own. The runner does not count that line as a failed session. It reads
every measurement that the deck names, besides those that the caller asks
for, and fails on the measurement by its name. The message gives the first
failing line, or the measurement, and the path of the log. The notes and
warnings of an operating point that converges after gmin or source
stepping, such as `Warning: Dynamic gmin stepping failed`, fail nothing.
Test `tests/session.test` plants a log with an error line, one with a time
step too small and one with an exit status of 1 under every caller.

## Table index

Every table has 7 input slews by 7 loads. Each cell multiplies the load
index by its load factor, which follows the strength of its output
inverters. It is 2, 6 and 12 for `dcvs_spl_1`, `_2` and `_4`, whose output
pfets are 0.84, 2.52 and 5.04 um wide, 2, 4 and 6 for `dcvs_and2_1`, `_2`
and `_4`, whose output pfets are 0.84, 1.68 and 2.52 um wide, and 1 and 2 for
`dcvs_xor2_1` and `_2`, whose output inverters carry a pfet on half their
fingers, 0.42 and 0.84 um wide. With that factor the output slew at
the largest input slew reaches 1.5 ns between the two largest loads, so that
`max_capacitance` lies inside the table.

| index | values |
|---|---|
| input slew (ns) | 0.01, 0.05, 0.13, 0.28, 0.55, 0.95, 1.5 |
| load before the cell's factor (pF) | 0.0005, 0.0012, 0.003, 0.007, 0.016, 0.036, 0.08 |

The slews span the kit's `default_max_transition` of 1.5 ns. The loads run
in steps of about 2.3 times, as the kit's own tables do. The slews are
closer together at the slow end, because a static inverter's delay bends
most with a slow input and a small load.

A timing tool interpolates linearly in each index between the neighbouring
points. The midpoint study simulates every arc at the 6 by 6 geometric means
between the points and compares each with the bilinear value of the tables,
1296 points of each kind over the three splitters and the three and2 cells,
every arc and both edges. These are the figures of
`tclsh char/midpoints.tcl CORNER` on the commit that takes leakage without
ngspice's default gmin. The and2 cells add no point beyond the bar, and the
largest errors are still the splitters'. The study takes each arc by its
input, output and sense, so each arc of an exclusive-or is compared with
its own tables. `dcvs_xor2` is not in the study.

| corner | kind | largest error | largest relative error | points beyond 5 % and 2 ps |
|---|---|---|---|---|
| tt_025C_1v80 | delay | 21.58 ps | 6.06 % | 1 |
| tt_025C_1v80 | slew | 22.42 ps | 10.33 % | 0 |
| ss_100C_1v60 | delay | 20.56 ps | 3.99 % | 0 |
| ss_100C_1v60 | slew | 24.48 ps | 6.28 % | 0 |

With the deck's earlier time step and tolerances, the same study with the
kit's slews, 0.01 to 1.5 ns in steps of about 2.3, left 17 delay points
beyond the bar at tt, all at the two slowest slew intervals, and slews of
0.01, 0.04, 0.1, 0.22, 0.45, 0.85 and 1.5 ns left 2. The index above leaves
1, at input slew 1.19 ns with the smallest load. The
relative errors of up to 10 % at the fastest slews are under 2 ps. Seven
slews cannot remove the last point, which stands in `signoff/pending` as
`plan:char:index`.

## Liberty

`lib/cecasc__tt_025C_1v80.lib` and `lib/cecasc__ss_100C_1v60.lib` follow the
kit's header conventions: ns, pF, V, mA, kΩ and nW, thresholds of 50 % for
delay and 20 % and 80 % for slew, `slew_derate_from_library` of 1 and
`default_max_transition` of 1.5 ns. Their header comment states the partner
load and the definitions below.

| attribute | definition |
|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | the slowest switching test at each point, by output edge |
| `capacitance`, `rise_capacitance`, `fall_capacitance` | input charge over the swing at input slew 0.28 ns and load index 4, the mean of rise and fall for `capacitance` |
| `leakage_power` | supply voltage times leakage current in each state of the inputs, with `cell_leakage_power` their mean |
| `internal_power` of an output | supply energy of an input edge less leakage over the window and less C V² for each output that the edge charges, shared equally by the outputs that switch |
| `internal_power` of an input | supply energy of an input edge that leaves the outputs unchanged, less leakage over the window, by input slew at load index 4, with the state of the other inputs as its `when` |
| `max_capacitance` | the load at which the output's slower edge reaches the largest input slew of the table, 1.5 ns, at that input slew at ss_100C_1v60, the same in both libraries |
| `max_transition` | 1.5 ns on every pin |

The internal energy of an edge belongs to both outputs of a pair, because
both switch. Each output's table holds half of it, so a timing tool that adds
the two outputs' internal power gets the whole. signoff's arcs check compares
that sum for each input pin.

The two pins of a dual-rail pair switch together, so an edge that leaves the
outputs unchanged carries its energy on the driven pin, such as A, and none
on its partner A_N. In `dcvs_and2` an edge of A with B low, or of B with A
low, moves no output. Its rise is negative and its fall positive, because
the rising gate couples charge from the core node back into the supply and
the falling gate draws it again, as the kit's `and2_1` shows for its own
inputs. Their sum is the energy of a whole cycle. Test `char-12.2` compares
pin A of `dcvs_and2_1` with B low at input slew 0.28 ns with a separate
deck, each edge within 5 %, so that a swapped edge fails on its sign.

The area is the LEF's width times its height.

## Pair load

Both outputs of a pair carry the same load at every table point, so a
routed pair whose two rails carry different loads lies outside the tables.
Its delays move little, but its rails stay both high for longer while it
switches, the more so the lighter its earlier rail and the heavier its
later one (design review X1). A routed pair therefore keeps the larger of
its two loads within its cell's pair-load limit times the smaller. The
limits are written once, as `pair_load_ratios` in `char/library.tcl`.
`make pairs` checks them on the parasitics of the routed block
(`doc/block.md`), and the output-stage testbench holds the overlap at each
cell's limit in the `pair_load_overlap` row.

A cell's limit is the largest ratio that both the partner rows and the rail
overlap of the output-stage testbench support at every corner. The partner
rows hold the delay from A to X of every drawn cell within 5 % with X_N at
a tenth and at ten times the load of X, so they support ratios up to 10.
The testbench's mismatch tests load one output 1.5, 2, 3 and 5 times as
heavily as the other, either output the heavier, once with the lighter at
the smallest load of the cell's table and once with the heavier at its
largest, with 100 ps and with 1.5 ns input edges (`doc/output_stage.md`).
For each cell, `CELL_mismatch_ratio` is the largest of these ratios at which
the cell, at every smaller ratio and at equal loads as well, keeps both
rails high for at most 150 ps, the limit of the `rail_overlap` row, with
100 ps edges. `CELL_slow_mismatch_ratio` is the same with 1.5 ns edges, the
slowest slew of the tables. Each is 1 where only equal loads keep the limit
and 0 where equal loads do not. `CELL_pair_load_ratio` is the cell's
`CELL_mismatch_ratio`, or 1 where the cell misses its partner row, and
`pair_load_ratio` is the least of them.

| cell | 100 ps, tt_025C_1v80 | 100 ps, ss_100C_1v60 | 1.5 ns, tt_025C_1v80 | 1.5 ns, ss_100C_1v60 | limit |
|---|---|---|---|---|---|
| `dcvs_spl_1` | 3 | 2 | 0 | 0 | 2 |
| `dcvs_spl_2` | 2 | 1.5 | 1 | 0 | 1.5 |
| `dcvs_spl_4` | 2 | 1.5 | 1 | 0 | 1.5 |
| `dcvs_and2_1` | 5 | 3 | 5 | 5 | 3 |
| `dcvs_and2_2` | 5 | 5 | 5 | 5 | 5 |
| `dcvs_and2_4` | 5 | 5 | 5 | 5 | 5 |
| `dcvs_xor2_1` | 5 | 5 | 5 | 5 | 5 |
| `dcvs_xor2_2` | 5 | 5 | 5 | 5 | 5 |

Each limit is the lesser of the cell's two figures with 100 ps edges. The
splitters set the lowest. At ss, with the heavier output at the largest
load of the table, `dcvs_spl_2` and `dcvs_spl_4` keep both rails high for
about 60 ps at a ratio of 1.5 and for about 280 ps at 2, with X the
heavier. At the smallest loads of their tables the splitters keep the
overlap limit up to 5. The largest window of any cell at a ratio within
its own limit is `mismatch_overlap_ps`, which the `pair_load_overlap` row
holds to 150 ps at both corners.

The limits hold for 100 ps input edges only. With 1.5 ns edges the
splitters keep no ratio above 1 at either corner. At ss they keep both
rails high past the limit even with equal loads at the smallest load of
their tables (design review V1), while `dcvs_and2` and `dcvs_xor2` keep the
limit up to 5. Pending row `plan:study:overlap_range` holds the slow edge.

The figures come from runs of the testbench at both corners on the
netlists that `signoff extract` wrote from the layouts of commit a18fcff,
and the limits then went into `char/library.tcl`. A run of the same testbench with a ratio
of 10 added to the list, on the layouts of commit fa641fe, found every
drawn cell past the limit at 10 at both corners, so the list stops at 5.

## Flip-flop reference edge

The output stage of the DCVS families is one inverter on each core node
(`doc/output_stage.md`). While a pair switches, its rails are both high at
small loads, for up to 132 ps at ss in the output-stage testbench, and both
low at large loads, above about 18 fF at drive 1. Design review Y1 and Y2
give cases with longer windows. Behind a both-high driver both
input nfets of the sense stage of `dcvs_saff_1` conduct, so its setup and
hold are arcs on D and on D_N against each rail's falling edge, measured
with D edges that carry the worst both-high window of the cell that drives
D at the pair-load limit above. Behind a both-low
driver the sense stage sees neither input, so the arcs against each rail's
rising edge, with the both-low window, are characterised as well, and each
arc takes the worse of the two. These arcs wait for the flip-flop, in
pending row `plan:char:setup_hold`.

## Verilog

`verilog/CELL.v` holds one module per cell with both outputs, their
functions as continuous assignments, and a `specify` block. Each path delay
is the `cell_rise` and `cell_fall` of its arc in the typical library at
input slew 0.28 ns and load 0.007 pF times the cell's load factor, the table entry
\[3\]\[3\] counted from 0. The file's first comment line states that point. An
arc with a `when` becomes a state-dependent path with the same condition,
such as `if (~B&B_N) (A +=> X)`, and an arc that is neither positive nor
negative unate stops the writer. Test `char-8.1` reads every delay of every
`specify` block and asserts that it is that entry of the table of its arc,
found by related pin, polarity and condition, and no other. Test `char-8.3`
does the same for the built `dcvs_xor2` cells.

## Drive ladder

Each drive of a family must be faster than the next lower drive wherever
the lower drive may be used. `char/ladder.tcl` reads the Liberty of a corner
and compares `dcvs_spl_2` with `dcvs_spl_1` and `dcvs_spl_4` with
`dcvs_spl_2`, and the same pairs of `dcvs_and2`. For every arc from a
related pin to an output it takes `cell_rise` and `cell_fall` at each input
slew of the index and at each load of the higher drive's own table that
does not exceed the lower drive's `max_capacitance` of that output, as
finding P1 of "Design review of the architecture", fourth round, states the
ladder. There the higher drive's delay must be strictly less than the lower
drive's. All cells share the slew index, so the lower drive's delay is read
in the same row of its table, linearly between its two neighbouring loads,
as a timing tool interpolates. The check returns every violation with the
pair, the corner, the arc, the slew, the load and both delays.

| condition | outcome |
|---|---|
| higher drive's delay less than the lower drive's | passes |
| equal delays, or the higher drive slower | a violation |
| load above the lower drive's `max_capacitance` | not judged |
| load outside the lower drive's table | the check fails, as it does not extrapolate |
| no load of the higher drive's table within the lower drive's `max_capacitance` | the check fails |
| a Liberty that cannot be read or parsed, a missing cell, output, arc, table or `max_capacitance`, tables of different slews, or a row of the wrong length | the check fails |

A load outside the lower drive's table does not occur in a library of the
characteriser, because `max_capacitance` lies between the two largest loads
of every table. Test `ladder-1.1` in `tests/ladder.test` runs the check on
both committed libraries. The other tests of that file run it on the
hand-made libraries of `tests/cases/ladder/`, with one case for each row
above and a higher drive 1 fs faster, the smallest step of the tables,
which passes.

With the splitter of drive 4 on two input fingers and `dcvs_and2` redrawn
with a core that grows with the drive, test `ladder-1.1` finds no violation
in either family at either corner of the committed libraries. Before, drive
4 was slower than drive 2 at 41 points of the splitters and 280 and 284
points of `dcvs_and2` at tt and ss, all at loads of 84 fF or less, the
worst by 83 ps at 1.5 ns and 6 fF in the splitter (`plan:study:and2_drive_4`
held it until then).

## Figures

The figures of the splitters and of `dcvs_and2` come from `make lib` in the
CI run of commit 6bcbc5e, on a clean clone with both corners side by side on
two cores.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| ngspice session, 7,920 measurements | 154.2 s | 151.0 s |
| `dcvs_spl_1` pin capacitance of A | 4.711 fF | 4.600 fF |
| `dcvs_spl_1` cell leakage | 57.0 pW | 483.7 pW |
| `dcvs_and2_1` pin capacitance of A | 1.818 fF | 1.773 fF |
| `dcvs_and2_1` pin capacitance of A_N | 1.875 fF | 1.830 fF |
| `dcvs_and2_1` cell leakage | 91.8 pW | 787.3 pW |
| `dcvs_and2_1` internal power of A with B low, at 0.28 ns, rise and fall | −1.028 and 1.044 fJ | −0.791 and 0.810 fJ |
| `dcvs_xor2_1` pin capacitance of A and of B | 1.614 and 3.079 fF | 1.568 and 3.036 fF |
| `dcvs_xor2_1` cell leakage | 69.6 pW | 604.9 pW |
| `dcvs_xor2_1` delay of A to X at entry \[3\]\[3\] with B low, rise and fall | 382.8 and 371.9 ps | 599.3 and 586.2 ps |
| `dcvs_xor2_1` delay of A to X at entry \[3\]\[3\] with B high, rise and fall | 381.9 and 369.7 ps | 590.8 and 586.0 ps |

With ngspice's default gmin the cell leakage was 73.1 pW for `dcvs_spl_1`
and 119.4 pW for the earlier `dcvs_and2_1` at tt, on the layouts of commit
a0ca994, 28 and 31 % above their leakage without it.

| cell | `max_capacitance` of X | of X_N |
|---|---|---|
| `dcvs_spl_1` | 111.07 fF | 107.73 fF |
| `dcvs_spl_2` | 364.29 fF | 349.49 fF |
| `dcvs_spl_4` | 728.53 fF | 698.98 fF |
| `dcvs_and2_1` | 110.51 fF | 110.58 fF |
| `dcvs_and2_2` | 221.03 fF | 221.21 fF |
| `dcvs_and2_4` | 331.56 fF | 331.85 fF |
| `dcvs_xor2_1` | 54.47 fF | 54.44 fF |
| `dcvs_xor2_2` | 109.23 fF | 109.21 fF |

The and2's `max_capacitance` follows the width of its output pfets, 0.84,
1.68 and 2.52 um, which set the slew at 1.5 ns. At drive 1 they equal the
splitter's and the two limits lie within 0.5 %.

Test `char-9.2` loads both outputs of `dcvs_spl_1` with the `max_capacitance`
of X in a separate ngspice deck at ss and finds the slower edge of X within
5 % of 1.5 ns.

The rows of `dcvs_xor2` in both tables come from `make lib` in the CI run
of commit 7aff41a, whose Liberty files equal the committed ones byte for
byte. Test
`char-14.5` runs the built `dcvs_xor2_1` at tt in a separate deck at input
slew 0.28 ns and 7 fF on each output, with A switching in both states of B,
and finds each of the eight delays of A within 2 % of entry \[3\]\[3\] of
the arc of its sense and `when`. Test `char-14.2` writes a made-up
exclusive-or whose states differ, once with B high slower and once with B
low slower, and asserts that each arc holds its own state.

### Partner load

At every table point the partner output carries the measured output's load.
The partner-load study runs `dcvs_spl_1` at the middle table point, input
slew 0.28 ns with 14 fF on X, with X_N at half, equal and twice that load.

| corner | X_N load | X rise delay | change | X fall delay | change |
|---|---|---|---|---|---|
| tt_025C_1v80 | 7 fF | 215.2 ps | −0.1 % | 243.0 ps | −0.2 % |
| tt_025C_1v80 | 14 fF | 215.5 ps | | 243.5 ps | |
| tt_025C_1v80 | 28 fF | 215.7 ps | +0.1 % | 243.9 ps | +0.1 % |
| ss_100C_1v60 | 7 fF | 320.3 ps | −0.1 % | 325.0 ps | −0.2 % |
| ss_100C_1v60 | 14 fF | 320.6 ps | | 325.6 ps | |
| ss_100C_1v60 | 28 fF | 320.9 ps | +0.1 % | 326.2 ps | +0.2 % |

X and X_N come from separate inverters, and X_N's load reaches X only
through the coupling between the two outputs, so X moves by 0.2 % at most.
The splitter drawn before the output stage, with outputs on cross-coupled
pfets, moved its X rise delay by −15.7 % and +30.1 % at ss (commit 00a2775).
Test `char-9.1` runs a separate deck, `tests/cases/char/partner_load.sp`, at
ss and finds each of the six delays within 5 %.

## Time of the whole library

The session's time grows with the number of transistors that it simulates
at once, because every transient carries every switching test. The
splitters and the and2 cells put 186 transistors in 9 tests, and
`dcvs_xor2_1` and `_2` add 216 more in 8 tests. On the machine
of the figures above the session took 101 s at tt with ngspice's default
tolerances and 136 s with the tighter ones and the hidden tests, of which
the third circuit takes about 6 s. The plan's 19 cells, with two or four
tests for each two-input cell and fingers growing with the drive, come to
roughly 650 transistors in the switching circuit, 3.5 times as many, which
gives about 8 min for each corner's session at the present time per
transistor, with the two corners side by side on 2 cores (`doc/ci-times.md`
gives the measured share). The flip-flop's setup and hold searches come on
top, so the window, which spends most of a slow ramp's time with the
outputs settled, is the way to bring it down.
