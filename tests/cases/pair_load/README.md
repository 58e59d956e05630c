# Pair-load cases

These inputs are written by hand for `tests/pair_load.test`, which checks
the pair-load check, `block/pair_load.tcl`. `cells.lib` is a Liberty of two
cells with the library's names and round pin capacitances, not the
library's own. `dcvs_spl_1` takes 2 fF on A, and `dcvs_and2_1` takes 1.5,
1.75, 1 and 1.25 fF on A, A_N, B and B_N. The SPEF files follow the form
that OpenRCX writes, with units of pF.

`hand.spef` is a splitter `drive` whose X drives A and B of the and2
`gate` and the port `x`, and whose X_N drives A_N and B_N, with the names
of nets and instances in a name map. Net `x` has a total of 1.23 fF, so its
load by hand is 1.23 + 1.5 + 1 = 3.73 fF. The port adds nothing, and the
`*L` of 9.9 fF that the SPEF gives each sink is not read. Net `x_n` has
0.87 fF and a load of 0.87 + 1.75 + 1.25 = 3.87 fF, a ratio of 1.0375. The
outputs of `gate` reach ports alone, with 1.1 and 1.2 fF.

`pair.spef` is the same splitter with its X on A of the and2 and its X_N on
A_N. The test puts the totals of the two rails in place of `X_TOTAL` and
`X_N_TOTAL`, so that the lighter rail's load is 3 fF and the heavier's the
limit of `char/library.tcl` times that, or 1 aF more.

| case | what is changed from `hand.spef` | expected result |
|---|---|---|
| `hand.spef` | nothing | passes, with 3.730 and 3.870 fF on the splitter's rails |
| `pair.spef` | see above | passes at the limit with either rail the heavier, and fails 1 aF past it with either rail the heavier |
| `unparsed_line.spef` | line 67, a coupling of net `x_n`, lacks its other node and value | fails on line 67 |
| `truncated_net.spef` | the file ends inside net `x_n` | fails, no `*END` |
| `truncated_between.spef` | the file ends after the `*END` of net `out`, so net `out_n` is missing | fails, pin X_N of `gate` is on no net |
| `no_conn.spef` | net `x` has no `*CONN` section | fails at its `*CAP` line |
| `pin_cap.spef` | `*DESIGN_FLOW` states `PIN_CAP INPUT_OUTPUT` | fails, its totals may hold pin capacitance |
| `unknown_cell.spef` | `gate` is a `dcvs_xor2_1`, which `cells.lib` lacks | fails, naming the cell |
| `unknown_pin.spef` | the B pin of `gate` is named C | fails, naming the pin |
