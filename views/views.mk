# views.mk - characterization and library views (included by the top Makefile: `include views/views.mk`)
# Uses PY, GDS, BUILD from the Makefile. Outputs committed: views/lef/*, views/lib/*.lib, views/verilog/*.v
.PHONY: char lib lef verilog views resim libcheck test-views lib-check char-bench datasheets

NT_JOBS ?= $(shell nproc)
export NT_JOBS
char: pex                   ## ngspice characterization of every cell on its R+C netlist (typ, slow, fast) -> build/char; NT_JOBS=n workers
	$(PY) characterization/char.py
# make lib CELLS="nt_inv_1 nt_nand2_1": only the named cells characterized (every corner), their groups spliced into
# the committed files, every other group kept as committed (make_liberty.py --cells); the committed files are
# checked before any simulation (--preflight)
lib: $(if $(CELLS),pex,char) ## Liberty per corner -> views/lib/nibbletree_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib, then its size figure (bytes per group vs the kit's); CELLS="..." re-characterizes only those
	$(if $(CELLS),$(PY) views/lib/make_liberty.py --preflight --cells "$(CELLS)")
	$(if $(CELLS),$(PY) characterization/char.py $(CELLS))
	$(PY) views/lib/make_liberty.py $(if $(CELLS),--cells "$(CELLS)")
	$(PY) views/lib/libchecks.py sizes
lef: $(GDS)                 ## LEF from the layout -> views/lef/nibbletree.lef, make_tracks.tcl, tracks.info, then its size figure
	$(PY) views/lef/make_lef.py $(GDS) views/lef/nibbletree.lef
	$(PY) views/lib/libchecks.py sizes
verilog:                    ## Verilog models (delays from the committed typ Liberty) -> views/verilog/nibbletree.v
	$(PY) views/verilog/make_verilog.py
views: lef lib              ## every view, then the Verilog from the new typ Liberty
	$(PY) views/verilog/make_verilog.py
resim: pex                  ## one random arc per cell re-simulated against the committed Liberty (prints its seed)
	$(PY) characterization/resim.py --corner typ
libcheck: pex               ## independent Liberty check (verification/libcheck) of typ, slow, fast: one line per check, exit 1 on any FAIL
	@rc=0; for c in typ slow fast; do $(PY) verification/libcheck/libcheck.py --corner $$c || rc=1; done; exit $$rc
test-views:                 ## the view tests alone
	$(PY) -m pytest -q -n $(shell nproc) -s tests/test_views.py tests/test_liberty.py
lib-check: pex             ## full re-characterization into build/, committed Liberty must equal it (minutes)
	$(PY) characterization/char.py
	$(PY) views/lib/make_liberty.py --check --out $(BUILD)/lib-check
char-bench: pex             ## characterization benchmark: whole library from scratch, time per corner, worst table-vs-resim error
	$(PY) characterization/bench.py
datasheets:                 ## docs/datasheets/<cell>.md: layout, delay plot, ours vs the nearest kit cell (typ, slow)
	$(PY) docs/make_pictures.py $(BUILD)
	$(PY) flow/datasheets.py
