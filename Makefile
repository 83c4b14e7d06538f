# Kalvi video DAC

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

CELLS := dac_unit dac_switch dac_driver dac_clkbuf dac_bias dac_load
CELL_NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC_NETLIST := build/logic/kalvi_logic.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps build check-generated test measure-test signoff pending plots clean

all: deps build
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
	python3 spice/gen_dac_array.py build/generated/dac_array.spice
	cmp build/generated/dac_array.spice spice/dac_array.spice
	python3 benches/gen_stimuli.py build/generated/stimuli
	diff -r build/generated/stimuli benches/stimuli

measure-test:
	python3 -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: deps build measure-test signoff pending

# datasheet plots from the last signoff run
plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	python3 tools/plot_results.py --runs build/signoff/kalvi/spec --out doc/plots

clean:
	rm -rf build
