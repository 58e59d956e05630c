# Cells

cecasc's cells are named `function_drive`. Dual-rail inputs come in pairs
such as `A` and `A_N`, and the outputs are `X` and `X_N`. Every cell has the
supply ports `VPWR`, `VGND`, `VPB` and `VNB`, except `tap_1`, whose wells are
one net with its rails.

## Output stage

Every DCVS cell is a core whose two nodes each drive a static inverter. The
core holds the complementary nfet trees and the cross-coupled pfets. Its
inverters give X and X_N. The fight between a tree and a pfet then stays
inside the core, where the load is one inverter gate, and the delay to one
output hardly depends on the other output's load. The splitter's input is
single-ended, so it has no core, and its outputs come from static inverters
alone.

A recipe declares the fingers of every device role for every drive. The
splitter's are these.

| role | `dcvs_spl_1` | `dcvs_spl_2` | `dcvs_spl_4` |
|---|---|---|---|
| X_N inverter, from A | 2 narrow | 2 wide | 4 wide |
| input inverter, A to AN | 1 narrow | 1 wide | 1 wide |
| X inverter, from AN | 2 narrow | 2 wide | 4 wide |

X_N follows A through one inverter and X through two, so X_N switches one
stage before X. While the pair switches, both outputs can be high for a
moment. Both trees of the next cell then conduct briefly, which costs energy
and leaves the result to the settled inputs. `doc/output_stage.md` gives the
limit of this overlap for every dual-rail output.

## Built cells

| cell | function | sites | area (um2) | ports in schematic order |
|---|---|---|---|---|
| `dcvs_spl_1` | X = A, X_N = !A from a single-ended A | 7 | 11.189 | A VGND VNB VPB VPWR X X_N |
| `dcvs_spl_2` | as `dcvs_spl_1`, on wide fingers | 7 | 11.189 | A VGND VNB VPB VPWR X X_N |
| `dcvs_spl_4` | as `dcvs_spl_2`, with four fingers in each output inverter | 11 | 17.582 | A VGND VNB VPB VPWR X X_N |
| `tap_1` | n-tap to VPWR and p-tap to VGND | 1 | 1.5984 | VGND VPWR |
| `fill_1` | rails and wells | 1 | 1.5984 | VGND VNB VPB VPWR |
| `fill_2` | rails and wells | 2 | 3.1968 | VGND VNB VPB VPWR |
| `fill_4` | rails and wells | 4 | 6.3936 | VGND VNB VPB VPWR |

The areas are signoff's `CELL.area_um2` figures of the run of commit
baf9f2a. The splitters draw the X_N inverter and the input inverter in one
diffusion and the X inverter in a second, after a break. Drive 1 uses narrow
fingers, and drives 2 and 4 wide ones.

## Cells not built yet

Each of these has a row in `signoff/pending` with the step of the plan that
builds it.

| cell | step | rules it must meet besides the plan's |
|---|---|---|
| `dcvs_and2_1`, `_2`, `_4` | 5 | |
| `dcvs_xor2_1`, `_2` | 6 | |
| `dcvs_saff_1` | 7 | its extracted CLK capacitance per dual-rail bit lies below that of `sky130_fd_sc_hd__dfxbp_1` in the same bench, with at most two minimum-width clocked gates (case C1). Its minimum CLK high and low widths are characterised (case C2). A setup or hold step passes only with both outputs right and CLK to Q at most 10 % over its settled-data value (case C4) |
| `dcvs_mux2_1`, `dcvs_ao21_1` | 9 | |
| `inv_1`, `inv_4`, `buf_2`, `tie_1` | 9 | |

The characteriser loads both outputs of a pair alike at every table point
(finding R4), and `doc/characterisation.md` gives how far a splitter's delay
moves when the partner's load differs. A maximum load mismatch per pair is to
be checked on the routed block (case C3). The cases are described in
`doc/design_review.rst`.
