# CI times

The budget of `.ci/run` is set for 2 cores and measured with
`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone.

The whole run below comes from commit e25dbd5, which adds `dcvs_xor2`,
both xor2 stages of `eqcmp8`, its timing, function and pair-load runs and
the mismatch tests of the output-stage testbench, on a clean clone with
`taskset -c 0,1`. `.ci/run` reports the time of each of its steps.

| step | budget on 2 cores | measured |
|---|---|---|
| installs | 2 min | 4 s |
| tool check | | 1 s |
| build, `make -j2`: cells, LEF, block, characterisation and Verilog | 22 min | 552 s |
| of which each corner's characterisation session, side by side | 10 min | 518 and 526 s |
| test, `make test`: checker, function, timing and pair-load runs, tests and `signoff run` | 26 min | 1191 s |
| of which signoff's output-stage testbench, both corners side by side | | 772 and 777 s |
| whole `.ci/run` | 60 min | 1748 s |

The run before these additions, of commit 6bcbc5e, took 477 s, with
characterisation sessions of 154 and 151 s and a test step of 304 s. The
xor2 cells doubled the measurements of a characterisation session, from
7,920 to 14,984, and the session came within 82 s of its budget.

The build budget is the sum of the budgets of assembling, the block flow
and the characterisation, and the test budget that of the checker, the
tests and `signoff run`, as the earlier separate timings below give them.
Those come from the commit that added the gate-level test of `eqcmp8`,
each step timed apart with `taskset -c 0,1` in the same clone after a CI
run of 518 s.

| step | command | budget on 2 cores | measured then |
|---|---|---|---|
| assembling all views of 10 cells | `make -j2 cells lef` | 6 min | 4 s |
| block flow and GDS merge of `eqcmp8` | `make block` | 6 min | 4 s |
| characterisation, both corners side by side, and the Verilog | `make -j2 lib verilog` | 10 min | 170 s |
| output-stage testbench, both corners side by side | `make -j2 benches` | 2 min | 88 s |
| checker on every cell and case | `make -j2 check`, then `tclsh tests/all.tcl checker.test` | 3 min | 3 s and 42 s |
| block tests | `tclsh tests/all.tcl block.test` | 1 min | 5 s |
| characteriser tests | `tclsh tests/all.tcl char.test` | 2 min | 23 s |
| output-stage testbench tests | `tclsh tests/all.tcl output_stage.test` | 2 min | 89 s |
| the other tests | the rest of `tclsh tests/all.tcl` | 2 min | 51 s |
| sign-off | `signoff run signoff/cecasc.toml` | 16 min | 136 s |

The mismatch tests of the output-stage testbench, added with the
pair-load check, made each corner's session 536 s at tt and 502 s at ss on
one core in `make -j2 benches`, from about 80 s, and each held about 5 GB.
With the xor2 cells a session holds 848 measurements, takes about 12 to
13 min and holds about 6.7 GB. Its tests run the mismatch tests of
`dcvs_spl_1` alone. The test budget of 26 min still holds, and the
testbench's own budget of 2 min stands in pending row
`plan:ci:bench_time`.

The characterisation sessions grew from 101 to 136 s on an otherwise idle
machine when the characteriser tightened its tolerances and added the
hidden power (`doc/characterisation.md`). `make study` runs for about
25 min a corner and is not part of CI. The output check adds its row when
it lands.
