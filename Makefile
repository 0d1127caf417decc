# ---------------------------------------------------------------------------
# Makefile    Benches, tests and sign-off of levelgate
# ---------------------------------------------------------------------------

CORNER ?= tt
CONFIG := signoff/levelgate.toml
VENV   := .venv
PYTHON := $(VENV)/bin/python
SIM    := signoff sim $(CONFIG)
DCS    := -0.5 0 0.5

export PDK := ihp-sg13g2
# post scripts run python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup switch opamp modulator bias comparator clockgen test ci \
        budget datasheet clean

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------
# pydsm builds against cblas, so libopenblas-dev comes before the venv.
$(VENV)/.done: requirements.txt
	@command -v signoff >/dev/null || { echo "signoff is required and not on PATH"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is required and not on PATH"; exit 1; }
	dpkg -s libopenblas-dev >/dev/null 2>&1 || \
	  { apt-get update -qq && apt-get install -y -qq libopenblas-dev pkg-config; }
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/.done

# ---------------------------------------------------------------------------
# Benches, one corner at a time
# ---------------------------------------------------------------------------
switch: setup
	$(SIM) switch --corner $(CORNER)

opamp: setup
	$(SIM) ota_ac --corner $(CORNER)
	$(SIM) ota_stb --corner $(CORNER)
	$(SIM) ota_cm --corner $(CORNER)
	$(SIM) ota_settle --corner ss

modulator: setup
	$(SIM) modulator --corner $(CORNER) --at dc=-0.5,0,0.5

bias comparator clockgen: setup
	$(SIM) $@ --corner $(CORNER)

# ---------------------------------------------------------------------------
# Model and datasheet
# ---------------------------------------------------------------------------
budget datasheet:
	@echo "make $@: the behavioural model is not built yet (signoff/pending)"
	@exit 1

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

ci:
	bash .ci/run

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/levelgate_sampler.tcl
