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

CELLS   := $(foreach cell,pfd cp lf v2i ring div buf,spice/orplex_$(cell).spice)
LOOP    := $(SIM).loop/spec/loop/tt
WHOLE   := build/loop-transistor
STOP    ?= 3e-6

.PHONY: all loop loop-transistor check test signoff plots tuning phase-noise behavioural margins-sweep ring-slowest quad-sigma ring-layout ring-png clean

# ==============================================================================
# Closed loop at typical
# ==============================================================================
all: loop

# signoff sim keeps the bench's output in a log, so the log is followed while it runs
loop: $(VENV)/ready
	@rm -rf $(LOOP) && mkdir -p $(dir $(SIM))
	@signoff sim $(CONFIG) loop --corner tt > $(SIM).loop.out 2>&1 & pid=$$!; \
	  while [ ! -s $(LOOP)/command.log ] && kill -0 $$pid 2>/dev/null; do sleep 1; done; \
	  tail --pid=$$pid -n +1 -f $(LOOP)/command.log 2>/dev/null; \
	  wait $$pid; status=$$?; cat $(SIM).loop.out; \
	  $(PYTHON) doc/plots.py lock $(LOOP) doc/lock_transient.png || status=1; exit $$status

# the settling run with every block transistors (about an hour of CPU)
loop-transistor: $(VENV)/ready
	@mkdir -p $(WHOLE)
	@$(PYTHON) -c "from orplex import spice; print(spice.corner_header('tt'))" > $(WHOLE)/header.spice
	@cat $(CELLS) > $(WHOLE)/cells.spice
	SIGNOFF_HEADER=$(abspath $(WHOLE))/header.spice SIGNOFF_NETLIST=$(abspath $(WHOLE))/cells.spice \
	  SIGNOFF_DIR=$(abspath $(WHOLE)) SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 \
	  $(PYTHON) bench/loop.py --whole --stop $(STOP)

# ==============================================================================
# Drawn ring
# ==============================================================================
# The schematic for the layout check drops the wire estimates, which the extraction
# replaces.
RING_GDS := build/ring/orplex_ring.gds
KLAYOUT  ?= klayout

ring-layout: $(RING_GDS) build/ring/orplex_ring.spice

$(RING_GDS): layout/orplex_ring.py spice/orplex_ring.spice
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/orplex_ring.py -rd out=$@

build/ring/orplex_ring.spice: spice/orplex_ring.spice
	@mkdir -p $(dir $@)
	grep -v 'cparasitic' $< > $@

ring-png: $(RING_GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/orplex_ring.py -rd out=$(RING_GDS) -rd png=doc/ring_layout.png

# tests and the whole sign-off
check: test signoff

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready ring-layout
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'
	signoff run signoff/ring.toml
	signoff run $(CONFIG)

# tuning curves at typical, rails included, and the V2I pole
plots: tuning
tuning: $(VENV)/ready
	ORPLEX_TUNING_PLOT=1 signoff sim $(CONFIG) vco --corner tt
	$(PYTHON) doc/plots.py tuning $(SIM).vco/spec/vco doc/tuning_curves.png
	$(PYTHON) -m orplex.tuning tt 27 build/pole

# jitter estimate at typical and its phase-noise plot
NOISE := build/phase-noise
phase-noise: $(VENV)/ready
	rm -rf $(NOISE)
	signoff sim $(CONFIG) noise --corner tt -j 1 --out $(NOISE)
	$(PYTHON) doc/plots.py phase-noise $(NOISE)/spec/noise/tt doc/phase_noise.png

# latch margins against width and placement, on copies of the ring (about 10 CPU minutes)
margins-sweep: $(VENV)/ready
	$(PYTHON) -m orplex.margin_sweep build/margins-sweep

# loop numbers on behavioural stand-ins
behavioural: $(VENV)/ready
	$(PYTHON) bench/loop_behavioural.py

# ring start-up at -40 C, band 0 and 0 V over 30 mismatch samples, at ss or sf
# (make ring-slowest SLOWEST_CORNER=sf)
# The row fails while the ring is not mended, so the distribution is printed whatever sim returns.
SLOWEST_CORNER ?= ss
SLOWEST        := build/ring-slowest-$(SLOWEST_CORNER)
ring-slowest: $(VENV)/ready
	rm -rf $(SLOWEST)
	-ORPLEX_RING_SLOWEST=1 signoff sim $(CONFIG) ring --corner $(SLOWEST_CORNER) --at temp=-40 --samples 30 -j 1 --out $(SLOWEST)
	$(PYTHON) bench/ring.py distribution $(SLOWEST)/spec/ring 30

# pooled sigma of a phase spacing, quad bench at every corner with its 10 samples
# The spread is read whatever sim returns, because a missed row must not hide it.
# A sample that stopped leaves no spacing line, so the reading fails there.
QUAD_SIGMA := build/quad-sigma
QUAD_CORNERS := tt,ss,ff,sf,fs
quad-sigma: $(VENV)/ready
	rm -rf $(QUAD_SIGMA)
	-signoff sim $(CONFIG) quad --corner $(QUAD_CORNERS) -j 2 --out $(QUAD_SIGMA)
	$(PYTHON) -m orplex.quadrature $(QUAD_SIGMA)/spec/quad --corners $(QUAD_CORNERS) --samples 10

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
