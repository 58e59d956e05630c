# CI times

The budget of `.ci/run` is set for 2 cores and measured with
`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone.
`.ci/run` prints the time of each of its steps. The tests and `signoff run`
were also timed apart, each with `taskset -c 0,1` in the same clone after
the CI run.

| step | command | budget on 2 cores | measured |
|---|---|---|---|
| installs | `apt-get install tcl make patch` | 2 min | 4 s |
| tool check | `command -v` of every tool | | 1 s |
| assembling all views of 10 cells | `make -j2 cells lef` | 6 min | 4 s |
| block flow and GDS merge of `eqcmp8` | `make block` | 6 min | 4 s |
| characterisation, both corners side by side, and the Verilog | `make -j2 lib verilog` | 10 min | 170 s |
| output-stage testbench, both corners side by side | `make -j2 benches` | 2 min | 88 s |
| checker on every cell and case | `make -j2 check`, then `tclsh tests/all.tcl checker.test` | 3 min | 3 s and 42 s |
| block tests, the gate-level run of `eqcmp8` among them | `tclsh tests/all.tcl block.test` | 1 min | 5 s |
| characteriser tests, two separate ngspice runs among them | `tclsh tests/all.tcl char.test` | 2 min | 23 s |
| output-stage testbench tests | `tclsh tests/all.tcl output_stage.test` | 2 min | 89 s |
| the other tests, the clock-load testbench among them | `tclsh tests/all.tcl` less the checker's, the block's, the characteriser's and the output stage's tests | 2 min | 51 s |
| sign-off, the routed, logic, liberty, arcs and spec checks among them | `signoff run signoff/cecasc.toml` | 16 min | 136 s |
| whole `.ci/run` | | 60 min | 518 s |

The whole run, with its build step of 172 s and its test step of 341 s,
comes from the commit that added the gate-level test of `eqcmp8`. The
separate timings come from the same clone after that run, each with
`taskset -c 0,1`. All tests together took 210 s, so the other tests are
given as the difference. The output-stage tests grew to 89 s with the three
and2 cells and their kit pairs, past their first budget of 1 min, so their
budget is 2 min and sign-off's 16 min, which leaves the total unchanged.
One check of a cell took about 0.8 s. `doc/characterisation.md` estimates the
characterisation of the plan's 19 cells at about 9 min. The output check
adds its row when it lands.
