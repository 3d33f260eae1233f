# cavpeak-rx build and check

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup check test signoff layout lane lane-short lane-step powerup clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --upgrade pip
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

# The drawn buffer core, whose extraction every configuration simulates
layout:
	KLAYOUT_PATH=$${PDK_ROOT:?PDK_ROOT must name the folder of the kits}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/buffer.py

# The configurations run side by side, each into its own log, which is
# printed whole once every run has ended.
signoff: setup layout
	@echo "== pending rows (signoff/pending)"
	@cat signoff/pending
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/logs/$$name.log 2>&1 & echo $$! > build/logs/$$name.pid; \
	done; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		wait $$(cat build/logs/$$name.pid) || status=1; \
		echo "== signoff run $$config"; \
		cat build/logs/$$name.log; \
	done; exit $$status

check: test signoff

LANE_RUN := build/lane/spec/lane_long/tt

# signoff sim exits with 1 when a row of lane_long misses, so the plots are
# copied before its status is returned.
lane: setup layout
	LANE_CHANNEL=board signoff sim signoff/cavpeak_rx.toml lane_long --corner tt --out build/lane; \
	status=$$?; cp $(LANE_RUN)/eye.png doc/eye_board_tt.png && cp $(LANE_RUN)/margin.png doc/margin_board_tt.png \
		|| status=1; exit $$status

lane-short: setup layout
	LANE_CHANNEL=package signoff sim signoff/cavpeak_rx.toml lane_long --corner tt --out build/lane; \
	status=$$?; cp $(LANE_RUN)/eye.png doc/eye_package_tt.png || status=1; exit $$status

STEP_CORNER ?= tt

lane-step: setup layout
	signoff sim benches/lane.toml lane_step --corner $(STEP_CORNER) --out build/lane_step_$(STEP_CORNER)

POWERUP_CORNER ?= tt

powerup: setup layout
	signoff sim benches/lane.toml powerup --corner $(POWERUP_CORNER) --out build/powerup_$(POWERUP_CORNER)

clean:
	rm -rf build

# Block benches at the crossings between the locked corners, outside CI
.PHONY: crossings

crossings: setup layout
	$(PYTHON) benches/crossings.py

# Logic through the stock OpenROAD flow, then the routed picture for the docs
.PHONY: flow

flow:
	bash flow/run.sh
	$${PYTHON_EXE:?PYTHON_EXE must name the Python that holds KLayout} flow/image.py
