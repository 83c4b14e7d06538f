# Kalvi video DAC

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

CELLS := dac_unit dac_driver dac_clkbuf dac_bias dac_load
CELL_NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC_NETLIST := build/logic/kalvi_logic.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps build check-generated test measure-test rules layout layout-plot signoff pending plots gradient clean

all: deps build layout
	signoff sim signoff/kalvi.toml function --corner tt

deps:
	@bash tools/install_deps.sh

build: $(CELL_NETLISTS) $(LOGIC_NETLIST) check-generated

# leaf cells
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set netlist_dir $(CURDIR)/build/xschem; set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -qi '^\.subckt $*' $@ || { echo "$@ holds no subcircuit $*"; exit 1; }

# logic
build/logic/kalvi_logic.json: rtl/kalvi_logic.sv synth/kalvi_logic.ys
	@mkdir -p build/logic
	cp $(STDCELL_LIB) build/logic/typ.lib
	yosys -q -l build/logic/yosys.log synth/kalvi_logic.ys

$(LOGIC_NETLIST): build/logic/kalvi_logic.json synth/netlist_spice.py
	python3 synth/netlist_spice.py $< $(STDCELL_SPICE) --top kalvi_logic --output $@

# committed netlists and stimuli must equal what their generators type out now
check-generated:
	@mkdir -p build/generated/stimuli
	python3 spice/gen_dac_array.py build/generated/dac_array.spice build/generated/dac_array_placement.txt
	cmp build/generated/dac_array.spice spice/dac_array.spice
	cmp build/generated/dac_array_placement.txt layout/dac_array_placement.txt
	python3 spice/gen_core.py build/generated/kalvi_core.spice build/generated/kalvi_dac.spice
	cmp build/generated/kalvi_core.spice spice/kalvi_core.spice
	cmp build/generated/kalvi_dac.spice spice/kalvi_dac.spice
	python3 benches/gen_stimuli.py build/generated/stimuli
	diff -r build/generated/stimuli benches/stimuli

measure-test:
	python3 -m pytest -q tests

# the drawn array; Magic runs in build/layout so that nothing it writes lands in the sources
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python
export PYTHON_EXE

layout:
	@mkdir -p build/layout
	rm -f build/layout/dac_array.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/dac_array.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/dac_array.gds || { echo "Magic wrote no build/layout/dac_array.gds"; tail -20 build/layout/magic.log; exit 1; }

rules: layout
	$(PYTHON_EXE) layout/check_rules.py build/layout/dac_array.gds

layout-plot: layout
	klayout -zz -r layout/plot_layout.py

# The small configurations run beside kalvi's long spec stage, and their logs
# are printed after it.
SIDE_CONFIGS := $(filter-out signoff/kalvi.toml,$(CONFIGS))
signoff: build layout
	@status=0; pids=; \
	for config in $(SIDE_CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/kalvi.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: deps build layout rules measure-test signoff pending

# supply drop and threshold gradient on the drawn array's VDDA mesh, recorded in doc/design_notes.md
gradient: build
	python3 tools/gradient_bench.py --out build/gradient

# datasheet plots from the last signoff run
plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	python3 tools/plot_results.py --runs build/signoff/kalvi/spec --out doc/plots

clean:
	rm -rf build

# the inl, reset, hold, headroom and trim benches at the specification's crossings, outside CI (doc/crossings.md)
.PHONY: crossings
crossings: build layout
	signoff sim crossings/kalvi_crossings.toml inl reset hold headroom trim -j 2 --out build/crossings
