# nibbletree: tech/template -> pcells -> cells -> verification -> characterization -> views -> demo
# Every stage prints one verdict line per cell; generated files go to build/ (never committed).
PY      ?= python3
KITPY   ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD   ?= build
GDS      = $(BUILD)/gds/nibbletree.gds
ARRAYS   = $(BUILD)/arrays.gds
export NT_BUILD = $(abspath $(BUILD))

.PHONY: all setup gds drc lvs template pex sim kitxor checks report compare compressors test mutations clean
all: setup checks report

setup:                      ## install everything the project needs (idempotent)
	bash scripts/setup.sh

gds: $(GDS) $(ARRAYS)
$(GDS): $(wildcard tech/*.py pcells/*.py cells/*.py compressors/*.py)
	$(PY) cells/build.py $(BUILD)/gds
$(ARRAYS): $(GDS) verification/drc/arrays.py
	$(PY) verification/drc/arrays.py $(GDS) $@

drc: gds                    ## kit DRC (--no_density) per cell between taps + abutment array
	$(PY) verification/drc/run_drc.py $(ARRAYS)
lvs: gds                    ## kit LVS per cell against the hand CDL
	$(PY) verification/lvs/run_lvs.py $(ARRAYS)

pex: gds                    ## Magic R+C extraction of each cell between taps
	$(PY) verification/pex/run_pex.py $(ARRAYS)
sim: pex                    ## ngspice functional check on the extracted netlists (typ + slow)
	$(PY) verification/sim/run_sim.py

template: gds               ## row-template deck per cell (R1-R4) + tap distance in the array (R5)
	$(PY) verification/template/run_template.py $(GDS) $(ARRAYS)
kitxor: $(GDS)              ## no cell is a copy of a sg13g2_stdcell cell (Activ/GatPoly/Metal1 XOR)
	$(PY) verification/kitxor/run_kitxor.py $(GDS)

checks: drc lvs template kitxor pex sim

report:                     ## docs/report.md from the verdicts
	$(PY) flow/report.py

compare:                    ## docs/cells_vs_kit.md: area and transistors of each cell beside the nearest kit cell
	$(PY) flow/compare_kit.py

compressors:                ## docs/compressors.md: the 4-2 compressor bench on extracted netlists (levels, delay, power, chain, kit reference; minutes, not in make test)
	$(PY) compressors/bench.py

TESTBUILD ?= $(BUILD)/test
test:                       ## everything CI runs: the library checks once (stages in parallel), then the test suite on them
	rm -rf $(TESTBUILD) && mkdir -p $(TESTBUILD)
	@echo "test: make checks into $(TESTBUILD) (log: $(TESTBUILD)/checks.log)"
	$(MAKE) -s -j3 checks BUILD=$(TESTBUILD) > $(TESTBUILD)/checks.log 2>&1; echo $$? > $(TESTBUILD)/checks.rc
	@grep -E "^(drc|lvs|template|kitxor|pex|sim)[:a-z_ ]*[0-9]+/[0-9]+" $(TESTBUILD)/checks.log || true
	NT_TEST_BUILD=$(abspath $(TESTBUILD)) $(PY) -m pytest -q -n $(shell nproc) --durations=25 tests

clean:
	rm -rf $(BUILD)

include views/views.mk
include demo/demo.mk
