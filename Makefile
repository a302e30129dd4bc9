# Buglif

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.2

CELLS := buglif_bias buglif_trim buglif_core buglif_buf buglif_pd
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/buglif_*.tcl))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ANALOG = $(shell grep -l '^kind = "analog"' signoff/*.toml)
PYTHON_EXE ?= python3
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: netlist layout plots rules sim wake trim crossings mismatch review test unit signoff va core-lvs clean

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist: $@ holds no .subckt $*"; rm -f $@; exit 1; }

# Draw each cell from its Magic script into build/layout, with nothing signed off
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/drawing.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "layout: $< wrote no $@; see build/layout/$*.log"; exit 1; }

# Plot the drawn cells and the bench data of one run into doc/; CI does not run this
RUN ?= build/signoff/buglif
MODEL ?= run
plots: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds $$cell doc/$$cell.png || exit 1; done
	tclsh tcl/plots.tcl $(RUN) $(MODEL)

sim: netlist
	tclsh tcl/standalone.tcl trim $(CORNER) $(TEMP) $(VDD)

wake: netlist
	tclsh tcl/standalone.tcl wake $(CORNER) $(TEMP) $(VDD)

trim: netlist
	tclsh tcl/trim_table.tcl doc/trim_codes.md

# Records of the crossings, the mismatch and the review runs take their cells from CELLS_FROM, a folder of
# the five cells' netlists (extracted ones, for example); by default they use the schematics
CELLS_FROM ?=
export BUGLIF_NETLISTS := $(CELLS_FROM)

crossings: netlist
	tclsh tcl/crossings.tcl doc/runs/crossings.md

# Three corners side by side, one ngspice each
mismatch: netlist
	tclsh tcl/mismatch.tcl slow & slow=$$!; tclsh tcl/mismatch.tcl fast & fast=$$!; tclsh tcl/mismatch.tcl fast_cold & cold=$$!; \
	status=0; for job in $$slow $$fast $$cold; do wait $$job || status=1; done; exit $$status
	tclsh tcl/mismatch.tcl table

review: netlist
	for run in nodes codes m4 noise leakage sleep keeper supplyup drift levels; do tclsh tcl/review.tcl $$run || exit 1; done

unit:
	tclsh tests/all.tcl

signoff: netlist layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# Sign off each drawn block alone: DRC, LVS, extraction and its own row
core-lvs: netlist layout
	@test -n "$(ANALOG)" || { echo "core-lvs: no configuration of kind analog in signoff/"; exit 1; }
	for config in $(ANALOG); do signoff run $$config || exit 1; done

# Measure LU.b and the wide-line spacing rules on each drawn cell with the project's own script
rules: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/rules.py build/layout/$$cell.gds $$cell || exit 1; done

test: netlist unit rules signoff

clean:
	rm -rf build

# Build the model, then compare it with the transistors at one corner (CORNER, TEMP, VDD), schematic
va: netlist
	@mkdir -p build/va
	openvaf va/buglif.va -o build/va/buglif.osdi
	tclsh tcl/standalone.tcl model $(CORNER) $(TEMP) $(VDD)
