#==============================================================================
# Makefile
# Build, test and sign-off targets of teal-anchor
#==============================================================================

CONFIG   := signoff/teal_anchor.toml
SIM      := signoff sim $(CONFIG)
BUILD    := build
VVP      := $(BUILD)/rtl/wake_sequencer.vvp
PYTHON   ?= python3
JOBS     ?= 8

# Crossings of the specification's ranges, in the recorded runs' configuration
RECORDED  := benches/recorded.toml
comma     := ,
CROSSINGS := ss_cold_1v98,ff_hot_1v62,ss_lowrc_cold,ff_highrc_hot

.PHONY: all rtl layout test signoff check wake model sequencer flow plots noise headroom trim200 crossings wake-mismatch clean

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

# Sequencer through the stock ORFS flow: slack at both corners, DRC, antennas
flow:
	flow/run_flow.sh $(BUILD)/flow
	$(PYTHON) benches/flow.py $(BUILD)/flow

# Sequencer testbench and reset test in Icarus, at the three model corners
sequencer: rtl
	$(SIM) sequencer --corner tt

# Model against the extracted macro at typical: delay, slew, tau and the
# settling times of both
model: layout
	$(SIM) model --corner tt --out $(BUILD)/model -j 1

# Output noise of the extracted macro from .noise, an estimate for the
# datasheet
noise: layout
	$(SIM) noise --corner tt,ss_cold,ff_hot --out $(BUILD)/noise -j 3

# Saturation margin of every device at the three corners, at ss_cold with
# 1.57 V and ff_hot with 1.62 V, and at the crossing corners of
# benches/recorded.toml. The summary fails if any judged device keeps under
# 50 mV. Devices are read by their schematic names, so drawn blocks run from
# their schematics here.
HEADROOM   := $(BUILD)/headroom
HEADROOM_LOGS := $(foreach corner,tt ss_cold ff_hot,$(HEADROOM)/corners/spec/headroom/$(corner)/command.log) \
                 $(HEADROOM)/ss_cold_1v57/spec/headroom/ss_cold_vdd_1.57/command.log \
                 $(HEADROOM)/ff_hot_1v62/spec/headroom/ff_hot_vdd_1.62/command.log \
                 $(foreach corner,$(subst $(comma), ,$(CROSSINGS)),$(HEADROOM)/crossings/spec/headroom/$(corner)/command.log)

headroom: rtl
	rm -rf $(HEADROOM)
	$(SIM) headroom --schematic --corner tt,ss_cold,ff_hot --out $(HEADROOM)/corners -j 2
	$(SIM) headroom --schematic --corner ss_cold --at vdd=1.57 --out $(HEADROOM)/ss_cold_1v57 -j 1
	$(SIM) headroom --schematic --corner ff_hot --at vdd=1.62 --out $(HEADROOM)/ff_hot_1v62 -j 1
	signoff sim $(RECORDED) headroom --schematic --corner $(CROSSINGS) --out $(HEADROOM)/crossings -j 2
	$(PYTHON) benches/headroom.py --summary $(HEADROOM_LOGS) > $(HEADROOM)/summary.txt; \
	status=$$?; cat $(HEADROOM)/summary.txt; exit $$status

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
# Datasheet plots
#------------------------------------------------------------------------------

# Curves from the last sign-off run of the models configuration, and the
# drawn macro from the analog configuration's extraction. matplotlib is not
# on the machine, so it goes into a virtual environment of the build.
PLOT_ENV := $(BUILD)/plot_env
RUN      ?= $(BUILD)/signoff/teal_anchor

plots: layout
	$(PYTHON) -m venv --system-site-packages $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install --quiet matplotlib
	$(PLOT_ENV)/bin/python scripts/plots.py $(RUN) --out doc
	signoff extract signoff/teal_anchor_layout.toml teal_anchor --to $(BUILD)/plot_gds
	klayout -zz -r scripts/layout_png.py -rd gds=$(BUILD)/plot_gds/teal_anchor.gds \
	  -rd cell=teal_anchor -rd png=doc/teal_anchor_layout.png

#------------------------------------------------------------------------------
# Recorded runs, too long for the sign-off run
#------------------------------------------------------------------------------


# Trim bench on 200 mismatch samples at tt, on the schematics to keep the
# run short. The summary runs whatever the rows gave, so a miss is recorded
# too.
trim200: rtl
	signoff sim $(CONFIG) trim --schematic --corner tt --samples 200 -j $(JOBS) --out $(BUILD)/trim200; \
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
