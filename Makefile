# akimbo-npath build, benches and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# DRAWN are the core's leaves. The tune DAC is drawn apart, for the level
# above the core.
DRAWN := npath_bank npath_ring npath_pulses npath_drivers npath_powerdown npath_prescaler
APART := npath_tunedac
LEAVES := $(DRAWN) $(APART)
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(DRAWN) $(APART) npath_core
# The top cells: the core with its DAC, then that beside the loop logic
TOPS := npath_tuned npath_locked
LAYOUTS := $(CELLS:%=build/layout/%.gds) $(TOPS:%=build/layout/%.gds)
BENCH ?= filter
CORNER ?= tt
PYTHON ?= python3
FLOW_HOME ?= /opt/orfs/flow
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_WORK := $(abspath build/logic/orfs)
LOGIC_RESULTS := $(LOGIC_WORK)/results/ihp-sg13g2/npath_fll/base
# The logic's ports in the order of the RTL, as the top level connects them
LOGIC_PORTS := ref_clk rst_n en lock_en target0 target1 target2 target3 target4 target5 target6 target7 \
  ckdiv code0 code1 code2 code3 code4 code5 ck_en locked slow fast

.PHONY: all netlist layout logic lef sim test power plots bandwidth sweep output-node model-mismatch datasheet crossings reach locked-loop clean

all: netlist

netlist: $(NETLISTS) build/netlist/npath_core.spice build/netlist/npath_tuned.spice build/netlist/npath_locked.spice

# The core's schematic for LVS and simulation: its own connectivity and the
# leaves below it.
build/netlist/npath_core.spice: spice/npath_core.spice $(DRAWN:%=build/netlist/%.spice)
	cat $^ > $@

# The top cells' schematics for LVS, each with everything below it: the
# locked filter's with the logic's routed cells
build/netlist/npath_tuned.spice: spice/npath_tuned.spice build/netlist/npath_core.spice build/netlist/npath_tunedac.spice
	cat $^ > $@

build/netlist/npath_locked.spice: spice/npath_locked.spice build/netlist/npath_tuned.spice build/logic/npath_fll.spice
	cat $^ > $@

# xschem finds the child symbols from the folder it runs in. The undo setting
# keeps parallel runs from sharing a file under HOME.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) $*.sch > $(abspath $(@D))/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# Layout: one Magic run draws the leaves, each from its own script, and
# then the core, and writes every cell's .mag and .gds into
# build/layout. Magic runs in that folder so its files stay there. The old
# GDS files go first, because Magic exits cleanly even when a script fails.
layout: $(LAYOUTS)

$(LAYOUTS) &: $(CELLS:%=layout/%.tcl) layout/npath_locked.tcl layout/extblock.py build/logic/npath_fll.gds
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/npath_core.tcl) < /dev/null > layout.log 2>&1
	@for gds in $(LAYOUTS); do \
	  test -s $$gds || { echo "no $$gds, see build/layout/layout.log"; exit 1; }; \
	done
	for gds in $(LAYOUTS); do python3 layout/extblock.py $$gds; done

# The locked filter's abstract view, from its drawn top cell
lef: build/lef/npath_locked.lef

build/lef/npath_locked.lef: build/layout/npath_locked.gds layout/lef.tcl
	@mkdir -p build/lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/lef.tcl) < /dev/null > lef.log 2>&1
	mv build/layout/npath_locked.lef $@

# Loop logic: the stock flow from RTL to the routed GDS, then a SPICE netlist
# of the routed cells with the kit's pin order for the locked benches and the
# top's LVS. Two flow threads, so that a two-core machine is not
# oversubscribed.
logic: build/logic/npath_fll.spice build/logic/npath_fll_cosim.vvp

build/logic/npath_fll.v build/logic/npath_fll.gds &: rtl/npath_fll.sv flow/config.mk flow/constraint.sdc \
    flow/pins.tcl flow/make_tracks.tcl flow/fastroute.tcl
	@mkdir -p build/logic
	rm -rf $(LOGIC_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
	  WORK_HOME=$(LOGIC_WORK) NPATH_ROOT=$(CURDIR) NUM_CORES=2 finish > build/logic/flow.log 2>&1 || \
	  { tail -30 build/logic/flow.log; exit 1; }
	cp $(LOGIC_RESULTS)/6_final.v build/logic/npath_fll.v
	cp $(LOGIC_RESULTS)/6_final.gds build/logic/npath_fll.gds

build/logic/npath_fll.spice: build/logic/npath_fll.v npath/logic_netlist.py
	yosys -q -p "read_liberty -lib $(STDCELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  read_verilog $<; hierarchy -top npath_fll; write_json build/logic/npath_fll.json"
	$(PYTHON) -m npath.logic_netlist build/logic/npath_fll.json \
	  $(STDCELLS)/spice/sg13g2_stdcell.spice --ports "$(LOGIC_PORTS)" --out $@

# The same netlist as kit cells in Icarus, for d_cosim in ngspice
build/logic/npath_fll_cosim.vvp: benches/npath_fll_cosim.v build/logic/npath_fll.v
	iverilog -g2012 -s npath_fll_cosim -o $@ $^ $(STDCELLS)/verilog/sg13g2_stdcell.v \
	  $(STDCELLS)/verilog/sg13g2_udp.v > build/logic/cosim.log 2>&1 || { cat build/logic/cosim.log; exit 1; }

sim: netlist layout logic
	signoff sim signoff/npath.toml $(BENCH) --corner $(CORNER)

test: netlist layout logic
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
	$(PYTHON) layout/picture.py build/layout/npath_locked.gds doc/locked_layout.png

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

# The model bench at tt on ten fixed-seed mismatch samples of the block runs,
# two at a time, and the record of their figures for the datasheet (outside
# CI, about 17 CPU minutes)
model-mismatch: netlist layout
	signoff sim mismatch/npath_mismatch.toml model --corner tt --samples 10 -j 2 \
	  --out build/signoff/model_mismatch
	$(PYTHON) -m npath.mismatch build/signoff/model_mismatch/spec/model --out build/model_mismatch.json

# The datasheet and its plots: the sign-off run, the runs outside CI at tt
# and the reach, then the generator, which fails if any run it reads is
# missing. The closed loop on transistors is left out for its hour; its
# record in doc/ is plotted where it exists.
datasheet: netlist layout logic
	signoff run signoff/npath.toml
	$(MAKE) sweep bandwidth power output-node model-mismatch reach plots CORNER=tt
	$(PYTHON) -m npath.datasheet --root . --out doc

# Each leaf's block bench at the crossings of the corners (outside CI)
crossings: netlist layout
	signoff run crossings/npath_crossings.toml --only spec

# The tuning range and the lock to channel 1 over supply and temperature at
# tt, and at each outer corner, from the loop model on block runs, and their
# record for the datasheet (outside CI)
reach: netlist layout
	signoff sim signoff/npath.toml reach --corner tt --at vdd=1.14,1.2,1.26 \
	  --at temp=-40,27,85 --out build/signoff/reach
	signoff sim signoff/npath.toml reach --corner ss_cold,ss_hot,ff_cold,ff_hot \
	  --out build/signoff/reach_corners
	$(PYTHON) -m npath.reach build/signoff/reach/spec/reach \
	  --corners build/signoff/reach_corners/spec/reach --out build/reach.json

# The locked filter's closed loop on transistors, with the RTL in d_cosim and
# short windows, against the loop model, and the windows it read for the
# datasheet in doc/locked_loop_$(CORNER).csv (outside CI, about an hour)
locked-loop: netlist layout
	signoff sim signoff/npath.toml locked_loop --corner $(CORNER) --samples 0 \
	  --out build/signoff/locked_loop_$(CORNER)
