# Output-stage cases

These inputs are written by hand for `tests/output_stage.test`, which checks
the output-stage testbench, `benches/output_stage.tcl`. The decks of rail
pairs need no device models and run in a fraction of a second. The test puts
the limit of the `rail_overlap` row of `signoff/cecasc.toml` in place of
`LIMIT`, and the model and netlist paths in place of `MODELS` and `NETLIST`.

| case | what it is | expected result |
|---|---|---|
| `overlap.sp` | two pairs of straight ramps at 1.8 V, X rising at 1 ns and X falling at 5 ns, with the other rail 0.5 ps later than the limit in one pair and 0.5 ps earlier in the other | the overlap of each edge is the limit plus or minus 0.5 ps within 0.05 ps, past the limit in the first pair and within it in the second |
| `unsettled.sp` | a pair whose X_N rings around half the supply from 1 ns to the end | the overlap fails, X_N at 0.9 V at the end of the window |
| `spl_1.sp` | `dcvs_spl_1` from `build/extracted/` at tt, an input ramp of 100 ps from 20 to 80 %, 8 fF on X and 0.8, 8 and 80 fF on X_N, with a time step of at most 2 ps | the bench's delays from A to X at equal loads and with the partner at a tenth and ten times the load, each within 2 % |
| `chain.sp` | `dcvs_spl_1` and eight `dcvs_and2_1` from `build/extracted/` at tt, each loaded by the next stage, with the bench's input edge and last load, with a time step of at most 2 ps, printing when each rail of the first and last stage crosses half the supply. The test puts the two netlists in place of `SPLITTER` and `AND2` | the bench's time per stage to the later rail on each edge, within 2 % |
| `mismatch.sp` | `dcvs_spl_1` from `build/extracted/` at tt with the bench's input edges, once with 160 fF on X and a third of that on X_N and once the other way round, with a time step of at most 2 ps, printing when each rail crosses half the supply on each edge | the bench's overlaps of the mismatch tests `large_x_3` and `large_x_n_3` on both edges, each within 2 ps of the time between the earlier rail's crossing and the later's, or 0 where the later rail is the rising one. They are 146 and 20 ps on the edges that keep both rails high, so swapped rails or a load twice as large fail |
| `broken/dcvs_spl_1.spice` | a splitter with a device of the model `nokit_nfet`, which the kit lacks | the testbench fails with the ngspice error and prints no figure |
| `per_kit.txt` | figures in the runner's format of two cells with dual inputs against one kit pair and one single-ended cell. `a_slowest` has its largest ratio on A to X_N fall and `b_slowest` on B to X_N fall, and neither on its longest delay | delays per kit of 1.3 and 1.4 on those arcs, A capacitances per kit of 1.25 and 0.75, and a failure of the kit ratios without `b_slowest_b_x_n_fall_ps` |
| `xor2_1.sp` | `dcvs_xor2_1` from `build/extracted/` at tt with the bench's input edge and 8 fF on each output, A switching with B high and with B low, B switching with A low, X_N at 0.8 and 80 fF with B high, and 0.5 fF on both outputs with B high and low, with a time step of at most 2 ps. It measures each delay by the edge that the function gives, and the time between the later rising and the earlier falling rail at 0.5 fF | the bench's sixteen delays within 2 % and its four overlaps at the smallest load within 2 ps |
| `per_kit_xor.txt` | figures in the runner's format of two exclusive-ors against one kit pair whose arcs with the other input low are slower than with it high. `x_high_slowest` has its largest ratio on B to X fall with A high and its larger energy ratio with B high, `x_low_slowest` has its largest ratio on B to X_N rise with A low and its larger energy ratio with B low | delays per kit of 1.3 and 1.4, energies per kit of 1.4 and 1.2, and a failure of the kit ratios without a delay of B with A low or an energy of the kit with B low |
