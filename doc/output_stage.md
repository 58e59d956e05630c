# Output stage

The output-stage testbench measures how the output stage of a DCVS cell
compares with the kit's single-ended cells of the same function, and how
long both rails of a dual-rail output stay high together while the pair
switches. Its deck is `benches/output_stage.sp` and its runner
`benches/output_stage.tcl`. The rail overlap limit of the library and the
splitter's goals are `[[spec]]` rows on its figures.

## Design

The runner writes one deck for each corner and runs it as one ngspice
session on one thread. Every test is an instance of its own with its own
supply source, so that the supply energy of each is measured apart. The
deck holds one transient, whose input rises at 0.5 ns and falls 8 ns later,
with a largest time step of 10 ps. The 8 ns let the outputs at the tables'
largest loads settle at ss_100C_1v60, which takes up to 5.3 ns.

| circuit | netlist | compared with |
|---|---|---|
| `dcvs_spl_1`, `dcvs_spl_2`, `dcvs_spl_4` | extracted, from `signoff extract` | `buf_1_inv_1`, `buf_2_inv_2`, `buf_4_inv_4` |
| `buf_d_inv_d` | `sky130_fd_sc_hd__buf_d` on X and `sky130_fd_sc_hd__inv_d` on X_N, both extracted, for d = 1, 2, 4 | |
| `and2_unbuffered` | schematic in the deck. The X_N side tree is A in series with B, the X side tree is A_N in parallel with B_N, the pfets are cross-coupled, the outputs are the core nodes and every device is 0.42/0.15 | `and2_1_nand2_1` |
| `and2_buffered` | schematic in the deck. The same core with two fingers in each tree device and one in each cross-coupled pfet, and a static inverter of two 0.42 um fingers on each core node giving X and X_N | `and2_1_nand2_1` |
| `and2_1_nand2_1` | `sky130_fd_sc_hd__and2_1` on X and `sky130_fd_sc_hd__nand2_1` on X_N, both extracted | |
| `chain` | `dcvs_spl_1`, then two `and2_buffered`, each loaded by the next stage, and a third `and2_buffered` as the last stage's load with 8 fF on each output | |

Every input is a straight ramp of 100 ps from 20 to 80 % of the supply. A
and A_N switch together, and the and2 circuits hold B at 1 and B_N at 0, so
that A drives both outputs. The nominal and partner loads scale with the
drive d.

| test | load on X | load on X_N | circuits |
|---|---|---|---|
| nominal | 8 fF times d | 8 fF times d | all |
| tenth | 8 fF times d | 0.8 fF times d | DCVS |
| tenfold | 8 fF times d | 80 fF times d | DCVS |
| small | the smallest load of the table | the same | splitters, `and2_buffered` |
| large | the largest load of the table | the same | splitters, `and2_buffered` |

The tables are those of the characteriser in `char/library.tcl`, whose
load index of 0.5 to 80 fF each cell multiplies by a load factor that
follows the strength of its outputs. With the factors 2, 6 and 12 the small
and large loads are 1 and 160 fF for `dcvs_spl_1`, 3 and 480 fF for
`dcvs_spl_2` and 6 and 960 fF for `dcvs_spl_4`. The buffered and2 takes the
factor of `dcvs_spl_1`, whose output inverters are the same two 0.42 um
fingers. The kit pairs are measured at the nominal load only, and the
unbuffered and2 at the nominal and partner loads only.

## Figures

Each figure is printed as a line `name = number`, which signoff reads.
CELL is a circuit of the table above.

| figure | unit | definition |
|---|---|---|
| `CELL_x_rise_ps`, `_x_fall_ps`, `_x_n_rise_ps`, `_x_n_fall_ps` | ps | from A at 50 % to the output at 50 %, named by the output's edge, at the nominal load |
| `CELL_x_rise_slew_ps` and the other three | ps | the output between 20 and 80 % at the nominal load |
| `CELL_energy_rise_fj`, `_energy_fall_fj` | fJ | supply energy over the window of a rising or falling A, less the leakage over that window, at the nominal load |
| `CELL_energy_fj` | fJ | the mean of the two, the energy per transition |
| `CELL_a_capacitance_ff` | fF | charge drawn from the source of A over the swing, the mean of both edges |
| `CELL_x_rise_tenth_ps`, `_tenfold_ps` and the fall edge | ps | the delay from A to X with X_N at the partner test's load |
| `CELL_x_rise_tenth_pct`, `_tenfold_pct` and the fall edge | % | that delay's change from the nominal delay |
| `CELL_overlap_rise_small_ps`, `_fall_small_ps`, `_rise_large_ps`, `_fall_large_ps` | ps | time for which X and X_N both lie above half the supply while the pair switches, on the edge of A that the name gives |
| `chain_N_overlap_rise_ps`, `_fall_ps` | ps | the same at the outputs of stage N of the chain |
| `overlap_ps` | ps | the largest overlap of the drawn cells at the small and large loads, which the `rail_overlap` row limits |
| `CELL_x_rise_per_kit` and the other three | | the delay over the kit pair's delay of the same arc |
| `CELL_delay_per_kit` | | the largest of those four ratios |
| `CELL_energy_per_kit` | | the energy per transition over the kit pair's |

Both rails low at once leaves both trees of the next cell off, so it is
harmless and not counted. The overlap is taken from the waveforms, which
are straight between time points. The leakage of a state is the mean supply
current over the last 2 ns before the next edge, and the energy of an edge
subtracts the mean leakage of its two states over the 8 ns window. The
energy includes the charge of the rising output's load, which the kit pair
draws as well.

## Running it

| command | does |
|---|---|
| `tclsh benches/output_stage.tcl CORNER` | runs one corner on the netlists of `build/extracted/` in `build/benches/output_stage/CORNER/` |
| `tclsh benches/output_stage.tcl -netlists FOLDER CORNER` | takes every netlist from another folder |
| `make benches` | extracts the kit cells and runs both corners side by side |
| `signoff run signoff/cecasc.toml` | runs the bench at every corner through its `[[bench]]` entry and judges its rows |

A corner is one of `signoff/cecasc.limits.toml`. The kit cells must be
extracted into `build/extracted/` by `signoff extract signoff/cecasc.toml`
with the kit cells' names, as the library's cells are. Under signoff the
runner takes the corner from `SIGNOFF_CORNER`, the models from
`$SIGNOFF_HEADER` and every netlist from `$SIGNOFF_NETLIST`, which holds
the cells listed in the bench's `cell` key, kit cells among them, as
signoff extracted them. It writes its files into `$SIGNOFF_DIR`.

A run folder holds the deck `output_stage.sp`, the log, `waves.txt` with
the waveforms of every overlap pair, `figures.txt` and `session.txt` with
the session's time. One session took 29.9 s at tt_025C_1v80 and 28.4 s at
ss_100C_1v60 on one core, of which loading the models is about 8 s.

The runner exits with 1 and prints no figure when a netlist or subcircuit
is missing, when ngspice reports an error, when a measurement fails or when
an output lies more than 2 % of the supply from its rail at the end of a
window. Against a run with a largest time step of 1 ps, every delay,
energy and capacitance agreed within 0.3 %, every slew within 1.1 ps and
every overlap within 1.9 ps.

## Results

These figures come from `tclsh benches/output_stage.tcl CORNER` on the
netlists that `signoff extract` wrote from the layouts of commit 95caf30.
Its splitters are three static inverters on wide finger tiles. A drives the
X_N inverter directly and drives the X inverter through an internal
inverter.

### Delay and output slew at the nominal load (ps)

At tt_025C_1v80:

| circuit | A to X rise | A to X fall | A to X_N rise | A to X_N fall | X rise slew | X fall slew | X_N rise slew | X_N fall slew |
|---|---|---|---|---|---|---|---|---|
| `dcvs_spl_1` | 138 | 153 | 109 | 63 | 91 | 46 | 92 | 45 |
| `buf_1_inv_1` | 155 | 147 | 122 | 71 | 122 | 56 | 100 | 50 |
| `dcvs_spl_2` | 112 | 123 | 85 | 60 | 61 | 38 | 67 | 43 |
| `buf_2_inv_2` | 163 | 187 | 119 | 70 | 97 | 55 | 96 | 49 |
| `dcvs_spl_4` | 134 | 158 | 85 | 60 | 63 | 46 | 67 | 43 |
| `buf_4_inv_4` | 169 | 202 | 119 | 70 | 98 | 59 | 96 | 49 |
| `and2_unbuffered` | 449 | 104 | 293 | 176 | 208 | 106 | 179 | 270 |
| `and2_buffered` | 146 | 157 | 122 | 187 | 89 | 40 | 85 | 42 |
| `and2_1_nand2_1` | 173 | 188 | 126 | 94 | 105 | 57 | 103 | 75 |

At ss_100C_1v60:

| circuit | A to X rise | A to X fall | A to X_N rise | A to X_N fall | X rise slew | X fall slew | X_N rise slew | X_N fall slew |
|---|---|---|---|---|---|---|---|---|
| `dcvs_spl_1` | 198 | 217 | 139 | 90 | 127 | 73 | 124 | 57 |
| `buf_1_inv_1` | 221 | 203 | 156 | 95 | 172 | 87 | 137 | 65 |
| `dcvs_spl_2` | 149 | 160 | 99 | 82 | 79 | 55 | 80 | 51 |
| `buf_2_inv_2` | 237 | 263 | 151 | 93 | 136 | 83 | 130 | 63 |
| `dcvs_spl_4` | 180 | 208 | 99 | 82 | 83 | 65 | 80 | 51 |
| `buf_4_inv_4` | 238 | 279 | 152 | 93 | 136 | 86 | 130 | 63 |
| `and2_unbuffered` | 933 | 158 | 460 | 415 | 319 | 198 | 254 | 698 |
| `and2_buffered` | 220 | 238 | 176 | 293 | 126 | 63 | 119 | 66 |
| `and2_1_nand2_1` | 262 | 283 | 162 | 137 | 148 | 88 | 142 | 119 |

### Energy, input capacitance and the kit

| circuit | energy tt (fJ) | energy ss (fJ) | A tt (fF) | A ss (fF) | delay per kit tt | delay per kit ss | energy per kit tt | energy per kit ss |
|---|---|---|---|---|---|---|---|---|
| `dcvs_spl_1` | 38.3 | 30.7 | 4.71 | 4.60 | 1.04 | 1.07 | 1.02 | 1.02 |
| `buf_1_inv_1` | 37.6 | 30.1 | 4.66 | 4.56 | | | | |
| `dcvs_spl_2` | 76.2 | 61.0 | 9.19 | 9.03 | 0.87 | 0.88 | 1.07 | 1.07 |
| `buf_2_inv_2` | 71.1 | 56.9 | 6.62 | 6.47 | | | | |
| `dcvs_spl_4` | 148.7 | 118.9 | 15.10 | 14.84 | 0.87 | 0.88 | 1.06 | 1.06 |
| `buf_4_inv_4` | 140.6 | 112.3 | 12.17 | 11.92 | | | | |
| `and2_unbuffered` | 56.7 | 53.9 | 0.63 | 0.60 | 2.59 | 3.56 | 1.44 | 1.70 |
| `and2_buffered` | 50.6 | 40.4 | 1.26 | 1.21 | 1.99 | 2.14 | 1.28 | 1.28 |
| `and2_1_nand2_1` | 39.4 | 31.7 | 4.11 | 4.01 | | | | |

The delay of each arc over the kit pair's delay of the same arc:

| circuit | corner | A to X rise | A to X fall | A to X_N rise | A to X_N fall |
|---|---|---|---|---|---|
| `dcvs_spl_1` | tt_025C_1v80 | 0.89 | 1.04 | 0.90 | 0.88 |
| `dcvs_spl_1` | ss_100C_1v60 | 0.90 | 1.07 | 0.89 | 0.94 |
| `dcvs_spl_2` | tt_025C_1v80 | 0.69 | 0.66 | 0.71 | 0.87 |
| `dcvs_spl_2` | ss_100C_1v60 | 0.63 | 0.61 | 0.66 | 0.88 |
| `dcvs_spl_4` | tt_025C_1v80 | 0.80 | 0.78 | 0.71 | 0.87 |
| `dcvs_spl_4` | ss_100C_1v60 | 0.76 | 0.74 | 0.65 | 0.88 |
| `and2_unbuffered` | tt_025C_1v80 | 2.59 | 0.55 | 2.33 | 1.86 |
| `and2_unbuffered` | ss_100C_1v60 | 3.56 | 0.56 | 2.85 | 3.02 |
| `and2_buffered` | tt_025C_1v80 | 0.84 | 0.83 | 0.97 | 1.99 |
| `and2_buffered` | ss_100C_1v60 | 0.84 | 0.84 | 1.09 | 2.14 |

### Partner load

The delay from A to X at the nominal load, and its change with X_N at a
tenth and at ten times the load of X.

| circuit | corner | X rise (ps) | tenth | tenfold | X fall (ps) | tenth | tenfold |
|---|---|---|---|---|---|---|---|
| `dcvs_spl_1` | tt_025C_1v80 | 138 | −0.1 % | +0.3 % | 153 | −0.3 % | +0.5 % |
| `dcvs_spl_1` | ss_100C_1v60 | 198 | −0.1 % | +0.3 % | 217 | −0.3 % | +0.6 % |
| `dcvs_spl_2` | tt_025C_1v80 | 112 | −0.0 % | +0.1 % | 123 | −0.1 % | +0.1 % |
| `dcvs_spl_2` | ss_100C_1v60 | 149 | −0.0 % | +0.1 % | 160 | −0.0 % | +0.1 % |
| `dcvs_spl_4` | tt_025C_1v80 | 134 | −0.0 % | +0.1 % | 158 | −0.0 % | +0.1 % |
| `dcvs_spl_4` | ss_100C_1v60 | 180 | −0.0 % | +0.1 % | 208 | −0.0 % | +0.1 % |
| `and2_unbuffered` | tt_025C_1v80 | 449 | −38.9 % | +303.6 % | 104 | +2.4 % | −0.9 % |
| `and2_unbuffered` | ss_100C_1v60 | 933 | −47.4 % | +315.2 % | 158 | +6.0 % | −1.8 % |
| `and2_buffered` | tt_025C_1v80 | 146 | −0.1 % | +0.0 % | 157 | +0.7 % | −0.2 % |
| `and2_buffered` | ss_100C_1v60 | 220 | −0.1 % | +0.1 % | 238 | +0.7 % | −0.2 % |

An output that rises through a cross-coupled pfet waits for its partner to
fall, so the unbuffered and2's rise follows the partner's load. Where a
static inverter drives each output, the partner's load moves X by under
1 %.

### Rail overlap

| circuit | corner | small load, A rising (ps) | small load, A falling (ps) | large load, A rising (ps) | large load, A falling (ps) |
|---|---|---|---|---|---|
| `dcvs_spl_1` | tt_025C_1v80 | 0 | 64 | 0 | 0 |
| `dcvs_spl_1` | ss_100C_1v60 | 0 | 96 | 0 | 0 |
| `dcvs_spl_2` | tt_025C_1v80 | 0 | 54 | 0 | 0 |
| `dcvs_spl_2` | ss_100C_1v60 | 0 | 70 | 0 | 0 |
| `dcvs_spl_4` | tt_025C_1v80 | 0 | 84 | 0 | 0 |
| `dcvs_spl_4` | ss_100C_1v60 | 0 | 112 | 0 | 0 |
| `and2_buffered` | tt_025C_1v80 | 67 | 55 | 0 | 0 |
| `and2_buffered` | ss_100C_1v60 | 111 | 89 | 0 | 0 |

The splitter's X_N rises one stage before X falls, so its rails are both
high when A falls and both low when A rises. The buffered and2's falling
core node lifts its output before the other node has risen. At the largest
loads the rising output is so much slower than the falling one that the
falling output crosses half the supply first. The largest overlap of the
drawn cells, `overlap_ps`, is 84 ps at tt_025C_1v80 and 112 ps at
ss_100C_1v60, both from `dcvs_spl_4` at 6 fF.

| chain stage | cell | tt, A rising (ps) | tt, A falling (ps) | ss, A rising (ps) | ss, A falling (ps) |
|---|---|---|---|---|---|
| 1 | `dcvs_spl_1` | 0 | 68 | 0 | 101 |
| 2 | `and2_buffered` | 73 | 79 | 122 | 117 |
| 3 | `and2_buffered` | 91 | 96 | 142 | 138 |

### Splitters before the redraw

The same bench on the layouts of commit 54ea16a, whose splitters had an
input inverter and cross-coupled pfets, gave these figures at the nominal
and partner loads. Their rails were never both high at 0.5 and 80 fF per
drive, the ends of the tables of that commit.

| cell | delay per kit tt | delay per kit ss | energy per kit tt | energy per kit ss | X rise with X_N tenfold, tt | the same, ss |
|---|---|---|---|---|---|---|
| `dcvs_spl_1` | 3.20 | 3.94 | 1.65 | 1.75 | +221.2 % | +247.4 % |
| `dcvs_spl_2` | 3.34 | 4.14 | 1.80 | 1.93 | +214.4 % | +239.4 % |
| `dcvs_spl_4` | 3.39 | 4.21 | 1.87 | 2.01 | +211.5 % | +236.0 % |

## Decision

Every DCVS cell takes a static inverter on each core node. On the bench's
and2 this moved the X rise delay by under 1 % when X_N's load went to ten
times X's, where the unbuffered core moved it by over 300 %, and it brought
three of the four arcs under the kit pair's delay. Its A to X_N fall, through
a series tree of two 0.42 um fingers, is still about twice the kit's, and
the fingers of `dcvs_and2` are chosen at step 5. The splitter became three
static inverters, with the fingers of `doc/cells.md`, which meets the kit's
delay at drives 2 and 4 and its energy within 7 % at every drive.

## Overlap limit

Every dual-rail output of the library, at the smallest and the largest load
of its table, at every drive and corner, keeps its rails both high for at
most 150 ps. The `rail_overlap` row holds this limit on `overlap_ps`.

The limit is the largest overlap of the chain at ss_100C_1v60, 142 ps at
its third cell, rounded up to the next 10 ps. Every cell of the chain, the
load of the last stage among them, settles to the right value with the
overlap of the stage before on its inputs, so an output within the limit
drives cells that the chain has shown to work. The chain does not settle
to a fixed overlap within three cells. Each buffered and2 adds 11 to 21 ps
to the overlap on its inputs, because its core resolves only once that
overlap has ended, and the first and2 shows its own overlap on the edge
where the splitter gives none. A path of more than three cells can
therefore carry more than the limit, and the flip-flop's setup has to be
characterised with the overlap of the path that drives D.

## Goals

The splitter's goals are `[[spec]]` rows with `stretch = true`, printed on
every run and gating nothing.

| goal | bound | at commit 95caf30 |
|---|---|---|
| `CELL_delay_per_kit` | at most 1 | missed at drive 1 with 1.04 at tt and 1.07 at ss, met at drives 2 and 4 with 0.87 to 0.88 |
| `CELL_energy_per_kit` | at most 1.5 | met, 1.02 to 1.07 |
| `CELL.area_um2` | at most the hs pair `buf_d` with `inv_d`, 7, 8 and 12 sites, as a box of the template | met with 7, 7 and 11 sites, drive 1 exactly at the bound |

signoff gives `CELL.area_um2` as the bounding box of the layout, which
reaches 0.19 um past every edge of the cell with the n-well and the
implants. The area bound of N sites is therefore 0.48 N + 0.38 um wide and
3.71 um high, the box that the pair would have as one cell of the
template.

The goals take two references, as the work order of step 5 sets them.
Delay and energy are measured against the hd pairs, and area is bounded by
the hs pairs. Against one library alone the splitters fare worse. The hs
`buf` and `inv` in the kit's typical Liberty are 0.70 to 0.83 times as slow
as the hd ones at 0.1 ns and 8, 16 and 32 fF, which puts the delay per kit
at about 1.28, 1.06 and 1.11. The hd pairs' LEF areas put the area per kit
at 1.49, 1.28 and 1.28. Design review V6 records this, and the kit
comparison of step 10 takes one reference for every row of a cell.

The partner-load rows `dcvs_spl_1_partner`, `_2` and `_4` are real rows.
Each holds `CELL_partner_pct`, the largest change of the X delay in the
partner test, to at most 5 %, the bar of the and2 goals of step 5.

The one missed arc is A to X fall of `dcvs_spl_1`. A falling A raises the
internal node through the input inverter's single 0.42 um pfet, and that
node drives both fingers of each device of the X inverter. The other
drives have a wide input inverter.
