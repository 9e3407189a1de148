# akimbo-npath build, benches and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := npath_bank npath_ring npath_pulses npath_drivers npath_powerdown
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BENCH ?= filter
CORNER ?= tt
PYTHON ?= python3

.PHONY: all netlist sim test power plots clean

all: netlist

netlist: $(NETLISTS)

# xschem finds the child symbols from the folder it runs in. The undo setting
# keeps parallel runs from sharing a file under HOME.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) $*.sch > $(abspath $(@D))/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

sim: netlist
	signoff sim signoff/npath.toml $(BENCH) --corner $(CORNER)

test: netlist
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	signoff run signoff/npath.toml

# Plots for the documents, from the filter bench at one corner
plots:
	$(MAKE) sim BENCH=filter CORNER=$(CORNER)
	$(PYTHON) -m npath.plots build/signoff/npath.sim.filter/spec/filter/$(CORNER) doc

clean:
	rm -rf build

# Power of each block at one corner (outside CI)
power: netlist
	signoff sim signoff/npath.toml power --corner $(CORNER) --out build/signoff/power_$(CORNER)
