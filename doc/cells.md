# Cells

cecasc's cells are named `function_drive`. Dual-rail inputs come in pairs
such as `A` and `A_N`, and the outputs are `X` and `X_N`. Every cell has the
supply ports `VPWR`, `VGND`, `VPB` and `VNB`, except `tap_1`, whose wells are
one net with its rails.

## Output stage

Every DCVS cell is a core and one static inverter on each core node. The
core holds the complementary nfet trees and two cross-coupled pfet fingers
on each node. A core node falls through its tree and rises later, through
its pfets, once the other node has fallen. X comes from set_n and X_N from
reset_n, so the output that rises follows the fast fall of its node and
the output that falls follows the slow rise of the other. Each output
inverter has nfets of the wide height against pfets of the narrow one,
which hastens the falling output and slows the rising one. With loads of
the same order on both outputs the rails are then both high for a moment
while the pair switches, within the overlap limit of
`doc/output_stage.md`, and at large loads, where the rising output becomes
the later one, both low. Both high leaves both trees of the next cell on
for that moment, and the later falling rail decides its state. With one
output loaded many times more than the other the window grows past the
limit (design review X1), so the larger load of a pair stays within the
pair-load limit of its cell in `doc/characterisation.md` times the smaller (case C3).
The flip-flop's setup follows the later rail of the pair, as
`doc/characterisation.md` gives.

The stage was chosen by the time per stage to the later rail along a chain
of cells, in the study of `doc/output_stage.md`. It takes 0.62 of the time
per stage of the earlier buffer of two inverters at tt and 0.72 at ss, and
fewer sites at drive 1. Slow input edges cost more than they did, because
the two cross-coupled fingers raise the input level at which a node
switches. At an input slew of 1.5 ns and the smallest load the slowest arc
of `dcvs_and2_1` takes 0.959 ns at tt against 0.659 ns for the buffer, and
the new stage is the faster one below about 0.28 ns (design review Y3).
Through the B pins at sf -40 C, and one stage behind a splitter with a slow
edge, the window passes the limit (design review Y1 and Y2), and pending
row `plan:study:stage_rule` holds the stage's choice open.

`dcvs_xor2` has the same core pfets and stage on a tree of six nfets in
which the A pair feeds two nodes, a and a_n, that the B pair steers to
set_n or reset_n. A core node that rises charges node a or a_n through the
B pair as well, and with a pfet on every output finger both outputs of
`dcvs_xor2_1` stayed high for 196 ps at ss at its smallest table load, in
signoff's run of the output-stage bench on commit ea5609a. Its output
inverters therefore carry a pfet on half their fingers, which lowers their
switching level, so that an output falls as soon as its node starts to
rise. The bench's figures of the cells as drawn are in
`doc/output_stage.md`. The rising output is slower at large loads, which
sets the cell's load factor of `doc/characterisation.md`.

The splitter's input is single-ended, so it has no core, and its outputs
come from static inverters. X_N follows A through one inverter and X
through two, so X_N switches one stage before X and both outputs can be high
for a moment. `doc/output_stage.md` gives the limit of that overlap, which
holds for every dual-rail output.

A recipe declares the fingers of every device role for every drive. The
splitter's are these.

| role | `dcvs_spl_1` | `dcvs_spl_2` | `dcvs_spl_4` |
|---|---|---|---|
| X_N inverter, from A | 2 narrow | 2 wide | 4 wide |
| input inverter, A to AN | 1 narrow | 1 wide | 2 wide |
| X inverter, from AN | 2 narrow | 2 wide | 4 wide |

The and2's fingers are these. A tree finger of the series tree is one stack
of A over B, and one of the parallel tree is one A_N and one B_N device.

| role | `dcvs_and2_1` | `dcvs_and2_2` | `dcvs_and2_4` |
|---|---|---|---|
| series tree, A over B, pulling set_n | 1 wide | 2 wide | 3 wide |
| parallel tree, A_N and B_N, pulling reset_n | 1 wide | 2 wide | 3 wide |
| cross-coupled pfets, each | 2 narrow | 4 narrow | 6 narrow |
| output inverter of X and of X_N, each, nfets and pfets | 2 wide and 2 narrow | 4 wide and 4 narrow | 6 wide and 6 narrow |

The xor2's fingers are these. A tree finger is one device of each of the
six, and two fingers stand in two diffusions, each pair of fingers around a
shared column.

| role | `dcvs_xor2_1` | `dcvs_xor2_2` |
|---|---|---|
| tree, A and A_N to nodes a and a_n, B and B_N to set_n and reset_n | 1 wide | 2 wide |
| cross-coupled pfets, each | 2 narrow | 4 narrow |
| output inverter of X and of X_N, each, nfets and pfets | 2 wide and 1 narrow | 4 wide and 2 narrow |

The window of a higher drive grows as its output inverter grows against
the same core and falls with more cross-coupled fingers, so the core grows
with the drive. Drive 4 is faster than drive 2 at small loads only with a
third stack in its series tree. The earlier layouts, one inverter with one
cross-coupled finger (design review W1) and then two inverters on each
node, are described in `doc/design_review.rst`.

## Built cells

| cell | function | sites | area (um2) | ports in schematic order |
|---|---|---|---|---|
| `dcvs_spl_1` | X = A, X_N = !A from a single-ended A | 7 | 11.189 | A VGND VNB VPB VPWR X X_N |
| `dcvs_spl_2` | as `dcvs_spl_1`, on wide fingers | 7 | 11.189 | A VGND VNB VPB VPWR X X_N |
| `dcvs_spl_4` | as `dcvs_spl_2`, with two fingers in the input inverter and four in each output inverter | 12 | 19.181 | A VGND VNB VPB VPWR X X_N |
| `dcvs_and2_1` | X = A & B, X_N = !(A & B) | 13 | 20.779 | A A_N B B_N VGND VNB VPB VPWR X X_N |
| `dcvs_and2_2` | as `dcvs_and2_1`, with two stacks, four cross-coupled fingers and four fingers in each output inverter | 25 | 39.960 | A A_N B B_N VGND VNB VPB VPWR X X_N |
| `dcvs_and2_4` | as `dcvs_and2_2`, with three stacks, six cross-coupled fingers and six fingers in each output inverter | 37 | 59.141 | A A_N B B_N VGND VNB VPB VPWR X X_N |
| `dcvs_xor2_1` | X = A ^ B, X_N = !(A ^ B) | 16 | 25.574 | A A_N B B_N VGND VNB VPB VPWR X X_N |
| `dcvs_xor2_2` | as `dcvs_xor2_1`, with two fingers of each tree device in two diffusions, four cross-coupled fingers and four fingers in each output inverter, two with pfets | 31 | 49.550 | A A_N B B_N VGND VNB VPB VPWR X X_N |
| `tap_1` | n-tap to VPWR and p-tap to VGND | 1 | 1.5984 | VGND VPWR |
| `fill_1` | rails and wells | 1 | 1.5984 | VGND VNB VPB VPWR |
| `fill_2` | rails and wells | 2 | 3.1968 | VGND VNB VPB VPWR |
| `fill_4` | rails and wells | 4 | 6.3936 | VGND VNB VPB VPWR |

The areas are signoff's `CELL.area_um2` figures, each the cell's box, as
`signoff run signoff/cecasc.toml --only drawn` printed them for the layouts
of this page. The splitters draw the X_N
inverter and the input inverter in one diffusion and the X inverter in a
second, after a break. Drive 1 uses narrow fingers, and drives 2 and 4 wide
ones.

`doc/template.md` describes the layout of both families and gives their pins.

## Cells not built yet

Each of these has a row in `signoff/pending`.

| cell | pending row | rules it must meet besides the plan's |
|---|---|---|
| `dcvs_saff_1` | `plan:cell:dcvs_saff_1` | its extracted CLK capacitance per dual-rail bit lies below that of `sky130_fd_sc_hd__dfxbp_1` in the same bench, with at most two minimum-width clocked gates (case C1). Its minimum CLK high and low widths are characterised (case C2). A setup or hold step passes only with both outputs right and CLK to Q at most 10 % over its settled-data value (case C4) |
| `dcvs_mux2_1`, `dcvs_ao21_1` | `plan:cell:dcvs_mux2_1`, `plan:cell:dcvs_ao21_1` | |
| `inv_1`, `inv_4`, `buf_2`, `tie_1` | `plan:cell:inv_1`, `inv_4`, `buf_2`, `tie_1` | |

The characteriser loads both outputs of a pair alike at every table point
(finding R4), and `doc/characterisation.md` gives how far a splitter's delay
moves when the partner's load differs. `make pairs` checks the pair-load
limit on the routed block (case C3, `doc/block.md`). The cases are
described in `doc/design_review.rst`.
