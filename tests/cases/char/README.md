# Characterisation cases

These ngspice decks are second simulations for `tests/char.test`. Each is
written by hand, apart from the characteriser's deck, and runs one cell of
`build/extracted/` at the slow corner. The test puts the model and netlist
paths in place of `MODELS` and `NETLIST`.

| deck | what it simulates | compared with |
|---|---|---|
| `partner_load.sp` | `dcvs_spl_1` at input slew 0.28 ns with 14 fF on X and 7, 14 and 28 fF on X_N | the partner-load study of the characteriser, each delay within 5 % |
| `max_capacitance.sp` | `dcvs_spl_1` at input slew 1.5 ns with the Liberty's `max_capacitance` of X on both outputs, put in place of `LOAD` | the larger of X's rise and fall slews, within 5 % of 1.5 ns |
