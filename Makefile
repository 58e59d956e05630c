CELLS := dcvs_spl_1 dcvs_spl_2 dcvs_spl_4 dcvs_and2_1 dcvs_and2_2 dcvs_and2_4 dcvs_xor2_1 dcvs_xor2_2 tap_1 fill_1 fill_2 fill_4
SOURCES := tech/template.tcl gen/assemble.tcl gen/draw.tcl gen/mag_text.tcl gen/tiles.tcl gen/magic_run.tcl $(wildcard tiles/*.mag)

FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= python3
PLATFORM := $(FLOW_HOME)/platforms/sky130hs
BLOCK := build/block/eqcmp8
LIBRARY := source char/library.tcl; puts
LOGIC_CELLS := $(shell echo '$(LIBRARY) [library::cell_names]' | tclsh)
CORNERS := $(shell echo '$(LIBRARY) $$library::corners' | tclsh)
VERILOG_CORNER := $(shell echo '$(LIBRARY) $$library::verilog_corner' | tclsh)
CHAR := char/library.tcl char/arcs.tcl char/deck.tcl char/measure.tcl char/session.tcl

.PHONY: all cells lef block function timing pairs picture lib verilog benches study update-views check test clean

all: cells lef block lib verilog

cells: $(CELLS:%=build/mag/%.mag)

build/mag/%.mag: cdl/%.cdl $(SOURCES) $(wildcard gen/recipes/*.tcl)
	tclsh gen/magic_run.tcl $*

build/gds/%.gds build/spice/%.spice build/lef/%.lef: build/mag/%.mag
	@test -s $@

build/lef/cecasc_site.lef: gen/site_lef.tcl tech/template.tcl
	@mkdir -p build/lef
	tclsh gen/site_lef.tcl $@

lef: cells build/lef/cecasc_site.lef

# the flow reads the committed LEF, which signoff's rebuilt check holds to the build
block: $(BLOCK).gds

$(BLOCK).odb $(BLOCK).def $(BLOCK).spef &: block/eqcmp8.v $(wildcard block/*.tcl) $(wildcard lef/*.lef) lib/cecasc__tt_025C_1v80.lib
	@mkdir -p build/block
	openroad -exit -no_init -no_splash -threads 1 block/flow.tcl > build/block/flow.log 2>&1 \
	    || { tail -20 build/block/flow.log; exit 1; }

$(BLOCK).gds: $(BLOCK).def block/merge_gds.py block/sky130.map $(CELLS:%=build/gds/%.gds)
	$(PYTHON_EXE) block/merge_gds.py --def $< --top eqcmp8 --map block/sky130.map \
	    --lef $(PLATFORM)/lef/sky130_fd_sc_hs.tlef $(wildcard lef/*.lef) \
	    --gds $(CELLS:%=build/gds/%.gds) --out $@

# the gate-level run of the block on the committed models
function: build/block/function.txt

build/block/function.txt: block/function.tcl block/netlist.tcl block/eqcmp8_tb.v block/eqcmp8.v $(LOGIC_CELLS:%=verilog/%.v)
	tclsh block/function.tcl

# the worst combinational path of the routed block at every corner
timing: build/block/timing.txt

build/block/timing.txt: block/timing.tcl block/timing_report.tcl char/library.tcl $(BLOCK).odb $(BLOCK).spef $(CORNERS:%=lib/cecasc__%.lib)
	openroad -exit -no_init -no_splash -threads 1 block/timing.tcl > build/block/timing.log 2>&1 \
	    || { tail -20 build/block/timing.log; exit 1; }
	@cat $@

# the load ratio of every dual-rail pair of the routed block, from its SPEF and each corner's pin capacitance
pairs: block
	@test -f $(BLOCK).spef || { echo "pairs: no $(BLOCK).spef, the parasitics of the routed block"; exit 1; }
	@status=0; for corner in $(CORNERS); do tclsh block/pair_load.tcl $(BLOCK).spef lib/cecasc__$$corner.lib || status=1; done; exit $$status

# the characteriser reads the netlists that signoff's arcs check simulates
$(LOGIC_CELLS:%=build/extracted/%.spice) &: $(LOGIC_CELLS:%=build/gds/%.gds) $(LOGIC_CELLS:%=cdl/%.cdl)
	signoff extract signoff/cecasc.toml $(LOGIC_CELLS) > /dev/null

build/char/%/measurements.txt: $(LOGIC_CELLS:%=build/extracted/%.spice) $(CHAR) char/run.tcl signoff/cecasc.limits.toml
	tclsh char/run.tcl $*

$(CORNERS:%=build/lib/cecasc__%.lib) &: $(CORNERS:%=build/char/%/measurements.txt) $(CHAR) char/liberty.tcl char/write.tcl $(LOGIC_CELLS:%=lef/%.lef)
	tclsh char/write.tcl build/lib

lib: $(CORNERS:%=build/lib/cecasc__%.lib)

$(LOGIC_CELLS:%=build/verilog/%.v) &: build/lib/cecasc__$(VERILOG_CORNER).lib char/library.tcl char/parse.tcl char/verilog.tcl
	tclsh char/verilog.tcl $< build/verilog

verilog: $(LOGIC_CELLS:%=build/verilog/%.v)

# the kit's reference cells of the output-stage bench
KIT_CELLS := $(shell echo 'source benches/output_stage.tcl; puts $$output_stage::kit_cells' | tclsh)
ifeq ($(strip $(KIT_CELLS)),)
$(error benches/output_stage.tcl gives no kit cell)
endif
OUTPUT_STAGE := benches/output_stage.sp benches/output_stage.tcl char/library.tcl char/arcs.tcl char/measure.tcl char/deck.tcl char/session.tcl signoff/cecasc.limits.toml

# The kit's reference cells are extracted as the library's are. signoff
# empties its log folder first, so this extraction keeps a folder of its own.
$(KIT_CELLS:%=build/extracted/%.spice) &:
	signoff extract signoff/cecasc.toml --out build/signoff/kit $(KIT_CELLS) > /dev/null

build/benches/output_stage/%/figures.txt: $(OUTPUT_STAGE) $(LOGIC_CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice)
	tclsh benches/output_stage.tcl $* > /dev/null

benches: $(CORNERS:%=build/benches/output_stage/%/figures.txt)

# the study of the and2's output stage, which signoff does not run
STAGE_STUDY := benches/stage_study.sp benches/stage_study.tcl char/library.tcl char/measure.tcl char/deck.tcl char/session.tcl signoff/cecasc.limits.toml lib/cecasc__ss_100C_1v60.lib

build/benches/stage_study/%/figures.txt: $(STAGE_STUDY) $(LOGIC_CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice)
	tclsh benches/stage_study.tcl $* > /dev/null

study: $(CORNERS:%=build/benches/stage_study/%/figures.txt)

picture: $(BLOCK).gds
	$(PYTHON_EXE) block/picture.py $< $(PLATFORM)/sky130hs.lyp doc/eqcmp8.png

check: $(CELLS:%=build/check/%.pass)

build/check/%.pass: build/mag/%.mag checker/check_cell.tcl checker/run.tcl gen/mag_text.tcl tech/template.tcl
	tclsh checker/run.tcl $< build/check/$*
	@touch $@

# committed views are refreshed only on request, so that signoff's rebuilt
# check compares them with a fresh build
update-views: lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

test: all check function timing pairs $(KIT_CELLS:%=build/extracted/%.spice)
	tclsh tests/all.tcl
	signoff run signoff/cecasc.toml

clean:
	rm -rf build
