# demo.mk - the demonstrator (issue 6), included by the top Makefile. Everything it builds goes to
# $(BUILD)/demo/ (views of a pending compressor, ORFS platform, routed block, sign-off), never committed.
# make demo [C42=x2|xm3|cfa|p48|p28|p28r] [DEMO_THREADS=3] [DEMO_STAGES=fit,views,...,doc] (stages: demo/run_demo.py)
# Cost with the default cfa (Liberty committed), DEMO_THREADS=3 on the shared 8-core machine (load ~16):
# fit..mutations (route + sign-off, what CI runs) 386 s (ORFS 153 s, kit DRC with --antenna 67 s, OpenSTA at
# typ/slow/fast 2 s, path SPICE at the three corners 64 s, mutations incl. a second kit DRC 75 s); all stages
# 841 s = 14 min (mulonly 79 s, others 232 s, reference 143 s); the vector-based power (1000 periods of
# Icarus + OpenSTA per multiplier, demo/timing.py vector_power) adds 5 s to mulonly and to each column of others, 4 s
# to doc (the kit reference's column, timed there; measured at load ~5, 2 threads). The default
# compressor (cfa) is in the library with its committed Liberty; a pending one (C42=p28r, p28) is characterized
# first: 30-90 min per corner here. CI runs tests/test_demo.py (fit..mutations) and tests/test_demo_units.py.
.PHONY: demo demo-doc
DEMO_THREADS ?= 3
demo:                       ## multiplier + every-cell wrapper, our ORFS platform, P&R, DRC/LVS, 65536 products, STA, path SPICE
	$(PY) demo/run_demo.py $(if $(C42),--compressor $(C42)) --threads $(DEMO_THREADS) $(if $(DEMO_STAGES),--stages $(DEMO_STAGES))

# make dense [DENSE_THREADS=2]: issue 13's pin access at density. A block of every row cell kind (demo/dense_block.py,
# fixed seed) placed at tech/signoff.py DENSE_UTILIZATION (CORE_UTILIZATION 65) and routed by ORFS on the demo's
# platform in $(BUILD)/dense/; one line per stage, then one verdict line (0 violations in the detailed route's own
# report, >= DENSE_CELLS_MIN row cells, >= 65 % of the core). CI runs it in tests/test_dense_route.py.
.PHONY: dense
DENSE_THREADS ?= 2
dense:                      ## 200+ row cells placed at 65 % and routed on our ORFS platform, 0 routing DRC violations
	$(PY) demo/dense_block.py --threads $(DENSE_THREADS) --out $(BUILD)/dense
