# Block eqcmp8

`eqcmp8` is the routed block of the library, an 8-bit dual-rail equality
comparator registered by `dcvs_saff_1`, as the plan's section "Block"
describes. It grows with the library. Today it holds the comparator's
combinational part, the splitters, the two xor2 stages and the and2 tree,
which drives `eq` and `eq_n`. The splitters of `en` and `force_hit` bring
their dual-rail outputs to ports until the stages that take them exist. Its
netlist `block/eqcmp8.v` is structural Verilog written
by hand. It is neither synthesised nor resized, so the drive of every
instance is the one that the netlist names (design review R10).

## Ports

| port | direction | width | function |
|---|---|---|---|
| `a`, `b` | input | 8 | the two words to compare |
| `en` | input | 1 | register enable |
| `force_hit` | input | 1 | forces a hit, the plan's `force`, which is a Verilog keyword |
| `inv` | input | 1 | inverts `b` before the comparison |
| `en_out`, `en_out_n`, `force_hit_out`, `force_hit_out_n` | output | 1 each | dual-rail `en` and `force_hit` |
| `eq`, `eq_n` | output | 1 each | dual-rail result, `eq` asserted when `a` equals `b`, or its complement with `inv` high |

The block's supplies are `VPWR` and `VGND`, pins on the met5 straps.

## Instances

| stage | instance | cell | input |
|---|---|---|---|
| inputs to dual rail | `split_a_0` to `split_a_7` | `dcvs_spl_1` | `a[i]` |
| inputs to dual rail | `split_b_0` to `split_b_7` | `dcvs_spl_1` | `b[i]` |
| inputs to dual rail | `split_en`, `split_force_hit` | `dcvs_spl_2` | `en`, `force_hit` |
| inputs to dual rail | `split_inv` | `dcvs_spl_4` | `inv`, which fans out to eight gates |
| `b ^ inv` | `invert_0` to `invert_7` | `dcvs_xor2_1` | `b_rail[k]` on A, `inv_rail` on B |
| `a ^ b ^ inv` | `compare_0` to `compare_6` | `dcvs_xor2_1` | `a_rail[k]` on A, `b_inv[k]` on B |
| `a ^ b ^ inv` | `compare_7` | `dcvs_xor2_2` | `a_rail[7]` on A, `b_inv[7]` on B |
| and2 tree, level 1 | `match_0` to `match_3` | `dcvs_and2_1` | `differ[2k]` and `differ[2k+1]`, with swapped rails |
| and2 tree, level 2 | `match_01`, `match_23` | `dcvs_and2_2` | `level_1[0]` and `level_1[1]`, `level_1[2]` and `level_1[3]` |
| and2 tree, level 3 | `match_all` | `dcvs_and2_4` | `level_2[0]` and `level_2[1]` |

The splitters drive `a_rail`, `b_rail` and `inv_rail` with their
complements. The first xor2 stage gives `b_inv[k]`, `b[k] ^ inv`, and the
second `differ[k]`, `a[k] ^ b[k] ^ inv`, which is asserted where the bits
differ. `inv` reaches the B pair of the first stage, whose two gates a
rail take more charge than the A pair's one, because `split_inv` is the
strongest splitter. Both stages take drive 1, because their outputs carry
2 to 7 fF, where `dcvs_xor2_1` is the faster drive (pending row
`plan:char:ladder_xor2`). `compare_7` alone takes drive 2, so that the
block places both drives, as signoff's routed check asks (design review
Z4). Gate `match_k` of level 1 takes `differ[2k]` on its A
pair and `differ[2k+1]` on its B pair with swapped rails, `A` on `X_N` and
`A_N` on `X`, so that it is asserted when neither bit differs. Levels 2 and
3 take their pairs with straight rails. Level 1 drives `level_1[3:0]` and
`level_1_n[3:0]`, level 2 drives `level_2[1:0]` and `level_2_n[1:0]`, and
level 3 drives `eq` and `eq_n`. Every dual-rail pin is connected as a
pair.

The flow adds `tap_1`, `fill_1`, `fill_2` and `fill_4`, so that the block uses
every row cell of `signoff/cecasc.toml`, as signoff's routed check requires.

## Flow

`make block` runs `block/flow.tcl` in OpenROAD with one thread and then merges
the GDS. The flow writes `build/block/eqcmp8.odb`, `eqcmp8.def`, the
parasitics `eqcmp8.spef`, a log and a short report `eqcmp8.rpt`. One file
holds each step's numbers.

| step | file | what it does |
|---|---|---|
| read | `block/flow.tcl` | the sky130hs technology LEF, `lef/cecasc_site.lef` and `lef/*.lef`, the typical Liberty `lib/cecasc__tt_025C_1v80.lib`, then the netlist |
| floorplan | `block/floorplan.tcl`, `block/core_size.tcl` | die and core sized from the cell area on `SITE cecasc`, rows alternately `N` and `FS` |
| tracks | `$FLOW_HOME/platforms/sky130hs/make_tracks.tcl` | the platform's routing tracks |
| taps | `block/tapcell.tcl` | `tap_1` in a checkerboard, 14 um apart |
| power | `block/pdn.tcl` | met1 follow-pins, met4 and met5 straps, `VPB` to `VPWR` and `VNB` to `VGND` |
| place | `block/flow.tcl` | global placement at a density of 0.5, pins on met2 and met3, detailed placement |
| route | `block/flow.tcl` | global and detailed routing on met1 to met5, antenna check |
| fill | `block/flow.tcl` | `filler_placement` with `fill_4`, `fill_2` and `fill_1` |
| parasitics | `block/flow.tcl` | OpenRCX with `$FLOW_HOME/platforms/sky130hs/rcx_patterns.rules`, written as SPEF |
| report | `block/report.tcl` | the figures below |

The flow reads no cell LEF of the platform, because the platform's cells
cannot abut cecasc cells (design review S5). It reads the typical Liberty
so that OpenROAD knows the cells' timing arcs, but no step uses them.
Placement and routing are not timing driven, and no cell is resized (design
review R10). It stops with a message that begins with `flow:` on a missing
file, the Liberty and the extraction rules included, on a cell of the
netlist or of the flow that has no LEF, on a global placement that cannot
keep its density and on any violation left by detailed routing. It deletes
the outputs of an earlier run first, so that a run that stops leaves none.

The straps are 1.60 um wide. Those of each net lie on met4 every 13.44 um
from 6.72 um and on met5 every 13.32 um from 6.66 um, the two nets
alternating. The follow-pins are 0.60 um wide, the width of two abutting
0.30 um rails.

The sky130hs technology LEF has no well layers, so OpenROAD drops the `VPB`
and `VNB` pins of the cells (design review S1), and the global connections of
those pins find nothing. The wells join `VPWR` and `VGND` in the layout
through `tap_1`, whose ties signoff's routed check judges with each
transistor's body.

Each point of a row lies within 13.92 um, measured along the row, of a tap in
its own row or in the row that shares the well. signoff's Magic DRC of the
block runs the full rule style, which includes the latch-up rules LU.2 and
LU.3 (15 um from any diffusion to a tap).

## Floorplan

The core is sized from the cell area of the netlist, the sum of the LEF
width times the height of each instance, taps and fill left out. It holds
that area at a utilisation of 0.40, as near square as whole rows allow.

| quantity | rule |
|---|---|
| core area | cell area / 0.40 |
| rows | the square root of the core area over the row height of 3.33 um, to the nearest whole number, at least 1 |
| sites of a row | the core area over the height of the rows and the site width of 0.48 um, rounded up |
| die | the core with a margin of 6 sites, 2.88 um, on the left and right, and of one row, 3.33 um, at the bottom and top |

The core starts at (2.88, 3.33) um, a whole number of sites and of met1
tracks from the die's origin. The platform's tracks then fall on the
template's pin columns and met1 tracks. The margin holds the pins and half
of any strap that falls on the core's edge, which at this size is the last
strap on met4 and on met5.

Global placement asks for a density of 0.5. It leaves the taps out of the
free area and counts each cell larger for its pins, by 9 % in this
netlist, so at 0.40 it sees 43.7 % of the free area filled. With the
earlier netlist of the splitters and the and2 tree it saw 49.8 % at 0.44,
and at 0.45 it saw 50.4 % and raised its density itself with GPL-0302. The
flow stops then with a message. Test `block-1.6` plants a
utilisation of 0.50, at which the cells alone fill the density and no
netlist fits, because the taps take part of the free area. The fixed core of the earlier flow had run at
0.60 and was placed at a density of 0.66 raised in that way.

For this netlist the rule gives 14 rows of 98 sites. With the cell area of
875.92 um², 548 sites, the core area is 2189.79 um², whose side of
46.80 um is 14.05 rows, and the 14 rows of 46.62 um then need 97.86 sites
of 0.48 um. Test
`block-5.9` repeats this from the report's counts and the LEF sizes, and
tests `block-5.1` to `block-5.8` hold the rounding at its limits and fail
a cell area or utilisation out of range.

## Parasitics

After fill the flow extracts the routed wires with OpenRCX, with
`extract_parasitics -ext_model_file $FLOW_HOME/platforms/sky130hs/rcx_patterns.rules`
and one process corner, and writes `build/block/eqcmp8.spef`. The rules hold
a single RC model, so the SPEF has one corner. It is SPEF of IEEE 1481-1999,
with a `*CONN` section in every net, and OpenRCX grounds coupling
capacitance below 0.1 fF. Test `block-3.9` finds a net with its connections
in the SPEF for each signal net of the DEF.

The DEF that OpenROAD writes after extraction names a via between two points
of a wire, where it wrote the via in a wire of its own before. Test
`block-3.5` reads both forms.

## Timing

`make timing` runs `block/timing.tcl` in OpenROAD with one thread, and
`make test` runs it too. It reads the Liberty of each corner of
`char/library.tcl`, the routed block from `build/block/eqcmp8.odb` and the
SPEF for each corner, then constrains every path from an input port to an
output port. The input slew and the output load are the block's
environment, written once in `block/environment.tcl`, which the pair-load
check reads as well.

| constraint | value | reason |
|---|---|---|
| clock | `virtual`, period 10 ns, no pin | it times the ports without a register |
| input and output delays | 0 on every port against `virtual` | the arrival time at an output port is then the combinational delay from an input port |
| input slew | 0.28 ns on every input | the middle slew of the tables, at which the Verilog models take their delays |
| output load | 0.002 pF on every output | about one input of `dcvs_and2_1`, 1.82 fF on A and 1.88 fF on A_N at tt, the gate that each output of the block is to drive |

The period sets only the slack, which nothing judges yet. The run writes
the worst path of each corner, from `report_checks -path_delay max` with
the fields slew, cap and input pins, to `build/block/timing_CORNER.rpt`,
and one line for each corner to `build/block/timing.txt`, such as
`tt_025C_1v80 worst_path_ns 1.3497 from b[6] to eq_n`.

The run stops with a message that begins with `timing:` on a missing
Liberty, block or SPEF, and on a report that `timing_path` of
`block/timing_report.tcl` cannot read. It reads a report from the rule
under its columns to the data arrival time, and fails on any other line, on
a report without a path, start, end or arrival time, on an output pin
without its load and on a last pin that does not arrive at the arrival
time. OpenSTA stops the run itself on a Liberty or SPEF cut short.

| failure | test |
|---|---|
| missing Liberty | `block-6.10` |
| missing SPEF | `block-6.11` |
| SPEF cut short | `block-6.12` |
| Liberty cut short | `block-6.13` |
| report with an unread line, without an arrival time, cut short, without columns, of no path, empty, with a wrong last arrival or with an output pin without its load | `block-6.2` to `block-6.9`, on copies of `tests/cases/block/worst_path.rpt` |

Test `block-6.14` adds the Liberty delays of the arcs of the worst path at
tt, each read from its table at the reported input slew and load, and holds
the reported arrival time within 2 % of the sum. Test `block-6.15` holds
that sum on the case report to the two table values read by hand.

## Function run

`make function` runs `block/function.tcl`, and `make test` runs it too. It
compiles the testbench `block/eqcmp8_tb.v`, `block/eqcmp8.v` and the model in
`verilog/` of each cell of the netlist with `iverilog -g2012 -gspecify`, so
that the models' `specify` delays apply, and runs it with `vvp`. It writes
the bench's output to `build/block/function.log` and the count of checks to
`build/block/function.txt`.

The vectors are fixed in the bench. An equal pair is one that the
comparator is to find equal, with `a` equal to `b` and `inv` low, or `a`
equal to the complement of `b` and `inv` high.

| vectors | count |
|---|---|
| every equal pair, with `inv` low and high | 512 |
| the equal pair of each of the words 00, ff, 55, aa, 0f, f0, 3c and 96 on `a`, with one bit of `b` or of `a` flipped, every bit in turn, with `inv` low and high | 256 |
| each of those words against the complement of its equal pair, with `inv` low and high | 16 |

`en` and `force_hit` follow the two low bits of the count of checks. Each
vector holds for 10 ns. At 5 ns, past the slowest path of the models'
delays, the bench checks the rails of the `en` and `force_hit` splitters
and `eq` and `eq_n` with `!==`, so that an unknown output fails, and from
then until the next vector any change of an output fails. The expected
`eq` comes from the bench's function `expected_eq` alone, which gives
`a == (b ^ {8{inv}})`. The bench prints `eqcmp8_tb: N checks, M failed` and
ends with `$fatal` on any failure.

The run stops with a message that begins with `function:` on a missing
tool, bench or netlist, on a cell of the netlist without a model, on a bench
that compiles with errors, on a bench without its count of checks, and on a
failed check or a nonzero exit.

| failure | test |
|---|---|
| `A_N` of `match_0` on `differ[1]`, planted by `tests/faults/block_rail_miswired.patch` | `block-4.2` |
| the rails of the `A` pair of `match_01` swapped, planted by `tests/faults/block_pair_swapped.patch` | `block-4.3` |
| missing model of `dcvs_and2_4` | `block-4.4` |
| missing testbench | `block-4.5` |
| checks at 1 ns, before the slowest path settles | `block-4.6` |
| a bench that prints no count of checks | `block-4.7` |

## GDS

OpenROAD here has no GDS writer (design review R9). `block/merge_gds.py`
reads the DEF with KLayout, with the LEF views for the vias and cell
outlines and the layer map `block/sky130.map`, replaces every cell with the
one in `build/gds/`, and writes `build/block/eqcmp8.gds`. Each pin is
written on its metal's drawing and pin layers, with its name as a label on
the metal's label layer. The step fails
with a message that begins with `merge_gds:` and names each cell that no GDS
holds, and fails on a missing or unreadable file and on a DEF of another
design.

## Results

The figures come from `make block`, `make timing`, `make function` and
`make pairs` on commit e25dbd5, which puts the second xor2 stage on
drive 1 (design review Z4). The flow's figures are those of
`build/block/eqcmp8.rpt`.

| figure | value |
|---|---|
| die | 52.80 um by 53.28 um |
| core | 47.04 um by 46.62 um, 2193.0 um² |
| rows | 14 of 98 sites |
| cell area, taps included, fill excluded | 914.3 um² |
| utilisation, taps included | 0.417 |
| utilisation that global placement sees, at a density of 0.5 | 0.437 |
| routed wire length of signal nets | 1308.3 um |
| detailed-route violations | 0 |
| antenna violations (`check_antennas`) | 0 nets |
| worst path at tt_025C_1v80 | 1.4141 ns, `b[3]` to `eq_n` |
| worst path at ss_100C_1v60 | 2.4044 ns, `b[3]` to `eq_n` |
| function run | 784 checks, 0 failed |
| pair-load check | 42 pairs within their limits at both corners |

| cell | instances |
|---|---|
| `dcvs_spl_1` | 16 |
| `dcvs_spl_2` | 2 |
| `dcvs_spl_4` | 1 |
| `dcvs_xor2_1` | 15 |
| `dcvs_xor2_2` | 1 |
| `dcvs_and2_1` | 4 |
| `dcvs_and2_2` | 2 |
| `dcvs_and2_4` | 1 |
| `tap_1` | 24 |
| `fill_1` | 26 |
| `fill_2` | 25 |
| `fill_4` | 181 |

The cell area is 3.33 um times the widths of 548 logic sites and 24 taps,
572 sites of 0.48 um, 274.56 um, which is 914.28 um², and over the core's
47.04 × 46.62 = 2193.00 um² gives 0.417. Test `block-3.6` repeats this sum
from the report's counts and the LEF sizes. Test `block-3.5` adds the
centre lines of the DEF's wires and holds the reported length within 2 %
of it. Test `block-3.7` counts the logic cells of the DEF against the table
above, and test `block-3.8` holds every pin of the and2 tree to the net
that the netlist gives it.

The worst path at both corners runs from `b[3]` through its splitter, both
xor2 stages and every level of the tree, and falls at `eq_n`.

| arc | cell | input slew at tt | load at tt | delay at tt | delay at ss |
|---|---|---|---|---|---|
| `split_b_3` A to X | `dcvs_spl_1` | 0.2803 ns | 4.1 fF | 0.2056 ns | 0.2693 ns |
| `invert_3` A to X_N | `dcvs_xor2_1` | 0.0362 ns | 5.9 fF | 0.2683 ns | 0.4750 ns |
| `compare_3` B_N to X_N | `dcvs_xor2_1` | 0.1576 ns | 3.4 fF | 0.2345 ns | 0.3739 ns |
| `match_1` B to X_N | `dcvs_and2_1` | 0.1190 ns | 4.1 fF | 0.2669 ns | 0.4803 ns |
| `match_01` B_N to X_N | `dcvs_and2_2` | 0.0248 ns | 7.7 fF | 0.2262 ns | 0.4138 ns |
| `match_all` A_N to X_N | `dcvs_and2_4` | 0.0237 ns | 3.7 fF | 0.2115 ns | 0.3910 ns |

The rising outputs of both xor2 stages carry the slowest slews of the
path, 0.16 and 0.12 ns at tt and 0.23 and 0.18 ns at ss, from their single
output pfet. Test `block-6.14` holds the reported arrival time at tt within
2 % of the sum of the Liberty delays of these arcs.

![eqcmp8 routed](eqcmp8.png)

`make picture` draws `doc/eqcmp8.png` from the merged GDS with
`block/picture.py`, in the platform's layer colours.

## Pair load

`make pairs` runs `block/pair_load.tcl` on `build/block/eqcmp8.spef`, the
parasitics of the routed block that OpenRCX extracts, once with the
committed Liberty of each corner, and `make test` runs it. For every
instance with outputs X and X_N it gives each rail's load, the total
capacitance of its net on the SPEF's `*D_NET` line and the Liberty
capacitance of every input pin that the net's `*CONN` section lists, and
the ratio of the larger load to the smaller. A rail that leaves the block
carries the block's output load of `block/environment.tcl`, 0.002 pF, the
load that the timing run puts on every output, and the output marks it
`(port)`. The check fails when a ratio exceeds the pair-load limit of the
instance's cell in `char/library.tcl`, whose reason
`doc/characterisation.md` gives in its section "Pair load". A pair exactly
at its limit passes, and a cell without a limit fails the check. The sums
are exact decimals, so that a pair at the limit does not fail on rounding.

The flow places the two ports of each pair, NAME and NAME_n, side by side
with `place_pins -group_pins`, so that both rails reach the die's edge on
wires of like length. The xor2 cells put X and X_N side by side for the
same reason (`doc/template.md`).

The check reads every line of the SPEF and fails with a message that
begins with `pair_load:` on any of these.

| input | failure |
|---|---|
| SPEF | missing, a line that it does not read, with its number, a file that ends inside a net, a net without `*CONN`, a second `*D_NET` of one net, or no `*D_NET` |
| SPEF | no `"PIN_CAP NONE"` in `*DESIGN_FLOW`, since totals that hold pin capacitance would count each sink twice |
| SPEF | an instance pin without its cell (`*D`), or a pin whose direction differs from the Liberty's |
| SPEF | a signal pin of an instance on no net, which a file cut between two nets leaves |
| Liberty | missing or unreadable, no `capacitive_load_unit`, a cell or pin of the SPEF that it lacks, or an input without `capacitance` |
| `char/library.tcl` | no pair-load limit for the cell of a pair |
| both | no pair, or a rail with no load |

`make pairs` stops with a message when `build/block/eqcmp8.spef` is missing.
The figures below come from `make pairs` on the block of commit e25dbd5,
with the committed Liberty of tt_025C_1v80. All 42 pairs lie within their limits at both corners.

| instance | cell | X | load (fF) | X_N | load (fF) | ratio | limit |
|---|---|---|---|---|---|---|---|
| `compare_1` | `dcvs_xor2_1` | `differ[1]` | 2.939 | `differ_n[1]` | 1.811 | 1.623 | 5 |
| `match_3` | `dcvs_and2_1` | `level_1[3]` | 5.577 | `level_1_n[3]` | 8.353 | 1.498 | 3 |
| `compare_5` | `dcvs_xor2_1` | `differ[5]` | 3.221 | `differ_n[5]` | 2.179 | 1.478 | 5 |
| `split_force_hit` | `dcvs_spl_2` | `force_hit_out`, port | 3.499 | `force_hit_out_n`, port | 3.147 | 1.112 | 1.5 |
| `match_all` | `dcvs_and2_4` | `eq`, port | 3.907 | `eq_n`, port | 3.701 | 1.056 | 5 |

With the Liberty of ss_100C_1v60 the ratio of `compare_1` is 1.639. Before
the xor2 cells put X and X_N side by side, their outputs lay at the two
ends of the cell, and `make pairs` found the eight pairs of the second
stage at 1.88 to 2.65 on the block of commit 6f139eb at tt.

The tests of `tests/pair_load.test` run the check on the hand-written
SPEF files and Liberty of `tests/cases/pair_load/`.

| tests | check |
|---|---|
| `pair_load-1.1`, `pair_load-1.2` | a rail of 1.23 fF of wire with sinks of 1.5 and 1 fF and a port reads 3.730 fF without the port's load and 5.730 fF with 2 fF on it, as the hand sum gives, and every pair is printed with both loads, the ratio and its limit |
| `pair_load-2.1` to `pair_load-2.3` | a pair exactly at its limit passes with either rail the heavier, and a pair 1 aF past it fails with X the heavier and with X_N the heavier |
| `pair_load-3.1` to `pair_load-3.7` | a missing SPEF, an unread line, a file cut inside a net, a file cut between two nets, a net without `*CONN`, a SPEF without `PIN_CAP NONE` and a pin whose direction differs from the Liberty's fail |
| `pair_load-4.1` to `pair_load-4.3` | a sink cell and a sink pin that the Liberty lacks, and a missing Liberty, fail |
| `pair_load-5.1`, `pair_load-5.2` | every drawn cell with two outputs has a limit that is a ratio of the testbench's mismatch tests, and a cell without a limit fails the check |
| `pair_load-6.1` | `make pairs` passes on the routed block |

## Not done yet

The block's timing, density and antennas are not judged by signoff's routed
check. The antenna figure above is OpenROAD's own, and the timing figures
are those of the timing run. The platform's extraction rules hold one RC
model, so the timing run reads the same SPEF at tt and at ss, and the ss
figure carries no maximum RC, which stands in `signoff/pending` as
`plan:block:rc_corner`. The remaining stages of the comparator stand there
as `plan:block:eqcmp8`.
