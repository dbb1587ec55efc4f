# demo.mk - the demonstrator (issue 6), included by the top Makefile. Everything it builds goes to
# $(BUILD)/demo/ (views of a pending compressor, ORFS platform, routed block, sign-off), never committed.
# make demo [C42=x2|xm3|cfa|p48|p28|p28r] [DEMO_THREADS=3] [DEMO_STAGES=fit,views,...,doc] (stages: demo/run_demo.py)
# Cost with the default cfa (Liberty committed), shared machine: fit..mutations (route + sign-off, what CI runs)
# 6.2 min pinned to 2 cores (taskset -c 0,1, DEMO_THREADS=2: ORFS 201 s, kit DRC 54 s, path SPICE 76 s);
# all stages (the multiplier alone with every library compressor: mulonly + others, and the stock-ORFS reference)
# 11 min + 4 min (others) on 8 cores from a clean clone. The default
# compressor (cfa) is in the library with its committed Liberty; a pending one (C42=p28r, p28) is characterized
# first: 30-90 min per corner here. CI runs tests/test_demo.py (fit..mutations) and tests/test_demo_units.py.
.PHONY: demo demo-doc
DEMO_THREADS ?= 3
demo:                       ## multiplier + every-cell wrapper, our ORFS platform, P&R, DRC/LVS, 65536 products, STA, path SPICE
	$(PY) demo/run_demo.py $(if $(C42),--compressor $(C42)) --threads $(DEMO_THREADS) $(if $(DEMO_STAGES),--stages $(DEMO_STAGES))
