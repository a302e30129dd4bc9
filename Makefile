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
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: netlist layout sim wake trim crossings review test unit signoff va core-lvs clean

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist: $@ holds no .subckt $*"; rm -f $@; exit 1; }

# Draw each cell from its Magic script into build/layout, with nothing signed off
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "layout: $< wrote no $@; see build/layout/$*.log"; exit 1; }

sim: netlist
	tclsh tcl/standalone.tcl trim $(CORNER) $(TEMP) $(VDD)

wake: netlist
	tclsh tcl/standalone.tcl wake $(CORNER) $(TEMP) $(VDD)

trim: netlist
	tclsh tcl/trim_table.tcl doc/trim_codes.md

crossings: netlist
	tclsh tcl/crossings.tcl doc/runs/crossings.md

review: netlist
	for run in nodes codes m4 noise leakage sleep keeper supplyup; do tclsh tcl/review.tcl $$run || exit 1; done

unit:
	tclsh tests/all.tcl

signoff: netlist layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

test: netlist unit signoff

clean:
	rm -rf build

va core-lvs:
	@echo "make $@: not built yet; its rows stand in signoff/pending"; exit 1
