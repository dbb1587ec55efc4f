"""`make lib CELLS="..."` (views/lib/make_liberty.py --cells): only the named cells re-characterized, their groups
spliced into the committed Liberty, every other group kept as committed, header and templates recomputed from
what the file then holds.

- nt_inv_1 re-characterized at typ (char.py, ~1.5 s on 2 workers) and spliced gives the committed file
  (numbers within make_liberty.REGEN_TOL: same_numbers, the regeneration compare of `make lib-check`);
- the header and templates computed from the committed groups alone equal the committed ones, byte for byte,
  at every corner, and a splice of a cell without simulation (nt_tap) gives the committed file byte for byte;
- a template a moved cell needs is added, one no cell uses any more leaves;
- stops: a named cell the table does not hold, a committed file without an unnamed cell's group, a kept group
  characterized from another netlist or area, a characterization that did not finish (no record, an arc
  without its tables, another method sha1), another method sha1 in the committed header.
"""
import copy
import json
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.abspath(__file__))
while not os.path.exists(os.path.join(ROOT, "cells", "celltable.py")):
    ROOT = os.path.dirname(ROOT)
sys.path[:0] = [os.path.join(ROOT, d) for d in ("views", "views/lib", "cells", "characterization", "flow")]
import common as C  # noqa: E402,F401
import celltable  # noqa: E402
import char  # noqa: E402
import make_liberty as M  # noqa: E402
import spice  # noqa: E402
import testbuild  # noqa: E402

LIBDIR = os.path.join(ROOT, "views", "lib")
LIBS = {c: M.lib_path(LIBDIR, c) for c in spice.CORNERS}
CELL = "nt_inv_1"           # the cheapest core cell: one arc, one ngspice run per grid and one for leakage


@pytest.fixture(scope="module")
def pex_build(library_build):
    return testbuild.pex_build(library_build)


def _overlay(build, d):
    """A build folder that sees the shared build's gds/ and pex/ through links (char.py writes only here)."""
    os.makedirs(d)
    for sub in ("gds", "pex"):
        os.symlink(os.path.join(build, sub), os.path.join(d, sub))
    return d


@pytest.fixture(scope="module")
def inv_typ(pex_build, tmp_path_factory):
    """dict(build, char): nt_inv_1 characterized at typ by char.py into a build folder of this module's own."""
    build = _overlay(pex_build["build"], str(tmp_path_factory.mktemp("splice") / "build"))
    testbuild.run(["characterization/char.py", "--corners", "typ", "--jobs", "2", CELL],
                  dict(pex_build["env"], NT_BUILD=build))
    return dict(build=build, char=os.path.join(build, "char"))


def _record(inv_typ):
    with open(os.path.join(inv_typ["char"], "typ", CELL + ".json")) as f:
        return json.load(f)


def _chardir(tmp_path, records, corner="typ"):
    d = tmp_path / "char"
    (d / corner).mkdir(parents=True)
    for r in records:
        (d / corner / (r["cell"] + ".json")).write_text(json.dumps(r))
    return str(d)


def _head(text):
    return text[:min(text.index(g) for g in M.committed_parts(text, "x")[0].values())]


# --- the splice reproduces the committed file -------------------------------------------------------------
def test_splice_of_a_new_characterization_reproduces_the_committed_file(inv_typ, tmp_path):
    """nt_inv_1 re-characterized at typ, spliced by the command line into a new folder: the file equals the
    committed one (numbers within REGEN_TOL), its nt_inv_1 group is the new record's text, every other group is
    the committed text."""
    out = tmp_path / "out"
    env = dict(os.environ, NT_BUILD=inv_typ["build"])
    p = subprocess.run([sys.executable, "views/lib/make_liberty.py", "--cells", CELL, "--char", inv_typ["char"],
                        "--out", str(out), "typ"], cwd=ROOT, env=env, capture_output=True, text=True)
    print(p.stdout + p.stderr)
    assert p.returncode == 0, p.stdout + p.stderr
    assert f"{len(celltable.CELLS)} cells (1 re-characterized, {len(celltable.CELLS) - 1} kept)" in p.stdout
    new, old = (open(M.lib_path(str(out), "typ")).read(), open(LIBS["typ"]).read())
    assert M.same_numbers(new, old) is None, M.same_numbers(new, old)
    assert M.cell_group(new, CELL) == M.cell_text(_record(inv_typ))
    for r in celltable.CELLS:
        if r["name"] != CELL:
            assert M.cell_group(new, r["name"]) == M.cell_group(old, r["name"]), r["name"]
    assert _head(new) == _head(old)
    assert [m for m in M._CELL_OPEN.findall(new)] == [r["name"] for r in celltable.CELLS]


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_header_and_templates_from_the_committed_groups_equal_the_committed_ones(corner):
    """Every committed group kept: the header (library attributes, default_max_transition, method sha1, the
    table templates) computed from the groups alone, then the groups in cell-table order, is the committed file
    byte for byte."""
    text = open(LIBS[corner]).read()
    groups, tmpl, method = M.committed_parts(text, LIBS[corner])
    recs = [M.kept_record(r["name"], groups[r["name"]], tmpl, method, LIBS[corner]) for r in celltable.CELLS]
    w = M.header_lines(corner, M.templates_of(recs), method, M.max_transition(recs))
    assert "\n".join(w.lines) + "\n" == _head(text)
    assert _head(text) + "".join(groups[r["name"]] for r in celltable.CELLS) + "}\n" == text


def _tap_record(build):
    area = M.gds_areas(build, ["nt_tap"])["nt_tap"]
    return dict(cell="nt_tap", kind="tap", area=area, arcs=[], leakage=[], method=char.method_sha(),
                inputs=[], outputs=[], function={}, drive=0, slews=char.SLEWS, loads=char.loads({"drive": 0}))


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_splice_without_simulation_is_the_committed_file(pex_build, tmp_path, corner):
    """nt_tap (no arcs: its record is its area and the method) spliced at every corner: byte for byte the
    committed file, also when the committed groups stand in another order (the table's order is written)."""
    chardir = _chardir(tmp_path, [_tap_record(pex_build["build"])], corner)
    text = open(LIBS[corner]).read()
    new, note = M.splice_lib(corner, ["nt_tap"], chardir, LIBS[corner], pex_build["build"])
    assert new == text and note == f"1 re-characterized, {len(celltable.CELLS) - 1} kept", note
    a, b = M.cell_group(text, "nt_inv_1"), M.cell_group(text, "nt_xor2_1")
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text.replace(a + b, b + a))
    assert swapped.read_text() != text
    assert M.splice_lib(corner, ["nt_tap"], chardir, str(swapped), pex_build["build"])[0] == text


def _stand_in(rec, name, drive, build):
    """A record of the one-arc cell `name` at `drive` made of nt_inv_1's new record: the table's pins and
    function, its own arc keys with nt_inv_1's tables, its own area and netlist fingerprint (what a finished
    characterization of it at that drive would hold, numbers aside)."""
    row = celltable.get(name)
    plan = char.plan_arcs(row)
    assert len(plan) == 1 == len(rec["arcs"]), (name, plan)
    r = copy.deepcopy(rec)
    r.update(cell=name, inputs=list(row["inputs"]), outputs=list(row["outputs"]), function=dict(row["function"]),
             drive=drive, loads=[round(x * drive, 6) for x in char.LOADS_X1],
             area=M.gds_areas(build, [name])[name],
             netlist=spice.netlist_fingerprint(os.path.join(build, "pex", name, name + "_pex.spice")),
             arcs=[dict(plan[0], tables=rec["arcs"][0]["tables"], in_rise_cap=rec["arcs"][0]["in_rise_cap"],
                        in_fall_cap=rec["arcs"][0]["in_fall_cap"])])
    return r


def test_a_full_run_writes_the_header_and_groups_the_splice_joins(inv_typ, tmp_path):
    """write_lib (the full `make lib`) of whole records (nt_inv_1's new one, nt_inv_2 at drive 2 made of it,
    nt_tap) is header_lines of those records, then each record's cell_text, then the closing brace: the parts
    the splice joins."""
    rec, b = _record(inv_typ), inv_typ["build"]
    recs = [rec, _stand_in(rec, "nt_inv_2", 2, b), _tap_record(b)]
    full = M.write_lib("typ", recs, str(tmp_path / "full.lib"))
    w = M.header_lines("typ", M.templates_of(recs), rec["method"], M.max_transition(recs))
    assert full == "\n".join(w.lines) + "\n" + "".join(M.cell_text(d) for d in recs) + "}\n"
    assert _templates(full) == ["nt_delay_x1", "nt_power_x1", "nt_delay_x2", "nt_power_x2"]


def _templates(text):
    return re.findall(r"^  (?:lu_table_template|power_lut_template) \((\w+)\)", text.split("\n  cell (")[0], re.M)


def test_a_moved_cell_adds_its_template_and_an_unused_one_leaves(inv_typ, tmp_path):
    """nt_inv_1 at drive 16 (a template the file does not hold): nt_delay_x16/nt_power_x16 are added after x8
    with the x16 loads, and its group uses them. Every x4 cell (nt_inv_4, nt_buf_4) at drive 1: no cell uses
    x4 any more and it leaves."""
    rec, b = _record(inv_typ), inv_typ["build"]
    text, note = M.splice_lib("typ", [CELL], _chardir(tmp_path / "a", [_stand_in(rec, CELL, 16, b)]), LIBS["typ"], b)
    assert _templates(text) == [f"nt_{k}_x{n}" for n in (1, 2, 4, 8, 16) for k in ("delay", "power")]
    assert f'index_2 ("{M.nums([x * 16 for x in char.LOADS_X1])}");' in _head(text)
    assert "templates added nt_delay_x16, nt_power_x16" in note and "left" not in note, note
    assert "(nt_delay_x16)" in M.cell_group(text, CELL) and "(nt_delay_x1)" not in M.cell_group(text, CELL)
    x4 = [r["name"] for r in celltable.CELLS if r.get("drive") == 4]
    assert x4 == ["nt_inv_4", "nt_buf_4"], x4
    text, note = M.splice_lib("typ", x4, _chardir(tmp_path / "b", [_stand_in(rec, n, 1, b) for n in x4]),
                              LIBS["typ"], b)
    assert _templates(text) == [f"nt_{k}_x{n}" for n in (1, 2, 8) for k in ("delay", "power")]
    assert "templates left nt_delay_x4, nt_power_x4" in note and "added" not in note, note
    assert "_x4" not in text


# --- stops ---------------------------------------------------------------------------------------------------
def _cli(args, build, cwd=ROOT):
    p = subprocess.run([sys.executable, "views/lib/make_liberty.py"] + args, cwd=cwd,
                       env=dict(os.environ, NT_BUILD=build), capture_output=True, text=True)
    print(p.stdout + p.stderr)
    return p


@pytest.mark.parametrize("cells, why", [("nt_inv_1 nt_nokit_1", "not in the cell table: nt_nokit_1"),
                                        ("nt_inv_1,nt_xor2_1 nt_inv_1", "named more than once: nt_inv_1"),
                                        ("", "no cell named")])
@pytest.mark.parametrize("preflight", [True, False])
def test_a_name_the_table_does_not_hold_stops(tmp_path, cells, why, preflight):
    """Before anything is read or written: the command exits 1 naming the cell; no file is written."""
    out = tmp_path / "out"
    p = _cli((["--preflight"] if preflight else []) + ["--cells", cells, "--out", str(out)], str(tmp_path / "nobuild"))
    assert p.returncode == 1 and f"lib: STOP {why}" in p.stderr, p.stderr
    assert not out.exists()
    with pytest.raises(M.SpliceError, match=why):
        M.parse_names(cells)
    assert M.parse_names("nt_inv_1, nt_xor2_1  nt_c42x2_1") == ["nt_inv_1", "nt_xor2_1", "nt_c42x2_1"]


def _damaged_copy(tmp_path, corner, damage):
    d = tmp_path / "committed"
    d.mkdir(exist_ok=True)
    p = M.lib_path(str(d), corner)
    text = open(LIBS[corner]).read()
    new = damage(text)
    assert new != text
    with open(p, "w") as f:
        f.write(new)
    return p, d


def _without(text, cell):
    return text.replace(M.cell_group(text, cell), "", 1)


@pytest.mark.parametrize("missing", ["nt_xor2_1", "nt_c42x2_1", "nt_fill_2"])
def test_a_committed_file_without_an_unnamed_cells_group_stops(pex_build, tmp_path, missing):
    """A copy of the typ file without one cell's group: a splice that does not name the cell stops naming it
    (function and command line, --preflight included); naming the cell, the same copy is accepted."""
    b = pex_build["build"]
    path, d = _damaged_copy(tmp_path, "typ", lambda t: _without(t, missing))
    with pytest.raises(M.SpliceError, match=f"no group of {missing} "):
        M.splice_plan("typ", ["nt_tap"], path, b)
    for pre in (["--preflight"], ["--out", str(tmp_path / "out")]):
        p = _cli(pre + ["--cells", "nt_tap", "--committed", str(d), "typ"], b)
        assert p.returncode == 1 and f"no group of {missing} " in p.stderr, p.stderr
    assert not (tmp_path / "out").exists()
    kept = M.splice_plan("typ", ["nt_tap", missing], path, b)[0]
    assert sorted(kept) == sorted(r["name"] for r in celltable.CELLS if r["name"] not in ("nt_tap", missing))


def _fp_sum_c(cell, factor):
    def damage(text):
        g = M.cell_group(text, cell)
        m = re.search(r"sum C (\S+) fF", g)
        return text.replace(g, g[:m.start(1)] + f"{float(m.group(1)) * factor:.6g}" + g[m.end(1):], 1)
    return damage


def _area(cell, factor):
    def damage(text):
        g = M.cell_group(text, cell)
        m = re.search(r"^    area : (\S+);", g, re.M)
        return text.replace(g, g[:m.start(1)] + M.num(float(m.group(1)) * factor) + g[m.end(1):], 1)
    return damage


def _structure(cell):
    def damage(text):
        g = M.cell_group(text, cell)
        return text.replace(g, re.sub(r"sha1 ([0-9a-f])", lambda m: "sha1 " + ("0" if m.group(1) != "0" else "1"), g, 1), 1)
    return damage


def _no_comment(cell):
    def damage(text):
        g = M.cell_group(text, cell)
        return text.replace(g, g[g.index("  cell ("):], 1)
    return damage


@pytest.mark.parametrize("damage, cell, why", [
    (_fp_sum_c("nt_xor2_1", 1 + 1.05 * spice.FINGERPRINT_TOL), "nt_xor2_1", "netlist sum C"),
    (_structure("nt_c42cfa_1"), "nt_c42cfa_1", "netlist structure"),
    (_no_comment("nt_fa_1"), "nt_fa_1", "netlist no fingerprint recorded"),
    (_area("nt_fill_2", 1.01), "nt_fill_2", "area"),
    (_area("nt_mux2_1", 1.01), "nt_mux2_1", "area")])
def test_a_kept_group_of_another_layout_stops(pex_build, tmp_path, damage, cell, why):
    """A kept group whose fingerprint comment or area is not the current extraction's / GDS's: the splice stops
    naming the cell (it has to be named, or a full `make lib`); within the fingerprint tolerance it is kept."""
    b = pex_build["build"]
    path, _ = _damaged_copy(tmp_path, "typ", damage)
    with pytest.raises(M.SpliceError, match=rf"{cell}: {why}"):
        M.splice_plan("typ", ["nt_tap"], path, b)
    M.splice_plan("typ", ["nt_tap", cell], path, b)      # named: its old group is not used
    (tmp_path / "in").mkdir()
    inside, _ = _damaged_copy(tmp_path / "in", "typ", _fp_sum_c("nt_xor2_1", 1 + 0.95 * spice.FINGERPRINT_TOL))
    M.splice_plan("typ", ["nt_tap"], inside, b)


@pytest.mark.parametrize("damage, why", [
    (lambda t: re.sub(r"method sha1 ([0-9a-f])", lambda m: "method sha1 " + ("0" if m.group(1) != "0" else "1"), t),
     "characterization method sha1 .*(a full `make lib`)"),
    (lambda t: t.replace("  cell (nt_tap) {", "  cell (nt_old_1) {\n  }\n  cell (nt_tap) {", 1),
     "holds cells the table does not: nt_old_1"),
    (lambda t: t.replace(M.cell_group(t, "nt_tap"), M.cell_group(t, "nt_tap") * 2, 1), "more than one group of nt_tap"),
    (lambda t: t.replace("  cell (nt_tap) {", "  nt_note : 1;\n  cell (nt_tap) {", 1), "text outside the header"),
    (lambda t: re.sub(r"(power_lut_template \(nt_power_x2\) \{\n.*?)    index_2 [^\n]*\n", r"\1", t, count=1, flags=re.S),
     "template nt_power_x2 without index_1 and index_2"),
    (lambda t: re.sub(r"  lu_table_template \(nt_delay_x4\) \{\n.*?^  \}\n", "", t, count=1, flags=re.S | re.M),
     "nt_inv_4 uses nt_delay_x4, which the file does not define"),
    (lambda t: t.replace("    index_2 (", "    index_2 (\n", 1), "nt_inv_1 uses nt_delay_x1, which the file does not define")])
def test_a_committed_file_not_as_the_writer_writes_it_stops(pex_build, tmp_path, damage, why):
    path, _ = _damaged_copy(tmp_path, "typ", damage)
    with pytest.raises(M.SpliceError, match=why):
        M.splice_plan("typ", ["nt_tap"], path, pex_build["build"])


def _drop_quantity(r):
    del r["arcs"][0]["tables"]["fall_power"]


def _other_netlist(r):
    r["netlist"] = dict(r["netlist"], c_fF=r["netlist"]["c_fF"] * (1 + 1.05 * spice.FINGERPRINT_TOL))


@pytest.mark.parametrize("damage, why", [
    (None, "no characterization at typ .* char.py did not finish"),
    (_drop_quantity, "arc A>Y without its tables"),
    (lambda r: r.update(arcs=[]), r"arcs \[\] instead of \['A>Y'\]"),
    (lambda r: r.update(leakage=[]), "no leakage"),
    (lambda r: r.update(method="0" * 16), "method sha1 0000000000000000, the code's is"),
    (lambda r: r.update(area=r["area"] * 1.01), "area .*, the GDS's is"),
    (_other_netlist, "netlist sum C")])
def test_an_unfinished_characterization_stops(inv_typ, tmp_path, damage, why):
    """nt_inv_1's record missing, incomplete or of another code, layout or netlist: the splice stops naming the
    cell and writes nothing; the record as char.py wrote it is spliced."""
    rec = _record(inv_typ)
    if damage:
        damage(rec)
    chardir = _chardir(tmp_path, [rec] if damage else [])
    with pytest.raises(M.SpliceError, match=f"{CELL}: .*{why}"):
        M.splice_lib("typ", [CELL], chardir, LIBS["typ"], inv_typ["build"])
    p = _cli(["--cells", CELL, "--char", chardir, "--out", str(tmp_path / "out"), "typ"], inv_typ["build"])
    assert p.returncode == 1 and f"lib: STOP {CELL}: " in p.stderr, p.stderr
    assert not (tmp_path / "out").exists()
    M.splice_lib("typ", [CELL], inv_typ["char"], LIBS["typ"], inv_typ["build"])


def test_a_missing_gds_or_netlist_stops(pex_build, tmp_path):
    """The areas and fingerprints the splice checks cannot be read: it stops naming the file (never a pass)."""
    empty = tmp_path / "build"
    empty.mkdir()
    p = _cli(["--preflight", "--cells", "nt_tap", "typ"], str(empty))
    assert p.returncode == 1 and "lib: STOP library GDS (make gds) not found" in p.stderr, p.stderr
    os.symlink(os.path.join(pex_build["build"], "gds"), empty / "gds")
    p = _cli(["--preflight", "--cells", "nt_tap", "typ"], str(empty))
    assert p.returncode == 1 and "lib: STOP extracted netlist of nt_inv_1 (make pex) not found" in p.stderr, p.stderr


def test_no_corner_is_written_unless_every_corner_splices(pex_build, tmp_path):
    """nt_tap's record at typ and slow, none at fast: the command stops naming fast and writes no corner."""
    d = tmp_path / "char"
    for corner in ("typ", "slow"):
        (d / corner).mkdir(parents=True)
        (d / corner / "nt_tap.json").write_text(json.dumps(_tap_record(pex_build["build"])))
    p = _cli(["--cells", "nt_tap", "--char", str(d), "--out", str(tmp_path / "out")], pex_build["build"])
    assert p.returncode == 1 and "no characterization at fast" in p.stderr, p.stderr
    assert not (tmp_path / "out").exists()


def test_make_lib_with_cells_checks_first_and_characterizes_only_those():
    """`make -n lib CELLS=...`: the committed files checked, char.py on the named cells, the splice, the size
    figure, in this order; without CELLS the full run as before."""
    def recipe(*args):
        p = subprocess.run(["make", "-n", "lib"] + list(args), cwd=ROOT, capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        return [x for x in p.stdout.splitlines() if "make_liberty" in x or "char.py" in x or "libchecks" in x]
    assert recipe('CELLS=nt_inv_1 nt_nand2_1') == [
        'python3 views/lib/make_liberty.py --preflight --cells "nt_inv_1 nt_nand2_1"',
        "python3 characterization/char.py nt_inv_1 nt_nand2_1",
        'python3 views/lib/make_liberty.py --cells "nt_inv_1 nt_nand2_1"',
        "python3 views/lib/libchecks.py sizes"]
    assert recipe() == ["python3 characterization/char.py", "python3 views/lib/make_liberty.py ",
                        "python3 views/lib/libchecks.py sizes"]
