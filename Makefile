# -----------------------------------------------------------------------------
# Makefile        VINTAP build, test and sign-off targets
# -----------------------------------------------------------------------------

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PYTHON      ?= python3
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD       := build
CELLS       := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out signoff/%.limits.toml signoff/dev_%.toml,$(CONFIGS))

# xschem wants a writable .xschem folder under HOME
export HOME := $(if $(HOME),$(HOME),/tmp)

.PHONY: all netlists rtl test loop signoff clean

all: netlists rtl

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

RTL_SOURCES := rtl/vintap_pkg.sv rtl/vintap_capture.sv rtl/vintap_filter.sv \
               rtl/vintap_regs.sv rtl/vintap_logic.sv

rtl: $(BUILD)/rtl/vintap_logic_cosim.vvp $(BUILD)/rtl/vintap_capture_cosim.vvp

$(BUILD)/rtl/%.vvp: rtl/%.sv $(RTL_SOURCES) rtl/vintap_gains.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I rtl -s $* -o $@ $(RTL_SOURCES) $<

gains:
	$(PYTHON) model/fit_gains.py --write rtl/vintap_gains.svh

# -----------------------------------------------------------------------------
# Tests and runs
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh

loop: netlists rtl
	signoff sim signoff/vintap.toml loop --corner tt

loop-behavioural: rtl
	tclsh bench/loop_behavioural.tcl 8

signoff: netlists rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
