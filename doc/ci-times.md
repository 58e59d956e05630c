# CI times

The budget of `.ci/run` is set for 2 cores and measured with
`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone.
`.ci/run` prints the time of each of its steps. The tests and `signoff run`
were also timed apart, each with `taskset -c 0,1` in the same clone after
the CI run.

| step | command | budget on 2 cores | measured |
|---|---|---|---|
| installs | `apt-get install tcl make patch` | 2 min | 3 s |
| tool check | `command -v` of every tool | | 0 s |
| assembling all views of 7 cells | `make -j2` | 6 min | 3 s |
| tests, the clock-load testbench among them | `tclsh tests/all.tcl` | 2 min | 45 s |
| sign-off | `signoff run signoff/cecasc.toml` | 17 min | 14 s |
| whole `.ci/run` | | 60 min | 70 s |

The figures come from the run of commit dc24421. The three runs of the
clock-load testbench take about 30 s of the tests. The cell checker, the
characteriser, the output check and the block add their rows when they land.
