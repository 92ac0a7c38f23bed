# ------------------------------------------------------------------------------
# Makefile  Orplex builds, benches and checks
# ------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

VENV    := .venv
PYTHON  := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG  := signoff/orplex.toml
SIM     := build/signoff/orplex.sim

.PHONY: all loop check test signoff plots tuning behavioural clean

# closed loop at typical
all: loop

loop: $(VENV)/ready
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) doc/plots.py lock $(SIM).loop/spec/loop/tt doc/lock_transient.png

# tests and the whole sign-off
check: test signoff

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'
	signoff run $(CONFIG)

# tuning curves at typical, rails included, and the V2I pole
plots: tuning
tuning: $(VENV)/ready
	ORPLEX_TUNING_PLOT=1 signoff sim $(CONFIG) vco --corner tt
	$(PYTHON) doc/plots.py tuning $(SIM).vco/spec/vco doc/tuning_curves.png
	$(PYTHON) -m orplex.tuning tt 27 build/pole

# loop numbers on behavioural stand-ins
behavioural: $(VENV)/ready
	$(PYTHON) bench/loop_behavioural.py

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
