# Characterisation cases

These ngspice decks are second simulations for `tests/char.test`. Each is
written by hand, apart from the characteriser's deck, and runs one cell of
`build/extracted/` at the corner that its first line names. The test puts
the model and netlist paths in place of `MODELS` and `NETLIST`.

| deck | what it simulates | compared with |
|---|---|---|
| `partner_load.sp` | `dcvs_spl_1` at ss at input slew 0.28 ns with 14 fF on X and 7, 14 and 28 fF on X_N | the partner-load study of the characteriser, each delay within 5 % |
| `max_capacitance.sp` | `dcvs_spl_1` at ss at input slew 1.5 ns with the Liberty's `max_capacitance` of X on both outputs, put in place of `LOAD` | the larger of X's rise and fall slews, within 5 % of 1.5 ns |
| `leakage.sp` | `dcvs_spl_1` at tt with A low, from an operating point with gmin at 1e-18 S | the typical Liberty's leakage of state `!A`, within 5 % (test `char-12.1`) |
| `hidden_power.sp` | `dcvs_and2_1` at tt with B low, A and A_N switching at input slew 0.28 ns with 14 fF on each output, over 4 ns windows after one unmeasured pair of edges, with gear integration | the hidden power of pin A when `!B&B_N` at that slew, each edge within 5 % (test `char-12.2`) |
| `small_load.sp` | `dcvs_spl_1` at tt at input slew 0.01 ns with 1 fF on each output, at a largest time step of 0.05 ps | the entries [0][0] of the typical Liberty's delay and slew tables of X and X_N, within 1 % (test `char-12.3`) |
| `xor2_arcs.sp` | `dcvs_xor2_1` at tt at input slew 0.28 ns with 7 fF on each output, A and A_N switching with B low and with B high | entry \[3\]\[3\] of the cell_rise and cell_fall tables of the four arcs from A in the built typical Liberty, each arc found by its sense and `when`, within 2 % (test `char-14.5`) |

`non_unate.lib` is a Liberty written by hand in which the arc from A to X
of `dcvs_xor2_1` is `non_unate`. The Verilog writer must stop on it, since
such an arc gives a path no polarity (test `char-8.5`).
