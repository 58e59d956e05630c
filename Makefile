CELLS := dcvs_spl_1 dcvs_spl_2 dcvs_spl_4 tap_1 fill_1 fill_2 fill_4
SOURCES := tech/template.tcl gen/assemble.tcl gen/mag_text.tcl gen/tiles.tcl gen/magic_run.tcl $(wildcard tiles/*.mag)

.PHONY: all cells lef update-lef check test clean

all: cells lef

cells: $(CELLS:%=build/mag/%.mag)

build/mag/%.mag: cdl/%.cdl $(SOURCES) $(wildcard gen/recipes/*.tcl)
	tclsh gen/magic_run.tcl $*

build/gds/%.gds build/spice/%.spice build/lef/%.lef: build/mag/%.mag
	@test -s $@

build/lef/cecasc_site.lef: gen/site_lef.tcl tech/template.tcl
	@mkdir -p build/lef
	tclsh gen/site_lef.tcl $@

lef: cells build/lef/cecasc_site.lef

check: $(CELLS:%=build/check/%.pass)

build/check/%.pass: build/mag/%.mag checker/check_cell.tcl checker/run.tcl gen/mag_text.tcl tech/template.tcl
	tclsh checker/run.tcl $< build/check/$*
	@touch $@

# committed views are refreshed only on request, so that signoff's rebuilt
# check compares them with a fresh build
update-lef: lef
	cp build/lef/*.lef lef/

test: all check
	tclsh tests/all.tcl
	signoff run signoff/cecasc.toml

clean:
	rm -rf build
