# akimbo-npath build, benches and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := npath_bank npath_ring npath_pulses npath_drivers npath_powerdown npath_prescaler
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := npath_bank npath_ring npath_pulses npath_drivers npath_powerdown
CELLS := $(DRAWN) npath_core
LAYOUTS := $(CELLS:%=build/layout/%.gds)
BENCH ?= filter
CORNER ?= tt
PYTHON ?= python3

.PHONY: all netlist layout sim test power plots bandwidth sweep output-node datasheet crossings clean

all: netlist

netlist: $(NETLISTS) build/netlist/npath_core.spice

# The core's schematic for LVS and simulation: its own connectivity and the
# leaves below it.
build/netlist/npath_core.spice: spice/npath_core.spice $(DRAWN:%=build/netlist/%.spice)
	cat $^ > $@

# xschem finds the child symbols from the folder it runs in. The undo setting
# keeps parallel runs from sharing a file under HOME.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) $*.sch > $(abspath $(@D))/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# Layout: one Magic run draws the five leaves, each from its own script,
# and then the core, and writes every cell's .mag and .gds into
# build/layout. Magic runs in that folder so its files stay there. The old
# GDS files go first, because Magic exits cleanly even when a script fails.
layout: $(LAYOUTS)

$(LAYOUTS) &: $(CELLS:%=layout/%.tcl) layout/extblock.py
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/npath_core.tcl) < /dev/null > layout.log 2>&1
	@for gds in $(LAYOUTS); do \
	  test -s $$gds || { echo "no $$gds, see build/layout/layout.log"; exit 1; }; \
	done
	for gds in $(LAYOUTS); do python3 layout/extblock.py $$gds; done

sim: netlist layout
	signoff sim signoff/npath.toml $(BENCH) --corner $(CORNER)

test: netlist layout
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	signoff run signoff/npath.toml

# Plots for the documents: the filter bench at one corner, and the core as
# drawn. signoff sim exits non-zero while any row it runs is missed, so the
# plots go on whenever the run left its records, which the plotting code
# checks.
plots: netlist layout
	signoff sim signoff/npath.toml filter --corner $(CORNER) --samples 0 \
	  --out build/signoff/plots_$(CORNER) || \
	  test -s build/signoff/plots_$(CORNER)/spec/filter/$(CORNER)/neg.dat
	$(PYTHON) -m npath.plots build/signoff/plots_$(CORNER)/spec/filter/$(CORNER) doc
	$(PYTHON) layout/picture.py build/layout/npath_core.gds doc/core_layout.png

clean:
	rm -rf build

# Power of each block at one corner (outside CI)
power: netlist layout
	signoff sim signoff/npath.toml power --corner $(CORNER) --out build/signoff/power_$(CORNER)

# -3 dB band and group delay from nine tones at one corner (outside CI)
bandwidth: netlist layout
	signoff sim signoff/npath.toml bandwidth --corner $(CORNER) --samples 0 --out build/signoff/bandwidth_$(CORNER)

# Gain and phase from 1 to 10 GHz in three sign pairs at one corner (outside CI)
sweep: netlist layout
	signoff sim signoff/npath.toml sweep --corner $(CORNER) --samples 0 --out build/signoff/sweep_$(CORNER)

# Centre gain at about 100 fF and 10 fF of load, whole circuit against the
# model (outside CI)
output-node: netlist layout
	signoff sim signoff/npath.toml output_node --corner $(CORNER) --samples 0 --out build/signoff/output_node_$(CORNER)

# The datasheet and its plots: the sign-off run, the runs outside CI at tt,
# then the generator, which fails if any run it reads is missing
datasheet: netlist layout
	signoff run signoff/npath.toml
	$(MAKE) sweep bandwidth power output-node plots CORNER=tt
	$(PYTHON) -m npath.datasheet --root . --out doc

# Each leaf's block bench at the crossings of the corners (outside CI)
crossings: netlist layout
	signoff run crossings/npath_crossings.toml --only spec
