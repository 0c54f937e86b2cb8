#==============================================================================
# Makefile
# Build, test and sign-off targets of teal-anchor
#==============================================================================

CONFIG   := signoff/teal_anchor.toml
SIM      := signoff sim $(CONFIG)
BUILD    := build
VVP      := $(BUILD)/rtl/wake_sequencer.vvp
PYTHON   ?= python3

.PHONY: all rtl test signoff check wake headroom clean

all: rtl

#------------------------------------------------------------------------------
# Sequencer for d_cosim
#------------------------------------------------------------------------------

rtl: $(VVP)

$(VVP): rtl/wake_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test:
	$(PYTHON) tests/run_tests.py

signoff: rtl
	scripts/signoff_all

check: rtl
	$(PYTHON) tests/run_tests.py
	scripts/signoff_all

#------------------------------------------------------------------------------
# Main job and recorded runs
#------------------------------------------------------------------------------

# Wake-up at typical: VREF, settling time and READY
wake: rtl
	$(SIM) wake --corner tt

# Saturation margin of every device at ss_cold with 1.57 V and at ff_hot
# (85 C) with 1.62 V
HEADROOM_RUNS := $(BUILD)/signoff/teal_anchor.sim.headroom/spec/headroom

headroom: rtl
	mkdir -p $(BUILD)/headroom
	$(SIM) headroom --corner ss_cold --at vdd=1.57
	cp $(HEADROOM_RUNS)/ss_cold_vdd_1.57/command.log $(BUILD)/headroom/ss_cold_1v57.txt
	$(SIM) headroom --corner ff_hot --at vdd=1.62
	cp $(HEADROOM_RUNS)/ff_hot_vdd_1.62/command.log $(BUILD)/headroom/ff_hot_1v62.txt

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := $(BUILD)/layout

.PHONY: layout

# Generated device cells of earlier parameters stay behind otherwise
layout:
	mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/teal_anchor.tcl < /dev/null

clean:
	rm -rf $(BUILD)
