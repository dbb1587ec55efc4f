# Figures not yet met

The ONE list of what the spec asks for and the library does not meet or hold yet. `make test` prints it after the
test suite, and `make release` refuses while it holds a row. A row leaves this list only when what it names is built
and the check it names passes.

The spec is the project's issues and the library's stated scope; tech/spec.py lists its items (cells and drives,
primitive PCells, every view of every cell, the demonstrator's figures, the shuttle items, the later-work cells,
the checks and faults the issues name, the width and speed targets), each with a detector in
verification/spec_items.py that decides from the tree whether it is built. tests/test_spec.py fails when an item
that is not built has no row here, and when a row names an item that is built: a row whose figure ends in a list
(`label: part, part`) names exactly the parts not built, re-derived on every run, and rows stand grouped in the
order cells, primitives, views, platform, demonstrator, shuttle, later-work cells, checks, figures. Checks that
still pass what they could not check are rows here too (the `checks` rows). tests/test_unmet.py re-measures the
Liberty sizes, tests/test_spec.py the widths and bench ratios, so that a stale number is caught. `not built` was
read with `python3 verification/spec_items.py` on the tree of 88deec0 (2026-12-17).

| figure | goal | measured | where measured | why |
|---|---|---|---|---|
| NAND3 x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | NAND3 x1: a row cell from our primitives on the half-pitch engine, Y = !(A&B&C) (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !(A&B&C) at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| NAND4 x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | NAND4 x1: a row cell from our primitives on the half-pitch engine, Y = !(A&B&C&D) (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !(A&B&C&D) at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| NOR3 x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | NOR3 x1: a row cell from our primitives on the half-pitch engine, Y = !(A+B+C) (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !(A+B+C) at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| NOR4 x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | NOR4 x1: a row cell from our primitives on the half-pitch engine, Y = !(A+B+C+D) (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !(A+B+C+D) at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| AND3 x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | AND3 x1: a row cell from our primitives on the half-pitch engine, Y = A&B&C (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes A&B&C at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| OR2 x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | OR2 x1: a row cell from our primitives on the half-pitch engine, Y = A+B (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes A+B at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| OR3 x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | OR3 x1: a row cell from our primitives on the half-pitch engine, Y = A+B+C (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes A+B+C at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| AOI21 x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | AOI21 x1: a row cell from our primitives on the half-pitch engine, Y = !((A1&A2)+B1) (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !((A1&A2)+B1) at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| OAI21 x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | OAI21 x1: a row cell from our primitives on the half-pitch engine, Y = !((A1+A2)&B1) (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !((A1+A2)&B1) at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| AOI22 x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | AOI22 x1: a row cell from our primitives on the half-pitch engine, Y = !((A1&A2)+(B1&B2)) (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !((A1&A2)+(B1&B2)) at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| OAI22 x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | OAI22 x1: a row cell from our primitives on the half-pitch engine, Y = !((A1+A2)&(B1+B2)) (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !((A1+A2)&(B1+B2)) at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| AOI211 x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | AOI211 x1: a row cell from our primitives on the half-pitch engine, Y = !((A1&A2)+B1+C1) (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !((A1&A2)+B1+C1) at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| NAND2B x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | NAND2B x1: a row cell from our primitives on the half-pitch engine, Y = !(!A_N&B) (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !(!A_N&B) at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| NOR2B x1: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | NOR2B x1: a row cell from our primitives on the half-pitch engine, Y = !(A+!B_N) (Liberty notation) at drive 1, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !(A+!B_N) at drive 1 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| AOI21 x2: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | AOI21 x2: a row cell from our primitives on the half-pitch engine, Y = !((A1&A2)+B1) (Liberty notation) at drive 2, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !((A1&A2)+B1) at drive 2 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| OAI21 x2: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | OAI21 x2: a row cell from our primitives on the half-pitch engine, Y = !((A1+A2)&B1) (Liberty notation) at drive 2, with a hand CDL, sizing reasoning in its row, every library check green, and its views (LEF, Liberty typ/slow/fast with internal power counted once, Verilog, a datasheet beside the kit cell of the same function) (issue 17) | not built: no row of the cell table computes !((A1+A2)&B1) at drive 2 | cells/celltable.py, cdl/, views/, docs/datasheets/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; tests/test_spec.py re-derives it) | issue 17 is open and depends on the half-pitch row cells (issue 13), the engine the new cells are to be drawn on; ABC falls back to nand2/nor2 chains on our library until they exist |
| block benchmark: make blocks, docs/blocks.md | `make blocks` synthesizes and routes a few combinational blocks the project writes (e.g. a 16-bit adder, a 4x4 multiplier, an 8-bit comparator, an ALU slice) with ABC on our library and on the kit's; docs/blocks.md from a run of it: area, delay, power ours/kit, cell counts per type, with and without the new cells (issue 17) | not built: no `make blocks` target, no docs/blocks.md | Makefile and its includes, docs/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17) | issue 17 is open; the benchmark judges the complex gates, which are not built yet |
| primitive kinds as KLayout PCells in the NibbleTree library: 6T pass XOR/XNOR pair, pass-gate MUX2 | all six primitive kinds as PCells of the KLayout library NibbleTree: lv MOS stack, transmission gate, 6T pass XOR/XNOR pair, static XOR2/XNOR2, pass-gate MUX2, well and substrate tap, parameters as strings with the clear errors they have today (issues 2, 16) | not built: the library registers Inverter, MosStack, StaticXor2, SubTap, TGate, Tap, WellTap | pcells/library.py as registered in KLayout (`python3 verification/spec_items.py` on 735114a, 2026-12-17) | the 6T pair and the MUX2 exist as recipes (pcells/primitives.py xor_pair6, mux2_pass) that the cells use, but were never declared as PCells; issue 16 is open |
| every library cell as a KLayout PCell: a PCell per cell family, GUI test under Xvfb with the XOR against the built cells, screenshot in docs/img | every library cell of the cell table as a PCell whose drive (where the family has several) is a parameter, drawn by the same recipe the build uses; a test under Xvfb places one instance of every PCell in the real KLayout GUI, checks the geometry equals the built cells by XOR and saves a small PNG in docs/img/ (issue 16) | not built: 1 of 18 cell families has a PCell (Tap, = nt_tap); no GUI test, no screenshot | pcells/library.py as registered, tests/, docs/img/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17) | issue 16 is open: a designer who opens KLayout cannot put down nt_fa_1 or a compressor |
| nt_c42p48_1: LEF, Verilog | committed views of nt_c42p48_1, as for every cell (issue 5; issue 14 names every compressor): LEF, Verilog | not built: views/lib/*.lib, views/lef/nibbletree.lef and views/verilog/nibbletree.v hold no nt_c42p48_1 (its hand CDL and datasheet are committed) | views/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17) | its Liberty is held back (see its Liberty row below), and `make lef`/`make verilog` write the library table's cells only, so a cell outside the table gets no committed LEF or Verilog (the demo generates them at run time into build/) |
| nt_c42p28_1: Liberty typ, Liberty slow, Liberty fast, LEF, Verilog | committed views of nt_c42p28_1, as for every cell (issue 5; issue 14 names every compressor): Liberty typ, Liberty slow, Liberty fast, LEF, Verilog | not built: views/lib/*.lib, views/lef/nibbletree.lef and views/verilog/nibbletree.v hold no nt_c42p28_1 (its hand CDL and datasheet are committed) | views/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17) | not full swing (see its output-swing row below), so it stays out of the library table; `make lib`, `make lef` and `make verilog` write the table's cells only (the demo characterizes it at run time into build/) |
| nt_c42p28r_1: Liberty typ, Liberty slow, Liberty fast, LEF, Verilog | committed views of nt_c42p28r_1, as for every cell (issue 5; issue 14 names every compressor): Liberty typ, Liberty slow, Liberty fast, LEF, Verilog | not built: views/lib/*.lib, views/lef/nibbletree.lef and views/verilog/nibbletree.v hold no nt_c42p28r_1 (its hand CDL and datasheet are committed) | views/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17) | red at the slow corner (see its row below), so it stays out of the library table; `make lib`, `make lef` and `make verilog` write the table's cells only |
| library for a user's block: make platform, make demo uses make platform, README section "Use it in your block", a Python package installed editable, no module edits the import path, the release holds the platform and the KLayout library | `make platform` writes a complete ORFS platform folder under build/platform/ (config.mk, LEF, Liberty corners, GDS, CDL, tracks, PDN, tap/fill/tie settings) that the demo uses exactly; README's "Use it in your block" section; the code an importable package installed editable by the setup command, ordinary imports, no module editing the import path; `make release` also packs the platform and the KLayout library (issue 16) | not built: no `make platform` (the platform exists only inside `make demo`'s build folder, demo/make_platform.sh), no README section, no package, 76 tracked Python files touch the import path, flow/release.py packs lef, lib, verilog, cdl, docs, datasheets, pictures | Makefile, README.md, scripts/setup.sh, flow/release.py, git ls-files (`python3 verification/spec_items.py` on 88deec0, 2026-12-17) | issue 16 is open |
| demonstrator fault as the spec words it: two compressor inputs swapped, caught by the 65536 check | one compressor instance in the generated netlist replaced by one with two inputs swapped makes the 65536-product check fail (issue 6) | X4/CI swapped: 65536 passed, 0 failed of 65536 products (weight-1 inputs); the demo swaps S and C instead (37888 products wrong, caught) | docs/multiplier.md's mutations row (`make demo`, committed in 3f174a3, 2026-12-17); tests/test_gen_multiplier.py::test_swapped_inputs_are_invisible_but_swapped_weights_are_caught | the fault cannot exist as worded: all five inputs of a 4-2 compressor weigh 1 (X1+X2+X3+X4+CI = S + 2(C+CO)), so no input swap changes a product; the issue's owner may restate the line (two outputs of different weight swapped is what the demo catches) |
| antenna-diode cell (dantenna): cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet, LEF CLASS CORE ANTENNACELL, ORFS platform uses it | an antenna-diode cell of ours around the kit's dantenna device, drawn by our primitives on our template (Activ, Cont, Metal1, the recognition layer the kit's LVS expects), with a hand CDL (`dantenna` line), LEF CLASS CORE ANTENNACELL with ANTENNADIFFAREA, Liberty and Verilog views, every library check green; our ORFS platform declares it so that antenna repair inserts it where a net needs one (issues 7, 15) | not built: no row of the cell table has a dantenna device in its CDL; no ANTENNACELL MACRO | cells/celltable.py, cdl/, views/, demo/platform/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17) | issue 15 is open (issue 7 was blocked on the demonstrator, which now exists) |
| shuttle readiness: make shuttle, chip sized for density, seal ring (framed top), fill, named top (FMD_QNC_), metadata.json, density DRC target, precheck, LVS on the filled chip, docs/shuttle.md, limits in tech/signoff.py, in CI | `make shuttle` takes the routed demonstrator into a chip of the size the density rules need, adds the kit's seal ring (the framed top), runs the kit's fill unattended, names the single top cell FMD_QNC_... (the file's name too), writes metadata.json with the registered width and height and the GDS under build/ only; a target runs the kit's run_drc.py with density, antenna and the extra rules (no --no_density) and the precheck set, zero errors parsed from the reports, and the kit's LVS on the filled chip; docs/shuttle.md gives densities with limits, antenna result, run times and a picture; tech/signoff.py holds chip size, name prefix and density limits; CI runs it in the 60-minute budget (issues 7, 15) | not built: no `make shuttle` or `make signoff` target, no docs/shuttle.md, no shuttle limits in tech/signoff.py; every DRC run of the project passes --no_density | Makefile and its includes, docs/, tech/signoff.py (`python3 verification/spec_items.py` on 88deec0, 2026-12-17) | issue 15 is open; /work/shared/shuttle-recipe.md holds the proven commands (sealring.py, unattended fill, density limits) |
| shuttle faults that must fail in CI: antenna diode removed, top renamed or second top, metadata one dbu off, fill layer removed | past-limit cases that must fail in CI: a long Metal2 net on a gate input with its diode removed (antenna); the top cell renamed or a second top cell added (naming); metadata.json size one database unit off the GDS; one fill layer removed so its density falls under the limit (issues 7, 15) | not built: no gate row in verification/gates.py names any of the four | verification/gates.py (`python3 verification/spec_items.py` on 88deec0, 2026-12-17) | they judge `make shuttle`, which is not built |
| 5-2 compressor: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | a 5-2 compressor (X1..X5 and two carries in; Sum, Carry and two carries out, X1+...+X5+Cin1+Cin2 = Sum + 2(Carry+Cout1+Cout2)) as library cells with every check green and their views (the library's stated scope: later work) | not built: no row of the cell table computes it | cells/celltable.py, cdl/, views/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; the detector finds the cell by its function, whatever its name) | later work of the library's stated scope; no issue schedules it yet |
| Booth encoder: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | a radix-4 Booth encoder (from three multiplier bits: the digit's sign and its x1 and x2 selects) as library cells with every check green and their views (the library's stated scope: later work) | not built: no row of the cell table computes it | cells/celltable.py, cdl/, views/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; the detector finds the cell by its function, whatever its name) | later work of the library's stated scope; no issue schedules it yet |
| approximate compressors: cell, hand CDL, Liberty typ, Liberty slow, Liberty fast, LEF, Verilog, datasheet | approximate compressors (at least two forms whose sum identity fails on some vectors by design) as library cells with every check green and their views (the library's stated scope: later work) | not built: no row of the cell table computes it | cells/celltable.py, cdl/, views/ (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; the detector finds the cell by its function, whatever its name) | later work of the library's stated scope; no issue schedules it yet |
| one item fails while the rest pass, caught: sim: one corner, sim: one vector, Liberty: one corner, power: one output, STA and path SPICE: one corner, Cout: one CI toggle, one product wrong, kitxor: one shape per layer, SDC and derates: one step | each multi-item check damaged in one item while the rest pass, caught: extracted simulation typ only and slow only, one vector of the exhaustive set; one Liberty corner for resim, regeneration and libcheck; internal power of one toggling output; STA and path SPICE one corner at a time; Cout at one CI toggle; one product of 65536; one shape per kitxor layer; SDC and derates at one step of the comparison's resolution (issue 22) | not built: no gate row in verification/gates.py names any of these cases (the SDC row damages the period by 0.5 ns) | verification/gates.py (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; the detector reads the rows' words) | issue 22 is open |
| worst, least, greatest tested both ways round: default arc and merged groups, capacitance ranges, default_max_transition, sim worst high and low, bench worst levels, step, latest crossing, slowest vector, validation error | each worst, least or greatest value we judge or write tested on unequal inputs in both orders, so that min and max changing places fails (issue 22) | not built: no gate row names a both-orders case | verification/gates.py (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; the detector reads the rows' words) | issue 22 is open |
| removed or garbled input fails: sim levels, Liberty regeneration, monotonicity, settle checks, bench Cout, compressor-doc readers, LVS report, kitxor, LEF pin check, path SPICE, block power VCD, 65536-product log, antenna and spacing reports | for every gate still without one, a test that removes or garbles its input and must fail (issue 22) | not built: no gate row names these removed/garbled-input cases | verification/gates.py (`python3 verification/spec_items.py` on 88deec0, 2026-12-17; the detector reads the rows' words) | issue 22 is open |
| gate table rows: kitxor, every LVS damage kind, validation tolerance, LEF size/class/site/direction, Liberty structure, every-cell placement, R5 of the placed block | the gate table is every gate: rows for kitxor, every LVS damage kind, the Liberty size figure, the characterization validation tolerance, the LEF size/class/site/direction checks, the Liberty structure against the cell table, the demo's every-cell placement and the R5 check of the placed block, each naming the tests that fail just past it (issue 22) | not built: verification/gates.py holds none of these (LVS: device width and port order rows, no contact-removed, inner-node-cut or swap row; LEF: a size row, no class/site/direction row; the Liberty size figure now has its row, Liberty density) | verification/gates.py (`python3 verification/spec_items.py` on 735114a, 2026-12-17) | issue 22 is open |
| figures re-derived by the independent simulation: every compressor figure, every datasheet page, multiplier slow/fast and power, conventions, tie cells, max_transition/max_capacitance, make rederive | every figure we publish re-derived by the independent simulation (verification/libcheck): every compressor's delay, power and levels at typ and slow, every datasheet page, the multiplier's path SPICE at slow and fast and every power column, docs/conventions.md, the tie cells, the Liberty's max_transition and max_capacitance; `make rederive` runs all of it (issue 22) | not built: libcheck re-derives nt_c42cfa_1 at typ, 3 of 33 datasheet pages and the multiplier's typ column; no gate row for the others; no `make rederive` | verification/gates.py, Makefile (`python3 verification/spec_items.py` on 88deec0, 2026-12-17) | issue 22 is open |
| nt_c42p28_1 (the 28 T pass-logic compressor as published): output swing | every output >= 0.8 VDD for a 1 and <= 0.2 VDD for a 0, at typ and slow | C 0.773 V for a 1 at typ (0.64 VDD, vector 00101); S 0.558 V for a 0 at slow (0.52 VDD, vector 00110) | docs/compressors.md (`make compressors` NT_JOBS=3 on the extracted netlists, committed in aebbc2c, 2026-12-17; the same figures as the run of 7faab81) | its 2 T pass muxes pass VDD - Vtn / abs(Vtp) levels and the published form has no restoring stage; kept out of the library as the measured reference |
| nt_c42p28r_1 (p28 + restoring inverters): slow corner | every library check green at slow | S 0.564 V for a 0 at slow (0.52 VDD, vector 00110); internal nsn 0.59 / 0.15 V | docs/compressors.md (`make compressors` NT_JOBS=3 on the extracted netlists, committed in aebbc2c, 2026-12-17; the same figures as the run of 7faab81) | its chained 6 T pass pairs degrade the level before the restoring inverter; not in the library |
| nt_c42p48_1 (the 28 T form made full swing, 48 T): Liberty | a Liberty view whose delay and transition grow with the load (tests/test_liberty_table.py) | X3->CO fall transition at 1.5 ns input slew 1.492 -> 1.461 ns from 0.5 to 80 fF; 54 non-increasing steps over the CO arcs, up to 2-4 % | `python3 characterization/monotone.py nt_c42p48_1` on its extracted netlist (typ, slow), recorded in compressors/rows.py by 419c660, 2026-12-16 | C and CO are TG muxes straight from the inputs, as the no-inverter form asks; green in DRC, LVS, template, pex and sim, but no Liberty, so not offered to the placer |
| nt_c42x2_1 (the review's 2-XOR-level form): its non-full-swing gates | the published 4 T XOR/XNOR and 2 T muxes, passing every library check at typ and slow | published gates as a schematic (44 T: 4 T XORs without feedback, 2 T pass muxes, no restoring stage), 1025 vectors each reached from every other: typ FAIL, 921/1025 vectors (58 wrong, 863 off level; worst S 0.274 V for a 1 at 00001 from 10001; x low 0.615 V, CO high 0.773 V); slow FAIL, 946/1025 (62 wrong, 884 off level; worst S 0.046 V for a 1 at 00001 from 10001; x low 0.598 V, CO high 0.673 V); the cell's first 54 T version (same XORs, TG muxes restored) fails too: typ 19, slow 73 vectors (S 1.194 V for a 0 at 00000 from 01001, typ) | docs/x2_published.md (`make x2published` at e7af69e, 2026-12-17, 309 s with NT_JOBS=2: compressors/x2_published.py, ngspice schematic, nt_buf_2 drivers, 5 fF loads; tests/test_x2_published.py re-runs its first 12 vectors at typ and slow) | the library cell restores those gates (pass pairs with feedback, static second level, restored muxes): 62 T instead of the published form; the published gates fail at typ as well as at slow |
| row-cell widths on the half-pitch engine, sites: nt_mux2_1 <= 10, the 27 row cells <= 230 | issue 13's targets in sites: nt_mux2_1 <= 10, the 27 row cells (tap and fills included) <= 230 (nt_nand2_1 <= 4, nt_nor2_1 <= 4, nt_xor2_1 <= 8, nt_fa_1 <= 18 are met: 4, 4, 8, 17) | nt_mux2_1 16 sites; the 27 row cells 264 sites | views/lef/nibbletree.lef MACRO SIZE (`python3 views/lef/make_lef.py` from the GDS at 21a815e, 2026-12-17; tests/test_spec.py re-reads it) | 19 row cells are on the half-pitch engine (373 -> 264 sites in all); nt_mux2_1, nt_mux2_2, nt_fapass_1 and nt_fapass_2 stay on the full pitch: the channel routing finds no half-pitch layout for them (the mux's split gates need 5 gate-level wires where 4 levels exist; the pass adder has 24 wires): they need recipe-level aliases and jumps as nt_fa_1 got; moving them would bring the total to about 219 |
| compressor targets on the half-pitch engine: nt_c42cfa_1 <= 36 sites, nt_c42xm3_1 <= 50 sites, nt_c42x2_1 <= 51 sites, nt_c42p48_1 <= 87 sites, nt_c42p28_1 <= 47 sites, nt_c42p28r_1 <= 59 sites, delay typ <= 0.8 x the kit wiring, power 1 MHz <= 1.0 x the kit wiring, kit reference: two wirings, extracted | issue 14's targets: nt_c42cfa_1 <= 36 sites, nt_c42xm3_1 <= 50, nt_c42x2_1 <= 51, every other compressor narrower than today; in docs/compressors.md's bench delay typ <= 0.8 x and power at 1 MHz <= 1.0 x the better of two kit wirings (late sum into the carry input, naive cascade), both shown, the kit cells extracted from the kit's GDS by our Magic R+C flow | nt_c42cfa_1 64 sites; nt_c42xm3_1 90 sites; nt_c42x2_1 92 sites; nt_c42p48_1 88 sites; nt_c42p28_1 48 sites; nt_c42p28r_1 60 sites; delay nt_c42cfa_1 573 / kit_c42 639 = 0.90 x (kit reference not extracted); power nt_c42cfa_1 0.049 / kit_c42 0.0696 = 0.70 x (kit reference not extracted); 1 kit row: kit cells: 4 xor2_1 + 2 mux2_1 (schematic, not extracted) | docs/compressors.md (`make compressors` NT_JOBS=3 on the extracted netlists, committed in aebbc2c, 2026-12-17; tests/test_spec.py re-reads it) | issue 14 is open and depends on the half-pitch engine (issue 13); the power ratio is not judged against a kit reference that is not extracted, as the bench of issue 14 asks |
