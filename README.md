# cecasc

cecasc is a SKY130 standard-cell library of differential cascode voltage
switch (DCVS) cells for clocked dual-rail datapaths. Leaf tiles are drawn in
Magic and assembled by Magic Tcl scripts, run in batch mode against the
sky130A tech file, into leaf cells in several drives. The same scripts write
the GDS, the extracted netlist and the LEF of every cell.

## Commands

| command | does |
|---|---|
| `make` | builds every view of every cell, the Liberty and Verilog views and the routed block under `build/` |
| `make block` | runs the block flow on `eqcmp8` and merges its GDS (`doc/block.md`) |
| `make timing` | times the worst path of the routed `eqcmp8` at every corner (`doc/block.md`) |
| `make function` | runs the testbench of `eqcmp8` on the committed Verilog models with Icarus Verilog (`doc/block.md`) |
| `make pairs` | checks the load ratio of every dual-rail pair of the routed block against the pair-load limit of its cell (`doc/block.md`) |
| `make check` | runs the cell checker on every built cell (`doc/checker.md`) |
| `make test` | runs the checker, the block's timing and function runs, the tests (`tclsh tests/all.tcl`), then `signoff run signoff/cecasc.toml` |
| `make lib` | characterises the cells at every corner into `build/lib/` (`doc/characterisation.md`) |
| `make verilog` | writes the Verilog models from the typical Liberty into `build/verilog/` |
| `make benches` | runs the output-stage testbench at every corner (`doc/output_stage.md`) |
| `make study` | runs the study of output stages along a chain at every corner, about 25 min a corner, which CI does not run (`doc/output_stage.md`) |
| `make update-views` | copies the built LEF, Liberty and Verilog views over the committed ones in `lef/`, `lib/` and `verilog/` |
| `make picture` | draws the routed block into `doc/eqcmp8.png` |

`make test` is the project's test command, and `.ci/run` runs both commands on
a clean clone and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command of the machine, which judges the
drawn cells (DRC, abutment, LVS, extraction, LEF, originality), the routed
block and the models. Its last line decides. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the one list of what is not met or not built yet.

## Tools

Magic 8.3 with `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`, KLayout
with the Python module at `$PYTHON_EXE`, ngspice, OpenROAD with the sky130hs
platform of `$FLOW_HOME`, Icarus Verilog for the function run of the block
and `signoff` are taken from the machine. `.ci/run`
installs Tcl, make and patch.

## Layout of the repository

| path | contents |
|---|---|
| `tech/template.tcl` | every number of the row template, explained in `doc/template.md` |
| `tiles/` | hand-drawn Magic tiles |
| `gen/` | the assembler, its runner and one recipe per cell family |
| `checker/` | the cell checker and its runner |
| `cdl/` | the schematics, written from the circuit |
| `block/` | the netlist of the block `eqcmp8`, its OpenROAD flow, its timing run, its testbench with the function run, the pair-load check and the GDS merge |
| `benches/` | ngspice testbenches of the studies, each with its runner: the clock load and the output stage |
| `char/` | the characteriser and the Liberty and Verilog writers |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog views, generated |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | tcltest suites, planted faults, known misses and the checker's cases in `tests/cases/` |
| `doc/` | the pages below |

## Documents

| page | contents |
|---|---|
| `doc/template.md` | the row template, its tiles and the layout of the splitter and the and2 |
| `doc/cells.md` | the cells, their output stage, fingers and areas, and the cells not built yet |
| `doc/checker.md` | the cell checker, its rules and its cases |
| `doc/block.md` | the block `eqcmp8`, its ports, instances, flow, floorplan, parasitics, timing and function runs, GDS and results |
| `doc/eqcmp8.png` | the routed block, drawn by `make picture` |
| `doc/characterisation.md` | the characteriser, its deck and table index, the Liberty and Verilog views and their figures |
| `doc/output_stage.md` | the output stage, its testbench, the overlap limit, the goals against the kit, their results and the studies of the stage |
| `doc/design_review.rst` | the findings of the design reviews and the test, run or pending row that covers each |
| `doc/ci-times.md` | the CI budget on 2 cores and the measured times |
