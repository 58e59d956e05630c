# Cells

cecasc's cells are named `function_drive`. Dual-rail inputs come in pairs
such as `A` and `A_N`, and the outputs are `X` and `X_N`. Every cell has the
supply ports `VPWR`, `VGND`, `VPB` and `VNB`, except `tap_1`, whose wells are
one net with its rails.

## Output stage

Every DCVS cell is a core and a buffer of two static inverters on each core
node. The core holds the complementary nfet trees and the cross-coupled
pfets. A core node falls through its tree and rises later, through its pfet,
once the other node has fallen. Each output is therefore taken from the node
that rises when the output rises. X comes from reset_n and X_N from set_n,
each through two inverters. A rising output then follows the slow rise of
its core node, and a falling output the fast fall of the other node, so
with loads of the same order on both outputs the falling output crosses
half the supply first. Both outputs are then low for a moment while the
pair switches, which leaves both trees of the next cell off, and a
combinational cell holds its state until the rising input arrives. With
one output loaded many times more than the other, the heavy falling output
can still be high when the light one rises. Both outputs are high together
once one carries about 5 to 15 times the other's load, and for longer than
the overlap limit at ten times 8 fF at ss and at the extremes of the
Liberty's loads (design review X1), so the loads of the two outputs of a
pair are to stay matched (case C3). A flip-flop clocked
while its D pair is low keeps its old value (design review X2), so its
setup follows the later rail of the pair.
The fight between a tree and a pfet stays inside the core, where the load is
one small inverter, and the output stage grows with the drive without
loading the core.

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
| series tree, A over B, pulling set_n | 1 wide | 2 wide | 2 wide |
| parallel tree, A_N and B_N, pulling reset_n | 1 wide | 2 wide | 2 wide |
| cross-coupled pfets, each | 1 narrow | 2 narrow | 2 narrow |
| first inverter on set_n and on reset_n, each | 1 narrow | 1 wide | 1 wide |
| output inverter of X and of X_N, each | 2 narrow | 2 wide | 4 wide |

The first layout had one inverter on each core node, with X from set_n.
Its rising output followed the fast fall of its node and its falling output
the slow rise of the other, so both outputs stayed high past the overlap
limit, and the overlap grew along a chain (design review W1). The
two-inverter buffer and the fingers above were chosen by runs of the
output-stage testbench on extracted layouts. At drive 1 a second
cross-coupled finger with two series stacks shortened the slowest arc but
took the sites of drive 2, and a wide first inverter lengthened it by
loading the core.

## Built cells

| cell | function | sites | area (um2) | ports in schematic order |
|---|---|---|---|---|
| `dcvs_spl_1` | X = A, X_N = !A from a single-ended A | 7 | 11.189 | A VGND VNB VPB VPWR X X_N |
| `dcvs_spl_2` | as `dcvs_spl_1`, on wide fingers | 7 | 11.189 | A VGND VNB VPB VPWR X X_N |
| `dcvs_spl_4` | as `dcvs_spl_2`, with two fingers in the input inverter and four in each output inverter | 12 | 19.181 | A VGND VNB VPB VPWR X X_N |
| `dcvs_and2_1` | X = A & B, X_N = !(A & B) | 17 | 27.173 | A A_N B B_N VGND VNB VPB VPWR X X_N |
| `dcvs_and2_2` | as `dcvs_and2_1`, with two stacks, two cross-coupled fingers and wide inverters | 23 | 36.763 | A A_N B B_N VGND VNB VPB VPWR X X_N |
| `dcvs_and2_4` | as `dcvs_and2_2`, with four fingers in each output inverter | 27 | 43.157 | A A_N B B_N VGND VNB VPB VPWR X X_N |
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
| `dcvs_xor2_1`, `_2` | `plan:cell:dcvs_xor2_1`, `_2` | |
| `dcvs_saff_1` | `plan:cell:dcvs_saff_1` | its extracted CLK capacitance per dual-rail bit lies below that of `sky130_fd_sc_hd__dfxbp_1` in the same bench, with at most two minimum-width clocked gates (case C1). Its minimum CLK high and low widths are characterised (case C2). A setup or hold step passes only with both outputs right and CLK to Q at most 10 % over its settled-data value (case C4) |
| `dcvs_mux2_1`, `dcvs_ao21_1` | `plan:cell:dcvs_mux2_1`, `plan:cell:dcvs_ao21_1` | |
| `inv_1`, `inv_4`, `buf_2`, `tie_1` | `plan:cell:inv_1`, `inv_4`, `buf_2`, `tie_1` | |

The characteriser loads both outputs of a pair alike at every table point
(finding R4), and `doc/characterisation.md` gives how far a splitter's delay
moves when the partner's load differs. A maximum load mismatch per pair is to
be checked on the routed block (case C3). The cases are described in
`doc/design_review.rst`.
