# LIGHT-KINDLE build and checks

VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
JOBS ?= $(shell nproc)

.PHONY: all install sizing layout netlist layout-picture run test signoff pytest pending crossings sweep plots clean

all: sizing

# Set up the Python environment
install: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Build the sizing tables and print each block's sizes
# gmid.py writes the tables that the others read; the others then run side by side, each into its own log,
# and the logs are printed in order.
SIZING_SCRIPTS := delay osc pump boost detector
sizing: install
	python3 sizing/gmid.py
	@mkdir -p build/sizing/logs
	@for name in $(SIZING_SCRIPTS); do \
		[ -f sizing/$$name.py ] || { echo "missing sizing/$$name.py"; exit 1; }; \
		( python3 sizing/$$name.py > build/sizing/logs/$$name.log 2>&1; echo $$? > build/sizing/logs/$$name.rc ) & \
	done; wait; \
	failed=0; for name in $(SIZING_SCRIPTS); do \
		echo "== sizing/$$name.py"; cat build/sizing/logs/$$name.log; \
		rc=$$(cat build/sizing/logs/$$name.rc 2>/dev/null || echo missing); \
		[ "$$rc" = 0 ] || { echo "sizing/$$name.py failed ($$rc)"; failed=1; }; \
	done; [ $$failed -eq 0 ]

# Draw the pump core
layout: install
	python3 layout/kindle_pump.py

# Extract the drawn pump and fold its fingers into the schematic's devices
# Every finger is a device in Magic's netlist, which runs about nine times slower than the folded one.
netlist: layout
	signoff extract signoff/kindle_pump.toml -D folded= kindle_pump
	python3 layout/fold_fingers.py

# Picture of the drawn pump for the documents
layout-picture: layout
	python3 layout/kindle_pump_plot.py

# Run the whole macro at typical, on the drawn pump's extraction
run: install netlist
	signoff sim signoff/light_kindle.toml macro_pump --corner tt

# Sign off each configuration
# The drawn pump's configuration runs beside the macro's on one extra job, and ends well before it.
PUMP_JOBS := 1
MACRO_JOBS := $(JOBS)
signoff: install
	@echo "== signoff run signoff/kindle_pump.toml and signoff/light_kindle.toml"
	@signoff run signoff/kindle_pump.toml -j $(PUMP_JOBS) > build/signoff_kindle_pump.log 2>&1 & pump=$$!; \
		signoff run signoff/light_kindle.toml -j $(MACRO_JOBS); macro=$$?; \
		wait $$pump; pumped=$$?; \
		echo "== signoff run signoff/kindle_pump.toml"; cat build/signoff_kindle_pump.log; \
		[ $$macro -eq 0 ] && [ $$pumped -eq 0 ]

# Run each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES ?= osc_startup boost pump_iv_short pg_powerup pg_clear test_sequence
CROSSING_CORNERS ?= slow_cold_044,slow_cold_050,fast_hot_044,sf,fs,ss_passives_low,ff_passives_high
crossings: install
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) -j $(JOBS) --out build/crossings \
		--corner $(CROSSING_CORNERS)

# Start time of the model against the storage capacitance and cell voltage, outside CI
sweep: install
	python3 -m model.sweep --jobs $(JOBS)

# Datasheet curves from the last sign-off run
plots: install layout
	python3 doc/plots.py --runs build/signoff/light_kindle/spec --gds build/layout/kindle_pump.gds

pytest: install
	python3 -m pytest -q tests

pending:
	@echo "== signoff/pending"; cat signoff/pending

# The sizing tables feed no bench or sign-off check, so they build beside the sign-off, into their own log,
# which is printed after it. pytest runs whatever the sign-off gave, and the target fails if either failed.
test: install
	@mkdir -p build
	@$(MAKE) --no-print-directory sizing > build/sizing.log 2>&1 & sizing=$$!; \
		$(MAKE) --no-print-directory netlist pending signoff; signed=$$?; \
		wait $$sizing; sized=$$?; \
		echo "== make sizing"; cat build/sizing.log; \
		$(MAKE) --no-print-directory pytest; tested=$$?; \
		[ $$sized -eq 0 ] || echo "make sizing failed"; \
		[ $$signed -eq 0 ] || echo "make netlist pending signoff failed"; \
		[ $$tested -eq 0 ] || echo "make pytest failed"; \
		[ $$sized -eq 0 ] && [ $$signed -eq 0 ] && [ $$tested -eq 0 ]

clean:
	rm -rf build
