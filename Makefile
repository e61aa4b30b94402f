# tisel build, simulation and sign-off

CONFIG := signoff/tisel.toml
SIGNOFF_FLAGS ?=
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

# Fail a recipe when any command of a pipe fails, so a run filtered through grep still stops make.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all setup logic flow layout layout-plot plots sim model deadband crossed test pytest signoff clean

all: logic

# install the Python packages that measurements and tests import
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# compile the conversion logic for d_cosim and check that it synthesises
logic: $(BUILD)/tisel_ctrl.vvp $(BUILD)/tisel_ctrl_synth.json

LOGIC := rtl/tisel_ctrl.sv rtl/tisel_ctrl_clock_gate.sv

$(BUILD)/tisel_ctrl.vvp: $(LOGIC) rtl/tisel_ctrl_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -s tisel_ctrl_cosim -o $@ rtl/tisel_ctrl_cosim.sv $(LOGIC)

$(BUILD)/tisel_ctrl_synth.json: $(LOGIC)
	@mkdir -p $(BUILD)
	yosys -q -p "read_slang $(LOGIC); synth -top tisel_ctrl; check -assert; write_json $@" > $(BUILD)/tisel_ctrl_synth.log

# place and route tisel_ctrl with the stock flow on two threads
# Two threads route the same database as eight in about the same time, with 11 fewer CPU minutes.
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/tisel_ctrl/base
flow: $(FLOW_RESULTS)/6_final.odb

FLOW_INPUTS := flow/run_flow.sh flow/config.mk flow/constraint.sdc flow/tisel_ctrl_clock_gate.sv \
	flow/make_tracks.tcl flow/fastroute.tcl flow/post_cts.tcl

$(FLOW_RESULTS)/6_final.odb: rtl/tisel_ctrl.sv $(FLOW_INPUTS)
	rm -rf $(BUILD)/flow
	# Keep the stock flow out of this make's job server, because its makefile breaks under -j.
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL NUM_CORES=2 flow/run_flow.sh

# draw the ring core with the kit's PCells
layout: $(BUILD)/gds/tisel_rings.gds

$(BUILD)/gds/tisel_rings.gds: layout/tisel_rings.py cells/tisel_rings.sp
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/tisel_rings.py

# redraw the committed picture of the ring core
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py

# convert five DC inputs on the whole IP at typical and print the codes
sim: setup logic layout
	signoff sim $(CONFIG) adc_convert --corner typical --out $(BUILD)/sim | grep -E "typical:|^row "

# convert a -1 dBFS sine through the model from its committed parameters and print the SNDR
CORNER ?= slow
model: setup
	$(PYTHON) -m measurement.model_sndr model/$(CORNER).params $(BUILD)/model/$(CORNER)

# draw the datasheet curves from the raw files of a sign-off run
RUN ?= $(BUILD)/signoff/tisel
plots: setup $(RUN)/report.json
	$(PYTHON) -m measurement.datasheet_plots $(RUN)

$(RUN)/report.json: | setup logic flow layout
	signoff run $(CONFIG) --out $(RUN) $(SIGNOFF_FLAGS)

# convert a few mV around 0 V on the extracted rings, where the two VCOs could lock
deadband: setup logic layout
	TISEL_LEVELS=-0.005,-0.002,-0.001,0,0.001,0.002,0.005 signoff sim $(CONFIG) adc_convert --corner typical --out $(BUILD)/deadband | grep -E "typical:|^row "

# run each block's bench once at the crossed corners, outside the sign-off
CROSSED := slow_high_supply,fast_low_supply,fast_slow_passives,slow_fast_passives
# Every run is made even when an earlier one fails, and the target fails if any did.
crossed: setup logic flow layout
	status=0; \
	signoff sim corners/crossed.toml ring powerdown --corner $(CROSSED) --samples 0 --out $(BUILD)/crossed/ring || status=1; \
	signoff sim corners/crossed.toml transfer --corner $(CROSSED) --out $(BUILD)/crossed/transfer || status=1; \
	signoff sim corners/crossed.toml adc_wake --corner $(CROSSED) --out $(BUILD)/crossed/adc_wake || status=1; \
	exit $$status

pytest: setup
	$(PYTHON) -m pytest -q tests

# Both configurations are run even when the first fails, and the target fails if either did.
signoff: setup logic flow layout
	status=0; \
	signoff run $(CONFIG) $(SIGNOFF_FLAGS) || status=1; \
	signoff run signoff/tisel_rings.toml $(SIGNOFF_FLAGS) || status=1; \
	exit $$status

# run pytest beside the flow, which takes two threads, before the sign-off
test:
	$(MAKE) -j3 pytest signoff

clean:
	rm -rf $(BUILD)
