# sakmod build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
export PDK_ROOT
export PDK := ihp-sg13g2
BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/$(BUILD)/home

LEAF_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(LEAF_CELLS)))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN_CELLS := sakmod_ota1 sakmod_int1_array sakmod_int1_switches sakmod_dac sakmod_int1
LAYOUTS := $(addprefix $(BUILD)/layout/,$(addsuffix .gds,$(DRAWN_CELLS)))

.PHONY: all loop netlists layout logic model plots check tests signoff clean

# main job: the whole loop at typical, both modes
all: loop

loop: netlists layout logic model
	signoff sim signoff/sakmod.toml loop --corner tt --at fast=0,1

netlists: $(NETLISTS)

# netlist one leaf cell (xschem wants a writable ~/.xschem)
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/$(BUILD)/xschem -N $*.spice $<
	@grep -q 'IS MISSING' $@ && { echo "missing symbol in $<"; rm -f $@; exit 1; } || true

# draw the first integrator
# Magic exits 0 even when the script stops on an error, so the GDS files are removed first and
# checked after.
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/sakmod_int1.tcl spice/sakmod_int1.spice $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(filter-out sakmod_int1,$(DRAWN_CELLS))))
	@mkdir -p $(BUILD)/layout
	rm -f $(LAYOUTS)
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/sakmod_int1.tcl </dev/null
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "layout: $$gds was not written"; exit 1; }; done

include rtl/logic.mk

# real-number model with the logic itself, in Verilator
MODEL := $(BUILD)/model/sakmod_model

model: $(MODEL)

$(MODEL): model/sakmod_model.sv rtl/sakmod_logic.sv
	@mkdir -p $(BUILD)/model
	verilator --binary --timing -Wno-fatal -Wno-lint --build-jobs 2 --top-module sakmod_model \
	  -Mdir $(BUILD)/model/obj -o $(CURDIR)/$@ $^ >$(BUILD)/model/verilator.log

# datasheet plots from a model run and a 1 MHz wake run at tt (needs gnuplot)
SIM_RUNS := build/signoff/sakmod.sim

plots: netlists layout logic model
	signoff sim signoff/sakmod.toml model --corner tt --samples 0
	signoff sim signoff/sakmod.toml wake --corner tt --at fast=0
	tclsh scripts/plots.tcl $(SIM_RUNS).model/spec/model/tt $(SIM_RUNS).wake/spec/wake/tt_fast_0.0 doc \
	  "signoff sim at tt"

check: netlists layout logic model tests signoff

tests:
	tclsh tests/all.tcl

signoff:
	cat signoff/pending
	signoff run signoff/sakmod_int1.toml -j $(shell nproc)
	signoff run signoff/sakmod.toml -j $(shell nproc)

clean:
	rm -rf $(BUILD)

# layout picture for the datasheet (needs the klayout Python module of $PYTHON_EXE)
doc/sakmod_int1_layout.png: build/layout/sakmod_int1.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@
