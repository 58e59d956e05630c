# Merge cases

These DEF files are inputs of the GDS merge step, `block/merge_gds.py`, for
`tests/block.test`. Each is written by hand and places cells of the library
without wires, so that the merge can be judged apart from the block flow.

| case | what it holds | expected result |
|---|---|---|
| `row_slice.def` | one row with `tap_1`, `dcvs_spl_1` and `fill_1` | merges when all three GDS are given, fails naming each cell whose GDS is left out |
| `garbled.def` | `row_slice.def` cut short inside its components | fails, the DEF cannot be read |
