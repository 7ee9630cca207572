SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BLOCK_CONFIGS := $(filter-out signoff/copper_band%,$(wildcard signoff/*.toml))

# Benches with a row at tt, and those whose rows are all at other corners
TYPICAL_BENCHES := sparam tone stage_mu kick startup startup_slow dc supply p1db model agreement
OTHER_BENCHES := breakdown held

.PHONY: all test venv plots crossings crossings_rfcmim layout layout_views extract model records touchstone datasheet_table

# TYPICAL BENCHES
# Nominal runs only: the mismatch rows and the benches judged at other corners
# are left to make test, and the last line says so.
all: $(VENV)/.done extract model
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/copper_band.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo "Not run at tt: the mismatch rows and the benches $(OTHER_BENCHES), whose rows are judged at other corners; make test runs them."

# UNIT TESTS AND SIGN-OFF
# The drawn blocks' configurations run beside the amplifier's, which sets the
# wall time, and their logs follow it. The amplifier's verdict comes last.
test: $(VENV)/.done extract model
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending"; cat signoff/pending
	@mkdir -p build/signoff; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/signoff/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/copper_band.toml | tee build/signoff/copper_band.log; \
	main=$${PIPESTATUS[0]}; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== $$config"; cat build/signoff/$$name.log; \
	done; \
	echo "== signoff/copper_band.toml"; tail -n 1 build/signoff/copper_band.log; \
	[ $$main -eq 0 ] && exit $$status || exit $$main

# FIGURES FOR THE DOCUMENTS
# The typical figures read the runs of `make`; the corner figures read the
# Touchstone views and a p1db run at tt and slow.
plots: $(VENV)/.done extract
	signoff sim signoff/copper_band.toml p1db --corner tt,slow -j 2 --samples 0 --out build/plots/p1db
	$(PYTHON) doc/plots.py --p1db-run build/plots/p1db

# TOUCHSTONE VIEWS
# The whole amplifier on each corner's trim code, 1 to 120 GHz, into doc/touchstone.
touchstone: $(VENV)/.done extract
	signoff sim signoff/copper_band.toml sparam --corner tt,slow,fast,slow_cold,fast_hot -j 2 --samples 0 --out build/touchstone
	$(PYTHON) -m copperband.touchstone build/touchstone doc/touchstone

# DATASHEET TABLE
# Reads the values that the last `make test` left.
datasheet_table: $(VENV)/.done
	@test -f build/signoff/copper_band/spec/values.csv || { echo "datasheet_table reads the values of make test; run it first"; exit 1; }
	$(PYTHON) -m copperband.datasheet build/signoff/copper_band/spec/values.csv signoff/copper_band.limits.toml signoff/copper_band.toml doc/datasheet_rows.rst

# MODEL RECORDS, KEPT OUT OF CI
# Long input-power sweeps at every corner and two-tone records at tt and slow,
# on fresh model cards. The tables and plots land in doc/.
records: $(VENV)/.done extract model
	signoff sim signoff/copper_band.toml model --corner tt,slow,fast,slow_cold,fast_hot -j 2 --samples 0 --out build/records/model
	$(PYTHON) -m copperband.records build/records/model doc/records
	$(PYTHON) doc/records_plots.py doc/records

# DRAWN BLOCKS
# Each block is drawn from its schematic into build/layout.
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BLOCKS ?= stage1 stage2 stage3 stage4 bias_core

layout:
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT must point at the IHP SG13G2 kit"; exit 1; }
	BLOCKS="$(BLOCKS)" $(KLAYOUT) -r layout/draw.py

layout_views: layout
	BLOCKS="$(BLOCKS)" $(KLAYOUT) -r layout/snapshot.py

# Magic's netlist of each block into build/extracted/magic, and the same with
# MOS fingers and capacitors merged into build/extracted, which the
# amplifier's benches simulate. reduce.py reads Magic's .ext record and raw
# netlist from the extraction's work folder to find each resistor's body.
# The extraction itself runs without the merged netlist named (-D reduced=),
# since that is what it writes.
extract: layout
	@for block in $(BLOCKS); do \
		signoff extract signoff/$$block.toml -D reduced= --to build/extracted/magic || exit 1; \
		python3 layout/reduce.py build/extracted/magic/$$block.spice build/extracted/$$block.spice \
			build/signoff/$$block.extract/cells/$$block || exit 1; \
	done

# CROSSINGS, KEPT OUT OF CI
crossings: $(VENV)/.done extract
	signoff run crossings/crossings.toml -j 2

crossings_rfcmim: $(VENV)/.done extract
	$(PYTHON) -m copperband.rfcmim build/crossings/rfcmim
	signoff sim crossings/crossings.toml sparam -j 2 -D matches=build/crossings/rfcmim --out build/signoff/crossings_rfcmim

# BEHAVIOURAL MODEL
model: build/model/copper_band.osdi

build/model/copper_band.osdi: model/copper_band.va
	@mkdir -p $(@D)
	openvaf $< -o $@

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --requirement requirements.txt
	touch $@
