SIGNOFF ?= signoff
CONFIG = signoff/wescgm.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/extract.tcl,$(wildcard layout/*.tcl)))
EXTRACTED = $(LAYOUTS:.gds=.spice)

.PHONY: sim test unit layout extract model netlist flow signoff crossings plots clean

# the whole VCO at typical: frequency and LO amplitude
sim: layout model netlist
	$(SIGNOFF) sim $(CONFIG) lo --corner tt

# every test that CI runs
test: layout model netlist flow unit signoff

unit: model
	$(PYTHON) -m pytest -q tests

# drawn blocks, each script writes its own GDS
# magic exits 0 after a script error, so the GDS itself is the check
layout: $(LAYOUTS) extract

build/layout/%.gds: layout/%.tcl
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

# each drawn block's netlist for the whole circuit, capacitance only, parallel fingers merged
extract: $(EXTRACTED)

# the varactor wells' junction to the substrate is the kit's diode in vco_analog,
# which carries its voltage dependence and forward current, so Magic's linear copy of it is dropped
JUNCTIONS_vco_core = wp wn

build/layout/%.spice: build/layout/%.gds layout/extract.tcl spice/%.spice scripts/junctions.py
	rm -f $@
	CELL=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null
	test -s $@
	$(if $(JUNCTIONS_$*),$(PYTHON) scripts/junctions.py $@ $(JUNCTIONS_$*) || { rm -f $@; exit 1; })

# the verilog-a model, loaded by every deck of the whole-circuit configuration
OPENVAF ?= openvaf

model: build/model/wescgm.osdi

build/model/wescgm.osdi: model/wescgm.va
	mkdir -p $(@D)
	rm -f $@
	$(OPENVAF) -o $@ $<
	test -s $@

# the register block in the kit's cells, which the whole circuit simulates at transistor level
YOSYS ?= yosys
KIT_HD = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_PORTS = clk rst_n load mode_in b_in s_in mode b s

netlist: build/ctrl/vco_ctrl.spice

build/ctrl/vco_ctrl.json: rtl/vco_ctrl.sv flow/synth.tcl
	mkdir -p $(@D)
	rm -f $@
	OUT=build/ctrl/vco_ctrl $(YOSYS) -q -l build/ctrl/synth.log -c flow/synth.tcl
	test -s $@

build/ctrl/vco_ctrl.spice: build/ctrl/vco_ctrl.json scripts/cells_spice.py
	$(PYTHON) scripts/cells_spice.py $< vco_ctrl $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@ $(CTRL_PORTS) || { rm -f $@; exit 1; }

# the register block through the kit's stock OpenROAD flow, timed at its slow and fast corners
FLOW_WORK = build/flow
FLOW_REPORTS = $(FLOW_WORK)/reports/sky130hd/vco_ctrl/base

flow: $(FLOW_REPORTS)/ctrl_timing.sdc

$(FLOW_REPORTS)/ctrl_timing.sdc: rtl/vco_ctrl.sv flow/config.mk flow/vco_ctrl.sdc flow/timing.tcl
	rm -rf $(FLOW_WORK)
	CTRL_ROOT=$(CURDIR) $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=2
	test -s $@

# every configuration in signoff/, each run even when one before it fails
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# two simulations at once within a command bench, since the last long benches and the faults leave cores idle
# signoff prints the pending rows that name its checks, so the whole list is printed for the project's own items
# first, which leaves signoff's verdict as the last line
# the models configuration runs beside the blocks' own, which use three cores, and its log is printed last
MODELS = signoff/wescgm.toml
signoff: layout model netlist flow
	echo "open in signoff/pending:"; cat signoff/pending
	mkdir -p build; WESCGM_JOBS=2 $(SIGNOFF) run $(MODELS) > build/models_signoff.log 2>&1 & models=$$!; \
	status=0; for c in $(filter-out $(MODELS),$(CONFIGS)); do $(SIGNOFF) run $$c || status=1; done; \
	wait $$models || status=1; cat build/models_signoff.log; exit $$status

# tune and startup at the crossings of the specification's ranges, outside CI
# each run prints its rows, and a miss does not stop the next one
CROSSINGS = ss_cold_low_rc ss_cold_1p98 ff_hot_high_rc ff_hot_1p62_high_rc

crossings:
	for c in $(CROSSINGS); do \
	  $(SIGNOFF) sim crossings/crossings.toml tune --corner $$c; \
	  $(SIGNOFF) sim crossings/crossings.toml startup --corner $$c; \
	done; true

# plots for the documents, from runs at typical
# plots/plots.toml sits outside signoff/, so CI does not run its curves
# sim exits non-zero when a row misses, and the plot still wants that run
# one command at a time, so each runs six simulations at once
plots: layout
	-WESCGM_JOBS=6 $(SIGNOFF) sim $(CONFIG) cv --corner tt
	-WESCGM_JOBS=6 $(SIGNOFF) sim $(CONFIG) cgm_dc --corner tt
	-WESCGM_JOBS=6 $(SIGNOFF) sim $(CONFIG) sweep --corner tt
	-WESCGM_JOBS=6 $(SIGNOFF) sim plots/plots.toml curves --corner tt
	-WESCGM_JOBS=6 $(SIGNOFF) sim $(CONFIG) startup --corner ss_cold --samples 2
	-WESCGM_JOBS=3 $(SIGNOFF) sim $(CONFIG) pnoise --corner ss_cold,ss_hot
	$(PYTHON) scripts/plots.py build/signoff doc
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/vco_tail.gds doc/vco_tail_layout.png
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/vco_core.gds doc/vco_core_layout.png

clean:
	rm -rf build spec
