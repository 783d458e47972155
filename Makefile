# Forswap build: xschem netlists, the assembled array, the controller's
# co-simulation library, and the sign-off runs.

PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLIST := build/netlist
CORNER ?= tt

XSCHEM_CELLS := forswap_th forswap_cmp forswap_ladder
SPICE_CELLS := forswap_ready forswap_bank

.DELETE_ON_ERROR:

.PHONY: all deps netlists ctrl test demo sweep datasheet layout signoff pending clean

all: netlists ctrl layout

netlists: $(XSCHEM_CELLS:%=$(NETLIST)/%.spice) $(SPICE_CELLS:%=$(NETLIST)/%.spice) $(NETLIST)/forswap_array.spice

# XSCHEM NETLISTS
# xschem writes the top cell's .subckt lines as comments; the awk step
# turns them back into a subcircuit so the levels above can instance it.
$(XSCHEM_CELLS:%=$(NETLIST)/%.spice): $(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(NETLIST) $<
	awk '/^\*\*\.subckt/ {sub(/^\*\*/, ""); head = 1; print; next} \
	     head && /^\*\+/ {sub(/^\*/, ""); print; next} \
	     {head = 0} /^\*\*\.ends/ {sub(/^\*\*/, "")} {print}' $@ > $@.tmp && mv $@.tmp $@
	@grep -q '^\.subckt $*' $@ && ! grep -q 'IS MISSING' $@ || { echo "bad netlist $@"; exit 1; }

# HAND-WRITTEN CELLS
$(SPICE_CELLS:%=$(NETLIST)/%.spice): $(NETLIST)/%.spice: spice/%.spice
	@mkdir -p $(NETLIST)
	cp $< $@

$(NETLIST)/forswap_array.spice: $(NETLIST)/forswap_cmp.spice $(NETLIST)/forswap_ladder.spice spice/forswap_array.spice
	cat $^ > $@

# ESTIMATED WIRE
# The comparator's schematic runs carry 8 fF on each latch and drain node,
# the most the drawn unit may add, in a copy of the array outside the
# netlists that LVS and sign-off read.
WIRE_NODES := XNA XPA XNB XPB LNA LPA LNB LPB
build/wire/forswap_array.spice: $(NETLIST)/forswap_array.spice
	@mkdir -p build/wire
	awk -v nodes="$(WIRE_NODES)" '/^\.subckt forswap_cmp / {unit = 1} \
	     unit && /^\.ends/ {n = split(nodes, node, " "); for (i = 1; i <= n; i++) print "Cwire" node[i], node[i], "VSS 8f"; unit = 0} \
	     {print}' $< > $@
	for cell in forswap_th forswap_ready forswap_bank; do cp $(NETLIST)/$$cell.spice build/wire/; done

# LAYOUT
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
build/layout/forswap_ladder.gds: layout/forswap_ladder.tcl layout/ladder.tcl layout/devices.tcl layout/extblock.py
	$(MAGIC) layout/forswap_ladder.tcl < /dev/null

build/layout/forswap_cmp.gds: layout/forswap_cmp.tcl layout/cmp.tcl layout/devices.tcl
	$(MAGIC) layout/forswap_cmp.tcl < /dev/null

build/layout/forswap_array.gds: layout/forswap_array.tcl layout/ladder.tcl layout/cmp.tcl layout/devices.tcl layout/extblock.py
	$(MAGIC) layout/forswap_array.tcl < /dev/null

layout: build/layout/forswap_array.gds

-include ctrl.mk

ctrl: build/ctrl/forswap_ctrl_cosim.so

# PYTHON PACKAGES
deps:
	@python3 -c "import numpy, pytest" 2>/dev/null || python3 -m pip install -q numpy pytest

# TESTS
# Known-answer tests of the measurements, the controller's bench and its
# reset test. The two controller targets exit 0 whenever their simulation
# ran, so the counts they print are held to zero here, and a missing count
# fails too.
test: deps ctrl
	PYTHONPATH=python python3 -m pytest -q tests
	$(MAKE) -s ctrl-bench > build/ctrl/ctrl_bench.out; status=$$?; cat build/ctrl/ctrl_bench.out; test $$status -eq 0
	@grep -qx 'failures = 0' build/ctrl/ctrl_bench.out || { echo "ctrl_bench: failures above 0 or no count"; exit 1; }
	$(MAKE) -s ctrl-reset > build/ctrl/ctrl_reset.out; status=$$?; cat build/ctrl/ctrl_reset.out; test $$status -eq 0
	@grep -qx 'unknown_outputs = 0' build/ctrl/ctrl_reset.out || { echo "ctrl_reset: unknown outputs or no count"; exit 1; }

# MAIN JOB
# A typical-corner conversion of a ramp with one sample at the centre of each
# code and one beyond each end, printing the simulation's progress and then
# each sample's code. The ramp is converted in four parts side by side, each
# a converter run of its own, so the demo ends within 10 minutes. A part is
# NUMBER:SAMPLES:FIRST:LAST, its first and last input in volts, 50 mV apart.
# A part covers a few codes only, so sign-off's ramp rows miss in each run and
# its exit status is not read; a part that printed no figures fails the demo.
DEMO := build/signoff/demo
DEMO_PARTS := 1:5:-0.425:-0.225 2:5:-0.175:0.025 3:4:0.075:0.225 4:4:0.275:0.425
DEMO_NUMBERS := $(foreach part,$(DEMO_PARTS),$(firstword $(subst :, ,$(part))))
demo: deps netlists ctrl layout
	@rm -rf $(DEMO) && mkdir -p $(DEMO)
	@echo "converting a ramp of 18 samples at $(CORNER) in four runs of 4 or 5 samples, 10 or 11 cycles each"
	@pids=""; for part in $(DEMO_PARTS); do \
	  n=$${part%%:*}; rest=$${part#*:}; count=$${rest%%:*}; range=$${rest#*:}; low=$${range%%:*}; high=$${range#*:}; \
	  signoff sim signoff/forswap.toml adc_ramp --corner $(CORNER) --at nsamp=$$count --at vlow=$$low --at vhigh=$$high \
	    --out $(DEMO)/part$$n > $(DEMO)/part$$n.log 2>&1 & pids="$$pids $$!"; \
	done; \
	shown=""; running=1; while [ $$running -eq 1 ]; do \
	  sleep 10; running=0; for pid in $$pids; do kill -0 $$pid 2> /dev/null && running=1; done; \
	  now=""; for n in $(DEMO_NUMBERS); do \
	    last=$$(cat $(DEMO)/part$$n/spec/adc_ramp/*/run.log 2> /dev/null | grep '^simulated cycle' | tail -1); \
	    now="$$now part $$n: $${last#simulated }$${last:+;}"; \
	  done; \
	  if [ "$$now" != "$$shown" ]; then echo "$$now"; shown="$$now"; fi; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	status=0; for n in $(DEMO_NUMBERS); do \
	  post=$$(cat $(DEMO)/part$$n/spec/adc_ramp/*/post.log 2> /dev/null); \
	  echo "$$post" | grep '^sample' | sed "s/^/part $$n /"; \
	  echo "$$post" | grep -E '^(max_error_lsb|lost_samples|flash_fraction) = ' | sed "s/^/part $$n: /"; \
	  echo "$$post" | grep -q '^lost_samples = ' || { tail -5 $(DEMO)/part$$n.log; status=1; }; \
	done; exit $$status

# CLOCK-RATE SWEEP
# adc_power's sine at 100 to 320 MS/s, one run folder a corner, then the
# table doc/sweep.csv. A run that gives no figure is kept as a row with a note.
SWEEP_CORNERS ?= tt ss_hot ss_cold ff_cold
SWEEP_TCLK := 1e-8,6.667e-9,5e-9,4e-9,3.125e-9
sweep: deps netlists ctrl
	status=0; for corner in $(SWEEP_CORNERS); do \
	  signoff sim signoff/forswap.toml adc_power --corner $$corner --at tclk=$(SWEEP_TCLK) \
	    --out build/signoff/sweep_$$corner > build/sweep_$$corner.log 2>&1 || status=1; \
	done; python3 tools/sweep.py --png doc/sweep.png || status=1; exit $$status

# DATASHEET
# Regenerates doc/datasheet.md and its plots from the last sign-off run.
datasheet:
	python3 tools/datasheet.py --commit $$(git rev-parse --short HEAD)

# SIGN-OFF
signoff: netlists ctrl layout
	signoff run signoff/forswap.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
