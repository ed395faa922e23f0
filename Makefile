# sawdem build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=$(BUILD)/xschem/%.spice)
RTL := rtl/sawdem_cal.sv
COSIM := $(BUILD)/cosim/sawdem_cal_cosim.so

.PHONY: all netlists cosim lint test test-measure test-logic signoff check demo plots crossings mismatch clean

all: netlists cosim

netlists: $(NETLISTS)

# Leaf cells from their schematics
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@cd xschem && xschem -n -s -q -x --rcfile xschemrc -o ../$(BUILD)/xschem -N $*.spice $*.sch > ../$(BUILD)/xschem/$*.log 2>&1 \
	  || { cat ../$(BUILD)/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; cat $(BUILD)/xschem/$*.log; exit 1; }

# Logic for d_cosim, built by ngspice's vlnggen
cosim: $(COSIM)

$(COSIM): rtl/sawdem_cal_cosim.sv $(RTL)
	@rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	@echo "vlnggen sawdem_cal_cosim"
	@cp rtl/sawdem_cal_cosim.sv $(BUILD)/cosim/sawdem_cal_cosim.v
	@cd $(BUILD)/cosim && ngspice vlnggen -- -sv -Wall --top-module sawdem_cal_cosim \
	  sawdem_cal_cosim.v $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; echo "$@ was not built"; exit 1; }

lint:
	verilator --lint-only -Wall --top-module sawdem_cal_cosim rtl/sawdem_cal_cosim.sv $(RTL)

# Tests
test: test-measure test-logic

test-measure:
	tclsh tests/all.tcl

test-logic: lint
	@rm -rf $(BUILD)/logic && mkdir -p $(BUILD)/logic
	@echo "logic: Verilator"
	verilator --binary --timing -Wall --Mdir $(BUILD)/logic/verilator --top-module sawdem_cal_tb \
	  $(RTL) tests/logic/sawdem_cal_tb.sv -o sawdem_cal_tb > $(BUILD)/logic/verilator.log 2>&1 \
	  || { cat $(BUILD)/logic/verilator.log; exit 1; }
	$(BUILD)/logic/verilator/sawdem_cal_tb | tee $(BUILD)/logic/verilator.out
	@grep -q '^[0-9]* passed, 0 failed$$' $(BUILD)/logic/verilator.out
	@echo "logic: Icarus"
	iverilog -g2012 -o $(BUILD)/logic/sawdem_cal_tb.vvp $(RTL) tests/logic/sawdem_cal_tb.sv
	vvp -n $(BUILD)/logic/sawdem_cal_tb.vvp | tee $(BUILD)/logic/icarus.out
	@grep -q '^[0-9]* passed, 0 failed$$' $(BUILD)/logic/icarus.out

# Sign-off of the whole configuration
signoff: all
	signoff run signoff/sawdem.toml

check: all test signoff

# Whole circuit at the typical corner
demo: all
	signoff sim signoff/sawdem.toml system --corner tt --out $(BUILD)/demo

# Datasheet plot from the typical whole-circuit run (needs gnuplot)
plots: demo
	tclsh scripts/plot_system.tcl $(BUILD)/demo/spec/system/tt doc/system_tt.png

# Runs outside CI, recorded in doc/
crossings: all
	tclsh scripts/crossings.tcl

mismatch: all
	tclsh scripts/mismatch.tcl

clean:
	rm -rf $(BUILD)
