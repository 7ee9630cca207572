VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam tone stage_mu kick startup startup_slow dc p1db

.PHONY: all test venv plots crossings crossings_rfcmim

# TYPICAL BENCHES
all: $(VENV)/.done
	@for bench in $(BENCHES); do \
		signoff sim signoff/copper_band.toml $$bench --corner tt || exit 1; \
	done

# UNIT TESTS AND SIGN-OFF
test: $(VENV)/.done
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# FIGURES FOR THE DOCUMENTS
plots: $(VENV)/.done
	$(PYTHON) doc/plots.py

# CROSSINGS, KEPT OUT OF CI
crossings: $(VENV)/.done
	signoff run crossings/crossings.toml -j 2

crossings_rfcmim: $(VENV)/.done
	$(PYTHON) -m copperband.rfcmim build/crossings/rfcmim
	signoff sim crossings/crossings.toml sparam -j 2 -D matches=build/crossings/rfcmim --out build/signoff/crossings_rfcmim

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --requirement requirements.txt
	touch $@
