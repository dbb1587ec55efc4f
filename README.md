# nibbletree — arithmetic standard cells for IHP SG13G2, as KLayout PCells

Our own 12-track row (5.04 um = 12 x 0.42 um, site 0.48 um), primitive PCells in klayout.db, cells
assembled only from those primitives, every cell checked with the kit's own DRC and LVS, extracted with
Magic and simulated in ngspice at typical and slow corners.

## Use (a fresh machine with the EDA image: KLayout, Magic, ngspice, the IHP kit under $PDK_ROOT)

```sh
make            # installs what the project needs (scripts/setup.sh, idempotent), builds the library, runs every check, writes docs/report.md
make test       # the test suite (what CI runs via .ci/run): the library checks once, then pytest, the demo's
                # route + sign-off (tests/test_demo.py) among the tests, then prints docs/unmet.md;
                # 1549 tests: 30.2 min on 8 cores (clean clone, empty HOME, CI=true, `bash .ci/run` at
                # dac4e3e, 2026-12-17, beside a short second pytest run; 1548 passed, 1 failed: the report
                # table, regenerated in 9552d9f; only it and this line follow); 80.4 min pinned to 2 cores
                # (`taskset -c 0,1`, the other 6 cores busy, at 9e59782 before issue 13: 1417 tests, checks
                # 23 min, pytest 57.5 min)
```

Figures the library does not meet yet stand in ONE list, [docs/unmet.md](docs/unmet.md), printed at the end of
`make test`; `make release` refuses while it holds a row, or when it cannot be read as the list (missing, empty,
no table, a garbled header, separator or row). The list is checked against the spec: `tech/spec.py` names every item
the issues ask for (cells, drives, primitive PCells, views, figures, targets, faults), `verification/spec_items.py`
decides from the tree whether each is built, and `tests/test_spec.py` fails when an unbuilt item has no row or a row
names a built item (`python3 verification/spec_items.py --items` prints every item with its verdict). The gates registered so far (`verification/gates.py`, not
yet every gate of the library) and the tests that prove each fails just past its limit: the table at the end of
[docs/report.md](docs/report.md). Sign-off numbers: `tech/signoff.py`.

Stages (each prints one verdict line per cell; everything generated goes to `build/`, never committed):

| target | what |
|---|---|
| `make setup` | apt/pip packages (poppler-utils, pytest, pytest-xdist, klayout module, matplotlib for the datasheet plots), checks the tools and the kit |
| `make gds` | `cells/build.py`: every cell of the cell table -> `build/gds/*.gds`; `build/arrays.gds` (cells between taps, abutment array) |
| `make drc` | kit `run_drc.py --no_density --antenna` (main + antenna + extra rules, one thread per run) per cell between taps, and on the abutment array; a run in which any deck did not complete fails, whatever the others found |
| `make lvs` | kit `run_lvs.py` per cell against the hand-written CDL in `cdl/`, wrapped in `ALONE_<cell>` whose ports and instance follow the cell table's order (outputs, inputs, VDD, VSS), so a .subckt line in another order fails; the verdict comes from the .lvsdb (its circuit pairs and the error entries of its comparison log), never the exit code |
| `make template` | Ruby template deck (`verification/template/template.drc`): rails, pins on tracks, well edges, site multiple, tap distance |
| `make kitxor` | Activ/GatPoly/Metal1 XOR against every kit cell of the same size: no cell equals a kit cell |
| `make pex` | Magic R+C extraction of each cell between taps |
| `make sim` | ngspice on the extracted netlists, every input vector reached from every other, typ (1.2 V 25 C) and slow (1.08 V 125 C) |
| `make lib` | `characterization/char.py`: ngspice on the extracted netlists, every arc, typ/slow/fast: 7x7 slew x load for every state of a pin pair with at most two sensitizing states and for the first state per sense of the others, whose other states are derived from a 3x2 sub-grid plus two validation points (a state that misses one by more than 5 % gets its own 7x7 grid), in parallel (`NT_JOBS`, default every core; one line per cell) -> `views/lib/nibbletree_*.lib`; the writer splits an input edge's internal energy among the outputs that toggle (OpenSTA adds every toggling output: counted once) and merges `when` states whose tables agree within 5 % (header states both rules and the capacitance/leakage conventions); then `views/lib/libchecks.py sizes`: each corner file holds no more bytes per timing or internal_power group than the kit's file of the same corner (`tech/signoff.py` LIB_BYTES_PER_GROUP_VS_KIT; number lists joined by "," and table rows at column 0: typ 1823.6, slow 1813.9, fast 1826.2 B per group = 0.936 / 0.933 / 0.937 x the kit's, measured by `python3 views/lib/libchecks.py sizes` at 3fe5828, 2026-12-17) and the LEF at most 1 MB; from scratch 88-92 min per corner with 2 workers each, the three corners at once on the shared 8-core machine (`make lib` committed in 6bf8dcb, 2026-12-17) |
| `make conventions` | `docs/conventions.md`: our pin-capacitance and leakage methods applied to the kit's own cells beside its Liberty, and the variant that reproduces the kit's numbers (what a fair comparison divides by); the datasheets quote it |
| `make lef` | `views/lef/make_lef.py`: LEF from the GDS (site, pins, OBS, antenna areas; one line per cell) + tracks |
| `make verilog` | `views/verilog/nibbletree.v` from the cell table and the typ Liberty |
| `make lib CELLS="nt_inv_1 ..."` | only the named cells re-characterized (`characterization/char.py <cells>`, typ/slow/fast, `NT_JOBS` workers) and their groups spliced into the committed Liberty files by `views/lib/make_liberty.py --cells`; every other cell's group kept as committed (with its fingerprint comment), cells in cell-table order, header and templates computed as a full run computes them; checked before any simulation (a name the table does not hold, a committed file without an unnamed cell's group, a kept group whose area or netlist fingerprint is not the current one, another method sha1 stop it naming the cell); then the size figure. The 27 row cells at typ: 10.7 min on 2 workers at load 11-12 (`make lib CELLS=<the 27 row cells>` at typ, 58f5a63, 2026-12-17; full run: 88-92 min per corner) |
| `make lib-check` | full re-characterization; the committed Liberty must equal it (the test suite checks a seeded sample) |
| `make char-bench` | characterization from scratch, time per corner, one random arc per cell re-simulated (worst error, seed) |
| `make libcheck` | independent Liberty check (`verification/libcheck/`, no code shared with `characterization/`): the Liberty read as a user reads it, its own ngspice decks on the extracted netlists; the cells and their pins come from the cell table: per core cell a structure line, decided without simulation (in the Liberty with timing groups, the table's pins, capacitance/rise_capacitance/fall_capacitance > 0 on every input, every output's function equal to the table's with a timing and an internal_power group per input it depends on; a cell failing it is a FAIL and is not simulated); per core cell one seeded pair at an off-grid point, every `when` state: timing, default = worst, sense, `when` coverage, internal power summed over the toggling outputs, pin capacitance, leakage; one line per check, typ/slow/fast |
| `make datasheets` | `docs/datasheets/<cell>.md`: layout, delay plot, ours vs the nearest kit cell at typ and slow; compressors also state their output swing from `docs/compressors.md`; `verification/libcheck/datasheet_figures.py` re-derives every simulated figure of the nt_xor2_1, nt_mux2_1 and nt_nand2_1 pages (typ, slow) with libcheck's own decks, within `DATASHEET_FIGURE_TOL` plus the printing (tests/test_datasheet_figures.py, ~11 ngspice CPU-s, measured with the test at a916644, 2026-12-17) |
| `make report` | `docs/report.md` from the verdicts, with the table of every gate and the tests that fail it just past its limit (`verification/gates.py`) |
| `make unmet` | prints [docs/unmet.md](docs/unmet.md), the one list of figures not yet met (also printed at the end of `make test`) |
| `make release` | `build/release/nibbletree-<version>/`: GDS rebuilt from source, LEF, Liberty, Verilog, CDL, docs, MANIFEST with sha256; **refused while docs/unmet.md holds a row or cannot be read as the list** |
| `make compressors` | `docs/compressors.md`: the 4-2 compressor bench (levels, delay, 1 MHz power, 8-stage chain, kit-cell reference) on extracted netlists, and a datasheet page for each compressor outside the library table (p48, p28, p28r: flagged when not full swing); delay over every single-input change (160 steps per cell and corner); 33 min with NT_JOBS=2 on a shared machine (53 CPU-min; `make compressors` committed in 7faab81, 2026-12-17), not part of `make test`; `verification/libcheck/compressor_figures.py` re-derives nt_c42cfa_1's figures of it independently (tests/test_compressor_figures.py) |
| `make x2published` | `docs/x2_published.md`: the review's 2-XOR-level compressor with its published gates (4 T XORs without feedback, 2 T pass muxes, 44 T) and the cell's first 54 T version as schematics in ngspice, every vector after every other at typ and slow; 309 s with NT_JOBS=2 (`make x2published` at e7af69e, 2026-12-17), not part of `make test` (tests/test_x2_published.py re-runs its first 12 vectors) |
| `make dense` | issue 13's routability at density: every row cell kind with signal pins x10 (230 cells, `demo/dense_block.py`, seed 13) placed at CORE_UTILIZATION 65 (row cells 70.13 % of the core, PLACE_DENSITY 0.80: `tech/signoff.py` DENSE_*) and routed on our ORFS platform in `build/dense/`; passes on 0 violations in the detailed route's own report (5_route_drc.rpt, equal to the route log's last count), >= 200 row cells, >= 65 %; 112 s with 4 threads, 0 violations (`make dense` at 2cde2c6, 2026-12-17, the half-pitch cells; 153 s with 2 threads on the full-pitch cells at baddb86); tests/test_dense_route.py |
| `make demo` | issue 6: 8x8 multiplier + every-cell block through our ORFS platform (built in `build/demo/`), kit DRC (with antenna)/LVS on the merged GDS, 65536 products in Icarus, OpenSTA typ/slow/fast with the SDC, derates, limits and RC of `tech/signoff.py` (read back and compared), critical-path SPICE at each corner, mutations, each multiplier's typ power from fixed-seed vectors (Icarus with the models' delays -> VCD -> OpenSTA `read_vcd`, `tech/signoff.py` POWER_PERIODS/SEED), `docs/multiplier.md`; `C42=<topology>` chooses the compressor (default cfa, the fastest green one; see `demo/demo.mk`) |

## Folders (the flow, left to right)
- `tech/template.py` — the row template, the single source of truth for every number (explained in `docs/template.md`).
- `tech/signoff.py` — the sign-off spec: corners (model section, VDD, temperature, Liberty name), the demo's SDC, derates, the STA's limits, the corner-RC pairing and every numeric gate limit.
- `pcells/` — `gatematrix.py` (layout engine with two column pitches: half, 0.255 um a column, for the row cells, and full, one column per 0.48 um track, for the compressors; `docs/template.md` section 8; a half-pitch cell needs a neighbour at a row end, so the platform puts a tap there), `primitives.py` (primitive recipes), `library.py` (KLayout PCell library "NibbleTree", see `pcells/README.md`).
- `cells/celltable.py` — the cell table (name, function, pins, drive, recipe, nearest kit cell); `cells/build.py` assembles it.
- `cdl/` — hand-written reference netlists, one per cell.
- `verification/` — `drc/`, `lvs/`, `template/`, `kitxor/`, `pex/`, `sim/`, `mutations/` (damaged copies each check must catch); `gates.py`, the registry of the gates registered so far and the tests that prove each fails just past its limit.
- `flow/` — shared paths and helpers, report generator.
- `demo/` — the demonstrator: multiplier generator, ORFS platform sources (`platform/`), runner (`run_demo.py`), critical-path SPICE (`pathsim.py`).
- `tests/` — pytest suite; the files its tests read (hand-written cases, an excerpt of a committed Liberty) are in `tests/cases/`.

- `compressors/` — the 4-2 compressors: logic readings (`logic.py`, proven on all 32 vectors), recipes, rows, the bench (`bench.py`).

## The 4-2 compressors (issue 4; numbers in `docs/compressors.md`)

| cell | form | T | in the library | note |
|---|---|---|---|---|
| `nt_c42cfa_1` | two cascaded mirror full adders | 56 | yes (demo default, fastest) | |
| `nt_c42xm3_1` | XOR/XNOR + MUX, 3 XOR levels | 60 | yes | static XOR2 levels (6 T pass pairs regenerated too slowly at slow) |
| `nt_c42x2_1` | *Analysis and Design of High Speed 4-2 Compressor in CMOS Technology for High Speed Multipliers*, section 3, equations (2)-(4), 2 XOR levels | 62 | yes | level 1 pass XOR/XNOR pairs with feedback, level 2 static, muxes restored: that paper's non-full-swing gates (section 3, Fig. 10) fail at typ and at slow even as a schematic (docs/x2_published.md: 921 and 946 of 1025 vectors) |
| `nt_c42p48_1` | the 28 T pass-logic form without inverters, made full swing | 48 | green in every check, no Liberty | its C/CO are TG muxes straight from the inputs: at slow input slews their output transition falls as the load grows (X3->CO at 1.5 ns: 1.492 -> 1.461 ns from 0.5 to 80 fF, physical; `python3 characterization/monotone.py nt_c42p48_1`, recorded in 419c660, 2026-12-16), which the Liberty check (grows with load) rejects, so it is not offered to the placer |
| `nt_c42p28_1` | the 28 T pass-logic form as published in *Low Power CMOS Pass Logic 4-2 Compressor for High-Speed Multiplication*, section IV, Fig. 6 | 28 | no: **flagged** | 2 T pass muxes pass weak levels (C 0.77 V for a 1 at typ); kept as the measured reference |
| `nt_c42p28r_1` | p28 + restoring inverters | 36 | no | red at slow (chained 6 T pairs) |

Every row meets X1+X2+X3+X4+Cin = Sum + 2(Carry+Cout) with Cout independent of Cin on its Verilog model (all 32
vectors); the four green ones (cfa, xm3, x2, p48) also on the extracted netlist at typ and slow (`verification/sim/run_sim.py`,
every vector after every other: `make sim` for the library, tests/test_compressors.py for p48; `make compressors`:
levels and Cout at every Cin toggle).

Adding a cell: a row in `cells/celltable.py` (with a recipe from `pcells/primitives.py`) plus its hand CDL in `cdl/`.

## Notes
- Tools are used where the image installs them (KLayout 0.30, Magic 8.3, ngspice 45, `$PYTHON_EXE` for the kit's runners); `make setup` fails with a clear message when one is missing.
- Magic's capacitance values depend on its version (8.3.629 here).
- One thread per ngspice run: every runner copies `build/ngspice/spiceinit` (`flow/common.py` NGSPICE_INIT: the kit's
  .spiceinit plus `set num_threads=1`) as its `.spiceinit`. OMP_NUM_THREADS alone does not hold: ngspice 45 sets two
  OpenMP threads when `num_threads` is unset (tests/test_ngspice_threads.py reads a run's own thread count).
