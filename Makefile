SIGNOFF ?= signoff
CONFIG := signoff/amacc.toml

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
NGSPICE_LIB := /usr/local/lib/ngspice

.PHONY: all setup rtl layout pictures test check signoff main clean

all: rtl layout

# set-up

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog magic $(SIGNOFF); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@for file in ivlng.so ivlng.vpi libvvp.so; do test -e $(NGSPICE_LIB)/$$file || { echo "missing $(NGSPICE_LIB)/$$file, which d_cosim needs to run Icarus"; exit 1; }; done

# rtl

RTL_SOURCES := rtl/reset_timer_cosim.sv rtl/reset_timer.sv

rtl: build/rtl/reset_timer.vvp

build/rtl/reset_timer.vvp: $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s reset_timer_cosim -o $@ $(RTL_SOURCES)

# layout

LAYOUT_CELLS := amacc_trigger amacc_latch amacc_driver
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# each script draws its cell in the current folder and writes CELL.gds there
build/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	test -s $@ || { echo "$@ was not written; see $(@D)/$*.log"; exit 1; }

# layout pictures for the datasheet, committed under doc/figures
PYTHON_EXE ?= python3

pictures: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/figures/$$cell.png || exit 1; done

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
