SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

leaves := header bias synmirror cellbody membrane bank schmitt
RANGE ?= fast slow
IIN ?= 1u
CORNER ?= typical

.PHONY: typical test signoff corners crossings layout layout-png flow model selftest datasheet plots enable-sweep
# arguments are checked before the corner's model table is made, which takes a model run when it is missing
typical: netlist build/layout/core.gds
	@tclsh scripts/typical.tcl --check $(CORNER) $(IIN) $(RANGE)
	@$(MAKE) --no-print-directory build/model/$(CORNER)/aucspikecell_table.svh
	@tclsh scripts/typical.tcl $(CORNER) $(IIN) $(RANGE)

test: netlist
	tclsh tests/all.tcl

signoff: netlist build/layout/core.gds build/cosim/selftest_wake.vvp
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done

crossings: netlist build/layout/core.gds build/cosim/selftest_wake.vvp
	tclsh scripts/crossings.tcl

corners: netlist build/layout/core.gds build/cosim/selftest_wake.vvp
	tclsh scripts/corners.tcl

layout: netlist build/layout/core.gds
	signoff run signoff/core.toml

# the header alone at the typical corner, outside CI
enable-sweep: netlist
	tclsh scripts/enable_sweep.tcl

magic := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(magic) layout/core.tcl </dev/null
	@test -s $@

# the wake bench runs the self-test in Icarus through d_cosim
build/cosim/selftest_wake.vvp: benches/selftest_wake.sv rtl/selftest.sv rtl/reset_synchronizer.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

layout-png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# the model bench at one corner, with its table kept in build/model/CORNER
# a table in rtl/ that no longer fits the transistors misses the rtl_table rows, and this run is what remakes it,
# so those rows alone may miss here and every other row must be met
model_run = mkdir -p build/model/$(1) && \
	{ signoff sim signoff/aucspikecell.toml model --corner $(1) --out build/model/$(1)/run >build/model/$(1)/sim.log 2>&1; true; } && \
	cat build/model/$(1)/sim.log && \
	grep -q '^row ' build/model/$(1)/sim.log && \
	! grep '^row ' build/model/$(1)/sim.log | grep -v -e '^row [a-z_]*, met ' -e '^row rtl_table_[a-z_]*, missed ' && \
	cp build/model/$(1)/run/spec/model/$(1)/aucspikecell_table.svh build/model/$(1)/aucspikecell_table.svh

# only this target writes the committed table, from the typical corner
model: netlist build/layout/core.gds
	$(call model_run,$(CORNER))
	@if [ "$(CORNER)" = typical ]; then cp build/model/typical/aucspikecell_table.svh rtl/aucspikecell_table.svh; fi
	@cat build/model/$(CORNER)/aucspikecell_table.svh

model_inputs := benches/model_blocks.sp benches/model_macro.sp benches/model_tb.sv rtl/aucspikecell_model.sv scripts/model.tcl
build/model/%/aucspikecell_table.svh: $(model_inputs) $(leaves:%=build/netlist/%.spice) build/layout/core.gds
	$(call model_run,$*)

flow:
	@tclsh scripts/flow.tcl

# the rate plot reads the model tables of the last sign-off run
plot_corners := typical slow fast
model_table = build/signoff/aucspikecell/spec/model/$(1)/aucspikecell_table.svh
model_tables := $(foreach corner,$(plot_corners),$(call model_table,$(corner)))

plots: netlist build/layout/core.gds
	@for table in $(model_tables); do \
	    if [ ! -f $$table ]; then echo "make plots: no $$table, so run make signoff first" >&2; exit 1; fi; \
	done
	tclsh scripts/plot.tcl rate doc/rate.png $(foreach corner,$(plot_corners),$(corner) $(call model_table,$(corner)))
	signoff sim signoff/aucspikecell.toml waveform --corner typical --out build/plots/waveform
	tclsh scripts/plot.tcl wake doc/wake.png build/plots/waveform/spec/waveform/typical/signals.data

selftest:
	tclsh scripts/selftest_sim.tcl
	$(MAKE) flow

# the datasheet reads the last runs of make signoff
datasheet: netlist build/layout/core.gds
	@for name in aucspikecell core loop; do \
	    if [ ! -f build/signoff/$$name/report.json ]; then echo "make datasheet: no run of signoff/$$name.toml, so run make signoff first" >&2; exit 1; fi; \
	done
	$(MAKE) plots layout-png
	tclsh scripts/datasheet.tcl doc/datasheet.md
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
