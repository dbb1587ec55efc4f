"""The unmet list holds every unbuilt part of the spec: each item of tech/spec.py that its detector
(verification/spec_items.py) does not find built stands in a row of docs/unmet.md, and no row names a built item.

Beside the real comparison: the comparison's own failure paths (a detector that raises, an unmet list without its
rows, a stale row, a row of a built item, a row out of its section, a stale number) and the detectors on damaged
copies of their inputs, each just past its edge."""
import contextlib
import importlib.util
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def _load(name, path):
    s = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


SI = _load("nt_test_spec_items", "verification/spec_items.py")
spec = SI.spec
unmet = _load("nt_test_spec_unmet", "flow/unmet.py")
ISSUES = {2, 3, 4, 5, 6, 7, 11, 12, 13, 14, 15, 16, 17, 21, 22}


@pytest.fixture(scope="module")
def tree():
    return SI.Tree()


@pytest.fixture(scope="module")
def real(tree):
    return SI.findings(tree=tree)


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    """A copy of the tree (sources, views, docs; no .git, no build/) for damaged inputs."""
    d = tmp_path_factory.mktemp("tree") / "t"
    shutil.copytree(ROOT, d, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    return d


# ---------------------------------------------------------------------------------------------
# the list and the tree agree
def test_every_unbuilt_item_has_its_row_and_no_row_is_stale(tree, real):
    rows = unmet.rows()
    problems = SI.compare(rows, found_=real)
    assert not problems, "\n".join(problems)
    want, _ = SI.expected_rows(spec.ITEMS, real)
    assert len(rows) == len(want) and rows, "the list holds exactly the rows of the items not built"


def test_the_command_line_agrees_and_fails_on_a_list_without_rows(tmp_path):
    r = subprocess.run([sys.executable, "verification/spec_items.py"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and "agrees with docs/unmet.md" in r.stdout, r.stdout + r.stderr
    bare = tmp_path / "unmet.md"
    bare.write_text("| " + " | ".join(unmet.COLUMNS) + " |\n|---|---|---|---|---|\n")
    r = subprocess.run([sys.executable, "verification/spec_items.py", "--unmet", str(bare)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 1 and "not built and no row" in r.stdout, r.stdout + r.stderr


def test_items_are_well_formed():
    ids = [i["id"] for i in spec.ITEMS]
    assert len(set(ids)) == len(ids), "item ids are unique"
    for i in spec.ITEMS:
        assert i["words"].strip() and i["section"] in spec.SECTIONS, i["id"]
        cited = {int(n) for n in re.findall(r"\d+", i["where"])} if i["where"].startswith("issue") else None
        assert cited is None and i["where"] == "the library's stated scope" or cited and cited <= ISSUES, i["id"]
        assert i["detect"][0] in SI.DETECTORS, i["id"]
        assert ("row" in i) != ("group" in i), f"{i['id']}: a fixed row or a group, one of them"
        if "row" in i:
            assert i["row"] in spec.FIXED_ROWS and spec.FIXED_ROWS[i["row"]][0] == i["section"], i["id"]
        else:
            assert i["group"] in spec.GROUPS and i.get("part"), i["id"]
    for key, label in spec.GROUPS.items():
        assert "|" not in label and any(i.get("group") == key for i in spec.ITEMS), key


def test_the_list_covers_what_the_spec_names():
    cells = {c["key"] for c in spec.SPEC_CELLS}
    assert len(spec.ROW_CELLS) == 27 and len(cells) == len(spec.SPEC_CELLS)
    for k in ("nand3_1", "nand4_1", "nor3_1", "nor4_1", "and3_1", "or2_1", "or3_1", "a21oi_1", "o21ai_1", "a22oi_1",
              "o22ai_1", "a211oi_1", "nand2b_1", "nor2b_1", "a21oi_2", "o21ai_2", "antenna", "c52", "booth", "approx",
              "c42p28_1", "c42p28r_1", "c42p48_1"):
        assert k in cells, k
        for v, _, _ in spec.VIEWS:
            assert f"view.{k}.{v}" in spec.BY_ID, (k, v)
    prims = [i for i in spec.ITEMS if i["detect"][0] == "pcell_kind"]
    assert {i["detect"][1]["kind"] for i in prims} == set(SI.PCELL_KINDS) and len(prims) == 7
    for i in ("form.cascaded_fa", "form.xor_mux_3", "form.two_xor_published", "form.pass28", "shuttle.density_drc",
              "shuttle.named_top", "shuttle.seal_ring", "demo.fault_inputs", "demo.fault_via", "platform.target",
              "platform.package", "widths.total", "c42targets.delay", "views.lib_size"):
        assert i in spec.BY_ID, i


def test_every_cell_of_the_table_is_a_spec_cell(tree):
    named = {n for c in spec.SPEC_CELLS for n in SI.find_cells(tree, c["key"], pending=True)}
    rows = {r["name"] for r in tree.library() + tree.pending()}
    assert rows - named == set(), "cells of the table that tech/spec.py does not name (their views go unchecked)"


def test_what_is_built_today(real):
    """The tree as the detectors see it now (a change that builds an item moves it from the second list to the
    first): issue 21's reading at 88deec0, and issue 13's half-pitch row cells (nt_nand2_1 at 4 sites; nt_mux2_1
    still 16)."""
    built = {k for k, f in real.items() if f.built}
    for i in ("cell.inv_1", "cell.fa_2", "cell.fapass_2", "cell.c42cfa_1", "view.c42x2_1.lib_fast", "prim.mos_stack",
              "prim.tgate", "prim.static_xor2", "prim.well_tap", "prim.sub_tap", "demo.path_spice", "demo.fault_via",
              "widths.nt_nand2_1"):
        assert i in built, i
    for i in ("prim.pass_pair", "prim.mux2", "cell.antenna", "cell.c52", "cell.booth", "cell.approx",
              "view.c42p28_1.lef", "view.c42p28r_1.lib_typ", "view.c42p48_1.verilog", "form.two_xor_published",
              "form.pass28", "shuttle.density_drc", "shuttle.named_top", "shuttle.seal_ring", "widths.nt_mux2_1"):
        assert i not in built, i


# ---------------------------------------------------------------------------------------------
# the comparison's failure paths, on items written here
def _item(id, detect, **kw):
    return dict(id=id, words=id, where="issue 21", section=kw.pop("section", "cells"), detect=detect, **kw)


def _row(figure, measured="not built: x"):
    return dict(figure=figure, goal="g", measured=measured, **{"where measured": "w"}, why="y")


@pytest.fixture
def stubs(monkeypatch):
    table = {"built": SI.found(True, "here"), "todo": SI.found(False, "6 sites"), "none": SI.found(False, "", True)}
    for k, f in table.items():
        monkeypatch.setitem(SI.DETECTORS, f"stub_{k}", lambda tree, _f=f: _f)

    def boom(tree):
        raise OSError("views/lef/nibbletree.lef: garbled")
    monkeypatch.setitem(SI.DETECTORS, "stub_raises", boom)
    monkeypatch.setitem(SI.DETECTORS, "stub_not_a_finding", lambda tree: True)
    return table


def _check(items, rows, fixed=None, groups=None):
    f = SI.findings(items, tree=SI.Tree())
    return SI.compare(rows, items, f, fixed or {}, groups or {})


def test_one_item_built_and_one_not(stubs):
    items = [_item("a", ("stub_built", {}), row="A"), _item("b", ("stub_todo", {}), row="B")]
    fixed = {"A": ("cells", "item a"), "B": ("cells", "item b")}
    assert _check(items, [_row("item b")], fixed) == []
    p = _check(items, [_row("item a"), _row("item b")], fixed)
    assert len(p) == 1 and "stale row 'item a'" in p[0]
    p = _check(items, [], fixed)
    assert len(p) == 1 and "not built and no row" in p[0] and "(b)" in p[0]


def test_a_detector_that_raises_fails_the_check(stubs):
    items = [_item("ok", ("stub_todo", {}), row="B"), _item("lef.broken", ("stub_raises", {}), row="B")]
    with pytest.raises(SI.SpecError, match=r"lef\.broken: detector stub_raises could not decide: OSError"):
        SI.findings(items, tree=SI.Tree())


def test_an_unknown_detector_or_a_wrong_answer_fails_the_check(stubs):
    with pytest.raises(SI.SpecError, match="no detector 'nosuch'"):
        SI.findings([_item("x", ("nosuch", {}), row="B")], tree=SI.Tree())
    with pytest.raises(SI.SpecError, match="not a Finding"):
        SI.findings([_item("x", ("stub_not_a_finding", {}), row="B")], tree=SI.Tree())


def test_an_unmet_list_without_its_rows_fails(real, tmp_path):
    bare = tmp_path / "unmet.md"
    text = open(unmet.UNMET).read()
    bare.write_text(text[:text.index("|---")] + "|---|---|---|---|---|\n")
    p = SI.compare(unmet.rows(str(bare)), found_=real)
    want, _ = SI.expected_rows(spec.ITEMS, real)
    assert len(p) == len(want) and all("not built and no row" in x for x in p)


def test_a_row_dropped_or_added_fails(real, tmp_path):
    rows = unmet.rows()
    p = SI.compare(rows[:3] + rows[4:], found_=real)
    assert len(p) == 1 and rows[3]["figure"] in p[0]
    p = SI.compare(rows + [_row("a figure of nothing the spec names")], found_=real)
    assert len(p) == 1 and "names no item of the spec" in p[0]


def test_a_group_row_names_exactly_the_parts_not_built(stubs):
    items = [_item("p1", ("stub_built", {}), group="G", part="one"), _item("p2", ("stub_todo", {}), group="G", part="two"),
             _item("p3", ("stub_none", {}), group="G", part="three")]
    groups = {"G": "group"}
    assert _check(items, [_row("group: two, three")], groups=groups) == []
    p = _check(items, [_row("group: one, two, three")], groups=groups)
    assert any("stale row 'group: one, two, three'" in x for x in p) and any("'group: two, three'" in x for x in p)


def test_a_fixed_row_over_built_and_unbuilt_items_fails(stubs):
    items = [_item("a", ("stub_built", {}), row="A"), _item("b", ("stub_todo", {}), row="A")]
    p = _check(items, [_row("item")], {"A": ("cells", "item")})
    assert len(p) == 1 and "some are built (a)" in p[0]


def test_rows_out_of_section_order_fail(stubs):
    items = [_item("a", ("stub_todo", {}), row="A", section="cells"),
             _item("b", ("stub_todo", {}), row="B", section="figures")]
    fixed = {"A": ("cells", "first"), "B": ("figures", "last")}
    assert _check(items, [_row("first"), _row("last")], fixed) == []
    p = _check(items, [_row("last"), _row("first")], fixed)
    assert len(p) == 1 and "section order" in p[0]


def test_a_stale_number_and_a_missing_not_built_fail(stubs):
    items = [_item("a", ("stub_todo", {}), row="A", quote=True), _item("b", ("stub_none", {}), row="B")]
    fixed = {"A": ("cells", "width"), "B": ("cells", "nothing")}
    assert _check(items, [_row("width", "nt_x 6 sites"), _row("nothing", "not built: none")], fixed) == []
    p = _check(items, [_row("width", "nt_x 5 sites"), _row("nothing", "missing")], fixed)
    assert len(p) == 2 and "must say '6 sites'" in p[0] and "begin 'not built'" in p[1]


def test_a_row_twice_fails(stubs):
    items = [_item("b", ("stub_todo", {}), row="B")]
    p = _check(items, [_row("item b"), _row("item b")], {"B": ("cells", "item b")})
    assert len(p) == 1 and "stands twice" in p[0]


# ---------------------------------------------------------------------------------------------
# detectors on damaged copies and at their edges
@contextlib.contextmanager
def damaged(copy, rel, text):
    """The copy's file `rel` replaced by `text` (None: removed) while the block runs, then restored."""
    p = copy / rel
    keep = p.read_text()
    try:
        if text is None:
            p.unlink()
        else:
            p.write_text(text)
        yield SI.Tree(str(copy))
    finally:
        p.write_text(keep)


def test_garbled_lef_fails_the_check(copy):
    with damaged(copy, "views/lef/nibbletree.lef", "VERSION 5.8 ;\nEND LIBRARY\n") as t:
        with pytest.raises(SI.SpecError, match=r"widths\.nt_nand2_1: .*no MACRO read"):
            SI.findings([spec.BY_ID["widths.nt_nand2_1"]], tree=t)


def test_missing_report_fails_the_check(copy):
    with damaged(copy, "docs/report.md", None) as t:
        with pytest.raises(SI.SpecError, match=r"cell\.inv_1: .*report\.md"):
            SI.findings([spec.BY_ID["cell.inv_1"]], tree=t)


def test_a_cell_red_in_the_report_is_not_built(copy):
    text = re.sub(r"(?m)^(\| nt_nand2_1 \|.*)\| pass \(17/17 vectors\) \|$", r"\1| FAIL (16/17 vectors) |",
                  (copy / "docs/report.md").read_text())
    with damaged(copy, "docs/report.md", text) as t:
        f = SI.findings([spec.BY_ID["cell.nand2_1"], spec.BY_ID["cell.nor2_1"]], tree=t)
        assert not f["cell.nand2_1"].built and "sim slow FAIL" in f["cell.nand2_1"].seen
        assert f["cell.nor2_1"].built


def test_a_view_removed_is_not_built(copy):
    text = re.sub(r"(?ms)^module nt_ha_1\b.*?^endmodule\n", "", (copy / "views/verilog/nibbletree.v").read_text())
    with damaged(copy, "views/verilog/nibbletree.v", text) as t:
        f = SI.findings([spec.BY_ID["view.ha_1.verilog"], spec.BY_ID["view.fa_1.verilog"]], tree=t)
        assert not f["view.ha_1.verilog"].built and f["view.fa_1.verilog"].built


def _lef_sites(cell):
    """The cell's width in sites as the committed LEF states it (MACRO ... SIZE w BY h), read here on its own."""
    import re
    text = open(os.path.join(ROOT, "views", "lef", "nibbletree.lef")).read()
    m = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", text, re.M | re.S)
    w = float(re.search(r"SIZE ([0-9.]+) BY", m.group(1)).group(1))
    return round(w / 0.48)


@pytest.mark.parametrize("cell", ["nt_nand2_1", "nt_fa_1", "nt_mux2_1"])
def test_width_target_just_past_its_limit(tree, cell):
    """A target at the cell's measured width is met, one site under it is not."""
    sites = _lef_sites(cell)
    assert SI.d_lef_sites(tree, cell, sites).built
    assert not SI.d_lef_sites(tree, cell, sites - 1).built


def test_compressor_width_and_ratio_at_their_limits(tree):
    assert SI.d_compressor_sites(tree, "nt_c42cfa_1", 64).built and not SI.d_compressor_sites(tree, "nt_c42cfa_1", 63).built
    f = SI.d_compressor_vs_kit(tree, "delay typ ps", 10.0)
    assert not f.built and "kit reference not extracted" in f.seen, "a ratio against an unextracted kit row is not judged"


def test_liberty_bytes_per_group_just_past(tmp_path):
    body = "library (x) {\n" + "".join("  timing () {\n  }\n" for _ in range(3)) + "  internal_power () {\n  }\n}\n"
    n = len(body.encode())
    assert SI.bytes_per_group(body) == n / 4
    with pytest.raises(SI.SpecError, match="without timing or internal_power"):
        SI.bytes_per_group("library (x) {\n}\n")


def test_unmet_reader_detector(copy):
    """The reader as committed refuses an empty list (built); a copy whose reader reads an empty file as nothing
    unmet, as the first reader did, is not built."""
    assert SI.d_unmet_reader_refuses(SI.Tree(str(copy))).built
    keep = (copy / "flow/unmet.py").read_text()
    lenient = keep.replace('    if not text.strip():\n',
                           '    # DELIBERATE TEST BUG (tests/test_spec.py): an empty list read as nothing unmet\n'
                           '    if not text.strip():\n        return []\n    if False:\n', 1)
    assert lenient != keep
    with damaged(copy, "flow/unmet.py", lenient) as t:
        assert not SI.d_unmet_reader_refuses(t).built


def test_functions_found_by_truth_table_whatever_the_pin_names():
    nand3 = dict(inputs=["X", "Y", "Z"], outputs=["Q"], function={"Q": "~(Z & X & Y)"})
    assert SI.same_function(["A", "B", "C"], {"Y": "~(A & B & C)"}, nand3)
    assert not SI.same_function(["A", "B", "C"], {"Y": "~(A | B | C)"}, nand3)
    aoi21 = dict(inputs=["B1", "A2", "A1"], outputs=["Y"], function={"Y": "~(B1 | (A2 & A1))"})
    assert SI.same_function(["A1", "A2", "B1"], {"Y": "~((A1 & A2) | B1)"}, aoi21)
    assert not SI.same_function(["A1", "A2", "B1"], {"Y": "~((A1 | A2) & B1)"}, aoi21)


def _row_of(inputs, outputs):
    return dict(inputs=inputs, outputs=list(outputs), function=outputs)


def test_later_work_cells_are_found_by_what_they_compute():
    ins = ["X1", "X2", "X3", "X4", "X5", "I1", "I2"]
    # a 5-2 compressor: two full adders' carries out, the sum of all seven bits
    fa1_s, fa1_c = "(X1 ^ X2 ^ X3)", "((X1 & X2) | (X3 & (X1 ^ X2)))"
    fa2_s, fa2_c = f"({fa1_s} ^ X4 ^ X5)", f"(({fa1_s} & X4) | (X5 & ({fa1_s} ^ X4)))"
    c52 = _row_of(ins, {"S": f"{fa2_s} ^ I1 ^ I2", "C": f"(({fa2_s} & I1) | (I2 & ({fa2_s} ^ I1)))",
                        "CO1": fa1_c, "CO2": fa2_c})
    assert SI._is_c52(c52)
    broken = dict(c52, function=dict(c52["function"], CO2=fa1_c))
    assert not SI._is_c52(broken)
    booth = _row_of(["B2", "B1", "B0"], {"NEG": "B2", "ONE": "B1 ^ B0", "TWO": "(B2 & ~B1 & ~B0) | (~B2 & B1 & B0)"})
    assert SI._is_booth(booth)
    assert not SI._is_booth(dict(booth, function=dict(booth["function"], TWO="B2 & B1 & B0")))
    exact = _row_of(["X1", "X2", "X3", "X4", "CI"], {"S": "X1 ^ X2 ^ X3 ^ X4 ^ CI",
                                                    "C": "(((X1 ^ X2 ^ X3) & X4) | (CI & ((X1 ^ X2 ^ X3) ^ X4)))",
                                                    "CO": "(X1 & X2) | (X3 & (X1 ^ X2))"})
    assert not SI._is_approx(exact), "an exact compressor is not an approximate one"
    apx = _row_of(["X1", "X2", "X3", "X4"], {"S": "(X1 ^ X2) | (X3 ^ X4)", "C": "(X1 & X2) | (X3 & X4)"})
    assert SI._is_approx(apx)


def test_compressor_identity_detector_catches_a_cout_on_cin(tree, monkeypatch):
    rows = [dict(r) for r in tree.library()]
    t = SI.Tree()
    t._c["table"] = {"library": rows, "pending": []}
    assert SI.d_compressor_identity(t).built
    cfa = next(r for r in rows if r["name"] == "nt_c42cfa_1")
    cfa["function"] = dict(cfa["function"], CO=f"({cfa['function']['CO']}) ^ (CI & X1 & X2 & X3 & X4)")
    f = SI.d_compressor_identity(t)
    assert not f.built and "nt_c42cfa_1" in f.seen


def test_liberty_threshold_one_percent_off_the_kits_is_not_built(copy):
    rel = "views/lib/nibbletree_slow_1p08V_125C.lib"
    text = (copy / rel).read_text()
    assert "slew_lower_threshold_pct_rise : 20;" in text
    assert SI.d_lib_kit_units(SI.Tree(str(copy))).built
    with damaged(copy, rel, text.replace("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 21;")) as t:
        f = SI.d_lib_kit_units(t)
        assert not f.built and f.seen == "slow slew_lower_threshold_pct_rise 21.0 (kit 20.0)"
