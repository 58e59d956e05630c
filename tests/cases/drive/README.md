# Drive cases

These netlists are edited copies of the extraction of `dcvs_and2_1` for
`tests/drive.test`, which classifies the and2's devices into roles and
counts their fingers. The coupling capacitors are left out.

| case | what it is | expected result |
|---|---|---|
| `and2_stray_pfet.spice` | the cell with one more pfet, `X16`, from VPWR to the stack node of the series tree and gated by X, so that it pulls neither core node up | the count fails, naming `X16` as a device with no and2 role |
| `and2_no_inverter.spice` | the cell without the four devices of its X_N output inverter | the count fails, the netlist having no inverter that drives X_N |
