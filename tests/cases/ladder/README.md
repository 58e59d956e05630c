# Drive ladder cases

These Liberty files are written by hand for `tests/ladder.test`, which runs
the drive ladder check of `char/ladder.tcl` on them. Each holds the three
drives of one family with 2 by 3 tables of `cell_rise` and `cell_fall`, at
input slews of 10 and 280 ps. The loads of drive 1 are 1, 4 and 16 fF, and
each higher drive doubles them. The `max_capacitance` of every output is
three quarters of its cell's largest table load, so that the largest load
of each higher drive's table is never judged. Every case changes `spl.lib`
or `and2.lib` at the points that its row names, and the exclusive-or cases
take their tables from `and2.lib`. The test puts the
`max_capacitance` of X of `dcvs_spl_1` in place of `LIMIT`.

| case | what it is | expected result |
|---|---|---|
| `spl.lib` | a splitter family whose ladder holds, with arcs from A to X and X_N | no violation |
| `and2.lib` | an and2 family whose ladder holds, with arcs from A and B to X and X_N | no violation |
| `xor2.lib` | an exclusive-or family of drives 1 and 2 whose ladder holds, made from the first two drives of `and2.lib` with a positive and a negative unate arc from each pin to each output | no violation |
| `xor2_2_slower.lib` | the `cell_rise` of the negative unate arc from A to X of `dcvs_xor2_2` at 10 ps and 2 fF is 200 ps, above the 60 ps that `dcvs_xor2_1` interpolates there | one violation at that point, named by pin and sense |
| `xor2_same_sense.lib` | X of `dcvs_xor2_1` has two positive unate arcs from B | the check fails |
| `spl_4_slower.lib` | the `cell_rise` of X of `dcvs_spl_4` at 10 ps and 16 fF is 130 ps, above the 115 ps that `dcvs_spl_2` interpolates there | one violation at that point |
| `and2_1_faster.lib` | the `cell_fall` of X_N from A of `dcvs_and2_1` at 280 ps and 4 fF is 130 ps, so that it interpolates to 150 ps at 2 fF, below the 155 ps of `dcvs_and2_2` | one violation, at 2 fF |
| `equal.lib` | the `cell_fall` of X of `dcvs_spl_2` at 10 ps is flat at 110 ps from 8 to 32 fF, so that it interpolates without rounding, and `dcvs_spl_4` has 110 ps at 16 fF | one violation at that point |
| `smallest_step.lib` | as `equal.lib`, with `dcvs_spl_4` at 109.999 ps, the smallest step that the characteriser prints | no violation |
| `limit.lib` | the `cell_rise` of X of `dcvs_spl_2` at 10 ps and 8 fF is 130 ps, above the 120 ps of `dcvs_spl_1` there | a violation at 8 fF with a `max_capacitance` of 8 fF or 8.001 fF, none at 7.999 fF, and a failure at 1.999 fF, below every load of `dcvs_spl_2` |
| `beyond_table.lib` | the `max_capacitance` of X of `dcvs_spl_1` is 40 fF, beyond its largest table load, so that the 32 fF of `dcvs_spl_2` lies outside its table | the check fails and names the load |
| `no_cell.lib` | the library has no `dcvs_spl_4` | the check fails |
| `and2_no_arc.lib` | X of `dcvs_and2_4` has no arc from B | the check fails |
| `no_max_capacitance.lib` | X of `dcvs_spl_1` has no `max_capacitance` | the check fails |
| `other_slews.lib` | the `cell_rise` of X of `dcvs_spl_4` has the slews 10 and 300 ps | the check fails |
| `short_row.lib` | the second row of the `cell_fall` of X of `dcvs_spl_2` has two values for three loads | the check fails |
| `garbled.lib` | the library is cut off in the middle of `dcvs_spl_2` | the check fails on the group that is not closed |
