# Tabrix: build the views from source, run the benches, run the sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := core buffer esd_pad
BENCHES := ac noise stab cmdm ip3 func headroom op loop startup
CONFIGS := $(wildcard signoff/*.toml)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNERS := tt,ss_hot,ss_hot_rh,ss_cold,ff_cold

# core of the includable netlist: extracted (default) or schematic
VIEW ?= extracted
IP_CORE_extracted := build/extracted/core.spice
IP_CORE_schematic := build/xschem/core.spice

.PHONY: all netlists layout model layout-plot benches plots crossings test pytest signoff pending clean ip example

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
plots: netlists layout
	@for bench in ac noise stab; do signoff sim signoff/tabrix.toml $$bench --corner $(CORNERS) || exit 1; done
	@for bench in ip3 loop startup; do signoff sim signoff/tabrix.toml $$bench --corner tt || exit 1; done
	python3 doc/plots/make_plots.py

# once, outside CI: the specification's other crossings, table in doc/crossings.md
crossings: netlists
	python3 crossings/run.py

# one includable netlist of the whole IP, for testbenches outside the project
ip: $(NETLISTS) $(IP_CORE_$(VIEW))
	python3 ip/netlist.py netlist/tabrix.spice $(IP_CORE_$(VIEW)) build/xschem/buffer.spice \
	  build/xschem/esd_pad.spice --schematics build/xschem --view $(VIEW) --output build/ip/tabrix_ip.spice

build/extracted/core.spice: build/layout/core.mag build/xschem/core.spice
	signoff extract signoff/core.toml
	@test -s $@

# the README's example on that netlist with plain ngspice; the gain must land in a sane window
example: ip
	rm -rf build/example
	mkdir -p build/example
	cp ip/example.sp build/ip/tabrix_ip.spice build/example/
	printf 'set ngbehavior=hsa\nset num_threads=1\n' >build/example/.spiceinit
	cd build/example && PDK_ROOT=$(PDK_ROOT) ngspice -b example.sp >example.log 2>&1 \
	  || { tail -20 example.log; exit 1; }
	@awk '$$1 == "gain_db" && $$2 == "=" { print; text = $$3; gain = $$3 + 0 } \
	  END { exit !(text ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$$/ && gain >= 12 && gain <= 25) }' \
	  build/example/example.log || { echo "example: no gain within 12-25 dB, see build/example/example.log" >&2; exit 1; }

test: pytest example signoff pending

pytest: netlists
	python3 -m pytest -q tests

signoff: netlists layout model
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
