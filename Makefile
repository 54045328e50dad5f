# Tabrix: build the views from source, run the benches, run the sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := core buffer esd_pad
BENCHES := ac noise stab cmdm ip3 func headroom op loop startup
CONFIGS := $(wildcard signoff/*.toml)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout model layout-plot benches plots crossings test pytest signoff pending clean

all: netlists layout model benches

netlists: $(NETLISTS) build/include/buffer.spice build/include/esd_pad.spice

# includable copies of the blocks that the drawn core's bench keeps as schematics
build/include/%.spice: build/xschem/%.spice
	@mkdir -p build/include
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< >$@

layout: build/layout/core.mag

model: build/model/tabrix.osdi

build/model/tabrix.osdi: model/tabrix.va
	@mkdir -p build/model
	openvaf $< -o $@

build/layout/core.mag: layout/core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null >magic.log 2>&1
	@test -s $@

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

benches: netlists model
	@for bench in $(BENCHES); do signoff sim signoff/tabrix.toml $$bench --corner tt || exit 1; done

# needs the klayout Python module, which $(PYTHON_EXE) has on these machines
layout-plot: layout
	$(or $(PYTHON_EXE),python3) doc/plots/layout_plot.py build/layout/core.gds doc/plots/core_layout.png

# needs matplotlib, which CI does not install
plots: benches
	signoff sim signoff/tabrix.toml stab --corner tt,ss_hot,ss_hot_rh,ss_cold,ff_cold
	python3 doc/plots/make_plots.py

# once, outside CI: the specification's other crossings, table in doc/crossings.md
crossings: netlists
	python3 crossings/run.py

test: pytest signoff pending

pytest: netlists
	python3 -m pytest -q tests

signoff: netlists layout model
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
