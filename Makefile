# Forswap build: xschem netlists, the assembled array, the controller's
# co-simulation library, and the sign-off runs.

PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLIST := build/netlist
CORNER ?= tt

XSCHEM_CELLS := forswap_th forswap_cmp forswap_ladder forswap_ready forswap_bank

.DELETE_ON_ERROR:

.PHONY: all deps netlists ctrl test demo datasheet ready-sch meta-levels signoff pending clean

all: netlists ctrl

netlists: $(XSCHEM_CELLS:%=$(NETLIST)/%.spice) $(NETLIST)/forswap_array.spice

# XSCHEM NETLISTS
# xschem writes the top cell's .subckt lines as comments; the awk step
# turns them back into a subcircuit so the levels above can instance it.
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(NETLIST) $<
	awk '/^\*\*\.subckt/ {sub(/^\*\*/, ""); head = 1; print; next} \
	     head && /^\*\+/ {sub(/^\*/, ""); print; next} \
	     {head = 0} /^\*\*\.ends/ {sub(/^\*\*/, "")} {print}' $@ > $@.tmp && mv $@.tmp $@
	@grep -q '^\.subckt $*' $@ && ! grep -q 'IS MISSING' $@ || { echo "bad netlist $@"; exit 1; }

$(NETLIST)/forswap_array.spice: $(NETLIST)/forswap_cmp.spice $(NETLIST)/forswap_ladder.spice spice/forswap_array.spice
	cat $^ > $@

ready-sch:
	python3 tools/ready_sch.py xschem/forswap_ready.sch

meta-levels:
	python3 tools/meta_levels.py benches/adc_meta_levels.spi

-include ctrl.mk

ctrl: build/ctrl/forswap_ctrl_cosim.so

# PYTHON PACKAGES
deps:
	@python3 -c "import numpy, pytest" 2>/dev/null || python3 -m pip install -q numpy pytest

# TESTS
# Known-answer tests of the measurements, the controller's bench and its
# reset test. The two controller runs print their counts; the sign-off run
# holds them to zero.
test: deps ctrl
	PYTHONPATH=python python3 -m pytest -q tests
	$(MAKE) -s ctrl-bench
	$(MAKE) -s ctrl-reset

# MAIN JOB
# A typical-corner conversion of the ramp, printing each sample's code.
demo: deps netlists ctrl
	signoff sim signoff/forswap.toml adc_ramp --corner $(CORNER)
	@grep '^sample' build/signoff/forswap.sim.adc_ramp/spec/adc_ramp/$(CORNER)/post.log

# DATASHEET
# Regenerates doc/datasheet.md and its plots from the last sign-off run.
datasheet:
	python3 tools/datasheet.py --commit $$(git rev-parse --short HEAD)

# SIGN-OFF
signoff: netlists ctrl
	signoff run signoff/forswap.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
