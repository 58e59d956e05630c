# Cells

cecasc's cells are named `function_drive`. Dual-rail inputs come in pairs
such as `A` and `A_N`, and the outputs are `X` and `X_N`. Every cell has the
supply ports `VPWR`, `VGND`, `VPB` and `VNB`, except `tap_1`, whose wells are
one net with its rails.

## Built cells

| cell | function | sites | area (um2) | ports in schematic order |
|---|---|---|---|---|
| `dcvs_spl_1` | X = A, X_N = !A from a single-ended A | 6 | 9.5904 | A VGND VNB VPB VPWR X X_N |
| `dcvs_spl_2` | as `dcvs_spl_1`, two fingers of every device | 11 | 17.582 | A VGND VNB VPB VPWR X X_N |
| `dcvs_spl_4` | as `dcvs_spl_1`, four fingers of every device | 22 | 35.165 | A VGND VNB VPB VPWR X X_N |
| `tap_1` | n-tap to VPWR and p-tap to VGND | 1 | 1.5984 | VGND VPWR |
| `fill_1` | rails and wells | 1 | 1.5984 | VGND VNB VPB VPWR |
| `fill_2` | rails and wells | 2 | 3.1968 | VGND VNB VPB VPWR |
| `fill_4` | rails and wells | 4 | 6.3936 | VGND VNB VPB VPWR |

The areas are signoff's `CELL.area_um2` figures of the runs of commits
96801b3 and dc24421, which agree. The splitter is an input inverter, an nfet
from A pulling X_N down, an nfet from the inverter output pulling X down and
two cross-coupled pfet loads, every device 0.42 um wide and 0.15 um long.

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
