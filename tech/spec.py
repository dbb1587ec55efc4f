"""The spec's items: every cell, drive, primitive, view, figure, target and fault the project's issues ask for.

One source of truth for what the library must hold. Each item has
  id       stable name (section.key)
  words    what the spec asks, in its own words (shortened, never widened)
  where    where the spec states it ("issue N", or the library's stated scope)
  section  where its row stands in docs/unmet.md (SECTIONS, in that order)
  detect   (detector name, arguments): verification/spec_items.py decides from the tree whether it is built
  row      key of FIXED_ROWS: the row of docs/unmet.md that stands for it while it is not built, or
  group    key of GROUPS plus `part`: the row is "<group label>: <parts not built>", re-derived on every run
  quote    the row's `measured` cell must hold what the detector measured (a stale number is caught)

tests/test_spec.py: every item not built has its row in docs/unmet.md, and no row names a built item.
"""

SECTIONS = ("cells", "primitives", "views", "platform", "demonstrator", "shuttle", "later-work cells", "checks",
            "figures")

# views per cell (issue 5; the hand CDL from issue 2): key, part label, words
VIEWS = (
    ("cdl", "hand CDL", "a CDL written by hand (not extracted, not generated from the layout)"),
    ("lib_typ", "Liberty typ", "Liberty from our own ngspice runs on extracted netlists, typical 1.2 V 25 C"),
    ("lib_slow", "Liberty slow", "Liberty from our own ngspice runs on extracted netlists, slow 1.08 V 125 C"),
    ("lib_fast", "Liberty fast", "Liberty from our own ngspice runs on extracted netlists, fast 1.32 V -40 C"),
    ("lef", "LEF", "LEF: one MACRO per cell, generated from the GDS"),
    ("verilog", "Verilog", "Verilog with a functional model and a specify block"),
    ("datasheet", "datasheet", "datasheet, one page per cell"),
)

FA_S, FA_CO = "A ^ B ^ C", "(A & B) | (C & (A | B))"


def _fn(inputs, function, **kw):
    return dict(inputs=inputs, function=function, **kw)


# ---------------------------------------------------------------------------------------------
# Cells the spec asks for. `match`: how the detector finds the cell in the cell table: by name, or by kind,
# function (truth tables, any pin names and input order), drive, recipe, CDL header, sites; `need` cells.
SPEC_CELLS = [
    # issue 3 (issue 2: inverter x1, tap, fill 1, XOR2 x1 first)
    *[dict(key=f"inv_{d}", label=f"inverter x{d}", where="issue 3" if d > 1 else "issue 2, 3",
           words=f"inverters x1, x2, x4, x8 (x{d})", match=_fn(["A"], {"Y": "~A"}, drive=d)) for d in (1, 2, 4, 8)],
    *[dict(key=f"buf_{d}", label=f"buffer x{d}", where="issue 3", words=f"buffers x2, x4, x8 (x{d})",
           match=_fn(["A"], {"X": "A"}, drive=d)) for d in (2, 4, 8)],
    dict(key="tiehi", label="tie-hi", where="issue 3", words="tie-hi (with its own substrate/well contacts)",
         match=_fn([], {"Y": "1"}, kind="tie")),
    dict(key="tielo", label="tie-lo", where="issue 3", words="tie-lo (with its own substrate/well contacts)",
         match=_fn([], {"Y": "0"}, kind="tie")),
    dict(key="tap", label="tap", where="issue 2, 3", words="tap", match=dict(kind="tap")),
    *[dict(key=f"fill_{n}", label=f"fill {n}", where="issue 2, 3" if n == 1 else "issue 3", words=f"fill 1, 2, 4 ({n})",
           match=dict(kind="fill", sites=n)) for n in (1, 2, 4)],
    *[dict(key=f"xor2_{d}", label=f"XOR2 x{d}", where="issue 2, 3" if d == 1 else "issue 3",
           words=f"XOR2 and XNOR2 x1, x2 (XOR2 x{d})", match=_fn(["A", "B"], {"X": "A ^ B"}, drive=d)) for d in (1, 2)],
    *[dict(key=f"xnor2_{d}", label=f"XNOR2 x{d}", where="issue 3", words=f"XOR2 and XNOR2 x1, x2 (XNOR2 x{d})",
           match=_fn(["A", "B"], {"Y": "~(A ^ B)"}, drive=d)) for d in (1, 2)],
    *[dict(key=f"mux2_{d}", label=f"MUX2 x{d}", where="issue 3", words=f"MUX2 x1, x2 (x{d})",
           match=_fn(["A0", "A1", "S"], {"X": "S ? A1 : A0"}, drive=d)) for d in (1, 2)],
    dict(key="ha_1", label="half adder", where="issue 3", words="half adder",
         match=_fn(["A", "B"], {"S": "A ^ B", "CO": "A & B"}, drive=1)),
    *[dict(key=f"fa_{d}", label=f"full adder x{d}, static mirror", where="issue 3",
           words=f"full adder x1, x2 in static mirror (28T) form (x{d}; topology and transistor count named in the CDL "
                 "header)",
           match=_fn(["A", "B", "C"], {"S": FA_S, "CO": FA_CO}, drive=d, cdl_header=r"(?is)topology:.*mirror.*transistors"))
      for d in (1, 2)],
    *[dict(key=f"fapass_{d}", label=f"full adder x{d}, pass logic", where="issue 3",
           words=f"full adder x1, x2 in pass-logic form (x{d}; topology and transistor count named in the CDL header)",
           match=_fn(["A", "B", "C"], {"S": FA_S, "CO": FA_CO}, drive=d, cdl_header=r"(?is)topology:.*pass.*transistors"))
      for d in (1, 2)],
    dict(key="nand2_1", label="NAND2 x1", where="issue 3", words="NAND2, NOR2 and AND2 x1 (NAND2)",
         match=_fn(["A", "B"], {"Y": "~(A & B)"}, drive=1)),
    dict(key="nor2_1", label="NOR2 x1", where="issue 3", words="NAND2, NOR2 and AND2 x1 (NOR2)",
         match=_fn(["A", "B"], {"Y": "~(A | B)"}, drive=1)),
    dict(key="and2_1", label="AND2 x1", where="issue 3", words="NAND2, NOR2 and AND2 x1 (AND2)",
         match=_fn(["A", "B"], {"X": "A & B"}, drive=1)),
    # the compressor cells (issue 4's forms below; issue 14 names every one of them)
    *[dict(key=n[3:], label=n, where="issue 4, 14", words=f"{n}: {w}", match=dict(name=n)) for n, w in (
        ("nt_c42cfa_1", "4-2 compressor, two cascaded full adders"),
        ("nt_c42xm3_1", "4-2 compressor, XOR/XNOR plus MUX, 3 XOR levels"),
        ("nt_c42x2_1", "4-2 compressor, 2 XOR levels from the review's equations (2) to (4)"),
        ("nt_c42p48_1", "4-2 compressor, the 28 T pass-logic form without inverters, made full swing"),
        ("nt_c42p28_1", "4-2 compressor, the 28-transistor pass-logic form with no inverters, as published"),
        ("nt_c42p28r_1", "4-2 compressor, the 28 T pass-logic form with restoring inverters"))],
    # issue 17: complex gates (x1; AOI21 and OAI21 also at x2)
    *[dict(key=k, label=lab, where="issue 17", words=w, match=_fn(ins, {"Y": f}, drive=d)) for k, lab, w, ins, f, d in (
        ("nand3_1", "NAND3 x1", "NAND3, NAND4, NOR3, NOR4 (x1): NAND3", ["A", "B", "C"], "~(A & B & C)", 1),
        ("nand4_1", "NAND4 x1", "NAND3, NAND4, NOR3, NOR4 (x1): NAND4", ["A", "B", "C", "D"], "~(A & B & C & D)", 1),
        ("nor3_1", "NOR3 x1", "NAND3, NAND4, NOR3, NOR4 (x1): NOR3", ["A", "B", "C"], "~(A | B | C)", 1),
        ("nor4_1", "NOR4 x1", "NAND3, NAND4, NOR3, NOR4 (x1): NOR4", ["A", "B", "C", "D"], "~(A | B | C | D)", 1),
        ("and3_1", "AND3 x1", "AND3, OR2, OR3 (x1): AND3", ["A", "B", "C"], "A & B & C", 1),
        ("or2_1", "OR2 x1", "AND3, OR2, OR3 (x1): OR2", ["A", "B"], "A | B", 1),
        ("or3_1", "OR3 x1", "AND3, OR2, OR3 (x1): OR3", ["A", "B", "C"], "A | B | C", 1),
        ("a21oi_1", "AOI21 x1", "AOI21, OAI21, AOI22, OAI22, AOI211 (x1): AOI21", ["A1", "A2", "B1"],
         "~((A1 & A2) | B1)", 1),
        ("o21ai_1", "OAI21 x1", "AOI21, OAI21, AOI22, OAI22, AOI211 (x1): OAI21", ["A1", "A2", "B1"],
         "~((A1 | A2) & B1)", 1),
        ("a22oi_1", "AOI22 x1", "AOI21, OAI21, AOI22, OAI22, AOI211 (x1): AOI22", ["A1", "A2", "B1", "B2"],
         "~((A1 & A2) | (B1 & B2))", 1),
        ("o22ai_1", "OAI22 x1", "AOI21, OAI21, AOI22, OAI22, AOI211 (x1): OAI22", ["A1", "A2", "B1", "B2"],
         "~((A1 | A2) & (B1 | B2))", 1),
        ("a211oi_1", "AOI211 x1", "AOI21, OAI21, AOI22, OAI22, AOI211 (x1): AOI211", ["A1", "A2", "B1", "C1"],
         "~((A1 & A2) | B1 | C1)", 1),
        ("nand2b_1", "NAND2B x1", "NAND2B and NOR2B (one input inverted, x1): NAND2B", ["A_N", "B"], "~(~A_N & B)", 1),
        ("nor2b_1", "NOR2B x1", "NAND2B and NOR2B (one input inverted, x1): NOR2B", ["A", "B_N"], "~(A | ~B_N)", 1),
        ("a21oi_2", "AOI21 x2", "AOI21 and OAI21 also at x2: AOI21", ["A1", "A2", "B1"], "~((A1 & A2) | B1)", 2),
        ("o21ai_2", "OAI21 x2", "AOI21 and OAI21 also at x2: OAI21", ["A1", "A2", "B1"], "~((A1 | A2) & B1)", 2))],
    # issue 15 (issue 7 before it): the antenna-diode cell
    dict(key="antenna", label="antenna-diode cell (dantenna)", where="issue 7, 15", section="shuttle",
         words="an antenna-diode cell of ours around the kit's dantenna device, drawn by our primitives on our template, "
               "with a hand CDL (`dantenna` line), LEF CLASS CORE ANTENNACELL with ANTENNADIFFAREA, Liberty and Verilog "
               "views, and every library check green",
         match=dict(cdl_device="dantenna")),
    # the library's stated scope: later-work cells
    dict(key="c52", label="5-2 compressor", where="the library's stated scope", section="later-work cells",
         words="5-2 compressor", match=dict(arith="c52")),
    dict(key="booth", label="Booth encoder", where="the library's stated scope", section="later-work cells",
         words="Booth encoder (radix 4: from three multiplier bits, the digit's sign, x1 and x2 selects)",
         match=dict(arith="booth")),
    dict(key="approx", label="approximate compressors", where="the library's stated scope", section="later-work cells",
         words="approximate compressors (at least two forms: compressors whose sum identity fails on some vectors by "
               "design)", match=dict(arith="approx", need=2)),
]
SPEC_CELL = {c["key"]: c for c in SPEC_CELLS}
ROW_CELLS = [c["key"] for c in SPEC_CELLS[:27]]          # the 27 row cells of issue 3 (issue 13's width targets)

# ---------------------------------------------------------------------------------------------
# Rows of docs/unmet.md whose figure text is fixed (measured figures with their own numbers and reasons)
FIXED_ROWS = {
    "p28": ("figures", "nt_c42p28_1 (the 28 T pass-logic compressor as published): output swing"),
    "p28r": ("figures", "nt_c42p28r_1 (p28 + restoring inverters): slow corner"),
    "p48": ("figures", "nt_c42p48_1 (the 28 T form made full swing, 48 T): Liberty"),
    "x2": ("figures", "nt_c42x2_1 (the review's 2-XOR-level form): its non-full-swing gates"),
    "libsize": ("figures", "Liberty file size"),
}

# rows re-derived from what is missing: "<label>: <part>, <part>, ..."
GROUPS = {
    **{f"cell.{c['key']}": c["label"] for c in SPEC_CELLS},
    "cells": "cell set",
    "cells.faults": "faults of the cell set caught",
    "prim": "primitive kinds as KLayout PCells in the NibbleTree library",
    "pcell.lib": "every library cell as a KLayout PCell",
    "views.lib": "Liberty views, every corner",
    "views.other": "LEF, Verilog and datasheet views",
    "views.checks": "view checks in CI",
    "platform": "library for a user's block",
    "demo": "demonstrator",
    "demo.fault": "demonstrator fault as the spec words it",
    "shuttle": "shuttle readiness",
    "shuttle.faults": "shuttle faults that must fail in CI",
    "blocks": "block benchmark",
    "checks.11": "gates and release",
    "checks.21": "checks that pass what they could not check",
    "checks.21w": "words and provenance",
    "checks.22.1": "one item fails while the rest pass, caught",
    "checks.22.2": "worst, least, greatest tested both ways round",
    "checks.22.3": "removed or garbled input fails",
    "checks.22.4": "gate table rows",
    "checks.22.5": "figures re-derived by the independent simulation",
    "half": "half-pitch engine",
    "widths": "row-cell widths on the half-pitch engine, sites",
    "c42targets": "compressor targets on the half-pitch engine",
}

ITEMS = []


def _add(id, words, where, section, detect, **kw):
    ITEMS.append(dict(id=id, words=words, where=where, section=section, detect=detect, **kw))


# ---- cells and their views -------------------------------------------------------------------
CELL_ROWS = {"c42p28_1": "p28", "c42p28r_1": "p28r", "c42p48_1": "p48"}
VIEW_ROWS = {("c42p48_1", v): "p48" for v in ("lib_typ", "lib_slow", "lib_fast")}
for _c in SPEC_CELLS:
    _k, _sec = _c["key"], _c.get("section", "cells")
    _g = f"cell.{_k}"
    _cell = dict(row=CELL_ROWS[_k]) if _k in CELL_ROWS else dict(group=_g, part="cell")
    _add(f"cell.{_k}", _c["words"] + " (in the library: a row of the cell table, its hand CDL, every check green in "
         "docs/report.md)", _c["where"], FIXED_ROWS[CELL_ROWS[_k]][0] if _k in CELL_ROWS else _sec,
         ("cell", dict(cell=_k)), **_cell)
    for _v, _part, _w in VIEWS:
        _fx = VIEW_ROWS.get((_k, _v))
        _at = dict(row=_fx) if _fx else dict(group=_g, part=_part)
        _add(f"view.{_k}.{_v}", f"{_w}: {_c['label']}", "issue 5" + ("" if _c["where"] == "issue 3" else
             f"; {_c['where']}"), FIXED_ROWS[_fx][0] if _fx else "views", ("view", dict(cell=_k, view=_v)), **_at)
_add("view.antenna.lef_class", "LEF CLASS CORE ANTENNACELL with ANTENNADIFFAREA", "issue 7, 15", "shuttle",
     ("antenna_lef", {}), group="cell.antenna", part="LEF CLASS CORE ANTENNACELL")
_add("view.antenna.platform", "our ORFS platform declares it so that the flow's antenna repair inserts it where a net "
     "needs one", "issue 7, 15", "shuttle", ("antenna_platform", {}), group="cell.antenna", part="ORFS platform uses it")

# ---- issue 4's four forms, as the spec words them ---------------------------------------------
_add("form.cascaded_fa", "two cascaded full adders (passing every library check)", "issue 4", "cells",
     ("compressor_form", dict(recipe="c42cfa")), group="cells", part="the cascaded-adder compressor form")
_add("form.xor_mux_3", "the XOR/XNOR plus MUX form, 3 XOR levels on the critical path (passing every library check)",
     "issue 4", "cells", ("compressor_form", dict(recipe="c42xm3")), group="cells", part="the 3-XOR-level compressor form")
_add("form.two_xor_published", "the 2-XOR-level form built from the review's equations (2) to (4), with non-full-swing "
     "XOR/XNOR and MUX outputs as the paper has it (passing every library check)", "issue 4", "figures",
     ("compressor_form", dict(recipe="c42x2", non_full_swing_inside=True)), row="x2")
_add("form.pass28", "the 28-transistor pass-logic form with no inverters (passing every library check)", "issue 4",
     "figures", ("compressor_form", dict(transistors=28)), row="p28")
_add("cells.sum_identity", "each compressor meets X1+X2+X3+X4+Cin = Sum + 2(Carry+Cout) on all 32 vectors, Cout "
     "independent of Cin (on the Verilog model)", "issue 4", "cells", ("compressor_identity", {}),
     group="cells", part="sum identity of every compressor row")
_add("cells.sizing", "device widths for 1.2 V with the reasoning stated in the cell's recipe (every row's `why`)",
     "issue 3, 17", "cells", ("table_why", {}), group="cells", part="sizing reasoning of every row")
_add("cells.abutment", "the abutment array mixes every cell with every other, N and FS rows sharing rails: kit DRC "
     "zero errors", "issue 2, 3", "cells", ("report_text", dict(pattern=r"Abutment array.*kit DRC pass")),
     group="cells", part="abutment array")
_add("cells.kit_table", "a comparison table beside the nearest kit cell (sg13g2_inv_1..8, buf_2..8, xor2_1, xnor2_1, "
     "mux2_1/2, tiehi, tielo, fill_1/2/4, nand2_1, nor2_1, and2_1): area and transistor count", "issue 3", "cells",
     ("doc_names", dict(doc="docs/cells_vs_kit.md", names=[
         "sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8",
         "sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_mux2_1", "sg13g2_mux2_2", "sg13g2_tiehi", "sg13g2_tielo",
         "sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_and2_1"])),
     group="cells", part="comparison beside the kit cells")

_MUT = "tests/test_mutations.py::"
_C42T = "tests/test_compressors.py::"
for _k, _part, _w, _where, _tests in (
        ("spacing_cut", "spacing cut (kit DRC)", "a spacing cut below the rule, also in a cell that has no such cut "
         "today, caught by the kit DRC", "issue 2, 3", [_MUT + "test_spacing_cut_caught_by_kit_drc"]),
        ("contact_removed", "only contact removed (LVS)", "the only contact of a node removed, caught by LVS", "issue 2",
         [_MUT + "test_only_contact_removed_caught_by_lvs"]),
        ("inner_node_cut", "inner node cut (LVS, simulation)", "an inner node cut, caught by LVS and by the simulation",
         "issue 2", [_MUT + "test_inner_node_cut_caught_by_lvs_and_simulation"]),
        ("mux_layout", "MUX2 inputs swapped in layout", "MUX2 data inputs swapped in the layout, caught by LVS and by the "
         "extracted simulation", "issue 3", [_MUT + "test_mux_inputs_swapped_in_layout_caught_by_lvs_and_simulation"]),
        ("mux_cdl", "MUX2 inputs swapped in the CDL", "MUX2 data inputs swapped in the CDL, caught by LVS", "issue 3",
         [_MUT + "test_mux_inputs_swapped_in_cdl_caught_by_lvs"]),
        ("asymmetric", "asymmetric inputs swapped", "two inputs of another asymmetric cell swapped (the pass-logic full "
         "adder's Cin and A)", "issue 3", [_MUT + "test_pass_adder_ci_and_a_swapped_caught_by_lvs"]),
        ("h3_cut", "compressor H3 cut", "the inner H3 node of the 2-XOR-level compressor cut (LVS and simulation)",
         "issue 4", [_C42T + "test_x2_inner_h3_node_cut_caught_by_lvs_and_simulation"]),
        ("c42_mux", "compressor MUX inputs swapped", "MUX data inputs swapped inside a compressor", "issue 4",
         [_C42T + "test_mux_data_inputs_swapped_in_compressor_caught_by_lvs",
          _C42T + "test_mux_data_inputs_swapped_in_compressor_layout_caught_by_lvs_and_simulation"]),
        ("cout_cin", "Cout made to depend on Cin", "a compressor whose Cout is made to depend on Cin (the independence "
         "check fails)", "issue 4", [_C42T + "test_cout_made_to_depend_on_cin_caught_by_independence_check"])):
    _add(f"faults.{_k}", f"fault: {_w}", _where, "cells", ("tests", dict(names=_tests)), group="cells.faults",
         part=_part)
_add("cells.report", "a committed report lists per cell: size (sites x rows, um^2), transistor count from its CDL, "
     "DRC errors, LVS, template deck, extracted simulation at both corners", "issue 2, 3", "cells",
     ("report_text", dict(pattern=r"\| cell \| kind \| size \(sites x rows\) \| area um\^2 \| transistors \(CDL\) \| "
                                  r"DRC errors \| LVS \| template \| not a kit cell \| sim typ \| sim slow \|")),
     group="cells", part="per-cell report")
_add("cells.compressor_bench", "docs/compressors.md holds the table (topology, transistors, area, delay typ/slow, power, "
     "worst internal high level, full-swing flag, kit reference row, the chain of 8), regenerated by one make target",
     "issue 4", "cells", ("compressor_bench", {}), group="cells", part="compressor bench table")

# ---- primitives (issue 2, 16) ------------------------------------------------------------------
for _k, _part, _w in (
        ("mos_stack", "lv MOS stack", "lv MOS stack (n or p, series/parallel fingers)"),
        ("tgate", "transmission gate", "transmission gate"),
        ("pass_pair", "6T pass XOR/XNOR pair", "6T pass XOR/XNOR pair"),
        ("static_xor2", "static XOR2/XNOR2", "static XOR2/XNOR2"),
        ("mux2", "pass-gate MUX2", "pass-gate MUX2"),
        ("well_tap", "well tap", "well tap"),
        ("sub_tap", "substrate tap", "substrate tap")):
    _add(f"prim.{_k}", f"{_w} as a PCell of the KLayout library, parameters as strings", "issue 2, 16", "primitives",
         ("pcell_kind", dict(kind=_k)), group="prim", part=_part)
_add("prim.errors", "a bad parameter (width below the kit minimum, unknown device type, unparsable string, off-grid "
     "value) raises a clear error naming the parameter and its allowed range", "issue 2", "primitives",
     ("tests", dict(names=["tests/test_pcells.py::test_bad_parameter_raises",
                           "tests/test_pcells.py::test_bad_parameter_shown_by_klayout"])), group="prim",
     part="clear parameter errors")
_add("prim.loads", "the library loads in KLayout (batch and GUI)", "issue 2", "primitives",
     ("tests", dict(names=["tests/test_pcells.py::test_batch_klayout_import", "tests/test_pcells.py::test_autorun_macro"])),
     group="prim", part="loads in KLayout batch and GUI")
_add("prim.rail_param", "the rail fault as the spec words it: a PCell rail parameter (default the template value, range "
     "checked) set 0.01 um under the template value is caught by the Ruby deck", "issue 2, 21", "primitives",
     ("pcell_param", dict(pattern=r"(?i)rail")), group="prim", part="rail width as a PCell parameter")
_add("pcell.cells", "every library cell of the cell table as a PCell whose drive (where the family has several) is a "
     "parameter, drawn by the same recipe the build uses", "issue 16", "primitives", ("pcell_families", {}),
     group="pcell.lib", part="a PCell per cell family")
_add("pcell.gui_test", "a test starts the real KLayout GUI under Xvfb with the library macro, places one instance of "
     "every PCell, checks the placed geometry equals the built cells (XOR) and saves a PNG screenshot (xvfb installed "
     "by the setup command)", "issue 16", "primitives", ("gui_test", {}), group="pcell.lib",
     part="GUI test under Xvfb with the XOR against the built cells")
_add("pcell.screenshot", "the GUI test's PNG screenshot committed in docs/img/ (small)", "issue 16", "primitives",
     ("files", dict(glob=["docs/img/*klayout*.png", "docs/img/*pcell*.png"])), group="pcell.lib",
     part="screenshot in docs/img")

# ---- views (issue 5, 12, 21) -------------------------------------------------------------------
_add("views.lib_extracted", "the Liberty header says the runs are on extracted netlists (parasitics included)",
     "issue 5", "views", ("lib_header", dict(pattern=r"(?i)extracted")), group="views.lib", part="header: extracted")
_add("views.lib_7x7", "NLDM tables of at least 7x7 input slew x output load", "issue 5", "views", ("lib_7x7", {}),
     group="views.lib", part="7x7 tables")
_add("views.lib_kit_units", "thresholds and units as the kit's Liberty files state them", "issue 5", "views",
     ("lib_kit_units", {}), group="views.lib", part="the kit's thresholds and units")
_add("views.lib_power_split", "internal power: each input event's energy split among the outputs that toggle, the rule "
     "stated in the Liberty header", "issue 12, 17", "views",
     ("lib_header", dict(pattern=r"(?is)split among the outputs that toggle")), group="views.lib",
     part="power split stated in the header")
_add("views.lib_size", "each corner file holds no more bytes per timing or internal_power group than the kit's file "
     "of the same corner", "issue 21", "figures", ("lib_bytes_per_group", {}), row="libsize")
_add("views.lef_site", "the template's SITE and tracks in the LEF views", "issue 2, 5", "views", ("lef_site", {}),
     group="views.other", part="LEF SITE and tracks")
_add("views.lef_classes", "LEF: CLASS CORE, tap, tie, fill with their proper classes", "issue 5", "views",
     ("lef_classes", {}), group="views.other", part="LEF classes")
_add("views.lef_antenna", "LEF: ANTENNAGATEAREA and ANTENNADIFFAREA computed from the layout", "issue 5", "views",
     ("lef_antenna", {}), group="views.other", part="LEF antenna areas")
_add("views.verilog_specify", "Verilog: a specify block for each cell", "issue 5", "views", ("verilog_specify", {}),
     group="views.other", part="Verilog specify blocks")
_add("views.datasheet_kit", "each datasheet beside the nearest sg13g2_stdcell cell where one exists", "issue 5",
     "views", ("datasheet_kit", {}), group="views.other", part="datasheets beside the kit cell")
for _k, _part, _w, _tests in (
        ("sta", "OpenSTA", "OpenSTA reads every Liberty corner with no error and times a small netlist of our cells",
         ["tests/test_liberty.py::test_sta_reads_and_times"]),
        ("yosys", "Yosys/abc", "Yosys reads it and abc maps a small design onto it",
         ["tests/test_liberty.py::test_yosys_abc_maps_onto_the_library", "tests/test_views.py::test_verilog_reads_in_yosys"]),
        ("regen", "regeneration", "the committed LEF and Liberty equal the regenerated ones",
         ["tests/test_views.py::test_lef_committed_equals_regenerated", "tests/test_liberty.py::test_liberty_sample_equals_regenerated"]),
        ("resim", "re-simulation", "one arc per cell, at random with a printed seed, re-simulated within 10 % at a point "
         "that is not a grid point", ["tests/test_liberty.py::test_random_arc_per_cell_resimulated"]),
        ("openroad", "OpenROAD placement", "OpenROAD reads the tech LEF, our LEF and the Liberty, and places a small "
         "block of our cells on our SITE", ["tests/test_views.py::test_openroad_places_a_block_on_our_site"]),
        ("fault_lef", "fault: LEF pin moved", "fault: a LEF pin moved off its layout shape",
         ["tests/test_views.py::test_mutation_lef_pin_moved_one_dbu_is_caught"]),
        ("fault_lib", "fault: Liberty delay halved", "fault: a Liberty delay halved",
         ["tests/test_liberty.py::test_mutation_halved_delay_is_caught"]),
        ("fault_verilog", "fault: Verilog functions swapped", "fault: a Verilog function swapped with another cell's "
         "(the exhaustive function check against the extracted simulation fails)",
         ["tests/test_views.py::test_mutation_swapped_verilog_functions_are_caught"])):
    _add(f"views.{_k}", _w, "issue 5", "views", ("tests", dict(names=_tests)), group="views.checks", part=_part)
_add("views.libcheck", "an independent check of every Liberty entry type (verification/libcheck, no code shared with "
     "characterization/), one line per check and a summary, failing on each damaged Liberty copy", "issue 12", "views",
     ("tests", dict(names=["tests/test_libcheck.py::test_committed_liberty_passes",
                           "tests/test_libcheck.py::test_damaged_timing_table_doubled"])), group="views.checks",
     part="independent Liberty check")
_add("views.conventions", "the conventions a user compares by: our pin-capacitance and leakage methods beside the kit's "
     "(docs/conventions.md, `make conventions`)", "issue 12", "views",
     ("make_target", dict(target="conventions", tests=["tests/test_conventions.py::test_kit_columns_regenerate"])),
     group="views.checks", part="conventions beside the kit's")
_add("views.char_bench", "the characterization benchmark prints per-corner run time and the worst table-vs-re-simulation "
     "error (`make char-bench`)", "issue 5", "views", ("make_target", dict(target="char-bench")), group="views.checks",
     part="make char-bench")

# ---- platform, package, release (issue 16, 11) --------------------------------------------------
_add("platform.target", "`make platform` writes a complete ORFS platform folder for our library under build/platform/",
     "issue 16", "platform", ("make_target", dict(target="platform")), group="platform", part="make platform")
_add("platform.demo_uses_it", "the demo uses exactly the `make platform` target", "issue 16", "platform",
     ("demo_uses_platform", {}), group="platform", part="make demo uses make platform")
_add("platform.readme", "the README's \"Use it in your block\" section (the three lines a user needs)", "issue 16",
     "platform", ("readme_section", dict(pattern=r"(?im)^#+\s*Use it in your block")), group="platform",
     part="README section \"Use it in your block\"")
_add("platform.package", "the project's code is an importable package (e.g. nibbletree/ with tech, pcells, cells, "
     "verification, characterization, views, demo inside), installed editable by the setup command", "issue 16",
     "platform", ("package", {}), group="platform", part="a Python package installed editable")
_add("platform.no_sys_path", "no module of the project edits the import search path (`git grep` for it finds nothing "
     "in the project's code)", "issue 16", "platform",
     ("no_sys_path", {}), group="platform", part="no module edits the import path")
_add("platform.release_contents", "`make release`: a versioned folder with the views, GDS rebuilt from source, the "
     "platform, the datasheets and the KLayout library", "issue 16", "platform", ("release_contents", {}),
     group="platform", part="the release holds the platform and the KLayout library")
_add("platform.release_refuses", "`make release` refuses while docs/unmet.md holds a row, and says why", "issue 11, 16",
     "platform", ("tests", dict(names=["tests/test_unmet.py::test_release_refused_while_the_list_holds_a_row"])),
     group="platform", part="release refused while a row stands")

# ---- demonstrator (issue 6) ----------------------------------------------------------------------
_add("demo.generator", "a generator script writes the structural Verilog of the 8x8 multiplier, tested for the widths "
     "it supports and rejecting others with a clear error", "issue 6", "demonstrator",
     ("tests", dict(names=["tests/test_gen_multiplier.py::test_all_products",
                           "tests/test_gen_multiplier.py::test_unsupported_width_rejected"])), group="demo",
     part="generator")
_add("demo.every_cell", "a block that uses every cell of the library, placed and routed by OpenROAD with our own "
     "platform; no kit standard cell anywhere in the block", "issue 6", "demonstrator", ("demo_every_cell", {}),
     group="demo", part="every-cell block")
_add("demo.drc", "sign-off on the merged GDS: the kit's run_drc.py with --no_density reports zero errors", "issue 6",
     "demonstrator", ("signoff_row", dict(check="drc", pattern=r"^pass$", detail=r"\b0 errors\b.*--no_density")),
     group="demo", part="kit DRC 0 errors")
_add("demo.lvs", "sign-off: the kit's LVS matches the block's netlist written with fillers and taps", "issue 6",
     "demonstrator", ("signoff_row", dict(check="lvs", pattern=r"^pass$", detail=r"\bmatch\b")), group="demo",
     part="kit LVS match")
_add("demo.products", "Icarus simulates the routed netlist on all 65536 input pairs, each product equal to a*b",
     "issue 6", "demonstrator", ("signoff_row", dict(check="sim", pattern=r"^pass$",
                                                      detail=r"\b65536 passed, 0 failed of 65536\b")),
     group="demo", part="65536 products")
_add("demo.sta", "OpenSTA reads the routed block with its parasitics at typical and slow and reports the critical path",
     "issue 6", "demonstrator", ("signoff_row", dict(check="sta", pattern=r"^pass$", detail=r"typ .* slow ")),
     group="demo", part="OpenSTA typ and slow")
_add("demo.path_spice", "an extracted-SPICE simulation of the critical path agrees with OpenSTA within 10 %", "issue 6",
     "demonstrator", ("demo_path_spice", dict(limit=10.0)), group="demo", part="path SPICE within 10 %")
_add("demo.comparison", "docs/multiplier.md: area, cell count, critical-path delay (typ, slow), power, for our "
     "multiplier with each compressor topology that routes and for `a*b` by Yosys on the kit's cells", "issue 6",
     "demonstrator", ("demo_comparison", {}), group="demo", part="comparison table")
_add("demo.picture", "a picture of the routed block", "issue 6", "demonstrator", ("demo_picture", {}), group="demo",
     part="picture")
_add("demo.fault_via", "fault: one routed net's via removed in a copy of the merged GDS (LVS fails)", "issue 6",
     "demonstrator", ("signoff_row", dict(check="mutations", pattern=r"^pass$", detail=r"via at .* removed: LVS caught")),
     group="demo", part="fault: via removed")
_add("demo.fault_inputs", "fault: one compressor instance in the generated netlist replaced by one with two inputs "
     "swapped (the 65536 check fails)", "issue 6", "demonstrator", ("demo_inputs_swap", {}), group="demo.fault",
     part="two compressor inputs swapped, caught by the 65536 check")
_add("demo.make_demo", "`make demo` does all of the above from a clean clone and CI runs it", "issue 6",
     "demonstrator", ("make_target", dict(target="demo", tests=["tests/test_demo.py::test_stage_passes"])),
     group="demo", part="make demo in CI")
_add("demo.nothing_routed", "nothing routed (GDS, DEF, ODB, SPEF) is committed; nothing generated (GDS, extraction "
     "output, waveforms)", "issue 2, 6", "demonstrator", ("nothing_generated", {}), group="demo",
     part="nothing generated committed")

# ---- shuttle (issue 15; issue 7 before it) -------------------------------------------------------
_SH = "issue 7, 15"
_add("shuttle.target", "`make shuttle` takes the routed demonstrator and writes the chip's GDS under build/ only",
     _SH, "shuttle", ("make_target", dict(target="shuttle")), group="shuttle", part="make shuttle")
_add("shuttle.chip_size", "a chip of the size the density rules need", _SH, "shuttle",
     ("shuttle_text", dict(pattern=r"(?i)chip")), group="shuttle", part="chip sized for density")
_add("shuttle.seal_ring", "the kit's seal ring added (the top framed)", _SH, "shuttle",
     ("shuttle_text", dict(pattern=r"sealring")), group="shuttle", part="seal ring (framed top)")
_add("shuttle.fill", "the kit's fill run unattended", _SH, "shuttle", ("shuttle_text", dict(pattern=r"(?i)filler|fill_")),
     group="shuttle", part="fill")
_add("shuttle.named_top", "the single top cell named to the open-MPW convention (FMD_QNC_ prefix, the same name as the "
     "file)", _SH, "shuttle", ("shuttle_text", dict(pattern=r"FMD_QNC_|NAME_PREFIX|TOP_PREFIX")), group="shuttle",
     part="named top (FMD_QNC_)")
_add("shuttle.metadata", "metadata.json with the registered width and height", _SH, "shuttle",
     ("shuttle_text", dict(pattern=r"metadata\.json")), group="shuttle", part="metadata.json")
_add("shuttle.density_drc", "sign-off: the kit's run_drc.py on the chip with density, antenna and the extra rules "
     "(`--antenna`, no `--no_density`) reports zero errors, parsed from the reports (a make target)", _SH, "shuttle",
     ("density_drc_target", {}), group="shuttle", part="density DRC target")
_add("shuttle.precheck", "the precheck set (`--precheck_drc`) reports zero errors", _SH, "shuttle",
     ("shuttle_text", dict(pattern=r"--precheck_drc")), group="shuttle", part="precheck")
_add("shuttle.lvs", "the kit's LVS on the filled chip still matches", _SH, "shuttle",
     ("shuttle_text", dict(pattern=r"run_lvs")), group="shuttle", part="LVS on the filled chip")
_add("shuttle.doc", "docs/shuttle.md: per-layer densities with their limits, the antenna result, the run times and a "
     "chip picture", _SH, "shuttle", ("shuttle_doc", {}), group="shuttle", part="docs/shuttle.md")
_add("shuttle.signoff", "tech/signoff.py holds the chip size, the name prefix and the density limits the check "
     "compares with", "issue 15", "shuttle", ("signoff_shuttle", {}), group="shuttle", part="limits in tech/signoff.py")
_add("shuttle.ci", "`.ci/run` runs `make shuttle` (or a `make signoff` target it calls) within the 60-minute budget",
     "issue 7, 15", "shuttle", ("shuttle_in_ci", {}), group="shuttle", part="in CI")
_add("shuttle.boundary", "all own cells use prBoundary.boundary (189/4), never 189/0", "issue 7", "shuttle",
     ("prboundary", {}), group="shuttle", part="prBoundary 189/4")
for _k, _part, _w, _pat in (
        ("antenna", "antenna diode removed", "a long Metal2 net on a gate input with its diode removed (antenna check "
         "fails)", r"(?i)diode"),
        ("naming", "top renamed or second top", "the top cell renamed, or a second top cell added (the naming check "
         "fails)", r"(?i)top cell"),
        ("metadata", "metadata one dbu off", "metadata.json size differing from the GDS by one database unit",
         r"(?i)metadata"),
        ("density", "fill layer removed", "one fill layer removed so its density falls under the limit (density)",
         r"(?is)fill.*density|density.*fill")):
    _add(f"shuttle.fault_{_k}", f"fault: {_w}", _SH, "shuttle", ("gate_row", dict(pattern=_pat)),
         group="shuttle.faults", part=_part)

# ---- issue 17 benchmark ---------------------------------------------------------------------------
_add("blocks.target", "a benchmark `make blocks`: synthesizes and routes a few combinational blocks with ABC mapping "
     "on our library and on the kit's", "issue 17", "cells", ("make_target", dict(target="blocks")),
     group="blocks", part="make blocks")
_add("blocks.doc", "docs/blocks.md from a run of `make blocks`: area, delay, power ours/kit, cell counts per cell type, "
     "with and without the new cells", "issue 17", "cells", ("files", dict(glob=["docs/blocks.md"])),
     group="blocks", part="docs/blocks.md")

# ---- checks (issue 11, 12, 21, 22) ------------------------------------------------------------------
_add("checks.unmet_printed", "`make test` prints docs/unmet.md at its end", "issue 11", "checks",
     ("tests", dict(names=["tests/test_unmet.py::test_unmet_rows_are_printed_by_make_test"])), group="checks.11",
     part="unmet list printed by make test")
_add("checks.no_skip", "nothing may be skipped: `git grep` for skip and expected-failure markers and the OS random "
     "source in tests/ and the code finds nothing", "issue 11", "checks", ("no_skip", {}), group="checks.11", part="nothing skipped")
_add("checks.gates_named", "a table of every gate, its limit and the tests that prove each side fails just past it "
     "(verification/gates.py; every named test exists)", "issue 11", "checks", ("gates_tests_exist", {}),
     group="checks.11", part="gate table with existing tests")
_add("checks.drc_crash", "a DRC group verdict fails when any deck of the run did not complete", "issue 11", "checks",
     ("tests", dict(names=["tests/test_drc_runner.py::test_crashed_deck_fails_every_cell_and_the_array"])),
     group="checks.11", part="crashed DRC deck fails")
_add("checks.kit_name", "a run pointed at a kit named `nokit` stops with a clear error naming it", "issue 11", "checks",
     ("tests", dict(names=["tests/test_kit_name.py::test_wrong_kit_name_stops_naming_it"])), group="checks.11",
     part="wrong kit name stops")
_add("checks.signoff", "tech/signoff.py: corners, the demo's SDC, derates, limits and the corner-to-RC pairing",
     "issue 11", "checks", ("signoff_attrs", dict(names=["CORNERS", "SDC", "DERATES", "MAX_TRANSITION", "CORNER_RC"])),
     group="checks.11", part="sign-off spec module")
_add("checks.unmet_unreadable", "an unreadable (empty or garbled) docs/unmet.md refuses the release", "issue 21",
     "checks", ("unmet_reader_refuses", {}), group="checks.21", part="unreadable unmet list")
_add("checks.resim_table", "characterization/resim.py takes its cell list from the cell table: a core cell whose "
     "timing groups are gone fails", "issue 21", "checks", ("gate_row", dict(pattern=r"(?is)resim.*(cell table|timing "
                                                                                     r"groups)")),
     group="checks.21", part="resim cells from the cell table")
_add("checks.libcheck_table", "verification/libcheck takes its cells and pins from the cell table; a missing entry "
     "fails", "issue 21", "checks", ("gate_row", dict(pattern=r"(?is)libcheck.*(cell table|celltable)")), group="checks.21",
     part="libcheck cells and pins from the cell table")
_add("checks.lvs_port_swap", "LVS sees two ports swapped in a .subckt line: the port order from the cell table; a test "
     "swaps two ports of an asymmetric cell's .subckt line and LVS alone fails it", "issue 21", "checks",
     ("test_name", dict(pattern=r"port.*swap|swap.*port")), group="checks.21", part="ports swapped in a .subckt line")
_add("checks.ngspice_threads", "one thread per ngspice run: `num_threads` set to 1 in every deck or .spiceinit we "
     "write; a test runs one deck and reads its thread count", "issue 21", "checks", ("ngspice_threads", {}),
     group="checks.21", part="one thread per ngspice run")
_add("checks.mutation_words", "every damage in verification/mutations says in its first lines that it is a deliberate "
     "test bug", "issue 21", "checks", ("mutation_first_lines", {}), group="checks.21w",
     part="damages say they are deliberate test bugs")
_add("checks.provenance", "every generated doc page (report, compressors, multiplier, conventions, cells_vs_kit, "
     "datasheets) writes the command, commit and date of the run that made it", "issue 21", "checks",
     ("doc_provenance", {}), group="checks.21w", part="generated pages name their run")
_add("checks.words", "`git grep -niE` for a numbered work period or the papers' process node finds nothing in the "
     "project; the two papers cited by title and section", "issue 21", "checks", ("no_period_words", {}),
     group="checks.21w", part="no numbered work periods, no process node of the papers")
_add("checks.claims", "the claims that do not hold as written corrected: \"every arc, 7x7\" for `make lib` (derived "
     "states come from a sub-grid)", "issue 21", "checks", ("no_text", dict(path="README.md", pattern=r"every arc, 7x7")),
     group="checks.21w", part="README's \"every arc, 7x7\"")
_add("checks.unmet_claim", "the claim \"nothing else is skipped\" in docs/unmet.md corrected", "issue 21", "checks",
     ("no_text", dict(path="docs/unmet.md", pattern=r"(?i)nothing else is skipped")), group="checks.21w",
     part="the unmet list's claim that no other check is skipped")
_add("checks.gitignore_log", "`*.log` in .gitignore", "issue 21", "checks",
     ("has_text", dict(path=".gitignore", pattern=r"(?m)^\*\.log$")), group="checks.21w", part="*.log in .gitignore")
_add("checks.spec_list", "a machine-readable list of the spec's items with a detector for each; a test fails when an "
     "item is neither built nor a row of docs/unmet.md", "issue 21", "checks",
     ("files", dict(glob=["tech/spec.py", "verification/spec_items.py", "tests/test_spec.py"], all=True)), group="checks.21",
     part="spec list")
for _k, _part, _w, _pat in (
        ("sim_corner", "sim: one corner", "extracted simulation: one corner fails while the other passes (typ only, "
         "slow only)", r"(?is)run_sim.*typ only.*slow only|run_sim.*slow only.*typ only"),
        ("sim_vector", "sim: one vector", "extracted simulation: one vector wrong of the exhaustive set",
         r"(?is)run_sim.*one vector"),
        ("lib_corner", "Liberty: one corner", "Liberty: one corner's file damaged while the others are sound, for resim, "
         "regeneration and libcheck", r"(?is)one corner's (file|Liberty)"),
        ("power_output", "power: one output", "internal power wrong on one toggling output only",
         r"(?is)one (toggling )?output only"),
        ("sta_corner", "STA and path SPICE: one corner", "STA and path SPICE: one corner's figure past the limit while "
         "the others hold (typ, slow, fast each)", r"(?is)(sta|spice).*(fast only|one corner)"),
        ("cout_toggle", "Cout: one CI toggle", "compressor Cout: an excursion at one Cin toggle only",
         r"(?is)one (CI|Cin) toggle"),
        ("one_product", "one product wrong", "the routed multiplier: one product wrong (65535 of 65536 must fail)",
         r"65535"),
        ("kitxor_layer", "kitxor: one shape per layer", "kitxor: one shape changed on each compared layer (Activ, "
         "GatPoly, Metal1, Cont) in turn", r"(?is)kitxor.*one shape"),
        ("sdc_step", "SDC and derates: one step", "derates and SDC numbers: damaged at one step of the comparison's "
         "resolution", r"(?is)(sdc|derate).*resolution")):
    _add(f"checks.22.one_{_k}", _w, "issue 22", "checks", ("gate_row", dict(pattern=_pat)), group="checks.22.1",
         part=_part)
for _k, _part, _w, _pat in (
        ("default_arc", "default arc and merged groups", "the Liberty writer's default arc (max over states) and merged "
         "groups", r"default arc"),
        ("cap_range", "capacitance ranges", "`*_capacitance_range`", r"capacitance_range"),
        ("max_transition", "default_max_transition", "`default_max_transition`", r"default_max_transition"),
        ("sim_levels", "sim worst high and low", "run_sim's worst high (min) and worst low (max)", r"worst (high|low)"),
        ("bench", "bench worst levels, step, latest crossing", "the compressor bench's worst levels, worst step (max over "
         "the changes) and latest output crossing", r"latest (output )?crossing|worst step"),
        ("block_path", "slowest vector", "block_path's slowest vector", r"slowest vector"),
        ("validation", "validation error", "characterization's validation error (max) against its tolerance",
         r"validation error")):
    _add(f"checks.22.both_{_k}", f"{_w}: tested on unequal inputs in both orders", "issue 22", "checks",
         ("gate_row", dict(pattern=rf"(?is)({_pat}).*both orders|both orders.*({_pat})")), group="checks.22.2",
         part=_part)
for _k, _part, _w, _pat in (
        ("sim", "sim levels", "sim levels (netlist missing, ngspice crash, an output not measured)",
         r"(?is)run_sim.*(netlist missing|crash)"),
        ("regen", "Liberty regeneration", "Liberty regeneration (a cell group missing)",
         r"(?is)(make_liberty|regenerat).*cell group missing"),
        ("monotone", "monotonicity", "monotonicity", r"(?is)non_increasing.*(missing|garbled|removed)"),
        ("settle", "settle checks", "settle checks", r"(?is)spice\.py settled.*(missing|garbled|removed)"),
        ("cout", "bench Cout", "the compressor bench's Cout", r"(?is)excursion.*(missing|garbled|removed)"),
        ("docreaders", "compressor-doc readers", "the compressor-doc readers", r"(?is)compressors\.md.*(garbled|missing)"),
        ("lvs", "LVS report", "LVS (lvsdb missing, empty, garbled)", r"(?is)lvsdb (missing|empty|garbled)"),
        ("kitxor", "kitxor", "kitxor", r"(?is)kitxor.*(missing|garbled|removed)"),
        ("lef", "LEF pin check", "the LEF pin check on a garbled LEF", r"(?is)lef_vs_gds.*garbled"),
        ("path_spice", "path SPICE", "path SPICE when ngspice fails", r"(?is)(path|spice).*ngspice (fails|crash)"),
        ("vcd", "block power VCD", "block power without its VCD", r"(?is)without (its )?VCD|VCD missing"),
        ("products_log", "65536-product log", "the 65536-product log without its result line",
         r"(?is)without (its )?result line"),
        ("reports", "antenna and spacing reports", "antenna and spacing without their report",
         r"(?is)(antenna|spacing).*without (its|their) report")):
    _add(f"checks.22.garbled_{_k}", f"removed or garbled input fails: {_w}", "issue 22", "checks",
         ("gate_row", dict(pattern=_pat)), group="checks.22.3", part=_part)
for _k, _part, _w, _pat in (
        ("kitxor", "kitxor", "kitxor", r"(?i)kitxor"),
        ("lvs_kinds", "every LVS damage kind", "every LVS damage kind",
         [r"(?is)\bLVS\b.*width", r"(?is)\bLVS\b.*contact|contact.*\bLVS\b",
          r"(?is)\bLVS\b.*(inner|node cut)|(inner|node cut).*\bLVS\b", r"(?is)\bLVS\b.*swap|swap.*\bLVS\b"]),
        ("lib_size", "Liberty size", "the Liberty size figure", r"(?i)bytes per (timing|group)"),
        ("validation", "validation tolerance", "the characterization validation tolerance",
         r"(?i)validation (tolerance|point|error|miss)"),
        ("lef", "LEF size/class/site/direction", "the LEF size, class, site and direction checks",
         r"(?s)\bLEF\b.*(\bCLASS\b|\bSITE\b|\bDIRECTION\b|\bclass\b|\bdirection\b)"),
        ("lib_structure", "Liberty structure", "the Liberty structure against the cell table",
         r"(?is)Liberty.*cell table"),
        ("placement", "every-cell placement", "the demo's every-cell placement", r"(?i)every.cell (block|placement)"),
        ("r5_placed", "R5 of the placed block", "the R5 check of the placed block", r"(?is)R5.*placed")):
    _add(f"checks.22.gate_{_k}", f"the gate table holds a row for {_w}", "issue 22", "checks",
         ("gate_row", dict(pattern=_pat)), group="checks.22.4", part=_part)
for _k, _part, _w, _pat in (
        ("compressors", "every compressor figure", "every compressor's worst delay with its path name, 1 MHz power and "
         "levels at typ and slow, including the pass-logic internal node's worst high level at slow",
         r"(?is)compressor.*slow.*every compressor|every compressor.*slow"),
        ("datasheets", "every datasheet page", "the simulated rows of every datasheet page", r"(?i)every datasheet page"),
        ("multiplier", "multiplier slow/fast and power", "the multiplier's path SPICE at slow and fast and every power "
         "column", r"(?is)path SPICE.*(slow|fast).*every power column|every power column"),
        ("conventions", "conventions", "docs/conventions.md's kit-method figures", r"(?i)conventions"),
        ("ties", "tie cells", "the tie cells' leakage and levels", r"(?i)tie cell"),
        ("limits", "max_transition/max_capacitance", "the Liberty's max_transition and max_capacitance against the "
         "simulation", r"(?is)max_capacitance.*simulat")):
    _add(f"checks.22.rederive_{_k}", f"re-derived by the independent simulation: {_w}", "issue 22", "checks",
         ("gate_row", dict(pattern=_pat)), group="checks.22.5", part=_part)
_add("checks.22.rederive_target", "`make rederive` runs all of the re-derivation (its last run named in the docs it "
     "checks)", "issue 22", "checks", ("make_target", dict(target="rederive")), group="checks.22.5",
     part="make rederive")

# ---- half-pitch engine and targets (issue 13, 14) ------------------------------------------------------
_add("half.engine", "device columns at half pitch (0.255), the first contact centre 0.255 from the cell edge",
     "issue 13", "figures", ("template_pitch", dict(limit=0.255)), group="half", part="column pitch 0.255 in "
     "tech/template.py")
_add("half.doc", "docs/template.md explains the new pitches with a picture", "issue 13", "figures",
     ("has_text", dict(path="docs/template.md", pattern=r"0\.255")), group="half", part="docs/template.md")
_add("half.route_dense", "a test places and routes a block of 200+ row cells at 65 % utilisation with 0 routing DRC "
     "violations", "issue 13", "figures", ("has_text", dict(path="tests", pattern=r"CORE_UTILIZATION\D{0,20}65")),
     group="half", part="200+ cells routed at 65 %")
for _n, _max in (("nt_nand2_1", 4), ("nt_nor2_1", 4), ("nt_xor2_1", 8), ("nt_mux2_1", 10), ("nt_fa_1", 18)):
    _add(f"widths.{_n}", f"{_n} {_max} sites or fewer (issue 13's targets)", "issue 13", "figures",
         ("lef_sites", dict(cell=_n, max=_max)), group="widths", part=f"{_n} <= {_max}", quote=True)
_add("widths.total", "all 27 row cells (tap and fills included) 230 sites or fewer", "issue 13", "figures",
     ("lef_sites_total", dict(max=230)), group="widths", part="the 27 row cells <= 230", quote=True)
for _n, _max in (("nt_c42cfa_1", 36), ("nt_c42xm3_1", 50), ("nt_c42x2_1", 51), ("nt_c42p48_1", 87),
                 ("nt_c42p28_1", 47), ("nt_c42p28r_1", 59)):
    _w = (f"{_n} {_max} sites or fewer" if _max in (36, 50, 51) else
          f"{_n} narrower than today ({_max + 1} sites in docs/compressors.md at 88deec0)")
    _add(f"c42targets.{_n}", _w, "issue 14", "figures", ("compressor_sites", dict(cell=_n, max=_max)),
         group="c42targets", part=f"{_n} <= {_max} sites", quote=True)
_add("c42targets.delay", "in docs/compressors.md's bench, delay typ <= 0.8x the better kit wiring", "issue 14",
     "figures", ("compressor_vs_kit", dict(column="delay typ ps", max=0.8)), group="c42targets",
     part="delay typ <= 0.8 x the kit wiring", quote=True)
_add("c42targets.power", "in docs/compressors.md's bench, power at 1 MHz <= 1.0x the kit", "issue 14", "figures",
     ("compressor_vs_kit", dict(column="power 1 MHz uW", max=1.0)), group="c42targets",
     part="power 1 MHz <= 1.0 x the kit wiring", quote=True)
_add("c42targets.kit_extracted", "the kit-cell reference row the better of the two ways to wire six kit cells (late sum "
     "into the carry input, and the naive cascade), both shown, the kit cells extracted from the kit's GDS by the same "
     "Magic R+C flow as ours", "issue 14", "figures", ("kit_reference", {}), group="c42targets",
     part="kit reference: two wirings, extracted")

BY_ID = {i["id"]: i for i in ITEMS}
