SIGNOFF ?= signoff
CONFIG := signoff/amacc.toml

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
NGSPICE_LIB := /usr/local/lib/ngspice

.PHONY: all setup rtl layout flow pictures plots sweep held test check signoff main clean

all: rtl layout flow

# set-up

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog magic openroad yosys klayout $(SIGNOFF); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@for file in ivlng.so ivlng.vpi libvvp.so; do test -e $(NGSPICE_LIB)/$$file || { echo "missing $(NGSPICE_LIB)/$$file, which d_cosim needs to run Icarus"; exit 1; }; done

# rtl

rtl: build/rtl/reset_timer.vvp build/rtl/vconn_ctl.vvp

# each d_cosim model is its wrapper over its own module
build/rtl/%.vvp: rtl/%_cosim.sv rtl/%.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s $*_cosim -o $@ $^

# flow

FLOW_HOME ?= /opt/orfs/flow
FLOW_RESULTS := build/flow/results/sky130hd/amacc_logic/base
FLOW_SOURCES := rtl/amacc_logic.sv rtl/reset_timer.sv rtl/vconn_ctl.sv

flow: $(FLOW_RESULTS)/6_final.odb

# the stock flow keeps its whole work area under build/flow, started afresh
$(FLOW_RESULTS)/6_final.odb: flow/config.mk flow/constraint.sdc $(FLOW_SOURCES)
	rm -rf build/flow
	mkdir -p build/flow
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow finish > build/flow/flow.log 2>&1 || { tail -30 build/flow/flow.log; exit 1; }
	test -s $(FLOW_RESULTS)/6_final.v && test -s $(FLOW_RESULTS)/6_final.spef

# layout

LAYOUT_CELLS := amacc_pass amacc_trigger amacc_latch amacc_driver amacc_ls_up amacc_ls_down
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/amacc.gds build/layout/amacc.lef build/lvs/amacc.spice

# each script draws its cell in the current folder and writes CELL.gds there
build/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	test -s $@ || { echo "$@ was not written; see $(@D)/$*.log"; exit 1; }

# the macro reads the leaves' GDS and writes its LEF beside its own
build/layout/amacc.gds: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/amacc.lef: build/layout/amacc.gds
	test -s $@

# the macro's LVS netlist: the top without its wire loads and well junctions, and the leaves
build/lvs/amacc.spice: ip/amacc.spice $(LAYOUT_CELLS:%=ip/%.spice)
	mkdir -p $(@D)
	sed '/^\* not drawn/,/^\.ends/{/^\.ends/!d}' ip/amacc.spice > $@
	for cell in $(LAYOUT_CELLS); do echo; cat ip/$$cell.spice; done >> $@

# layout pictures for the datasheet, committed under doc/figures
PYTHON_EXE ?= python3

pictures: layout
	for cell in $(LAYOUT_CELLS) amacc; do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/figures/$$cell.png || exit 1; done

# trip level over temperature and supply from the model, outside CI
SWEEP_CORNERS := tt ss_cold ff_hot

sweep: setup all
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt,ss_cold,ff_hot -j 2 --out build/sweep
	@# away from tt the trimmed rows are measured at the corner's own temperature, so the 27 C row can miss there;
	@# the report reads the untrimmed samples alone and fails if any is missing
	for corner in $(SWEEP_CORNERS); do $(SIGNOFF) sim $(CONFIG) trim --samples 30 --corner $$corner -j 2 --out build/sweep_trim/$$corner || echo "trim rows missed at $$corner"; done
	python3 -m amacc.model report build/sweep $(SWEEP_CORNERS:%=build/sweep_trim/%)

# the guard with release held high, as when the timer's clock stops, outside CI
held: setup all
	$(SIGNOFF) sim $(CONFIG) release_held --corner tt,ss_cold,ff_hot -j 3 --out build/held

# datasheet plots, committed under doc/figures; run folders stay in build/plots
# make sweep first for the model's curves, or PLOTS_FLAGS=--without-model until the model exists
PLOTS_FLAGS ?=

plots: setup rtl layout
	python3 -m amacc.plots $(PLOTS_FLAGS)
	python3 -m amacc.vconn_plots

# tests and sign-off

test: setup all
	python3 -m pytest -q tests

check: setup all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done
	@echo "== signoff/pending"
	@cat signoff/pending
	python3 -m pytest -q tests

main: setup all
	$(SIGNOFF) sim $(CONFIG) cycle --corner tt

clean:
	rm -rf build spec
