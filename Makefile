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

# Saturation margin of every device at the three corners, at ss_cold with
# 1.57 V and ff_hot with 1.62 V, and at the crossing corners of
# benches/recorded.toml. The summary fails if any judged device keeps under
# 50 mV.
HEADROOM   := $(BUILD)/headroom
RECORDED   := signoff sim benches/recorded.toml
CROSSINGS  := ss_cold_1v98 ff_hot_1v62 ss_lowrc_cold ff_highrc_hot
HEADROOM_LOGS := $(foreach corner,tt ss_cold ff_hot,$(HEADROOM)/corners/spec/headroom/$(corner)/command.log) \
                 $(HEADROOM)/ss_cold_1v57/spec/headroom/ss_cold_vdd_1.57/command.log \
                 $(HEADROOM)/ff_hot_1v62/spec/headroom/ff_hot_vdd_1.62/command.log \
                 $(foreach corner,$(CROSSINGS),$(HEADROOM)/crossings/spec/headroom/$(corner)/command.log)

headroom: rtl
	rm -rf $(HEADROOM)
	$(SIM) headroom --corner tt,ss_cold,ff_hot --out $(HEADROOM)/corners -j 2
	$(SIM) headroom --corner ss_cold --at vdd=1.57 --out $(HEADROOM)/ss_cold_1v57 -j 1
	$(SIM) headroom --corner ff_hot --at vdd=1.62 --out $(HEADROOM)/ff_hot_1v62 -j 1
	$(RECORDED) headroom --corner ss_cold_1v98,ff_hot_1v62,ss_lowrc_cold,ff_highrc_hot --out $(HEADROOM)/crossings -j 2
	$(PYTHON) benches/headroom.py --summary $(HEADROOM_LOGS) > $(HEADROOM)/summary.txt; \
	status=$$?; cat $(HEADROOM)/summary.txt; exit $$status

clean:
	rm -rf $(BUILD)
