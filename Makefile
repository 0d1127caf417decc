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

.PHONY: setup layout extracted switch opamp modulator reset_phase bias comparator clockgen \
        logic crossings offsets flow test ci budget datasheet clean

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
# Layout
# ---------------------------------------------------------------------------
# Every bench that holds the sampler simulates its extraction, so the benches
# need the GDS. make layout always redraws it, as a planted fault needs.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS     := build/layout/levelgate_sampler.gds

$(GDS): layout/levelgate_sampler.tcl
	@command -v magic >/dev/null || { echo "magic is required and not on PATH"; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/levelgate_sampler.tcl
	@test -s $@ || { echo "$@ was not written"; exit 1; }

layout:
	rm -f $(GDS)
	$(MAKE) $(GDS)

# Magic writes each finger as a device of its own, so the modulator's
# configuration simulates the extraction with the fingers merged back into
# multi-finger devices, about a quarter less CPU time in the modulator bench.
MERGED := build/merged/levelgate_sampler.spice

$(MERGED): $(GDS) layout/merge_fingers.py
	signoff extract signoff/levelgate_sampler.toml levelgate_sampler
	mkdir -p build/merged
	python3 layout/merge_fingers.py build/extracted/levelgate_sampler.spice $@

extracted: $(MERGED)

# ---------------------------------------------------------------------------
# Controller
# ---------------------------------------------------------------------------
# The d_cosim instance of the modulator_ctrl bench runs this build in Icarus.
COSIM := build/levelgate_ctrl_cosim.vvp

$(COSIM): rtl/levelgate_ctrl.sv rtl/levelgate_ctrl_cosim.sv
	@command -v iverilog >/dev/null || { echo "iverilog is required and not on PATH"; exit 1; }
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

logic: $(COSIM)
	bash tests/logic/run.sh

# ---------------------------------------------------------------------------
# Benches, one corner at a time
# ---------------------------------------------------------------------------
switch: setup $(MERGED)
	$(SIM) switch --corner $(CORNER)
	$(SIM) switch_static --corner $(CORNER)

opamp: setup $(MERGED)
	$(SIM) ota_ac --corner $(CORNER)
	$(SIM) ota_stb --corner $(CORNER)
	$(SIM) ota_cm --corner $(CORNER)
	$(SIM) ota_noise --corner $(CORNER)
	$(SIM) ota_settle --corner ss

# One run a DC input, one simulation at a time each, three side by side
modulator: setup $(MERGED)
	$(SIM) modulator --corner $(CORNER) --at dc=-0.5,0,0.5 -j 3

# rst falling 0.3 ns after a clk rising edge and 150 ns after a falling edge,
# in place of the controller's launch 1 ns after a falling edge, dc = 0 at
# tt, outside CI for its CPU time
reset_phase: setup $(MERGED)
	$(SIM) modulator --corner tt --at dc=0 --at rst_delay=199.3n,549n -j 2

bias comparator clockgen: setup $(MERGED)
	$(SIM) $@ --corner $(CORNER)

# ---------------------------------------------------------------------------
# Runs outside CI
# ---------------------------------------------------------------------------
# The crossings of the supply, temperature and passive ranges, each once.
# Failures are written into the table too, so the target always completes.
CROSSCONFIG := crossings/levelgate_crossings.toml
CROSSINGS   := ss_hot_low,ff_hot_low,ss_cold_high,ff_cold_high,ss_passives_bcs,ff_passives_wcs
CROSSBENCH  := bias clockgen comparator ota_stb switch resonator

crossings: setup $(MERGED) $(COSIM)
	mkdir -p build/crossings
	-signoff sim $(CROSSCONFIG) $(CROSSBENCH) --corner $(CROSSINGS) --samples 0 \
	  -j 2 --out build/crossings/blocks > build/crossings/blocks.log 2>&1 & \
	signoff sim $(CROSSCONFIG) modulator --corner $(CROSSINGS) --at dc=0 \
	  -j 6 --out build/crossings/modulator > build/crossings/modulator.log 2>&1; \
	wait
	$(PYTHON) crossings/table.py --out doc/crossings.rst --corners $(CROSSINGS) \
	  --command "make crossings (signoff sim $(CROSSCONFIG), benches $(CROSSBENCH) and modulator at dc = 0)" \
	  build/crossings/blocks.log build/crossings/modulator.log

# Input offsets of the comparator and both OTAs, 10 fixed-seed samples at tt
offsets: setup $(MERGED)
	$(SIM) comparator ota_ac --corner tt --samples 10 -j 4

# ---------------------------------------------------------------------------
# Controller layout
# ---------------------------------------------------------------------------
# Stock ORFS flow into build/flow, then slack at the slow and fast corners
flow:
	bash flow/run.sh

# ---------------------------------------------------------------------------
# Model and datasheet
# ---------------------------------------------------------------------------
# The model bench fits the corner's blocks and leaves params.json in its
# run folder; the budget turns each effect on alone from those parameters.
BUDGET := build/budget/$(CORNER)

budget: setup $(MERGED)
	rm -rf $(BUDGET)
	$(SIM) model --corner $(CORNER) --out $(BUDGET)
	$(PYTHON) model/levelgate_model.py --params $(BUDGET)/spec/model/$(CORNER)/params.json \
	  --budget --tones 1000,3000,7000,13000,19000 --points 131072

# The datasheet reads the last signoff run of both configurations and adds
# the switch_ron curves at every corner, extracted and schematic.
RUN       := build/signoff/levelgate
SAMPLER   := build/signoff/levelgate_sampler
DATASHEET := build/datasheet

datasheet: setup $(GDS)
	@for run in $(RUN) $(SAMPLER); do \
	  test -f $$run/spec/values.csv || \
	    { echo "make datasheet: $$run/spec/values.csv is missing, run signoff run first"; exit 1; }; \
	done
	rm -rf $(DATASHEET)
	$(SIM) switch_ron --corner tt,ss,ff -j 2 --out $(DATASHEET)/extracted
	$(SIM) switch_ron --corner tt,ss,ff -j 2 --schematic --out $(DATASHEET)/schematic
	$(PYTHON) doc/datasheet.py --run $(RUN) --sampler-run $(SAMPLER) --ron $(DATASHEET) \
	  --flow $(RUN)/spec/flow/tt/flow --out doc

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

ci:
	bash .ci/run

clean:
	rm -rf build

