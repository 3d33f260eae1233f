# cavpeak-rx build and check

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup check test signoff lane lane-short lane-step clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --upgrade pip
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@echo "== pending rows (signoff/pending)"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

LANE_RUN := build/lane/spec/lane_long/tt

lane: setup
	LANE_CHANNEL=board signoff sim signoff/cavpeak_rx.toml lane_long --corner tt --out build/lane
	cp $(LANE_RUN)/eye.png doc/eye_board_tt.png

lane-short: setup
	LANE_CHANNEL=package signoff sim signoff/cavpeak_rx.toml lane_long --corner tt --out build/lane
	cp $(LANE_RUN)/eye.png doc/eye_package_tt.png

lane-step: setup
	signoff sim benches/lane.toml lane_step --corner tt --out build/lane_step

clean:
	rm -rf build
