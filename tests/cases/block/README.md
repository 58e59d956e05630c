# Merge cases

These inputs are written by hand for `tests/block.test`. The DEF files are
inputs of the GDS merge step, `block/merge_gds.py`, and place cells of the
library without wires, so that the merge can be judged apart from the block
flow. The testbench runs `block/eqcmp8.v` at gate level on the committed
Verilog models with Icarus Verilog.

| case | what it holds | expected result |
|---|---|---|
| `row_slice.def` | one row with `tap_1`, `dcvs_spl_1` and `fill_1` | merges when all three GDS are given, fails naming each cell whose GDS is left out |
| `garbled.def` | `row_slice.def` cut short inside its components | fails, the DEF cannot be read |
| `eqcmp8_tb.v` | every value of `a` and `b`, with `en`, `force_hit` and `inv` from the low bits, checking every splitter's rails and `eq` and `eq_n` with `!==`, so that an unknown output fails | prints `PASS` on `block/eqcmp8.v`, and `FAIL` on the copy that `tests/faults/block_rail_miswired.patch` miswires |
