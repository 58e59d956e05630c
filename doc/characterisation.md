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

`char/library.tcl` describes each characterised cell by its drive, its
inputs and its outputs with their Liberty functions. A dual-rail input names
its partner, which switches with it. The arcs follow from the functions. For
each input, every state of the other inputs in which an output follows the
input is a switching test, and the output's sense in that state is the arc's
sense. Where several states switch an output, each table point keeps the
slowest state. Tap and fill cells have no output and are not characterised.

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

| measurement | definition |
|---|---|
| delay | from the input's 50 % crossing to the output's 50 % crossing |
| slew | between the output's 20 % and 80 % crossings |
| settling | the output must lie within 2 % of the supply of its rail when the next edge starts, or the characteriser stops |
| input charge | the integral of the input source's current over the window of the edge |
| supply energy | the supply voltage times the integral of the supply current over the window |
| leakage | the supply current of a static instance in each state of the inputs, from an operating point |

The window grows with the ramp and the load, 0.6 ns + 2 s / 0.6 + 0.12 ns
for each fF at drive 1, so that the slowest output at ss settles. The largest
time step is a tenth of the fastest output edge expected at the load, from
1 ps to 50 ps. It depends on the load alone, because a DCVS output switches
fast at a small load even when its input ramp is slow. The leakage instances
and the partner-load study form a second circuit, built in the same session
with `circbyline`, so that they add nothing to the 49 transients. Because
`circbyline` takes its lines in lower case, the runner links the kit's model
folder and `build/extracted/` into the run folder as `models` and `cells`.

## Table index

Every table has 7 input slews by 7 loads. The loads scale with the drive.

| index | values |
|---|---|
| input slew (ns) | 0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5 |
| load at drive 1 (pF) | 0.0005, 0.0012, 0.003, 0.007, 0.016, 0.036, 0.08 |

Both run in steps of about 2.3 times, as the kit's own tables do. The slews
span the kit's `default_max_transition` of 1.5 ns. The loads reach beyond
`max_capacitance`, so that the limit lies inside the table.

A timing tool interpolates linearly in each index between the neighbouring
points. The midpoint study simulates every arc at the 6 by 6 geometric means
between the points and compares each with the bilinear value of the tables.
`tclsh char/midpoints.tcl CORNER` at commit 7f0f1a5 gave these errors over
the three splitters, both outputs and both edges, 432 points of each kind.

| corner | kind | largest error | largest relative error | points beyond 5 % and 2 ps |
|---|---|---|---|---|
| tt_025C_1v80 | delay | 12.35 ps | 2.04 % | 0 |
| tt_025C_1v80 | slew | 25.49 ps | 3.53 % | 0 |
| ss_100C_1v60 | delay | 9.48 ps | 2.07 % | 0 |
| ss_100C_1v60 | slew | 28.41 ps | 3.16 % | 0 |

The error is largest at the two slowest slew intervals and, for the slew,
along the diagonal where the output slew stops following the input and
starts following the load. Moving the seven slews within the same span
moved that diagonal without shrinking it much, so the index stays as it is.

## Liberty

`lib/cecasc__tt_025C_1v80.lib` and `lib/cecasc__ss_100C_1v60.lib` follow the
kit's header conventions: ns, pF, V, mA, kΩ and nW, thresholds of 50 % for
delay and 20 % and 80 % for slew, `slew_derate_from_library` of 1 and
`default_max_transition` of 1.5 ns. Their header comment states the partner
load and the definitions below.

| attribute | definition |
|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | the slowest switching test at each point, by output edge |
| `capacitance`, `rise_capacitance`, `fall_capacitance` | input charge over the swing at input slew 0.122 ns and load index 4, the mean of rise and fall for `capacitance` |
| `leakage_power` | supply voltage times leakage current in each state of the inputs, with `cell_leakage_power` their mean |
| `internal_power` | supply energy of an input edge less leakage over the window and less C V² for each output that the edge charges, shared equally by the outputs that switch |
| `max_capacitance` | the load at which the output's slower edge reaches the largest input slew of the table, 1.5 ns, at that input slew at ss_100C_1v60, the same in both libraries |
| `max_transition` | 1.5 ns on every pin |

The internal energy of an edge belongs to both outputs of a pair, because
both switch. Each output's table holds half of it, so a timing tool that adds
the two outputs' internal power gets the whole. signoff's arcs check compares
that sum for each input pin.

The area is the LEF's width times its height.

## Verilog

`verilog/CELL.v` holds one module per cell with both outputs, their
functions as continuous assignments, and a `specify` block. Each path delay
is the `cell_rise` and `cell_fall` of its arc in the typical library at
input slew 0.122 ns and load 0.007 pF times the drive, the table entry
\[3\]\[3\] counted from 0. The file's first comment line states that point. Test
`char-8.1` reads every delay of every `specify` block and asserts that it is
that entry of its arc's table and no other.

## Figures

The figures come from `make lib` at commit 00a2775, whose characteriser
equals that of commit 7f0f1a5, unless a row says otherwise.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| ngspice session on one core, 2,364 measurements | 45.2 s | 45.6 s |
| `dcvs_spl_1` pin capacitance of A | 3.105 fF | 3.032 fF |
| `dcvs_spl_1` cell leakage | 43.9 pW | 300.3 pW |

| cell | `max_capacitance` of X | of X_N |
|---|---|---|
| `dcvs_spl_1` | 49.86 fF | 49.76 fF |
| `dcvs_spl_2` | 99.25 fF | 98.84 fF |
| `dcvs_spl_4` | 197.94 fF | 197.33 fF |

Test `char-9.2` loads both outputs of `dcvs_spl_1` with the `max_capacitance`
of X in a separate ngspice deck at ss and finds the slower edge of X within
5 % of 1.5 ns.

### Partner load

At every table point the partner output carries the measured output's load.
The partner-load study runs `dcvs_spl_1` at the middle table point, input
slew 0.122 ns with 7 fF on X, with X_N at half, equal and twice that load.

| corner | X_N load | X rise delay | change | X fall delay | change |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.5 fF | 273.4 ps | −12.7 % | 172.8 ps | +0.4 % |
| tt_025C_1v80 | 7 fF | 313.3 ps | | 172.0 ps | |
| tt_025C_1v80 | 14 fF | 392.5 ps | +25.3 % | 171.5 ps | −0.3 % |
| ss_100C_1v60 | 3.5 fF | 414.5 ps | −15.7 % | 259.6 ps | +1.0 % |
| ss_100C_1v60 | 7 fF | 491.4 ps | | 257.1 ps | |
| ss_100C_1v60 | 14 fF | 639.3 ps | +30.1 % | 255.1 ps | −0.8 % |

X rises only after X_N has fallen against the cross-coupled pfet, so X's
rise follows X_N's load, and its fall does not. A splitter's two outputs must
therefore carry equal loads for the tables to hold. Test `char-9.1` runs a
separate deck, `tests/cases/char/partner_load.sp`, at ss and finds each of
the six delays within 5 %. The output stage of step 5 is meant to remove
this dependence (finding S3).

## Time of the whole library

The session's time grows with the number of transistors that it simulates
at once, because every transient carries every switching test. The
splitters put 42 transistors in 3 tests. The plan's 19 cells, with two or
four tests for each two-input cell and fingers growing with the drive, come
to roughly 650 transistors in the switching circuit, about 15 times as many.
That gives an estimate of 10 min for each corner's session, with the two
corners side by side on 2 cores. This meets the budget of 10 min only
barely, and the flip-flop's setup and hold searches come on top. The time
step and the window are the ways to bring it down.
