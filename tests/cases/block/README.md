# Block cases

These inputs are written by hand for `tests/block.test`. The DEF files are
inputs of the GDS merge step, `block/merge_gds.py`, and place cells of the
library without wires, so that the merge can be judged apart from the block
flow. The timing report is an input of `timing_path` in
`block/timing_report.tcl`, which reads the worst path of the timing run.

| case | what it holds | expected result |
|---|---|---|
| `row_slice.def` | one row with `tap_1`, `dcvs_spl_1` and `fill_1` | merges when all three GDS are given, fails naming each cell whose GDS is left out |
| `garbled.def` | `row_slice.def` cut short inside its components | fails, the DEF cannot be read |
| `worst_path.rpt` | a path of two cell arcs from `b[2]` to `level` in the form of `report_checks` with the fields slew, cap and input pins | gives both arcs with their slews, loads and delays, and fails on each garbled copy that tests `block-6.2` to `block-6.9` make of it |
