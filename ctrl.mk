CTRL_BUILD := build/ctrl
CTRL_RTL := rtl/forswap_ctrl.sv
CTRL_COSIM_RTL := $(CTRL_RTL) rtl/forswap_ctrl_cosim.sv
CTRL_VERILATOR_FLAGS := -Wall
NGSPICE_SCRIPTS ?= $(realpath $(dir $(shell command -v ngspice))../share/ngspice/scripts)

.PHONY: ctrl-bench ctrl-activity ctrl-reset ctrl-flow

# CO-SIMULATION LIBRARY
# The stock shim sets and reads port bits with an int shift, so bits 31 to 63
# of a 64-bit port are misplaced. vlnggen takes the first shim it finds on
# ngspice's sourcepath, which starts with ".", so a copy with a 64-bit shift
# is placed in $(CTRL_BUILD)/src. vlnggen names its library after a .v
# argument, and with only .sv sources it writes ".so", renamed here.
# vlnggen lists the ports in the order of Verilator's header, which groups
# them by width rather than by declaration. The d_cosim instance in
# forswap_adc lists the bits in exactly this order, so the build stops if it
# ever changes.
CTRL_INPUTS_H := VL_DATA(8,in_ctl,1,0) VL_DATA(64,in_bank,63,0)
CTRL_OUTPUTS_H := VL_DATA(8,out_vec,6,0)

$(CTRL_BUILD)/forswap_ctrl_cosim.so: $(CTRL_COSIM_RTL) ctrl.mk
	@test -f $(NGSPICE_SCRIPTS)/vlnggen || { echo "vlnggen not found under $(NGSPICE_SCRIPTS)"; exit 1; }
	rm -rf $@ $(CTRL_BUILD)/src $(CTRL_BUILD)/_obj_dir $(CTRL_BUILD)/.so
	mkdir -p $(CTRL_BUILD)/src
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp > $(CTRL_BUILD)/src/verilator_shim.cpp
	@! grep -q '(1 << ' $(CTRL_BUILD)/src/verilator_shim.cpp || { echo "shim still has an int shift"; exit 1; }
	cp $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(CTRL_BUILD)/src/
	ln -s $(NGSPICE_SCRIPTS)/src/ngspice $(CTRL_BUILD)/src/ngspice
	cd $(CTRL_BUILD) && ngspice vlnggen -- $(CTRL_VERILATOR_FLAGS) --top-module forswap_ctrl_cosim \
	  $(addprefix $(CURDIR)/,$(CTRL_COSIM_RTL)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f $(CTRL_BUILD)/.so || { tail -20 $(CTRL_BUILD)/vlnggen.log; exit 1; }
	@test "$$(grep -v '^/\*' $(CTRL_BUILD)/_obj_dir/inputs.h | tr '\n' ' ')" = '$(CTRL_INPUTS_H) ' \
	  || { echo "port order changed, inputs.h:"; cat $(CTRL_BUILD)/_obj_dir/inputs.h; exit 1; }
	@test "$$(grep -v '^/\*' $(CTRL_BUILD)/_obj_dir/outputs.h | tr '\n' ' ')" = '$(CTRL_OUTPUTS_H) ' \
	  || { echo "port order changed, outputs.h:"; cat $(CTRL_BUILD)/_obj_dir/outputs.h; exit 1; }
	@test -z "$$(grep -v '^/\*' $(CTRL_BUILD)/_obj_dir/inouts.h)" || { echo "unexpected inout ports"; exit 1; }
	mv $(CTRL_BUILD)/.so $@

# VERILATOR BENCH
$(CTRL_BUILD)/bench/ctrl_bench: $(CTRL_RTL) tb/ctrl_bench.cpp ctrl.mk
	@mkdir -p $(CTRL_BUILD)/bench
	verilator $(CTRL_VERILATOR_FLAGS) --cc --exe --build -j 2 --Mdir $(CTRL_BUILD)/bench -o ctrl_bench \
	  --top-module forswap_ctrl $(CTRL_RTL) $(CURDIR)/tb/ctrl_bench.cpp > $(CTRL_BUILD)/bench.log 2>&1 \
	  || { tail -30 $(CTRL_BUILD)/bench.log; exit 1; }

ctrl-bench: $(CTRL_BUILD)/bench/ctrl_bench
	$(CTRL_BUILD)/bench/ctrl_bench

# ACTIVITY TABLE
# The bench again, writing the ports of its 250 MS/s sine for the flow's
# gate-level replay. The table is kept only when every check passed.
CTRL_ACTIVITY := $(CTRL_BUILD)/activity.txt

ctrl-activity: $(CTRL_BUILD)/bench/ctrl_bench
	rm -f $(CTRL_ACTIVITY)
	$(CTRL_BUILD)/bench/ctrl_bench +activity=$(CTRL_ACTIVITY) > $(CTRL_BUILD)/activity.log
	@grep -qx 'failures = 0' $(CTRL_BUILD)/activity.log || { rm -f $(CTRL_ACTIVITY); echo "ctrl_bench failed, no activity table"; exit 1; }
	@test -s $(CTRL_ACTIVITY) || { echo "no activity table"; exit 1; }

# ICARUS RESET TEST
$(CTRL_BUILD)/ctrl_reset.vvp: $(CTRL_RTL) tb/ctrl_reset.sv ctrl.mk
	@mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -o $@ -s ctrl_reset $(CTRL_RTL) tb/ctrl_reset.sv

ctrl-reset: $(CTRL_BUILD)/ctrl_reset.vvp
	vvp -n $< > $(CTRL_BUILD)/ctrl_reset.log
	@cat $(CTRL_BUILD)/ctrl_reset.log
	@grep -q '^unknown_outputs = ' $(CTRL_BUILD)/ctrl_reset.log

# OPENROAD FLOW
# The stock flow on the controller with one thread, then a timing run of the
# routed database at each corner. Prints the figures of ctrl_flow.
ctrl-flow:
	PYTHONPATH=python python3 -m forswap.flow
