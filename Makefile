PYTHON ?= python3
CORNER ?= tt
VENV := build/venv
BIN := $(abspath $(VENV)/bin)
SIGNOFF := PATH=$(BIN):$$PATH signoff
CONFIG := signoff/nasrel.toml

.PHONY: setup loop loop-range loop-long loop-mismatch static-charge ico sim test signoff plots crossings frequency-step wires flow layout-plot clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# one bench at one corner while designing: make sim BENCH=ico CORNER=slow
loop: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

ico: setup
	$(SIGNOFF) sim $(CONFIG) ico --corner $(CORNER)

sim: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup
	$(BIN)/python -m pytest -q tests
	@echo "signoff/pending:"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

signoff: setup
	$(SIGNOFF) run $(CONFIG)

# the logic through the stock OpenROAD flow, and the plot of its routed layout from that run
flow: setup
	$(SIGNOFF) sim $(CONFIG) flow --out build/flow

FLOW_GDS ?= build/flow/spec/flow/tt/orfs/results/asap7/nasrel_logic/base/6_final.gds

layout-plot:
	$(PYTHON_EXE) doc/routed_logic.py $(FLOW_GDS)

plots: setup
	$(BIN)/pip install --quiet --disable-pip-version-check matplotlib==3.10.0
	$(BIN)/python doc/plots.py

# The loop at the bottom of the range, N = 8 at 2.5 GHz, at every corner; not part of CI (about 35 minutes on 8 cores)
loop-range: setup
	NASREL_RATIO=8 $(SIGNOFF) sim $(CONFIG) loop --corner tt,slow,fast --out build/loop-range

# The loop at fast for 150 cycles at N = 12, band 1 and N = 8, band 0, long enough for the integral path to carry
# the static charge into the offset, at a 1 ps step; not part of CI (about 95 CPU-minutes a run). A failed row of
# the first run still lets the second run.
loop-long: setup
	-NASREL_STEP=1p NASREL_CYCLES=150 NASREL_RATIO=12 NASREL_BAND=1 $(SIGNOFF) sim $(CONFIG) loop --corner fast --out build/loop-long-n12-band1
	-NASREL_STEP=1p NASREL_CYCLES=150 NASREL_RATIO=8 NASREL_BAND=0 $(SIGNOFF) sim $(CONFIG) loop --corner fast --out build/loop-long-n8-band0

# The loop at tt for 150 cycles at a 1 ps step with one mismatch seed's threshold offsets on every device of the
# cells, drawn as the mismatch bench draws that seed; not part of CI (about 95 CPU-minutes).
# LOOP_SEED is the mismatch bench's worst seed of the static offset.
LOOP_SEED ?= 8

loop-mismatch: setup
	-NASREL_SEED=$(LOOP_SEED) NASREL_STEP=1p NASREL_CYCLES=150 $(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/loop-mismatch

# The static charge deck at every integral code (sign-off runs only the codes of the band table), with the model
# rows that use it, at every corner
static-charge: setup
	NASREL_STATIC_CODES=all $(SIGNOFF) sim $(CONFIG) model --corner tt,slow,fast --out build/static-charge

# The loop bench at tt with its second case, a 1% reference step from lock, also on transistors
frequency-step: setup
	NASREL_STEP_CORNERS=tt $(SIGNOFF) sim $(CONFIG) loop --corner tt

# The crossings that the specification's ranges allow, each block's bench once at each; writes doc/crossings.rst.
# Four runs in parallel, two cores each: make crossings (about 40 minutes on 8 cores).
CROSSINGS := slow_cold fast_hot_low slow_passives_low fast_passives_high
AT_slow_cold := --corner slow --at temp=-40
AT_fast_hot_low := --corner fast --at temp=125 --at vdd=0.665
AT_slow_passives_low := --corner slow --at rscale=0.8 --at cscale=0.8
AT_fast_passives_high := --corner fast --at rscale=1.2 --at cscale=1.2

crossings: setup
	mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	$(MAKE) -j4 $(addprefix crossing-,$(CROSSINGS))
	$(BIN)/python doc/crossings.py build/crossings

# a crossing whose bench fails still leaves signoff's table, and the failure goes into doc/crossings.rst
crossing-%: FORCE
	-$(SIGNOFF) sim $(CONFIG) ico model $(AT_$*) -j 2 --out build/crossings/$* > build/crossings/$*.log 2>&1

FORCE:

# Every bench that has corners, at every corner, with the corners' wire load and with twice it; writes
# doc/wire_loads.rst (about 40 minutes on 8 cores). A part of it while working:
# make wires WIRE_BENCHES=ico WIRE_CORNERS=tt WIRE_JOBS=1 WIRE_OUT=build/wires-ico WIRE_DOC=build/wires-ico.rst
WIRE_OUT ?= build/wires
WIRE_DOC ?= doc/wire_loads.rst
WIRE_JOBS ?= 8

# signoff sim exits 1 while a row is unmet, so its status is kept for the generator, which fails on any other
# status and on a missing or unreadable values.csv.
wires: setup
	rm -f $(WIRE_OUT)/spec/values.csv $(WIRE_OUT).log $(WIRE_OUT).status $(WIRE_OUT).commit
	mkdir -p $(WIRE_OUT)
	git describe --always --dirty > $(WIRE_OUT).commit
	benches="$(WIRE_BENCHES)"; [ -n "$$benches" ] || benches=$$($(BIN)/python doc/wire_loads.py --list-benches) || exit 1; \
	corners="$(WIRE_CORNERS)"; [ -n "$$corners" ] || corners=$$($(BIN)/python doc/wire_loads.py --list-corners) || exit 1; \
	$(SIGNOFF) sim $(CONFIG) $$benches --corner $$corners --at cwire=0.15e-15,0.3e-15 -j $(WIRE_JOBS) --out $(WIRE_OUT) \
		> $(WIRE_OUT).log 2>&1; echo $$? > $(WIRE_OUT).status
	$(BIN)/python doc/wire_loads.py $(WIRE_OUT) --benches "$(WIRE_BENCHES)" --corners "$(WIRE_CORNERS)" --out $(WIRE_DOC)

clean:
	rm -rf build
