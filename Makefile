#==============================================================================
# Makefile
# Build, test and sign-off targets of teal-anchor
#==============================================================================

CONFIG   := signoff/teal_anchor.toml
SIM      := signoff sim $(CONFIG)
BUILD    := build
VVP      := $(BUILD)/rtl/wake_sequencer.vvp
PYTHON   ?= python3

.PHONY: all rtl layout test signoff check wake headroom trim200 crossings wake-mismatch clean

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

signoff: rtl layout
	scripts/signoff_all

check: rtl layout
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

# Generated device cells of earlier parameters stay behind otherwise
layout:
	mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/teal_anchor.tcl < /dev/null

#------------------------------------------------------------------------------
# Recorded runs, too long for the sign-off run
#------------------------------------------------------------------------------

RECORDED := benches/recorded.toml
JOBS     ?= 8
CROSSINGS := ss_cold_1v98,ff_hot_1v62,ss_lowrc_cold,ff_highrc_hot

# Trim bench on 200 mismatch samples at tt. The summary runs whatever the
# rows gave, so a miss is recorded too.
trim200: rtl
	signoff sim $(CONFIG) trim --corner tt --samples 200 -j $(JOBS) --out $(BUILD)/trim200; \
	$(PYTHON) benches/trim_record.py $(BUILD)/trim200/spec/trim

# Each block's shortest bench at the crossings of the supply, temperature,
# process and passive ranges
crossings: rtl
	signoff sim $(RECORDED) tc loop psr ripple wake power_on trim --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out $(BUILD)/crossings
	cat $(BUILD)/crossings/spec/table.md

# Wake bench on 30 mismatch samples at ss_cold
wake-mismatch: rtl
	signoff sim $(RECORDED) wake --corner ss_cold --samples 30 -j $(JOBS) --out $(BUILD)/wake_mismatch
	cat $(BUILD)/wake_mismatch/spec/table.md

clean:
	rm -rf $(BUILD)
