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
