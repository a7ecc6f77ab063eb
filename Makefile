# pudpulser build and checks
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
JOBS ?= $(shell nproc)
CORNER ?= tt_1v80_27C
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: all setup rtl layout layout-pictures tables test check signoff pulse plots vmid-loop-plot step-study sweep-corners sweep-crossed clean

all: setup rtl

# Python for the measurements, tests and plots
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

rtl: $(BUILD)/rtl/sar_cal.vvp

# top is the d_cosim wrapper
$(BUILD)/rtl/sar_cal.vvp: rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s sar_cal_cosim -o $@ $^

# the drawn core, delay_line and timing_comparator
layout: setup
	$(PYTHON) layout/core.py --out $(BUILD)/layout

# pictures of the drawn core for doc/layout.rst
layout-pictures: layout
	klayout -zz -r layout/snapshot.py -rd gds=$(BUILD)/layout/delay_line.gds -rd png=doc/layout_delay_line.png -rd width=800
	klayout -zz -r layout/snapshot.py -rd gds=$(BUILD)/layout/timing_comparator.gds -rd png=doc/layout_timing_comparator.png -rd width=900

tables: setup
	$(PYTHON) sizing/gmid.py --corner tt --temp 27

test: setup rtl
	$(PYTHON) -m pytest -q tests

# every configuration, each run to its end; SIGNOFF OPEN passes, any other verdict fails the target.
# The whole transmitter's runs take most of the time, so its configuration runs in the background
# from the start while the block configurations run one after another beside it.
LONGEST := signoff/pudpulser.toml
signoff: setup rtl layout
	@mkdir -p $(BUILD)/logs; failed=""; \
	signoff run $(LONGEST) -j $(JOBS) > $(BUILD)/logs/pudpulser.log 2>&1 & longest=$$!; \
	for config in $(filter-out $(LONGEST),$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || failed="$$failed $$config"; \
	done; \
	wait $$longest || failed="$$failed $(LONGEST)"; \
	echo "== signoff run $(LONGEST)"; cat $(BUILD)/logs/pudpulser.log; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

check: test signoff

# the whole circuit at typical: output pulse and its spectrum
pulse: setup rtl layout
	signoff sim signoff/pudpulser.toml tx --corner $(CORNER) -j $(JOBS) --out $(BUILD)/pulse
	$(PYTHON) benches/plot_pulse.py $(BUILD)/pulse/spec/tx/$(CORNER)/tx.txt doc/pulse_$(CORNER).png --corner $(CORNER) --view "extracted core"

# the pulse at every corner of the last sign-off run
plots: setup
	@for run in $(BUILD)/signoff/pudpulser/spec/tx/*/; do \
	  corner=$$(basename $$run); \
	  $(PYTHON) benches/plot_pulse.py $$run/tx.txt doc/pulse_$$corner.png --corner $$corner --view "extracted core" || exit 1; \
	done

# phase margin of the vmid hold against its DC load, from the last sign-off run and crossed sweep
vmid-loop-plot: setup
	$(PYTHON) benches/plot_vmid_loop.py $(BUILD)/signoff/vmid/spec/values.csv \
	  $(BUILD)/crossed/output/vmid_loop/spec/values.csv --out doc/vmid_loop_margin.png \
	  --title "vmid hold loop on the schematic, locked and crossed corners"

# closed-loop calibration against the solver's largest step, 10 ps the reference
step-study: setup rtl layout
	signoff sim signoff/sweep/steps.toml cal -j $(JOBS) --out $(BUILD)/steps | tee $(BUILD)/steps.log
	$(PYTHON) benches/step_record.py $(BUILD)/steps.log doc/step_study.rst

# calibration at the outer corners of the DAC range
sweep-corners: setup rtl layout
	signoff sim signoff/sweep/corners.toml cal -j $(JOBS) --out $(BUILD)/sweep | tee $(BUILD)/sweep.log
	$(PYTHON) benches/sweep_record.py $(BUILD)/sweep.log doc/sweep_corners.rst

# each block's shortest benches at the crossed corners, then tx with vdda and vddtx apart
CROSSED_TIMING := dac_settle line_range glitch glitch_leak gate_skew comparator sar_smoke stage_match comparator_offset
CROSSED_OUTPUT := bias_step bias_settle scs_leak balance vmid_hold vmid_loop
CROSSED_JOBS ?= 2

# each run goes on after a bench that fails, and the target fails at the end
sweep-crossed: setup rtl layout
	@failed=""; \
	for bench in $(CROSSED_TIMING); do \
	  signoff sim signoff/sweep/crossed_timing.toml $$bench -j $(CROSSED_JOBS) --out $(BUILD)/crossed/timing/$$bench || failed="$$failed $$bench"; \
	done; \
	for bench in $(CROSSED_OUTPUT); do \
	  signoff sim signoff/sweep/crossed_output.toml $$bench -j $(CROSSED_JOBS) --out $(BUILD)/crossed/output/$$bench || failed="$$failed $$bench"; \
	done; \
	signoff sim signoff/sweep/crossed_supply.toml tx -j $(CROSSED_JOBS) --out $(BUILD)/crossed/supply/tx || failed="$$failed tx"; \
	if [ -n "$$failed" ]; then echo "sweep-crossed failed:$$failed"; exit 1; fi

clean:
	rm -rf $(BUILD)
