# dhara-cells: set-up, build, sign-off and tests

SHELL := bash
.SHELLFLAGS := -eo pipefail -c
.DEFAULT_GOAL := all

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
DESIGNS := primitives ota integrator

# ngspice's kit .spiceinit reads PDK
export PDK := ihp-sg13g2

.PHONY: all venv build pytest checks signoff datasheet test crossings clean

all: build
	@$(MAKE) --no-print-directory signoff DESIGNS=integrator
	@$(MAKE) --no-print-directory datasheet

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"; exit 1; }
	@command -v $(PYTHON) >/dev/null || { echo "$(PYTHON) is not on PATH"; exit 1; }
	@start=$$(date +%s); \
	$(PYTHON) -m venv $(VENV); \
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt; \
	echo "stage venv: $$(( $$(date +%s) - start )) s"
	touch $@

build: venv
	@start=$$(date +%s); \
	$(PY) -m dhara.build; \
	echo "stage build: $$(( $$(date +%s) - start )) s"

pytest: venv
	@start=$$(date +%s); \
	$(PY) -m pytest -q; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"

checks: venv
	@start=$$(date +%s); status=0; \
	$(PY) -m dhara.checks.centroid || status=1; \
	$(PY) -m dhara.checks.rings || status=1; \
	$(PY) -m dhara.checks.plates || status=1; \
	$(PY) -m dhara.checks.widespace || status=1; \
	$(PY) -m dhara.checks.latchup || status=1; \
	echo "stage checks: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# Every design is run even after one fails, so that CI shows all three verdicts.
signoff:
	@mkdir -p build
	@status=0; \
	for design in $(DESIGNS); do \
	  start=$$(date +%s); \
	  signoff run signoff/$$design.toml | tee build/signoff-$$design.txt || status=1; \
	  tail -n 1 build/signoff-$$design.txt | grep -qE '^SIGNOFF (PASS|OPEN)' || status=1; \
	  echo "stage signoff $$design: $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

datasheet:
	@echo "datasheet: the integrator is not built yet, so there is no datasheet to write"

# The stretch rows are held to signoff/pending after all three runs.
test: build
	@$(MAKE) --no-print-directory pytest
	@status=0; $(MAKE) --no-print-directory checks || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(PY) -m dhara.pending || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# Once before the corners count as closed, outside CI: every bench of the primitives and the OTA
# at the crossings of benches/crossings/corners.toml, each run in build/crossings/CONFIG/BENCH_CORNER.
CROSSINGS := ss_cold_low ff_hot_low ff_cold_high ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES_primitives := pair pair_caps mirror switch switch_caps caps
CROSSING_BENCHES_ota := openloop op loopgain holdloop psrr noise slew
CROSSING_CONFIGS ?= primitives ota
JOBS ?= 2

crossings: build
	@failed=0; \
	for config in $(CROSSING_CONFIGS); do \
	  mkdir -p build/crossings/$$config; \
	  benches="$(CROSSING_BENCHES_primitives)"; \
	  if [ $$config = ota ]; then benches="$(CROSSING_BENCHES_ota)"; fi; \
	  for bench in $$benches; do \
	    for corner in $(CROSSINGS); do \
	      at=""; if [ $$bench = openloop ]; then at="--at vout=0.3,0.6,0.9"; fi; \
	      out=build/crossings/$$config/$${bench}_$$corner; \
	      signoff sim benches/crossings/$$config.toml $$bench --corner $$corner $$at -j $(JOBS) \
	        --out $$out > $$out.txt 2>&1 || failed=$$((failed + 1)); \
	      cat $$out.txt; \
	    done; \
	  done; \
	done; \
	echo "crossings: $$failed runs missed a row or failed, listed above"; \
	test $$failed -eq 0

clean:
	rm -rf build
