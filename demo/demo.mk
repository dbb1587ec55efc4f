# demo.mk - the demonstrator (issue 6), included by the top Makefile. Everything it builds goes to
# $(BUILD)/demo/ (views of a pending compressor, ORFS platform, routed block, sign-off), never committed.
# make demo [C42=x2|xm3|cfa|p28|p28r] [DEMO_THREADS=3] [DEMO_STAGES=fit,views,...,doc] (stages: demo/run_demo.py)
# Cost measured on the shared 8-core machine, compressor views cached: all stages 28 min wall (3 ORFS threads);
# fit..mutations (route + sign-off) 15 min, or 17 min pinned to 2 cores (taskset, 2 threads). The default
# compressor (cfa) is in the library with its committed Liberty; a pending one (C42=p28r, p28) is characterized
# first: 30-90 min per corner here. CI runs tests/test_demo.py (fit..mutations) and tests/test_demo_units.py.
.PHONY: demo demo-doc
DEMO_THREADS ?= 3
demo:                       ## multiplier + every-cell wrapper, our ORFS platform, P&R, DRC/LVS, 65536 products, STA, path SPICE
	$(PY) demo/run_demo.py $(if $(C42),--compressor $(C42)) --threads $(DEMO_THREADS) $(if $(DEMO_STAGES),--stages $(DEMO_STAGES))
