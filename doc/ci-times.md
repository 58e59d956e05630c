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
| block flow and GDS merge of `eqcmp8` | `make block` | 6 min | 15 s |
| checker on every cell and case | `make -j2 check`, then `tclsh tests/all.tcl checker.test` | 3 min | 3 s and 46 s |
| block tests | `tclsh tests/all.tcl block.test` | 1 min | 3 s |
| the other tests, the clock-load testbench among them | `tclsh tests/all.tcl` less the checker's and the block's tests | 2 min | 71 s |
| sign-off, the routed check among them | `signoff run signoff/cecasc.toml` | 17 min | 24 s |
| whole `.ci/run` | | 60 min | 165 s |

The whole run, the build step of 20 s and the separate timings of the block,
its tests and sign-off come from commit a71ffe3. The other rows come from the
run of commit 19405c6, in which all tests together took 117 s and the
checker's 64 tests 46 s, so the other tests are given as the difference. One
check of a cell took about 0.8 s. The characteriser and the output check add
their rows when they land.
