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
| assembling all views of 7 cells | `make -j2` | 6 min | 4 s |
| checker on every cell and case | `make -j2 check`, then `tclsh tests/all.tcl checker.test` | 3 min | 3 s and 46 s |
| the other tests, the clock-load testbench among them | `tclsh tests/all.tcl` less the checker's tests | 2 min | 71 s |
| sign-off | `signoff run signoff/cecasc.toml` | 17 min | 20 s |
| whole `.ci/run` | | 60 min | 138 s |

The figures come from the run of commit 19405c6. All tests together took
117 s, of which the checker's 64 tests took 46 s, so the other tests are
given as the difference. One check of a cell took about 0.8 s. The
characteriser, the output check and the block add their rows when they land.
