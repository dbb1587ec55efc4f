# Library views (issue 5)

Everything here is generated; the generators live next to their outputs. Make lines: `views/views.mk`.

| file | generator | from |
|---|---|---|
| `lef/nibbletree.lef` | `lef/make_lef.py` | the GDS: SIZE = prBoundary; pins = Metal1 (8/2) and Metal2 (10/2) pin shapes, named after the labelled net they sit on (klayout.db LayoutToNetlist); OBS = the rest of Metal1/Metal2; ANTENNAGATEAREA = GatPoly&Activ on the pin's net, ANTENNADIFFAREA = Activ minus gates on the pin's net; SITE from `tech/template.py`; CLASS CORE / CORE WELLTAP (tap) / CORE SPACER (fill) / CORE (ties, as the kit) |
| `lef/make_tracks.tcl`, `lef/tracks.info` | `lef/make_lef.py` | template: y pitch 0.42 (Metal1/3/5 tracks), x pitch 0.48 (Metal2/4, = site), offsets 0 |
| `lib/nibbletree_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` | `lib/make_liberty.py` | `characterization/char.py` results (build/char) |
| `verilog/nibbletree.v` | `verilog/make_verilog.py` | cell-table functions + typ Liberty delays (ps) at 0.08 ns / 5 fF |

## Characterization (`characterization/`)
* Netlist: Magic R+C extraction of `ALONE_<cell>` (the cell between two taps), ports in Magic's order.
* Arcs (`boolexpr.arcs`): every input/output pair and every state of the side inputs in which toggling
  the input toggles the output (the sensitizing states), with its unateness. An input with more than
  one sensitizing state gets one `when` arc per state plus a default arc (worst of the states,
  `non_unate` when the senses differ); conditional internal power likewise (default = mean).
* One ngspice process per arc: one copy of the cell with its own VDD source, one .tran per (input
  slew, output load) point (load and ramp changed with `alter`), linear input ramp (20-80 % = table
  slew) rising then falling; other outputs 1 fF. Jobs run in a process pool (`NT_JOBS`, default
  every core), longest first; one line per cell as it finishes.
  `.option method=gear reltol=1e-5 trtol=1` (within 1 % of a 0.5 ps fixed-step reference).
* Grids: slews 0.01 ... 1.5 ns; loads 0.5 ... 80 fF times the drive label.
* Internal energy (pJ): VDD energy over the edge, leakage taken off, minus C_load*VDD^2 on every rising
  output; the Liberty writer splits it equally among the outputs that toggle with that edge (OpenSTA adds
  the internal power of every toggling output: the event counts once; before this the whole cell energy
  stood in each toggling output's table, x1.65-x2.0 too much for ha, fa, fapass and the compressors).
  Input capacitance: charge into the pin over a full edge / VDD at the smallest load.
* `when` groups: states of one input/output pair whose tables agree within 5 % (every number; the
  derivation's VAL_TOL) share one group, `when` = the OR of the states (timing tables: their max; power:
  their mean); the default arc stays the worst (timing) / mean (power) of all states. Tables take
  index_1/index_2 from their template.
  Leakage: one transient per cell (one copy per input state) to 1 ms, mean supply current over 0.9-1 ms, checked settled against 90-100 us.
* Thresholds and units as the kit Liberty (50 % delay, 20-80 % slew, 1ns/1pF/1pW/1uA).
* ngspice runs with `OMP_WAIT_POLICY=passive OMP_NUM_THREADS=1`: its OpenMP threads otherwise spin
  and parallel runs get 10-40x slower.

## Run times (8 cores, machine shared with other jobs, load 15-50)
* `make lib` from scratch: typ 324-358 s, slow 379-435 s, fast 397-398 s (150-154 ngspice processes
  per corner, ~80 CPU-minutes in all): too long for every CI run, so the suite re-characterizes a
  seeded sample of two small cells at every corner and `make lib-check` does the whole library.
* `make char-bench`: the same from scratch plus one random arc per cell re-simulated per corner;
  prints time per corner and the worst table-vs-resim error (3.3 %, all 63 within 10 %, in a run with seed 32201148, before the seed was fixed).
* tests/test_liberty.py + tests/test_views.py on a finished build: 52 s on 8 workers.

## Checks (`views/checks.py`, `characterization/resim.py`, tests/test_views.py, tests/test_liberty.py)
* LEF pins vs layout pins per net and layer (XOR), pins+OBS = layout metal, SIZE, CLASS, SITE.
* Verilog models: truth table in iverilog over every vector vs the cell table, and vs the exhaustive
  extracted-netlist simulation (`run_sim.simulate` with the model's truth table as function).
* One random arc per cell (fixed seed 1, printed; `NT_RESIM_SEED` or `--seed` chooses another) re-simulated at an off-grid
  point; cell_rise/fall and transitions within 10 % of the bilinear table interpolation.
* OpenSTA reads each corner and times a netlist; Yosys/abc maps a design (checked equivalent in
  iverilog); OpenROAD places a block on `NibbleSite`; committed files equal regenerated ones.

## Independent check (`verification/libcheck/`, `make libcheck`, tests/test_libcheck.py)
The Liberty read as a library user reads it, against ngspice runs that share no code with
`characterization/`: its own Liberty parser and Boolean evaluator for `function`/`when` (`lcread.py`),
its own decks on `build/pex/<cell>/<cell>_pex.spice` built from the Liberty header alone (thresholds,
slew derate, units, `nom_voltage`, `nom_temperature`, the model section named in the header comment)
(`lcsim.py`), and a judge that is a pure function of the parsed Liberty and the simulation dicts
(`lcjudge.py`), so damaged copies are judged against one real simulation.
* Sample (seed printed; `--seed`, `NT_LIBCHECK_SEED`, default 1): every core cell, one (input, output)
  pair, one (slew, load) strictly between grid points. Every side state of the pair (sensitizing states
  from `function` and every state of every `when`) is simulated, input rising then falling, the same
  load on every output: each `when` group's four tables vs its states, the default vs the worst state,
  `timing_sense` vs the direction the output moved, internal energy (VDD charge x VDD, DC leakage of
  the state after the edge off, C_load*VDD^2 per rising output off) vs the SUM over the toggling outputs
  of their `internal_power` table; the pair's input: charge over a full edge / VDD at the smallest load,
  every sensitizing state of every arc x every grid slew, each from the DC operating point, vs
  rise/fall_capacitance (mean), the ranges (min/max) and `capacitance` (their mean); every input state's
  DC supply power vs its `leakage_power` group and `cell_leakage_power` (mean). `when` coverage: every
  pair's groups hold in sensitizing states only and cover all of them.
* Charges and energies come from the solver's own integrators (a 1 F capacitor fed a copy of the
  source current): exact at any step, so the capacitance runs can take long steps.
* Limits (tech/signoff.py `LIBCHECK_*`, relative to the simulation, 9 digits): timing 8 %, internal power
  10 % (denominator at least 0.25 x C_in*VDD^2: internal energies cross zero), capacitance 5 %, leakage 2 %.
* Cost (seed 1, NT_JOBS=2, shared machine at load ~20): ngspice 140 / 124 / 131 CPU-s at typ / slow / fast
  (~400 CPU-s, 75-81 s wall per corner), two thirds of it the three compressors' capacitance runs (16
  states x 7 slews, each from its DC point); tests/test_libcheck.py runs one test per corner and cell.

## Fixed: nt_fapass S fall (was the one red line of the table-structure check)
With the 6 T pass-XOR pairs (fa_pass22), S of nt_fapass_1/2 had a fall_transition that *fell* with
load up to ~20 fF (0.156 ... 0.085 ... 0.193 ns, typ): the second pair's nMOS passed CI=1 to s2n only
to VDD - Vtn (~0.6 V) and s2 was pulled down by its keeper alone (picture of the old waveforms:
`docs/img/fapass_s_fall.png`). The cell was redesigned (fa_pass24: transmission-gate XOR and sum mux,
no keepers, 24/28 T); `characterization/monotone.py` showed every S and CO arc increasing with load at
typ and slow, and tests/test_liberty_table.py (delay and transition grow with load, from the committed
Liberty) joined the suite.
