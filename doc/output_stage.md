# Output stage

Every dual-rail output of cecasc is driven by a static inverter. The
splitter is three static inverters on wide finger tiles. A drives the X_N
inverter directly and the X inverter through an internal inverter, so X_N
switches one stage before X. Each core node of `dcvs_and2` drives one
inverter of wide nfets against narrow pfets, X from set_n and X_N from
reset_n. `dcvs_xor2` has the same stage on a core of six nfets, in which
the A pair feeds two stacks that the B pair steers to set_n or reset_n,
with a pfet on half the fingers of each output inverter.
`doc/cells.md` describes the stages and gives the fingers of every drive.

The output-stage testbench compares these stages with the kit's
single-ended cells of the same function, and measures how long both rails
of a dual-rail output stay high together while the pair switches. Its deck
is `benches/output_stage.sp` and its runner `benches/output_stage.tcl`. The
rail overlap limit of the library and the goals of the splitters, of
`dcvs_and2` and of `dcvs_xor2` are `[[spec]]` rows of `signoff/cecasc.toml`
on its figures.

## Testbench

The runner writes one deck for each corner and runs it as one ngspice
session on one thread. Every test is an instance of its own with its own
supply source, so that the supply energy of each is measured apart. The
deck holds one transient, whose input rises at 0.5 ns and falls 8 ns later,
with a largest time step of 10 ps. The 8 ns let the outputs at the tables'
largest loads settle at ss_100C_1v60, which takes up to 5.3 ns.

| circuit | netlist | compared with |
|---|---|---|
| `dcvs_spl_1`, `dcvs_spl_2`, `dcvs_spl_4` | extracted, from `signoff extract` | `buf_1_inv_1`, `buf_2_inv_2`, `buf_4_inv_4` |
| `dcvs_and2_1`, `dcvs_and2_2`, `dcvs_and2_4` | extracted, from `signoff extract` | `and2_1_nand2_1`, `and2_2_nand2_2`, `and2_4_nand2_4`, and on the capacitance of A `and2_1`, `and2_2`, `and2_4` |
| `dcvs_xor2_1`, `dcvs_xor2_2` | extracted, from `signoff extract` | `xor2_1_xnor2_1`, `xor2_2_xnor2_2` |
| `buf_d_inv_d` | `sky130_fd_sc_hd__buf_d` on X and `sky130_fd_sc_hd__inv_d` on X_N, both extracted, for d = 1, 2, 4 | |
| `and2_d_nand2_d` | `sky130_fd_sc_hd__and2_d` on X and `sky130_fd_sc_hd__nand2_d` on X_N, both extracted, for d = 1, 2, 4 | |
| `and2_d` | `sky130_fd_sc_hd__and2_d` alone on X with B tied high, extracted, for d = 1, 2, 4 | |
| `xor2_d_xnor2_d` | `sky130_fd_sc_hd__xor2_d` on X and `sky130_fd_sc_hd__xnor2_d` on X_N, both extracted, for d = 1, 2 | |
| `and2_unbuffered` | schematic in the deck. The X_N side tree is A in series with B, the X side tree is A_N in parallel with B_N, the pfets are cross-coupled, the outputs are the core nodes and every device is 0.42/0.15 | `and2_1_nand2_1` |
| `and2_buffered` | schematic in the deck. The same core with two fingers in each tree device and one in each cross-coupled pfet, and a static inverter of two 0.42 um fingers on each core node giving X and X_N | `and2_1_nand2_1` |
| `chain` | `dcvs_spl_1`, then eight `dcvs_and2_1`, each loaded by the next stage, and a ninth `dcvs_and2_1` as the last stage's load with 8 fF on each output | |

The two schematic and2 circuits are the study of a buffered core, given
under Studies below. The kit pair feeds A of both its cells, so the
capacitance of A of `dcvs_and2` is compared with that of the kit's `and2_d`
alone.

Every input is a straight ramp from 20 to 80 % of the supply in 100 ps, or
in 1.5 ns in the mismatch tests at the slowest slew, and A and A_N switch
together as complementary ramps. The circuits with dual inputs hold B at 1
and B_N at 0, so that A drives both outputs. At the nominal load they are
measured once more with B and B_N switching and A held at 1 and A_N at 0.
The single-ended pairs read neither A_N nor B_N. The nominal and partner
loads scale with the drive d.

An exclusive-or switches its outputs in both states of the other input,
and with that input high X falls as the switching input rises. The runner
takes the edge of each output from the function of X that a circuit gives,
A^B for `dcvs_xor2` and its kit pairs. These circuits run the nominal load,
with A and with B switching, and the small and large loads once more with
the other input held low. Each arc is named by the edge of its output.

| test | switching input | load on X | load on X_N | circuits |
|---|---|---|---|---|
| nominal | A | 8 fF times d | 8 fF times d | all, `and2_d` on X alone |
| nominal, B switching | B | 8 fF times d | 8 fF times d | the circuits with dual inputs |
| tenth | A | 8 fF times d | 0.8 fF times d | DCVS |
| tenfold | A | 8 fF times d | 80 fF times d | DCVS |
| nominal, the other input low | A with B low, and B with A low | 8 fF times d | 8 fF times d | `dcvs_xor2`, `xor2_d_xnor2_d` |
| small | A | the smallest load of the table | the same | splitters, `dcvs_and2`, `dcvs_xor2`, `and2_buffered` |
| large | A | the largest load of the table | the same | splitters, `dcvs_and2`, `dcvs_xor2`, `and2_buffered` |
| small and large, B low | A | as small and large | the same | `dcvs_xor2` |
| mismatch, `small_x_R` and `small_x_n_R` | A | the smallest load of the table, R times it on X in `small_x_R` | the same, R times it on X_N in `small_x_n_R` | splitters, `dcvs_and2`, `dcvs_xor2`, with B high |
| mismatch, `large_x_R` and `large_x_n_R` | A | the largest load of the table, a share 1/R of it on X_N in `large_x_R` | the same, a share 1/R of it on X in `large_x_n_R` | splitters, `dcvs_and2`, `dcvs_xor2`, with B high |
| mismatch at the slowest slew, `slow_small`, `slow_large` and `slow_` before each test above | A | as the test without `slow_` | as the test without `slow_` | splitters, `dcvs_and2`, `dcvs_xor2`, with B high |

The tables are those of the characteriser in `char/library.tcl`, whose
load index of 0.5 to 80 fF each cell multiplies by a load factor that
follows the strength of its outputs. With the factors 2, 6 and 12 the small
and large loads of the splitters are 1 and 160 fF at drive 1, 3 and 480 fF
at drive 2 and 6 and 960 fF at drive 4. The factors of `dcvs_and2` are 2, 4
and 6, for 1 and 160 fF, 2 and 320 fF, and 3 and 480 fF, and those of
`dcvs_xor2` are 1 and 2, for 0.5 and 80 fF and 1 and 160 fF. The buffered and2 takes the factor of `dcvs_spl_1`, whose output inverters are
the same two 0.42 um fingers. The kit pairs and the kit's and2 alone are
measured at the nominal load only, and the unbuffered and2 at the nominal
and partner loads only.

The mismatch tests load one output R times as heavily as the other, for R
of 1.5, 2, 3 and 5, which `output_stage::ratios` lists, and a name gives R
with p for its point, such as `small_x_1p5`. Each ratio runs with either
output the heavier, once with the lighter output at the smallest load of
the table and once with the heavier at the largest, because the window of a
ratio may be largest at either end of the table. Every test of the list
runs with 100 ps edges and again with 1.5 ns edges, the slowest slew of the
tables, which also runs both outputs at the smallest and at the largest
load. The mismatch tests give overlap figures only.

## Limits and goals

Every dual-rail output of the library, at the smallest and the largest load
of its table, at every drive and corner, keeps its rails both high for at
most 150 ps. The `rail_overlap` row holds this limit on `overlap_ps`, and
the `chain_overlap` row holds it on `chain_overlap_ps`. The limit is the
largest overlap at ss_100C_1v60 of the chain that the testbench ran on the
layouts of commit 95caf30, a splitter and two schematic `and2_buffered`
with a third as their load, 142 ps at its third cell, rounded up to the
next 10 ps. Every cell of the chain, the load of the last stage among them,
settles to the right value with the overlap of the stage before on its
inputs.

The partner-load rows `dcvs_spl_d_partner`, `dcvs_and2_d_partner` and
`dcvs_xor2_d_partner` are real rows as well. Each holds `CELL_partner_pct`
to at most 5 %.

The `pair_load_overlap` row holds `mismatch_overlap_ps` to 150 ps, the
largest overlap of the mismatch tests at 100 ps edges at every ratio up to
each cell's pair-load limit of `char/library.tcl`. The limits themselves come from the
mismatch tests and the partner rows, as the section "Pair load" of
`doc/characterisation.md` gives.

The comparisons with the kit are goals. They are `[[spec]]` rows with
`stretch = true`, printed on every run and gating nothing.

| goal | bound | rows |
|---|---|---|
| `CELL_delay_per_kit` | at most 1 | `dcvs_spl_d_delay`, `dcvs_and2_d_delay`, `dcvs_xor2_d_delay` |
| `CELL_energy_per_kit` | at most 1.5 | `dcvs_spl_d_energy`, `dcvs_and2_d_energy`, `dcvs_xor2_d_energy` |
| `CELL_a_capacitance_per_kit` | at most 1 | `dcvs_and2_d_capacitance` |
| `chain_per_kit`, the chain's time per stage to the later rail over the kit chain's, on the slower input edge | at most 1 | `dcvs_and2_chain` |
| `CELL.area_um2` | at most the hs pair as a box of the template, `buf_d` with `inv_d` for the splitters (7, 8 and 12 sites), `and2_d` with `nand2_d` for `dcvs_and2` (8, 10 and 18 sites) and `xor2_d` with `xnor2_d` for `dcvs_xor2` (15 and 21 sites) | `dcvs_spl_d_area`, `dcvs_and2_d_area`, `dcvs_xor2_d_area` |

The `[[spec]]` rows judge `CELL.area_um2` as the bounding box of the
layout, which reaches 0.19 um past every edge of the cell with the n-well
and the implants, as the notes of `signoff run` give it. The area bound of
N sites is therefore 0.48 N + 0.38 um wide and 3.71 um high, the box that
the pair would have as one cell of the template.

The goals take two references. Delay and energy are measured against the
hd pairs, and area is bounded by the hs pairs. Against one library alone
the splitters fare worse. The hs `buf` and `inv` in the kit's typical
Liberty are 0.70 to 0.83 times as slow as the hd ones at 0.1 ns and 8, 16
and 32 fF, which puts the delay per kit at about 1.28, 1.06 and 1.11. The
hd pairs' LEF areas put the area per kit at 1.49, 1.28 and 1.28. Design
review V6 records this, and the kit comparison of pending row
`plan:study:kit_comparison` takes one reference for every row of a cell.

## Figures

Each figure is printed as a line `name = number`, which signoff reads.
CELL is one of the testbench's circuits.

| figure | unit | definition |
|---|---|---|
| `CELL_x_rise_ps`, `_x_fall_ps`, `_x_n_rise_ps`, `_x_n_fall_ps` | ps | from A at 50 % to the output at 50 %, named by the output's edge, at the nominal load |
| `CELL_b_x_rise_ps`, `_b_x_fall_ps`, `_b_x_n_rise_ps`, `_b_x_n_fall_ps` | ps | the same from B, with B switching |
| `CELL_x_rise_slew_ps` and the other three | ps | the output between 20 and 80 % at the nominal load |
| `CELL_b_x_rise_slew_ps` and the other three | ps | the same with B switching |
| `CELL_energy_rise_fj`, `_energy_fall_fj` | fJ | supply energy over the window of a rising or falling A, less the leakage over that window, at the nominal load |
| `CELL_energy_fj` | fJ | the mean of the two, the energy per transition |
| `CELL_b_energy_rise_fj`, `_b_energy_fall_fj`, `_b_energy_fj` | fJ | the same with B switching |
| `CELL_low_x_rise_ps`, `CELL_b_low_x_rise_ps`, and the same for every other delay, slew and energy figure above | | the same with the other input held low, for the exclusive-or |
| `CELL_a_capacitance_ff`, `CELL_b_capacitance_ff` | fF | charge drawn from the source of A or B over the swing, the mean of both edges |
| `CELL_x_rise_tenth_ps`, `_tenfold_ps` and the fall edge | ps | the delay from A to X with X_N at the partner test's load |
| `CELL_x_rise_tenth_pct`, `_tenfold_pct` and the fall edge | % | that delay's change from the nominal delay |
| `CELL_partner_pct` | % | the largest of those four changes in magnitude, which the partner-load rows limit |
| `CELL_overlap_rise_small_ps`, `_fall_small_ps`, `_rise_large_ps`, `_fall_large_ps` | ps | time for which X and X_N both lie above half the supply while the pair switches, on the edge of A that the name gives |
| `CELL_overlap_rise_small_low_ps` and the other three | ps | the same with B held low, for the exclusive-or |
| `chain_N_overlap_rise_ps`, `_fall_ps` | ps | the same at the outputs of stage N of the chain, where stage 1 is the splitter and stages 2 to 9 are the measured `dcvs_and2_1` |
| `CELL_overlap_rise_TEST_ps`, `_fall_TEST_ps` | ps | the same for each mismatch test TEST |
| `overlap_ps` | ps | the largest overlap of the drawn cells at the small and large loads, which the `rail_overlap` row limits |
| `CELL_mismatch_ratio` | | the largest ratio of the mismatch tests at 100 ps edges at which the cell keeps both rails high for at most the `rail_overlap` limit on both edges, with either output the heavier, at both loads of the table, with every smaller ratio and with equal loads. It is 1 where only equal loads keep the limit and 0 where they do not |
| `CELL_slow_mismatch_ratio` | | the same at 1.5 ns edges |
| `mismatch_ratio`, `slow_mismatch_ratio` | | the least of the cells' figures |
| `CELL_pair_load_ratio` | | `CELL_mismatch_ratio`, or 1 where the cell misses its partner row's limit, the largest ratio that both the overlap and the partner rows support |
| `pair_load_ratio` | | the least of the cells' `CELL_pair_load_ratio` |
| `mismatch_overlap_ps` | ps | the largest overlap of the mismatch tests at 100 ps edges of any cell at the ratios up to its own pair-load limit of `char/library.tcl`, which the `pair_load_overlap` row limits |
| `chain_overlap_ps` | ps | the largest overlap of any stage of the chain on either edge, which the `chain_overlap` row limits |
| `CELL_x_rise_per_kit` and the other three | | the delay over the kit pair's delay of the same arc |
| `CELL_b_x_rise_per_kit` and the other three | | the same for the arcs of B |
| `CELL_low_x_rise_per_kit`, `CELL_b_low_x_rise_per_kit` and the other six | | the same with the other input low, against the kit pair with it low |
| `CELL_delay_per_kit` | | the largest ratio over every arc, four for the splitters, eight for the circuits with dual inputs and sixteen for the exclusive-or |
| `CELL_energy_per_kit` | | the energy per transition with A switching over the kit pair's, for the exclusive-or the larger of the ratios with B high and with B low |
| `CELL_a_capacitance_per_kit` | | the capacitance of A over that of the kit's `and2_d` alone, for `dcvs_and2` |

Both rails low at once leaves both trees of the next cell off, so it is
not counted. A combinational cell then holds its state, and a flip-flop's
setup has to follow the later rail (design review X2). The overlap is taken
from the waveforms, which are straight between time points. The leakage of
a state is the mean supply current over the last 2 ns before the next
edge, and the energy of an edge subtracts the mean leakage of its two
states over the 8 ns window. The energy includes the charge of the rising
output's load, which the kit pair draws as well.

## Running it

| command | does |
|---|---|
| `tclsh benches/output_stage.tcl CORNER` | runs one corner on the netlists of `build/extracted/` in `build/benches/output_stage/CORNER/` |
| `tclsh benches/output_stage.tcl -netlists FOLDER CORNER` | takes every netlist from another folder |
| `make benches` | extracts the kit cells and runs both corners side by side |
| `signoff run signoff/cecasc.toml` | runs the bench at every corner through its `[[bench]]` entry and judges its rows |
| `tclsh tests/all.tcl output_stage.test` | runs the bench's tests |

A corner is one of `signoff/cecasc.limits.toml`. The kit cells are listed
once, as `output_stage::kit_cells` in `benches/output_stage.tcl`, which the
Makefile reads. They must be extracted into `build/extracted/` by
`signoff extract signoff/cecasc.toml` with their names, as the library's
cells are. The bench's `cell` key in `signoff/cecasc.toml` repeats the
list, and test `output_stage-5.1` holds the three lists equal. Under signoff the
runner takes the corner from `SIGNOFF_CORNER`, the models from
`$SIGNOFF_HEADER` and every netlist from `$SIGNOFF_NETLIST`, which holds
the cells listed in the bench's `cell` key, kit cells among them, as
signoff extracted them. It writes its files into `$SIGNOFF_DIR`.

A run folder holds the deck `output_stage.sp`, the log, `waves.txt` with
the waveforms of every overlap pair, `figures.txt` and `session.txt` with
the session's time. The runner reads the `rail_overlap` and partner rows
of `signoff/cecasc.toml` for the mismatch figures. In the runs on the
layouts of commit a18fcff, with both corners side by side while other
sessions ran on the machine, one session of 848 measurements took 736.1 s
at tt_025C_1v80 and 718.9 s at ss_100C_1v60 on one core and held about
6.7 GB. In `make benches` at the commit that added the pair-load check,
before the xor2 cells, one session of 536 measurements took 536.1 and
502.3 s and held about 5 GB. Before the mismatch tests it took 81.7 and
72.3 s, of which loading the models was about 8 s. The 204 instances of
the mismatch tests hold 4,624 transistors, about twice as many as the rest
of the deck, and the session's time grows faster than their number.

The runner exits with 1 and prints no figure when a netlist or subcircuit
is missing, when the ngspice session fails as "The ngspice session" of
`doc/characterisation.md` defines it, when a measurement fails or when
an output lies more than 2 % of the supply from its rail at the end of a
window. Against a run with a largest time step of 1 ps, at both corners on
the netlists of commit 9d47313, which adds `dcvs_and2`, every delay agreed
within 0.26 %, every energy and capacitance within 0.31 %, every slew
within 1.1 ps and every overlap within 0.4 ps.

The tests of `tests/output_stage.test` run the bench at tt_025C_1v80 on
the netlists of `build/extracted/`, in a copy of the runner, so that their
runs leave `build/benches/` alone. The copy keeps the mismatch tests of
`dcvs_spl_1` alone, which brought the tests from 89 to 115 s, where those of
every cell would take about 9 min.

| tests | check |
|---|---|
| `output_stage-1.1` to `output_stage-1.3` | the overlap measure on a pair just past and a pair just within the limit of the `rail_overlap` row on both edges, on a rail that never settles and on both rails low |
| `output_stage-2.1` to `output_stage-2.5` | that the bench prints its figures as numbers, `overlap_ps` among them, that the delays of `dcvs_spl_1` at the nominal and partner loads agree with a separate ngspice deck within 2 %, that every arc of `dcvs_and2` against its kit pair, its capacitance ratio and every stage of the chain are printed, and that the chain's time per stage agrees with a separate deck within 2 % |
| `output_stage-2.6` to `output_stage-2.8` | that every arc of `dcvs_xor2` with the other input high and low against its kit pair is printed, that the sixteen delays of `dcvs_xor2_1` with B high, with B low, with A low and at the partner loads agree with a separate deck, `tests/cases/output_stage/xor2_1.sp`, within 2 %, and that its overlaps at the smallest load with B high and low agree with that deck within 2 ps |
| `output_stage-2.9` | that the overlaps of `dcvs_spl_1` with 160 fF on one output and 53.3 fF on the other, either way round, agree with a separate deck within 2 ps on both edges, 146 ps with X the heavier and 20 ps with X_N |
| `output_stage-2.10` | that the mismatch figures are printed and that `overlap_ps` takes the equal loads only |
| `output_stage-3.1` to `output_stage-3.5` | that a missing netlist, an ngspice error and a failed or missing measurement fail the runner with no figure printed, and that an unknown corner fails it |
| `output_stage-4.1` to `output_stage-4.8` | the kit ratios, the chain's overlap, the later rail and the time per stage, computed from fixed figures |
| `output_stage-4.9` to `output_stage-4.12` | the kit ratios of an exclusive-or over both held levels, each against the kit pair at the same level, with the worst arc and the larger energy on either level, from `tests/cases/output_stage/per_kit_xor.txt`, and the output's edge that the function gives |
| `output_stage-4.13` to `output_stage-4.19` | from fixed figures, that a cell's ratio stops below the first ratio just past the limit with either output the heavier and on either edge, holds at the limit exactly, and is 0 when equal loads pass it, that the library takes the least cell and the largest overlap with the cells in either order, that a partner change past its row leaves the pair-load ratio at 1, that a missing figure, a configuration without the limit's row, a cell's pair-load limit outside the list or a cell without one fails, and that the mismatch overlap takes each cell's ratios up to its own limit, in either order of the cells |
| `output_stage-5.1` | that the Makefile and signoff's bench entry name the bench's kit cells |

## Results

Each family's figures name the run that made them. Those of the splitters
come from `tclsh benches/output_stage.tcl CORNER` on the netlists that
`signoff extract` wrote from the layouts of commit 95caf30. The splitters'
netlists of commit 9d47313, which adds `dcvs_and2`, are the same, and
`make benches` on them gives the same figures. The figures of `dcvs_and2`
and of the chain come from `make benches` on the netlists that
`signoff extract` wrote from the layouts of the commit that draws
`dcvs_and2` with one inverter on each core node. The kit pairs stand
beside the cells that they are compared with.

### Splitters

These figures come from the run on the layouts of commit 95caf30, and
those of `dcvs_spl_4`, with its second input finger, from the run of the
`dcvs_and2` figures below. Delay and output slew at the nominal load (ps),
at tt_025C_1v80:

| circuit | A to X rise | A to X fall | A to X_N rise | A to X_N fall | X rise slew | X fall slew | X_N rise slew | X_N fall slew |
|---|---|---|---|---|---|---|---|---|
| `dcvs_spl_1` | 138 | 153 | 109 | 63 | 91 | 46 | 92 | 45 |
| `buf_1_inv_1` | 155 | 147 | 122 | 71 | 122 | 56 | 100 | 50 |
| `dcvs_spl_2` | 112 | 123 | 85 | 60 | 61 | 38 | 67 | 43 |
| `buf_2_inv_2` | 163 | 187 | 119 | 70 | 97 | 55 | 96 | 49 |
| `dcvs_spl_4` | 109 | 119 | 85 | 60 | 61 | 37 | 67 | 43 |
| `buf_4_inv_4` | 169 | 202 | 119 | 70 | 98 | 59 | 96 | 49 |

At ss_100C_1v60:

| circuit | A to X rise | A to X fall | A to X_N rise | A to X_N fall | X rise slew | X fall slew | X_N rise slew | X_N fall slew |
|---|---|---|---|---|---|---|---|---|
| `dcvs_spl_1` | 198 | 217 | 139 | 90 | 127 | 73 | 124 | 57 |
| `buf_1_inv_1` | 221 | 203 | 156 | 95 | 172 | 87 | 137 | 65 |
| `dcvs_spl_2` | 149 | 160 | 99 | 82 | 79 | 55 | 80 | 51 |
| `buf_2_inv_2` | 237 | 263 | 151 | 93 | 136 | 83 | 130 | 63 |
| `dcvs_spl_4` | 146 | 155 | 99 | 82 | 78 | 54 | 80 | 51 |
| `buf_4_inv_4` | 238 | 279 | 152 | 93 | 136 | 86 | 130 | 63 |

Energy, input capacitance and the kit:

| circuit | energy tt (fJ) | energy ss (fJ) | A tt (fF) | A ss (fF) | delay per kit tt | delay per kit ss | energy per kit tt | energy per kit ss |
|---|---|---|---|---|---|---|---|---|
| `dcvs_spl_1` | 38.3 | 30.7 | 4.71 | 4.60 | 1.04 | 1.07 | 1.02 | 1.02 |
| `buf_1_inv_1` | 37.6 | 30.1 | 4.66 | 4.56 | | | | |
| `dcvs_spl_2` | 76.2 | 61.0 | 9.19 | 9.03 | 0.87 | 0.88 | 1.07 | 1.07 |
| `buf_2_inv_2` | 71.1 | 56.9 | 6.62 | 6.47 | | | | |
| `dcvs_spl_4` | 151.0 | 120.6 | 18.08 | 17.74 | 0.87 | 0.88 | 1.07 | 1.07 |
| `buf_4_inv_4` | 140.6 | 112.3 | 12.17 | 11.92 | | | | |

The delay of each arc over the kit pair's delay of the same arc:

| circuit | corner | A to X rise | A to X fall | A to X_N rise | A to X_N fall |
|---|---|---|---|---|---|
| `dcvs_spl_1` | tt_025C_1v80 | 0.89 | 1.04 | 0.90 | 0.88 |
| `dcvs_spl_1` | ss_100C_1v60 | 0.90 | 1.07 | 0.89 | 0.94 |
| `dcvs_spl_2` | tt_025C_1v80 | 0.69 | 0.66 | 0.71 | 0.87 |
| `dcvs_spl_2` | ss_100C_1v60 | 0.63 | 0.61 | 0.66 | 0.88 |
| `dcvs_spl_4` | tt_025C_1v80 | 0.65 | 0.59 | 0.71 | 0.87 |
| `dcvs_spl_4` | ss_100C_1v60 | 0.61 | 0.55 | 0.65 | 0.88 |

The delay from A to X at the nominal load, and its change with X_N at a
tenth and at ten times the load of X:

| circuit | corner | X rise (ps) | tenth | tenfold | X fall (ps) | tenth | tenfold |
|---|---|---|---|---|---|---|---|
| `dcvs_spl_1` | tt_025C_1v80 | 138 | −0.1 % | +0.3 % | 153 | −0.3 % | +0.5 % |
| `dcvs_spl_1` | ss_100C_1v60 | 198 | −0.1 % | +0.3 % | 217 | −0.3 % | +0.6 % |
| `dcvs_spl_2` | tt_025C_1v80 | 112 | −0.0 % | +0.1 % | 123 | −0.1 % | +0.1 % |
| `dcvs_spl_2` | ss_100C_1v60 | 149 | −0.0 % | +0.1 % | 160 | −0.0 % | +0.1 % |
| `dcvs_spl_4` | tt_025C_1v80 | 109 | −0.0 % | +0.0 % | 119 | −0.0 % | +0.1 % |
| `dcvs_spl_4` | ss_100C_1v60 | 146 | −0.0 % | +0.0 % | 155 | −0.0 % | +0.1 % |

Rail overlap (ps):

| circuit | corner | small load, A rising | small load, A falling | large load, A rising | large load, A falling |
|---|---|---|---|---|---|
| `dcvs_spl_1` | tt_025C_1v80 | 0 | 64 | 0 | 0 |
| `dcvs_spl_1` | ss_100C_1v60 | 0 | 96 | 0 | 0 |
| `dcvs_spl_2` | tt_025C_1v80 | 0 | 54 | 0 | 0 |
| `dcvs_spl_2` | ss_100C_1v60 | 0 | 70 | 0 | 0 |
| `dcvs_spl_4` | tt_025C_1v80 | 0 | 51 | 0 | 0 |
| `dcvs_spl_4` | ss_100C_1v60 | 0 | 66 | 0 | 0 |

The splitter's X_N rises one stage before X falls, so its rails are both
high when A falls and both low when A rises. Its largest overlap is 64 ps
at tt_025C_1v80 and 96 ps at ss_100C_1v60, from `dcvs_spl_1` at 1 fF with
A falling. The largest of the library, `overlap_ps`, is that of
`dcvs_and2_1` below.

| goal | bound | result |
|---|---|---|
| `CELL_delay_per_kit` | at most 1 | missed at drive 1 with 1.04 at tt and 1.07 at ss, met at drives 2 and 4 with 0.87 to 0.88 |
| `CELL_energy_per_kit` | at most 1.5 | met, 1.02 to 1.07 |
| `CELL.area_um2` | at most the hs pair `buf_d` with `inv_d`, 7, 8 and 12 sites | met with 7, 7 and 12 sites, drives 1 and 4 exactly at the bound |

The one missed arc is A to X fall of `dcvs_spl_1`, which pending row
`plan:goal:dcvs_spl_1_delay` holds. A falling A raises the internal node
through the input inverter's single 0.42 um pfet, and that node drives both
fingers of each device of the X inverter. The other drives have a wide
input inverter.

### dcvs_and2

These figures come from `make benches` on the layouts of the commit that
draws `dcvs_and2` with one inverter on each core node. `dcvs_and2_1`,
`dcvs_and2_2` and `dcvs_and2_4` stand against the kit pairs
`and2_d_nand2_d`, and the capacitance of their A against that of the kit's
`and2_d` alone.


| circuit | A to X rise | A to X fall | A to X_N rise | A to X_N fall | B to X rise | B to X fall | B to X_N rise | B to X_N fall |
|---|---|---|---|---|---|---|---|---|
| `dcvs_and2_1` | 241 | 202 | 177 | 274 | 236 | 214 | 176 | 268 |
| `and2_1_nand2_1` | 173 | 188 | 126 | 94 | 174 | 206 | 135 | 94 |
| `dcvs_and2_2` | 236 | 196 | 173 | 263 | 233 | 209 | 173 | 259 |
| `and2_2_nand2_2` | 199 | 238 | 124 | 93 | 200 | 255 | 135 | 95 |
| `dcvs_and2_4` | 252 | 198 | 190 | 262 | 248 | 211 | 190 | 259 |
| `and2_4_nand2_4` | 212 | 207 | 123 | 92 | 213 | 218 | 134 | 94 |

At ss_100C_1v60:

| circuit | A to X rise | A to X fall | A to X_N rise | A to X_N fall | B to X rise | B to X fall | B to X_N rise | B to X_N fall |
|---|---|---|---|---|---|---|---|---|
| `dcvs_and2_1` | 412 | 297 | 252 | 469 | 405 | 311 | 249 | 461 |
| `and2_1_nand2_1` | 262 | 283 | 162 | 137 | 270 | 312 | 174 | 142 |
| `dcvs_and2_2` | 397 | 286 | 245 | 444 | 395 | 303 | 244 | 442 |
| `and2_2_nand2_2` | 309 | 366 | 159 | 135 | 318 | 393 | 174 | 143 |
| `dcvs_and2_4` | 415 | 288 | 268 | 440 | 414 | 305 | 268 | 439 |
| `and2_4_nand2_4` | 318 | 287 | 158 | 134 | 324 | 302 | 173 | 142 |

Energy and input capacitance:

| circuit | energy tt (fJ) | energy ss (fJ) | A tt (fF) | A ss (fF) |
|---|---|---|---|---|
| `dcvs_and2_1` | 95.6 | 81.1 | 1.82 | 1.77 |
| `and2_1_nand2_1` | 39.4 | 31.7 | 4.11 | 4.01 |
| `and2_1` | 22.7 | 18.3 | 1.62 | 1.58 |
| `dcvs_and2_2` | 184.5 | 155.2 | 3.34 | 3.25 |
| `and2_2_nand2_2` | 73.5 | 58.7 | 6.47 | 6.32 |
| `and2_2` | 41.0 | 32.6 | 1.65 | 1.60 |
| `dcvs_and2_4` | 298.6 | 249.1 | 4.88 | 4.74 |
| `and2_4_nand2_4` | 145.2 | 116.0 | 11.88 | 11.63 |
| `and2_4` | 80.6 | 64.1 | 2.48 | 2.43 |

The goals and rows judge these figures. The overlap column is the worst
of both edges at the small and the large load.

| cell | corner | worst arc against the kit | its delay per kit | slowest arc over the kit's slowest | energy per kit | A capacitance per kit | partner change | overlap (ps) |
|---|---|---|---|---|---|---|---|---|
| `dcvs_and2_1` | tt_025C_1v80 | A to X_N fall | 2.91 | 1.33 | 2.43 | 1.12 | 0.58 % | 79 |
| `dcvs_and2_1` | ss_100C_1v60 | A to X_N fall | 3.42 | 1.51 | 2.56 | 1.12 | 0.76 % | 132 |
| `dcvs_and2_2` | tt_025C_1v80 | A to X_N fall | 2.83 | 1.03 | 2.51 | 2.03 | 0.63 % | 71 |
| `dcvs_and2_2` | ss_100C_1v60 | A to X_N fall | 3.30 | 1.13 | 2.64 | 2.03 | 0.78 % | 117 |
| `dcvs_and2_4` | tt_025C_1v80 | A to X_N fall | 2.84 | 1.20 | 2.06 | 1.97 | 0.61 % | 69 |
| `dcvs_and2_4` | ss_100C_1v60 | A to X_N fall | 3.28 | 1.36 | 2.15 | 1.95 | 0.77 % | 113 |

| goal or limit | row | result |
|---|---|---|
| `CELL_delay_per_kit`, at most 1 | `dcvs_and2_d_delay` | missed at every drive, with 2.83 to 3.42 |
| `CELL_energy_per_kit`, at most 1.5 | `dcvs_and2_d_energy` | missed at every drive, with 2.06 to 2.64 |
| `CELL_a_capacitance_per_kit`, at most 1 | `dcvs_and2_d_capacitance` | missed at every drive, with 1.12 to 2.03 |
| `CELL.area_um2`, at most the hs pair | `dcvs_and2_d_area` | missed with 13, 25 and 37 sites against 8, 10 and 18 |
| `CELL_partner_pct`, at most 5 % | `dcvs_and2_d_partner` | met at every drive, at most 0.78 % |
| the overlap limit | `rail_overlap`, `chain_overlap` | met, at most 132 ps at drive 1 at ss |

The falling outputs are the slow arcs. A falling X_N waits for set_n to
fall through its tree and for reset_n to rise through the narrow
cross-coupled pfets before its inverter pulls it down, where the kit's
nand2 pulls X_N low from its inputs directly. The per-arc ratio is
therefore largest on X_N falling, and the slowest arc of each cell against
the kit pair's slowest arc is the fairer measure of the cell as a whole,
1.03 to 1.51. The energy counts the core, the two cross-coupled fingers on
each node and the moment with both rails high. A of drives 2 and 4 is two
and three 0.84 um nfets. The missed goals stand in the pending rows
`plan:goal:dcvs_and2_delay`, `_energy`, `_capacitance` and `_area`.

With both outputs at the table's smallest load the rails of `dcvs_and2`
are both high while they switch, for up to 132 ps at ss, and at the largest
load both low. With one output loaded more heavily than the other the
window grows (design review X1), as the mismatch tests below give.

### Mismatched loads

These figures come from `make benches` at the commit that adds the
pair-load check, on the netlists that `signoff extract` wrote from the
layouts of commit fa641fe. Its other figures agree with those above to the
digits given. Each entry is the rail overlap in ps on the edge that keeps
both rails high, with the lighter output at the smallest load of the table
or the heavier at the largest, and the other output R times lighter or
heavier. The column of equal loads at 100 ps edges repeats the small and
large tests. With 100 ps edges at tt_025C_1v80:

| cell | loads | equal | X heavier, 1.5 | 2 | 3 | 5 | X_N heavier, 1.5 | 2 | 3 | 5 |
|---|---|---|---|---|---|---|---|---|---|---|
| `dcvs_spl_1` | smallest | 64 | 67 | 70 | 75 | 84 | 59 | 54 | 46 | 32 |
| `dcvs_spl_1` | largest | 0 | 0 | 0 | 147 | 286 | 0 | 0 | 20 | 159 |
| `dcvs_spl_2` | smallest | 54 | 57 | 60 | 65 | 75 | 47 | 42 | 33 | 17 |
| `dcvs_spl_2` | largest | 0 | 0 | 113 | 286 | 425 | 0 | 23 | 196 | 335 |
| `dcvs_spl_4` | smallest | 51 | 54 | 57 | 62 | 72 | 45 | 39 | 30 | 15 |
| `dcvs_spl_4` | largest | 0 | 0 | 109 | 283 | 422 | 0 | 25 | 199 | 338 |
| `dcvs_and2_1` | smallest | 79 | 73 | 66 | 67 | 73 | 82 | 84 | 87 | 93 |
| `dcvs_and2_1` | largest | 0 | 0 | 0 | 0 | 63 | 0 | 0 | 0 | 71 |
| `dcvs_and2_2` | smallest | 71 | 65 | 61 | 64 | 70 | 73 | 75 | 79 | 85 |
| `dcvs_and2_2` | largest | 0 | 0 | 0 | 0 | 61 | 0 | 0 | 0 | 64 |
| `dcvs_and2_4` | smallest | 69 | 62 | 58 | 61 | 67 | 70 | 72 | 76 | 82 |
| `dcvs_and2_4` | largest | 0 | 0 | 0 | 0 | 58 | 0 | 0 | 0 | 62 |

At ss_100C_1v60:

| cell | loads | equal | X heavier, 1.5 | 2 | 3 | 5 | X_N heavier, 1.5 | 2 | 3 | 5 |
|---|---|---|---|---|---|---|---|---|---|---|
| `dcvs_spl_1` | smallest | 96 | 101 | 105 | 113 | 126 | 90 | 85 | 76 | 57 |
| `dcvs_spl_1` | largest | 0 | 0 | 80 | 322 | 516 | 0 | 0 | 126 | 320 |
| `dcvs_spl_2` | smallest | 70 | 75 | 79 | 87 | 101 | 64 | 58 | 47 | 30 |
| `dcvs_spl_2` | largest | 0 | 60 | 282 | 504 | 681 | 0 | 151 | 373 | 551 |
| `dcvs_spl_4` | smallest | 66 | 71 | 75 | 83 | 96 | 60 | 54 | 43 | 26 |
| `dcvs_spl_4` | largest | 0 | 55 | 276 | 498 | 676 | 0 | 155 | 377 | 554 |
| `dcvs_and2_1` | smallest | 132 | 121 | 110 | 106 | 114 | 135 | 138 | 143 | 152 |
| `dcvs_and2_1` | largest | 0 | 0 | 0 | 0 | 114 | 0 | 0 | 0 | 128 |
| `dcvs_and2_2` | smallest | 117 | 107 | 97 | 101 | 110 | 120 | 123 | 128 | 137 |
| `dcvs_and2_2` | largest | 0 | 0 | 0 | 0 | 112 | 0 | 0 | 0 | 117 |
| `dcvs_and2_4` | smallest | 113 | 102 | 93 | 97 | 105 | 116 | 118 | 123 | 132 |
| `dcvs_and2_4` | largest | 0 | 0 | 0 | 0 | 107 | 0 | 0 | 0 | 113 |

With 1.5 ns edges at tt_025C_1v80:

| cell | loads | equal | X heavier, 1.5 | 2 | 3 | 5 | X_N heavier, 1.5 | 2 | 3 | 5 |
|---|---|---|---|---|---|---|---|---|---|---|
| `dcvs_spl_1` | smallest | 185 | 190 | 195 | 204 | 218 | 166 | 150 | 119 | 65 |
| `dcvs_spl_1` | largest | 0 | 0 | 0 | 0 | 116 | 70 | 244 | 417 | 556 |
| `dcvs_spl_2` | smallest | 144 | 151 | 157 | 167 | 184 | 125 | 107 | 75 | 20 |
| `dcvs_spl_2` | largest | 0 | 0 | 0 | 3 | 216 | 273 | 447 | 620 | 760 |
| `dcvs_spl_4` | smallest | 135 | 142 | 148 | 158 | 175 | 116 | 99 | 67 | 11 |
| `dcvs_spl_4` | largest | 0 | 0 | 0 | 0 | 204 | 282 | 456 | 629 | 769 |
| `dcvs_and2_1` | smallest | 67 | 60 | 60 | 63 | 69 | 69 | 72 | 75 | 81 |
| `dcvs_and2_1` | largest | 0 | 0 | 0 | 0 | 59 | 0 | 0 | 0 | 66 |
| `dcvs_and2_2` | smallest | 60 | 56 | 58 | 61 | 67 | 62 | 64 | 68 | 74 |
| `dcvs_and2_2` | largest | 0 | 0 | 0 | 0 | 58 | 0 | 0 | 0 | 60 |
| `dcvs_and2_4` | smallest | 58 | 53 | 55 | 58 | 64 | 60 | 62 | 65 | 71 |
| `dcvs_and2_4` | largest | 0 | 0 | 0 | 0 | 55 | 0 | 0 | 0 | 58 |

At ss_100C_1v60:

| cell | loads | equal | X heavier, 1.5 | 2 | 3 | 5 | X_N heavier, 1.5 | 2 | 3 | 5 |
|---|---|---|---|---|---|---|---|---|---|---|
| `dcvs_spl_1` | smallest | 288 | 296 | 302 | 315 | 334 | 261 | 236 | 191 | 117 |
| `dcvs_spl_1` | largest | 0 | 0 | 0 | 99 | 340 | 0 | 208 | 451 | 645 |
| `dcvs_spl_2` | smallest | 213 | 222 | 230 | 243 | 265 | 187 | 162 | 119 | 45 |
| `dcvs_spl_2` | largest | 0 | 0 | 0 | 201 | 442 | 285 | 507 | 729 | 907 |
| `dcvs_spl_4` | smallest | 200 | 208 | 216 | 229 | 250 | 173 | 149 | 105 | 32 |
| `dcvs_spl_4` | largest | 0 | 0 | 0 | 183 | 424 | 299 | 521 | 743 | 920 |
| `dcvs_and2_1` | smallest | 116 | 106 | 98 | 103 | 111 | 119 | 122 | 127 | 136 |
| `dcvs_and2_1` | largest | 0 | 0 | 0 | 0 | 112 | 0 | 0 | 0 | 125 |
| `dcvs_and2_2` | smallest | 104 | 94 | 94 | 99 | 107 | 107 | 109 | 115 | 123 |
| `dcvs_and2_2` | largest | 0 | 0 | 0 | 0 | 110 | 0 | 0 | 0 | 114 |
| `dcvs_and2_4` | smallest | 100 | 90 | 89 | 94 | 102 | 103 | 105 | 110 | 119 |
| `dcvs_and2_4` | largest | 0 | 0 | 0 | 0 | 105 | 0 | 0 | 0 | 111 |

At the smallest loads the splitter's window grows with X the heavier and
the and2's with X_N the heavier. At the largest loads, where equal loads
leave the rails both low, a heavier falling output overtakes the rising
one, and the splitters' window grows faster with the ratio than the and2's.
With 100 ps edges at ss `dcvs_spl_2` and `dcvs_spl_4` pass the limit at a
ratio of 2, with X at the largest load, and `dcvs_and2_1` at 5, with X_N at
5 times the smallest load. With 1.5 ns edges the splitters pass it with
equal loads at ss, and at tt with X_N 1.5 times as heavy at the largest
load, while the and2 cells keep it up to 5. The ratio that each cell holds
and the pair-load limit drawn from these figures are in
`doc/characterisation.md`, section "Pair load".

### dcvs_xor2

The figures of `dcvs_xor2_1` and `dcvs_xor2_2` come from runs of the
testbench at both corners on the netlists that `signoff extract` wrote from
the layouts of commit a18fcff. The cells stand against the kit pairs
`xor2_1_xnor2_1` and `xor2_2_xnor2_2` at 8 fF times d, each arc against the
kit pair's arc of the same input, held level and output edge.

| cell | corner | worst arc against the kit | its delay, and the kit's (ps) | delay per kit | energy, B high and low (fJ) | energy per kit | partner change | overlap at the smallest load, B high and low (ps) |
|---|---|---|---|---|---|---|---|---|
| `dcvs_xor2_1` | tt_025C_1v80 | A to X_N falling, B low | 300.4, 107.7 | 2.79 | 108.4, 109.5 | 2.29 | 0.83 % | 75.2, 76.4 |
| `dcvs_xor2_1` | ss_100C_1v60 | A to X_N falling, B low | 520.9, 164.8 | 3.16 | 96.2, 97.4 | 2.52 | 1.00 % | 120.4, 121.8 |
| `dcvs_xor2_2` | tt_025C_1v80 | A to X falling, B high | 294.3, 105.7 | 2.78 | 214.3, 211.5 | 2.29 | 0.88 % | 76.9, 73.9 |
| `dcvs_xor2_2` | ss_100C_1v60 | A to X falling, B high | 506.5, 161.2 | 3.14 | 190.0, 187.0 | 2.53 | 1.00 % | 123.6, 118.6 |

| goal or limit | row | result |
|---|---|---|
| `CELL_delay_per_kit`, at most 1 | `dcvs_xor2_d_delay` | missed, 2.78 to 3.16 |
| `CELL_energy_per_kit`, at most 1.5 | `dcvs_xor2_d_energy` | missed, 2.29 to 2.53 |
| `CELL.area_um2`, at most the hs pair, 15 and 21 sites | `dcvs_xor2_d_area` | missed, 16 and 31 sites |
| `CELL_partner_pct`, at most 5 % | `dcvs_xor2_d_partner` | met, at most 1.00 % |
| the overlap limit | `rail_overlap` | met, at most 123.6 ps at ss |

Every falling output of `dcvs_xor2` waits for its core node to rise
through the cross-coupled pfets once the other node has fallen, as in
`dcvs_and2`, while the kit's xor2 and xnor2 pull some of their outputs low
in one stage. The arcs where the kit falls in one stage are therefore the
worst against the kit, and the delay goal stands in pending row
`plan:goal:dcvs_xor2_delay`. The energy counts both core nodes, the
cross-coupled fingers and the moment with both rails high, and its goal
stands in `plan:goal:dcvs_xor2_energy`. The area stands in
`plan:goal:dcvs_xor2_area`. With a pfet on every output finger, on the
layouts of commit ea5609a, signoff's run of the testbench found both rails
of `dcvs_xor2_1` high for 196 ps at ss at the smallest load, which is why
the output inverters carry a pfet on half their fingers (`doc/cells.md`).

### Chain

These figures come from the same run. Rail overlap at the outputs of each
stage (ps), and the time per stage to the later rail over stages 2 to 9,
against the kit's chain of `buf_1_inv_1` and eight `and2_1_nand2_1`:

| chain stage | cell | tt, A rising | tt, A falling | ss, A rising | ss, A falling |
|---|---|---|---|---|---|
| 1 | `dcvs_spl_1` | 0 | 65 | 0 | 99 |
| 2 | `dcvs_and2_1` | 81 | 57 | 133 | 90 |
| 3 to 9 | `dcvs_and2_1` | 74 | 58 | 122 | 91 |

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| time per stage, A rising (ps) | 171 | 321 |
| time per stage, A falling (ps) | 105 | 168 |
| kit chain, A rising (ps) | 131 | 218 |
| kit chain, A falling (ps) | 142 | 238 |
| `chain_per_kit`, the larger ratio | 1.30 | 1.47 |

The second stage takes the splitter's window on its inputs, and each later
stage settles at the same window, so the overlap does not grow along this
chain, which switches A at tt and ss. Through B at sf -40 C it does grow,
design review Y1. The stretch row `dcvs_and2_chain` judges `chain_per_kit` against 1,
and pending row `plan:goal:dcvs_and2_chain` holds it.

## Studies

### Buffered and unbuffered core

The schematic circuits `and2_unbuffered` and `and2_buffered` compare a core
whose outputs are its own nodes with a core that drives each output through
a static inverter. Their figures come from the run on the layouts of commit
95caf30, beside the kit pair `and2_1_nand2_1` of the same run. Delay and
output slew at the nominal load (ps):

| circuit | corner | A to X rise | A to X fall | A to X_N rise | A to X_N fall | X rise slew | X fall slew | X_N rise slew | X_N fall slew |
|---|---|---|---|---|---|---|---|---|---|
| `and2_unbuffered` | tt_025C_1v80 | 449 | 104 | 293 | 176 | 208 | 106 | 179 | 270 |
| `and2_buffered` | tt_025C_1v80 | 146 | 157 | 122 | 187 | 89 | 40 | 85 | 42 |
| `and2_1_nand2_1` | tt_025C_1v80 | 173 | 188 | 126 | 94 | 105 | 57 | 103 | 75 |
| `and2_unbuffered` | ss_100C_1v60 | 933 | 158 | 460 | 415 | 319 | 198 | 254 | 698 |
| `and2_buffered` | ss_100C_1v60 | 220 | 238 | 176 | 293 | 126 | 63 | 119 | 66 |
| `and2_1_nand2_1` | ss_100C_1v60 | 262 | 283 | 162 | 137 | 148 | 88 | 142 | 119 |

Energy, input capacitance and the kit:

| circuit | energy tt (fJ) | energy ss (fJ) | A tt (fF) | A ss (fF) | delay per kit tt | delay per kit ss | energy per kit tt | energy per kit ss |
|---|---|---|---|---|---|---|---|---|
| `and2_unbuffered` | 56.7 | 53.9 | 0.63 | 0.60 | 2.59 | 3.56 | 1.44 | 1.70 |
| `and2_buffered` | 50.6 | 40.4 | 1.26 | 1.21 | 1.99 | 2.14 | 1.28 | 1.28 |
| `and2_1_nand2_1` | 39.4 | 31.7 | 4.11 | 4.01 | | | | |

The delay of each arc over the kit pair's delay of the same arc:

| circuit | corner | A to X rise | A to X fall | A to X_N rise | A to X_N fall |
|---|---|---|---|---|---|
| `and2_unbuffered` | tt_025C_1v80 | 2.59 | 0.55 | 2.33 | 1.86 |
| `and2_unbuffered` | ss_100C_1v60 | 3.56 | 0.56 | 2.85 | 3.02 |
| `and2_buffered` | tt_025C_1v80 | 0.84 | 0.83 | 0.97 | 1.99 |
| `and2_buffered` | ss_100C_1v60 | 0.84 | 0.84 | 1.09 | 2.14 |

The delay from A to X at the nominal load, and its change with X_N at a
tenth and at ten times the load of X:

| circuit | corner | X rise (ps) | tenth | tenfold | X fall (ps) | tenth | tenfold |
|---|---|---|---|---|---|---|---|
| `and2_unbuffered` | tt_025C_1v80 | 449 | −38.9 % | +303.6 % | 104 | +2.4 % | −0.9 % |
| `and2_unbuffered` | ss_100C_1v60 | 933 | −47.4 % | +315.2 % | 158 | +6.0 % | −1.8 % |
| `and2_buffered` | tt_025C_1v80 | 146 | −0.1 % | +0.0 % | 157 | +0.7 % | −0.2 % |
| `and2_buffered` | ss_100C_1v60 | 220 | −0.1 % | +0.1 % | 238 | +0.7 % | −0.2 % |

Rail overlap of `and2_buffered` (ps):

| corner | small load, A rising | small load, A falling | large load, A rising | large load, A falling |
|---|---|---|---|---|
| tt_025C_1v80 | 67 | 55 | 0 | 0 |
| ss_100C_1v60 | 111 | 89 | 0 | 0 |

An output that rises through a cross-coupled pfet waits for its partner to
fall, so the unbuffered and2's rise follows the partner's load, and it
grows by over 300 % with X_N at ten times the load of X. Where a static
inverter drives each output, the partner's load moves X by under 1 %, and
three of the four arcs at tt_025C_1v80 lie under the kit pair's delay.
Every DCVS cell therefore buffers its core nodes. In `and2_buffered` the falling core node lifts its output before the
other node has risen, so its rails are both high at the small load.
`dcvs_and2` takes each output through two inverters from the node that
rises with it instead (design review W1).

### Output stage along a chain

The output stage of the DCVS families is chosen by the time per stage to
the later rail along a chain of `dcvs_spl_1` and eight and2 stages, each
loaded by the next, judged on the and2 stages 2 to 9. The testbench is
`benches/stage_study.sp` with its runner `benches/stage_study.tcl`, run by
`make study`. It drives each chain with 100 ps and 1.5 ns edges and also
runs one stage alone at the smallest and largest table load of drive 1
(1 and 160 fF on both rails) and with the mismatched loads of design review
X1. The reference is the same chain of the kit's `and2_1` with `nand2_1`,
extracted, in the same session. The candidates other than the drawn cell
are schematics whose every net carries the wiring capacitance that the
extracted `dcvs_and2_1` of the two-inverter buffer shows on it. That
estimate reproduces the drawn cell within 1.7 % in time per stage and
energy.

The figures come from `make study` at commit 5a23c95, on the layouts of
commit c395639, with the kit's combined models, and those of the drawn
one-inverter cell from `make study` at commit e695966, on its own layouts. The time per stage is the
larger of the two input edges, the windows are the worst of stages 2 to 9
at either edge rate, and the energy is the mean of the and2 stages' own
supply energy per edge at 100 ps edges.

| stage | netlist | tt per stage (ps) | ss per stage (ps) | both high, ss (ps) | both low, ss (ps) | energy tt (fJ) | sites at drive 1 |
|---|---|---|---|---|---|---|---|
| two inverters on each node, the drawn `dcvs_and2_1` | extracted | 275 | 447 | 0 | 224 | 58.5 | 17 drawn |
| two inverters on each node | schematic | 271 | 440 | 0 | 225 | 57.5 | 12 sketched |
| two inverters, the first skewed (nfet 0.84 um, pfet 0.42 um) | schematic | 260 | 415 | 0 | 178 | 61.3 | 12 sketched |
| one inverter on each node, one cross-coupled finger | schematic | 145 | 232 | 561 | 0 | 73.9 | 9 sketched |
| one inverter, two cross-coupled fingers (review W4) | schematic | 147 | 268 | 156 | 0 | 59.8 | 9 sketched |
| one inverter, three narrow nfets against two narrow pfets, two cross-coupled fingers | schematic | 160 | 293 | 144 | 0 | 64.9 | 12 sketched |
| one inverter, two wide nfets against two narrow pfets, two cross-coupled fingers | schematic | 173 | 319 | 130 | 0 | 69.9 | 9 sketched |
| the kit's `and2_1` with `nand2_1` | extracted | 144 | 240 | 139 | 123 | 26.8 | 8 (hs) |
| the same, as drawn in `dcvs_and2_1` | extracted | 172 | 322 | 133 | 0 | 70.4 | 13 drawn |

Stage 1, the splitter, is both high for 66 and 183 ps at tt and for 100 and
287 ps at ss with 100 ps and 1.5 ns edges, in every chain. With one
inverter on each node the window of stage 2 is the largest, because the
splitter's window reaches it. A two-inverter stage is both low on every
edge. A one-inverter stage is both high along the chain and at small loads
and both low above about 18 fF at drive 1. With the mismatched loads of
review X1 every candidate is past the 150 ps limit: the two-inverter buffer
is both high for 366 ps and the one-inverter stage with two wide nfets for
364 ps at ss, so the load-ratio limit of case C3 is needed whichever stage
is chosen.

The stage with the least time per stage that keeps the limit at every and2
stage, both edge rates and both table loads is the one with three narrow
nfets. Its window of 144 ps at stage 2 leaves 6 ps, from a schematic, and
with half the wiring estimate the window grew to 149 ps. Its three nfets
against two pfets also leave a pfet-free column in each inverter, which
the row of one diffusion cannot close without a break. The library takes
the stage with two wide nfets against two narrow pfets, 8 % slower per
stage at ss, whose window of 130 ps leaves 20 ps, and whose nfets and pfets
each keep one height across the whole cell. Design review W4, X1 and X3
name this run.

The higher drives keep the stage. Their fingers follow from single stages
at ss: the window at the smallest table load grows as the output inverter
grows against the same core, and falls with more cross-coupled fingers, and
drive 4 is faster than drive 2 at small loads only with a third stack in
the series tree. Drive 2 has two stacks, four cross-coupled fingers and
four fingers in each output inverter, and drive 4 three stacks, six and six.
In `make study` at commit e695966 these drives, `library_2` and
`library_4` in its figures, are both high for 97 and 88 ps at ss at the
smallest loads of their tables, 2 and 3 fF, and drive 4 is faster than
drive 2 at every load of its own table up to drive 2's `max_capacitance`.
The drawn cells meet the same limits in the output-stage testbench.

The drawn cells and their extracted figures are under Results. A stage that
is both high while it switches moves the flip-flop's reference edge, which
`doc/characterisation.md` gives.
