SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

leaves := header bias synmirror cellbody membrane bank schmitt
xschem := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: netlist
netlist: $(leaves:%=build/netlist/%.spice) $(leaves:%=build/lvs/%.spice) build/netlist/core.spice build/lvs/core.spice

# the core cell carries its four leaves, so signoff sees one cell
core_leaves := cellbody membrane bank schmitt
build/netlist/core.spice: spice/core.spice $(core_leaves:%=build/netlist/%.spice)
	cat $^ > $@

build/lvs/core.spice: spice/core.spice $(core_leaves:%=build/lvs/%.spice)
	cat $^ > $@

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(xschem) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist -N $*.spice $<
	@test -s $@

build/lvs/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/lvs $(HOME)/.xschem
	$(xschem) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' -o build/lvs -N $*.spice $<
	@test -s $@

.PHONY: study
study:
	tclsh scripts/loop_study.tcl tt
