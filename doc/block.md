# Block eqcmp8

`eqcmp8` is the routed block of the library, an 8-bit dual-rail equality
comparator registered by `dcvs_saff_1`, as the plan's section "Block"
describes. It grows with the library. Today it holds the comparator's input
stage, the splitters, and its and2 tree. The splitters bring their dual-rail
outputs to ports until the next stages exist, and the tree drives `eq` and
`eq_n`. Its netlist `block/eqcmp8.v` is structural Verilog written
by hand. It is neither synthesised nor resized, so the drive of every
instance is the one that the netlist names (design review R10).

## Ports

| port | direction | width | function |
|---|---|---|---|
| `a`, `b` | input | 8 | the two words to compare |
| `en` | input | 1 | register enable |
| `force_hit` | input | 1 | forces a hit, the plan's `force`, which is a Verilog keyword |
| `inv` | input | 1 | inverts `b` before the comparison |
| `a_out`, `a_out_n` | output | 8 | dual-rail `a` |
| `b_out`, `b_out_n` | output | 8 | dual-rail `b` |
| `en_out`, `en_out_n`, `force_hit_out`, `force_hit_out_n`, `inv_out`, `inv_out_n` | output | 1 each | dual-rail `en`, `force_hit` and `inv` |
| `eq`, `eq_n` | output | 1 each | dual-rail output of the and2 tree |

The block's supplies are `VPWR` and `VGND`, pins on the met5 straps.

## Instances

| stage | instance | cell | input |
|---|---|---|---|
| inputs to dual rail | `split_a_0` to `split_a_7` | `dcvs_spl_1` | `a[i]` |
| inputs to dual rail | `split_b_0` to `split_b_7` | `dcvs_spl_1` | `b[i]` |
| inputs to dual rail | `split_en`, `split_force_hit` | `dcvs_spl_2` | `en`, `force_hit` |
| inputs to dual rail | `split_inv` | `dcvs_spl_4` | `inv`, which will fan out to eight gates |
| and2 tree, level 1 | `match_0` to `match_3` | `dcvs_and2_1` | the outputs of `split_a_k` and `split_b_k`, with swapped rails |
| and2 tree, level 2 | `match_01`, `match_23` | `dcvs_and2_2` | `level_1[0]` and `level_1[1]`, `level_1[2]` and `level_1[3]` |
| and2 tree, level 3 | `match_all` | `dcvs_and2_4` | `level_2[0]` and `level_2[1]` |

The plan feeds the tree from the xor2 stage with swapped rails. Until that
stage exists, gate `match_k` takes its `A` pair from `split_a_k` and its `B`
pair from `split_b_k`, for k from 0 to 3, with `A` on the splitter's `X_N` and
`A_N` on its `X`, and likewise for `B`. So `eq` is asserted when `a[3:0]` and
`b[3:0]` are all low. Levels 2 and 3 take their pairs with straight rails.
Level 1 drives `level_1[3:0]` and `level_1_n[3:0]`, level 2 drives
`level_2[1:0]` and `level_2_n[1:0]`, and level 3 drives `eq` and `eq_n`.
Every dual-rail pin is connected as a pair. The splitters of bits 4 to 7
drive only their ports.

The flow adds `tap_1`, `fill_1`, `fill_2` and `fill_4`, so that the block uses
every row cell of `signoff/cecasc.toml`, as signoff's routed check requires.

## Flow

`make block` runs `block/flow.tcl` in OpenROAD with one thread and then merges
the GDS. The flow writes `build/block/eqcmp8.odb`, `eqcmp8.def`, a log and a
short report `eqcmp8.rpt`. One file holds each step's numbers.

| step | file | what it does |
|---|---|---|
| read | `block/flow.tcl` | the sky130hs technology LEF, `lef/cecasc_site.lef` and `lef/*.lef`, then the netlist |
| floorplan | `block/floorplan.tcl` | die and core on `SITE cecasc`, rows alternately `N` and `FS` |
| tracks | `$FLOW_HOME/platforms/sky130hs/make_tracks.tcl` | the platform's routing tracks |
| taps | `block/tapcell.tcl` | `tap_1` in a checkerboard, 14 um apart |
| power | `block/pdn.tcl` | met1 follow-pins, met4 and met5 straps, `VPB` to `VPWR` and `VNB` to `VGND` |
| place | `block/flow.tcl` | global placement at a density of 0.5, pins on met2 and met3, detailed placement |
| route | `block/flow.tcl` | global and detailed routing on met1 to met5, antenna check |
| fill | `block/flow.tcl` | `filler_placement` with `fill_4`, `fill_2` and `fill_1` |
| RC | `$FLOW_HOME/platforms/sky130hs/setRC.tcl` | the platform's layer RC |
| report | `block/report.tcl` | the figures below |

The flow reads no cell LEF of the platform, because the platform's cells
cannot abut cecasc cells (design review S5). It stops with a message that
begins with `flow:` on a missing file, on a cell of the netlist or of the
flow that has no LEF, and on any violation left by detailed routing.

The core starts at (2.88, 3.33) um, a whole number of sites and of met1
tracks from the die's origin. The platform's tracks then fall on the
template's pin columns and met1 tracks. The follow-pins are 0.60 um wide,
the width of two abutting 0.30 um rails. The straps are 1.60 um wide, on
met4 every 13.44 um and on met5 every 13.32 um, so that a core of this size
has two of each net.

The sky130hs technology LEF has no well layers, so OpenROAD drops the `VPB`
and `VNB` pins of the cells (design review S1), and the global connections of
those pins find nothing. The wells join `VPWR` and `VGND` in the layout
through `tap_1`, whose ties signoff's routed check judges with each
transistor's body.

Each point of a row lies within 13.92 um, measured along the row, of a tap in
its own row or in the row that shares the well. signoff's Magic DRC of the
block runs the full rule style, which includes the latch-up rules LU.2 and
LU.3 (15 um from any diffusion to a tap).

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

The figures come from `build/block/eqcmp8.rpt`, written by the flow run of
this netlist on the cells of the commit that adds `dcvs_and2`, with
`taskset -c 4,5`, and from `signoff run signoff/cecasc.toml` on its output.

| figure | value |
|---|---|
| die | 34.56 um by 33.30 um |
| core | 28.80 um by 26.64 um, 767.2 um² |
| rows | 8 of 60 sites |
| cell area, taps included, fill excluded | 460.3 um² |
| utilisation | 0.600 |
| routed wire length of signal nets | 818.3 um |
| detailed-route violations | 0 |
| antenna violations (`check_antennas`) | 0 nets |
| flow and merge time on 2 cores | 5.8 s |
| signoff's routed check | passed, with DRC clean in KLayout and Magic and 218 devices matched in LVS |

| cell | instances |
|---|---|
| `dcvs_spl_1` | 16 |
| `dcvs_spl_2` | 2 |
| `dcvs_spl_4` | 1 |
| `dcvs_and2_1` | 4 |
| `dcvs_and2_2` | 2 |
| `dcvs_and2_4` | 1 |
| `tap_1` | 10 |
| `fill_1` | 24 |
| `fill_2` | 16 |
| `fill_4` | 34 |

The cell area is 3.33 um times the widths 16 × 3.36 + 2 × 3.36 + 5.28 +
4 × 8.16 + 2 × 11.04 + 12.96 + 10 × 0.48 = 138.24 um, which is 460.34 um²,
and over the core's 28.80 × 26.64 = 767.23 um² gives 0.600. Test
`block-3.6` repeats this sum from the report's counts and the LEF sizes.
Test `block-3.5` adds the centre lines of the DEF's wires, 824.7 um for this
netlist, and holds the reported length within 2 % of it. Test `block-3.7`
counts the logic cells of the DEF against the table above, and test
`block-3.8` holds every pin of the and2 tree to the net that the netlist
gives it.

![eqcmp8 routed](eqcmp8.png)

`make picture` draws `doc/eqcmp8.png` from the merged GDS with
`block/picture.py`, in the platform's layer colours.

## Pair load

`make pairs` runs `block/pair_load.tcl` on `build/block/eqcmp8.spef`, the
parasitics of the routed block that OpenRCX extracts, once with the
committed Liberty of each corner. For every instance with outputs X and X_N
it gives each rail's load, the total capacitance of its net on the SPEF's
`*D_NET` line and the Liberty capacitance of every input pin that the net's
`*CONN` section lists, and the ratio of the larger load to the smaller. The
check fails when a ratio exceeds the pair-load limit of `char/library.tcl`,
1.5, whose reason `doc/characterisation.md` gives in its section "Pair
load". A pair exactly at the limit passes. A rail that leaves the block
counts its port as it is, with no load beyond its wire, and the output
marks it `(port)`. The sums are exact decimals, so that a pair at the limit
does not fail on rounding.

The check reads every line of the SPEF and fails with a message that
begins with `pair_load:` on any of these.

| input | failure |
|---|---|
| SPEF | missing, a line that it does not read, with its number, a file that ends inside a net, a net without `*CONN`, a second `*D_NET` of one net, or no `*D_NET` |
| SPEF | no `"PIN_CAP NONE"` in `*DESIGN_FLOW`, since totals that hold pin capacitance would count each sink twice |
| SPEF | an instance pin without its cell (`*D`), or a pin whose direction differs from the Liberty's |
| SPEF | a signal pin of an instance on no net, which a file cut between two nets leaves |
| Liberty | missing or unreadable, no `capacitive_load_unit`, a cell or pin of the SPEF that it lacks, or an input without `capacitance` |
| both | no pair, or a rail with no load |

`make pairs` stops with a message when `build/block/eqcmp8.spef` is missing.
The flow of this commit does not write it yet. The figures below come from
a SPEF that `extract_parasitics` with the platform's
`rcx_patterns.rules` and `write_spef` wrote from the `eqcmp8.odb` of this
commit's flow, with the committed Liberty of tt_025C_1v80.

| instance | cell | X | load (fF) | X_N | load (fF) | ratio |
|---|---|---|---|---|---|---|
| `split_a_5` | `dcvs_spl_1` | `a_out[5]`, port | 1.552 | `a_out_n[5]`, port | 0.528 | 2.941 |
| `split_b_4` | `dcvs_spl_1` | `b_out[4]`, port | 1.451 | `b_out_n[4]`, port | 0.542 | 2.675 |
| `split_b_6` | `dcvs_spl_1` | `b_out[6]`, port | 1.835 | `b_out_n[6]`, port | 0.872 | 2.103 |
| `split_a_7` | `dcvs_spl_1` | `a_out[7]`, port | 0.850 | `a_out_n[7]`, port | 0.512 | 1.661 |
| `split_a_6` | `dcvs_spl_1` | `a_out[6]`, port | 0.607 | `a_out_n[6]`, port | 0.969 | 1.595 |
| `split_b_1` | `dcvs_spl_1` | `b_out[1]`, port | 4.270 | `b_out_n[1]`, port | 2.704 | 1.579 |
| `match_1` | `dcvs_and2_1` | `level_1[1]` | 4.791 | `level_1_n[1]` | 3.500 | 1.369 |
| `match_all` | `dcvs_and2_4` | `eq`, port | 1.413 | `eq_n`, port | 1.609 | 1.138 |

Six of the 26 pairs are past the limit, each a splitter. Five of them drive
their ports alone, on wires of 0.5 to 1.8 fF, below the smallest load of
the splitter's table, and `split_b_1` drives the B pair of `match_1` as
well. The and2 tree's pairs lie within 1.10 to 1.37, `match_1` the largest.
With the Liberty of ss_100C_1v60 the ratio of `split_b_1` is 1.588 and the
others are unchanged. The block stays past the limit in pending row
`plan:miss:pair_load-6.1`, and test `pair_load-6.1`, which runs `make pairs`,
stands in `tests/misses`.

The tests of `tests/pair_load.test` run the check on the hand-written
SPEF files and Liberty of `tests/cases/pair_load/`.

| tests | check |
|---|---|
| `pair_load-1.1`, `pair_load-1.2` | a rail of 1.23 fF of wire with sinks of 1.5 and 1 fF and a port reads 3.730 fF, as the hand sum gives, and every pair is printed with both loads and the ratio |
| `pair_load-2.1` to `pair_load-2.3` | a pair exactly at the limit passes with either rail the heavier, and a pair 1 aF past it fails with X the heavier and with X_N the heavier |
| `pair_load-3.1` to `pair_load-3.7` | a missing SPEF, an unread line, a file cut inside a net, a file cut between two nets, a net without `*CONN`, a SPEF without `PIN_CAP NONE` and a pin whose direction differs from the Liberty's fail |
| `pair_load-4.1` to `pair_load-4.3` | a sink cell and a sink pin that the Liberty lacks, and a missing Liberty, fail |
| `pair_load-5.1` | the limit is a ratio of the testbench's mismatch tests |
| `pair_load-6.1` | `make pairs` passes on the routed block, a known miss |

## Not done yet

The flow reads no Liberty, so placement and routing are not timing driven,
and no timing is reported, although the characteriser already writes the
typical Liberty that the flow is to read. The block's timing, density and antennas are
not judged by signoff's routed check. The antenna figure above is
OpenROAD's own. The core keeps its size until the xor2 stage, when
`plan:block:floorplan` sizes it from the cell area. The remaining stages of
the comparator stand in `signoff/pending` as `plan:block:eqcmp8`. The flow
does not write the SPEF that `make pairs` reads yet, so on a clean build
`make pairs` and test `pair_load-6.1` fail on the missing file.
