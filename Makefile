# -----------------------------------------------------------------------------
# Makefile        VINTAP build, test and sign-off targets
# -----------------------------------------------------------------------------

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PYTHON      ?= python3
PYTHON_EXE  ?= python3
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD       := build
CELLS       := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out signoff/%.limits.toml signoff/dev_%.toml,$(CONFIGS))

# xschem wants a writable .xschem folder under HOME
export HOME := $(if $(HOME),$(HOME),/tmp)

.PHONY: all packages netlists rtl timing layout layout-plot test loop arrival-full loop-behavioural signoff clean

all: netlists rtl

# -----------------------------------------------------------------------------
# Python packages
# -----------------------------------------------------------------------------

packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# The project's own symbols sit next to their schematics, outside the kit's
# search path. For a symbol it cannot find, xschem logs nothing and leaves a
# comment in the netlist, which a later make would take as up to date, so
# such a netlist is shown and removed.
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o $(@D) $< > $(@D)/$*.log 2>&1 || \
	    { cat $(@D)/$*.log; grep -s 'IS MISSING' $@; rm -f $@; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

RTL_SOURCES := rtl/vintap_pkg.sv rtl/vintap_clock_gate.sv rtl/vintap_capture.sv \
               rtl/vintap_filter.sv rtl/vintap_regs.sv rtl/vintap_logic.sv

rtl: $(BUILD)/rtl/vintap_logic_cosim.vvp $(BUILD)/rtl/vintap_capture_cosim.vvp

$(BUILD)/rtl/%.vvp: rtl/%.sv $(RTL_SOURCES) rtl/vintap_gains.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I rtl -s $* -o $@ $(RTL_SOURCES) $<

gains:
	$(PYTHON) model/fit_gains.py --write rtl/vintap_gains.svh

# Yosys and OpenSTA at ss_100C_1v60 and ff_n40C_1v95, without the flow
timing:
	@mkdir -p $(BUILD)/timing
	SIGNOFF_DIR=$(CURDIR)/$(BUILD)/timing PDK_ROOT=$(PDK_ROOT) tclsh bench/timing.tcl

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
LAYOUT_CELLS := tap_buffer dac_cell cml_stage band_cell
LAYOUT_ROWS  := dac_cell_row dac_array
LAYOUT_NETS  := dco_ring
LAYOUT_TOP   := dco_core
MAGIC_BATCH  := magic -dnull -noconsole -rcfile $(MAGICRC)

# Magic ends a batch script with status 0 even after a Tcl error, so every
# step is judged by the files it leaves, which report.py reads.
layout: $(LAYOUT_CELLS:%=$(BUILD)/netlist/%.spice)
	@for tool in magic netgen; do \
	    command -v $$tool > /dev/null || { echo "layout: $$tool not found"; exit 1; }; \
	done
	@test -f $(MAGICRC) -a -f $(NETGEN_SETUP) || { echo "layout: kit files missing under $(PDK_ROOT)"; exit 1; }
	@rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC_BATCH) $(CURDIR)/layout/dco_core.tcl < /dev/null > draw.log 2>&1
	cd $(BUILD)/layout && LAYOUT_CELLS="$(LAYOUT_CELLS) $(LAYOUT_ROWS) $(LAYOUT_NETS) $(LAYOUT_TOP)" \
	    $(MAGIC_BATCH) $(CURDIR)/layout/check.tcl < /dev/null > check.log 2>&1
	@cd $(BUILD)/layout && for cell in $(LAYOUT_CELLS); do \
	    netgen -batch lvs "$$cell.lvs.spice $${cell}_flat" "$(CURDIR)/$(BUILD)/netlist/$$cell.spice $$cell" \
	        $(NETGEN_SETUP) $$cell.lvs.out > $$cell.netgen.log 2>&1 || { cat $$cell.netgen.log; exit 1; }; \
	done
	@cd $(BUILD)/layout && NETLISTS=$(CURDIR)/$(BUILD)/netlist SPICE=$(CURDIR)/spice NETGEN_SETUP=$(NETGEN_SETUP) \
	    netgen -batch source $(CURDIR)/layout/dco_core_lvs.tcl > dco_core.netgen.log 2>&1 || \
	    { cat dco_core.netgen.log; exit 1; }
	@$(PYTHON) layout/report.py $(BUILD)/layout $(LAYOUT_CELLS) --rows $(LAYOUT_ROWS) --nets $(LAYOUT_NETS) \
	    --top $(LAYOUT_TOP)

# Picture of dco_core for doc/layout.md, through KLayout
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout doc/plots/dco_core-layout.png

# -----------------------------------------------------------------------------
# Tests and runs
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh

# The loop bench at tt with its sign-off bound lifted. signoff prints the
# figures when the bench ends, so the bench's stage log is shown meanwhile.
LOOP_STAGES := $(BUILD)/signoff/dev_loop.sim.loop/spec/loop/tt/stages.log

loop: packages netlists rtl
	sed '/^name    = "loop"/,/^minutes/s/^minutes = .*/minutes = 150/' signoff/vintap.toml > signoff/dev_loop.toml
	@rm -f $(LOOP_STAGES)
	@signoff sim signoff/dev_loop.toml loop --corner tt & sim=$$!; \
	    tail -F --pid=$$sim $(LOOP_STAGES) 2> /dev/null & \
	    wait $$sim

# Two periods in 1/64 steps at every corner, about 40 minutes a corner at tt
# and well over an hour at ff_cold, so it runs outside sign-off
arrival-full: netlists rtl
	@for corner in tt ss_hot ff_cold; do \
	    ARRIVAL_RESOLUTION=64 ARRIVAL_PERIODS=2 \
	        signoff sim signoff/vintap.toml arrival --corner $$corner || exit 1; \
	done

loop-behavioural: rtl
	tclsh bench/loop_behavioural.tcl 8

signoff: netlists rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
