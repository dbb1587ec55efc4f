# nibbletree: tech/template -> pcells -> cells -> verification -> characterization -> views -> demo
# Every stage prints one verdict line per cell; generated files go to build/ (never committed).
PY      ?= python3
KITPY   ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD   ?= build
GDS      = $(BUILD)/gds/nibbletree.gds
ARRAYS   = $(BUILD)/arrays.gds
export NT_BUILD = $(abspath $(BUILD))

.PHONY: all setup gds drc lvs template pex sim kitxor checks report compare conventions compressors x2published test mutations release unmet clean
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

conventions:                ## docs/conventions.md: our pin-capacitance and leakage methods vs the kit's, measured on the kit's schematic cells and on ours (typ, slow; needs make pex; one ngspice at a time)
	$(PY) flow/conventions.py

compressors:                ## docs/compressors.md: the 4-2 compressor bench on extracted netlists (levels, delay, power, chain, kit reference; minutes, not in make test)
	$(PY) compressors/bench.py

x2published:                ## docs/x2_published.md: the review's 2-XOR-level compressor with its published non-full-swing gates, a schematic in ngspice, every vector after every other at typ and slow (NT_JOBS runs at once; minutes, not in make test)
	$(PY) compressors/x2_published.py

# Cores are shared, never multiplied: `make checks` runs CHECK_PAR stages at once (3, fewer on a smaller
# machine) with CORES/CHECK_PAR workers each; pytest runs XDIST workers (each with NT_JOBS=1, see
# tests/conftest.py) beside the demo test's DEMO_THREADS.
CORES        := $(shell nproc)
CHECK_PAR    ?= $(shell n=$(CORES); [ $$n -gt 3 ] && n=3; echo $$n)
DEMO_THREADS ?= $(shell n=$(CORES); t=$$((n / 2)); [ $$t -gt 3 ] && t=3; [ $$t -lt 1 ] && t=1; echo $$t)
XDIST        ?= $(shell echo $$(( $(CORES) - $(DEMO_THREADS) + 1 )))
CHECK_JOBS   ?= $(shell echo $$(( $(CORES) / $(CHECK_PAR) )))
TESTBUILD ?= $(BUILD)/test
test:                       ## everything CI runs: the library checks once (stages in parallel), the test suite, then the unmet list
	rm -rf $(TESTBUILD) && mkdir -p $(TESTBUILD)
	@echo "test: make checks into $(TESTBUILD) on $(CORES) cores ($(CHECK_PAR) stages x $(CHECK_JOBS) workers; log: $(TESTBUILD)/checks.log)"
	NT_JOBS=$(CHECK_JOBS) $(MAKE) -s -j$(CHECK_PAR) checks BUILD=$(TESTBUILD) > $(TESTBUILD)/checks.log 2>&1; echo $$? > $(TESTBUILD)/checks.rc
	@grep -E "^(drc|lvs|template|kitxor|pex|sim)[:a-z_ ]*[0-9]+/[0-9]+" $(TESTBUILD)/checks.log || true
	@echo "test: pytest with $(XDIST) workers, the demo with $(DEMO_THREADS) threads"
	NT_TEST_BUILD=$(abspath $(TESTBUILD)) NT_DEMO_THREADS=$(DEMO_THREADS) $(PY) -m pytest -q -n $(XDIST) --durations=25 tests; \
	  rc=$$?; $(PY) flow/unmet.py; exit $$rc

unmet:                      ## print docs/unmet.md, the one list of figures not yet met
	$(PY) flow/unmet.py

release:                    ## build/release/nibbletree-<version>/: GDS rebuilt from source, views, CDL, docs; refused while docs/unmet.md holds a row
	$(PY) flow/release.py --out $(BUILD)/release

clean:
	rm -rf $(BUILD)

include views/views.mk
include demo/demo.mk
