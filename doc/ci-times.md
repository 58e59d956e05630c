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
| assembling all views of 7 cells | `make -j2 cells lef` | 6 min | 4 s |
| block flow and GDS merge of `eqcmp8` | `make block` | 6 min | 4 s |
| characterisation, both corners side by side, and the Verilog | `make -j2 lib verilog` | 10 min | 58 s |
| output-stage testbench, both corners side by side | `make -j2 benches` | 2 min | 35 s |
| checker on every cell and case | `make -j2 check`, then `tclsh tests/all.tcl checker.test` | 3 min | 3 s and 46 s |
| block tests | `tclsh tests/all.tcl block.test` | 1 min | 3 s |
| characteriser tests, two separate ngspice runs among them | `tclsh tests/all.tcl char.test` | 2 min | 26 s |
| output-stage testbench tests | `tclsh tests/all.tcl output_stage.test` | 1 min | 37 s |
| the other tests, the clock-load testbench among them | `tclsh tests/all.tcl` less the checker's, the block's, the characteriser's and the output stage's tests | 2 min | 71 s |
| sign-off, the routed, logic, liberty, arcs and spec checks among them | `signoff run signoff/cecasc.toml` | 17 min | 66 s |
| whole `.ci/run` | | 60 min | 340 s |

The whole run, with its build step of 76 s, and the separate timings of the
block flow, the characterisation, the output-stage testbench, their tests
and sign-off come from commit 366d130. The block's tests come from commit
a71ffe3. The other rows come from the
run of commit 19405c6, in which all tests together took 117 s and the
checker's 64 tests 46 s, so the other tests are given as the difference. One
check of a cell took about 0.8 s. `doc/characterisation.md` estimates the
characterisation of the plan's 19 cells at about 10 min. The output check
adds its row when it lands.
