# bei-thresh

# Python with the packages of requirements.txt, in a project venv under build/
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/bei_thresh.toml
BLOCK_CORNERS := tt ss_cold ff_hot
CROSSINGS := ss_cold_low_rc ss_hot_high_rc ss_hot_low_rc ff_hot_lv_high_rc ff_hot_lv_low_rc \
	ff_cold_low_rc ff_cold_high_rc
BLOCK_BENCHES := $(wildcard benches/blocks/*_tb.sp)

all: test typ

$(VENV)/ready: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/ready

.PHONY: venv all test typ slow fast corners crossings blocks gmid models array layout layout-picture sum-coupling sweep-check signoff readme plots pending clean

# measurement code tests
test: venv
	$(PYTHON) -m pytest -q tests

# generated array netlist
array: cells/thresh_array.spice

cells/thresh_array.spice: thresh/array_map.py thresh/array_netlist.py | venv
	$(PYTHON) -m thresh.array_netlist

# array layout from the same map as its netlist
layout: build/gds/thresh_array.gds

build/gds/thresh_array.gds: layout/thresh_array.py layout/kit.py thresh/array_map.py | venv
	$(PYTHON) -m layout.thresh_array --out $@

# doc/thresh_array_layout.png, written by: make layout-picture (KLayout's Python module)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-picture: build/gds/thresh_array.gds
	$(KLAYOUT_PYTHON) layout/picture.py $< doc/thresh_array_layout.png --width 1200 --height 360

# summing-node capacitance to every select line and bias, from a fresh extraction
sum-coupling: layout
	$(SIGNOFF) extract signoff/thresh_array.toml thresh_array
	$(PYTHON) -m thresh.sum_coupling build/extracted/thresh_array.spice

# gm/ID tables at tt, ss_cold and ff_hot
gmid: venv
	$(PYTHON) -m thresh.gmid --out build/gmid

# model headers for the block benches
models: venv
	$(PYTHON) -m thresh.corner --out build/models

# 256-code DC sweep at typical, transfer plot
typ: venv layout
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt --samples 0
	$(PYTHON) -m thresh.plot transfer build/signoff/bei_thresh.sim.linearity/spec/linearity/tt/transfer.csv build/transfer_tt.png

# every channel bench, nominal, at one corner set
slow: layout
	for bench in linearity loop wake noise; do $(SIGNOFF) sim $(CONFIG) $$bench --corner ss_cold --samples 0 || exit 1; done

fast: layout
	for bench in linearity loop wake noise supply; do $(SIGNOFF) sim $(CONFIG) $$bench --corner ff_hot --samples 0 || exit 1; done

corners: typ slow fast

# nodeset sweep against the gmin-stepping reference at every code, tt nominal and ss_cold with
# mismatch, on the extracted array; figures go to doc/design_notes.md
sweep-check: venv layout
	$(SIGNOFF) sim benches/linearity_compare.toml linearity_compare --corner tt --samples 0 --out build/sweep_check/tt
	$(SIGNOFF) sim benches/linearity_compare.toml linearity_compare --corner ss_cold --samples 2 --out build/sweep_check/ss_cold

# block benches at the three corners and at the crossings
blocks: models
	$(PYTHON) -m thresh.blocks $(BLOCK_CORNERS) -- $(BLOCK_BENCHES)

crossings: models
	$(PYTHON) -m thresh.blocks $(CROSSINGS) -- $(BLOCK_BENCHES)

# whole sign-off of the channel configuration
signoff:
	$(SIGNOFF) run $(CONFIG)

# README results table from the last whole signoff run
RUN ?= signoff run of both configurations
readme: venv
	$(PYTHON) -m thresh.results "$(RUN)" signoff/bei_thresh.toml=build/signoff/bei_thresh/spec/table.md signoff/thresh_array.toml=build/signoff/thresh_array/spec/table.md --target README.md --target doc/datasheet.md

# datasheet plots from the run folders of the last whole signoff run
RUN_DIR ?= build/signoff/bei_thresh/spec
plots: venv
	$(PYTHON) -m thresh.plot corners $(RUN_DIR) doc/transfer_corners.png \
		--title "transfer error, DNL and INL, nominal, extracted array"
	$(PYTHON) -m thresh.plot loop $(RUN_DIR) doc/loop_gain.png \
		--title "loop gain at code 128, 2 pF per output, extracted array"
	$(PYTHON) -m thresh.plot wake $(RUN_DIR) doc/wake_sequencer.png \
		--title "wake at code 255, thresh_seq acting, extracted array"

pending:
	cat signoff/pending

# the Verilog-A model, the sequencer's co-simulation and its flow, each with its own targets
include model/model.mk
include tb/tb.mk
include flow/flow.mk

clean:
	rm -rf build
