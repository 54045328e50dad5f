# Tabrix: build the views from source, run the benches, run the sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := core buffer esd_pad
BENCHES := ac noise stab cmdm ip3 func headroom op loop startup
CONFIGS := $(wildcard signoff/*.toml)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists benches plots crossings test pytest signoff pending clean

all: netlists benches

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

benches: netlists
	@for bench in $(BENCHES); do signoff sim signoff/tabrix.toml $$bench --corner tt || exit 1; done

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

signoff: netlists
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
