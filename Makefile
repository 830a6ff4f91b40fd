SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

leaves := header bias synmirror cellbody membrane bank schmitt
RANGE ?= fast slow
IIN ?= 1u

.PHONY: typical test signoff corners crossings layout layout-png flow model selftest datasheet
typical: netlist build/layout/core.gds
	@for range in $(RANGE); do tclsh scripts/typical.tcl $$range $(IIN) || exit 1; done

test: netlist
	tclsh tests/all.tcl

signoff: netlist build/layout/core.gds
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done

crossings: netlist build/layout/core.gds
	tclsh scripts/crossings.tcl

corners: netlist build/layout/core.gds
	tclsh scripts/corners.tcl

layout: netlist build/layout/core.gds
	signoff run signoff/core.toml

magic := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(magic) layout/core.tcl </dev/null
	@test -s $@

layout-png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

flow:
	@tclsh scripts/flow.tcl

model selftest datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1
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
	tclsh scripts/placement_study.tcl tt
