"""Liberty views: OpenSTA reads every corner and times a netlist of our cells, Yosys/abc maps a design
onto the library (and the mapped netlist is equivalent), one random arc per cell re-simulated from the
extracted netlist matches the table interpolation (seed printed), a halved delay is caught, the
committed files record the current netlists and method, and a seeded sample of cells re-characterized
equals the committed cell groups (the whole library: `make lib-check`). The structure check against
the cell table is tests/test_liberty_table.py."""
import os
import random
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.abspath(__file__))
while not os.path.exists(os.path.join(ROOT, "cells", "celltable.py")):
    ROOT = os.path.dirname(ROOT)
sys.path[:0] = [os.path.join(ROOT, "views"), os.path.join(ROOT, "views", "lib"), os.path.join(ROOT, "cells"),
                os.path.join(ROOT, "characterization"), os.path.join(ROOT, "flow")]
import common as C  # noqa: E402
import celltable  # noqa: E402
import libparse  # noqa: E402
import libchecks  # noqa: E402
import boolexpr  # noqa: E402
import resim  # noqa: E402
import spice  # noqa: E402
import testbuild  # noqa: E402

LIBDIR = os.path.join(ROOT, "views", "lib")
LIBS = {c: os.path.join(LIBDIR, f"nibbletree_{v['libname']}.lib") for c, v in spice.CORNERS.items()}
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                       "sg13g2_stdcell_typ_1p20V_25C.lib")
VLOG = os.path.join(ROOT, "views", "verilog", "nibbletree.v")
SEED = resim.seed_from()      # NT_RESIM_SEED, else resim.DEFAULT_SEED: the same on every run and worker

NETLIST = """module top (a, b, c, d, y, s, co);
  input a, b, c, d; output y, s, co;
  wire n1, n2, n3, n4, hi;
  nt_xor2_1 u1 (.A(a), .B(b), .X(n1));
  nt_inv_1 u2 (.A(n1), .Y(n2));
  nt_fa_1 u3 (.A(n2), .B(b), .CI(c), .S(n4), .CO(co));
  nt_mux2_1 u4 (.A0(n2), .A1(n4), .S(d), .X(n3));
  nt_buf_2 u5 (.A(n3), .X(y));
  nt_ha_1 u6 (.A(n4), .B(hi), .S(s), .CO());
  nt_tiehi u7 (.L_HI(hi));
endmodule
"""


@pytest.fixture(scope="module")
def pex_build(library_build):
    """The shared library build's extracted netlists (read only: every test writes in its tmp_path)."""
    return testbuild.pex_build(library_build)


def overlay_build(build, tmp_path):
    """A build folder of this test's own (tmp_path/build) that sees the shared build's gds/ and pex/ through
    links: a script run with NT_BUILD=<it> reads the shared netlists and writes only in tmp_path."""
    d = tmp_path / "build"
    d.mkdir()
    for sub in ("gds", "pex"):
        os.symlink(os.path.join(build, sub), d / sub)
    return str(d)


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_sta_reads_and_times(corner, tmp_path):
    C.need_tool("sta")
    (tmp_path / "top.v").write_text(NETLIST)
    (tmp_path / "t.tcl").write_text(f"""read_liberty {LIBS[corner]}
read_liberty {KIT_LIB}
read_verilog top.v
link_design top
create_clock -name v -period 2
set_input_delay 0 -clock v [all_inputs]
set_output_delay 0 -clock v [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_power
""")
    p = subprocess.run(["sta", "-exit", "t.tcl"], cwd=tmp_path, capture_output=True, text=True)
    log = p.stdout + p.stderr
    print(log[-2500:])
    assert p.returncode == 0, log
    assert not re.search(r"\b(Error|Warning)\b", log), [x for x in log.splitlines() if "Error" in x or "Warning" in x]
    arrival = [float(x) for x in re.findall(r"^\s*(\S+)\s+data arrival time", log, re.M) if float(x) > 0]
    assert len(arrival) == 2 and 0 < arrival[1] < arrival[0] < 5, arrival   # max path, min path (ns)
    assert "slack (MET)" in log


def test_yosys_abc_maps_onto_the_library(tmp_path):
    for tool in ("yosys", "iverilog", "vvp"):
        C.need_tool(tool)
    lib = LIBS["typ"]
    (tmp_path / "add.v").write_text("""module add4 (input [3:0] a, b, input s, output [4:0] y, output p);
  wire [4:0] sum = a + b;
  assign y = s ? sum : {1'b0, a ^ b};
  assign p = ^a;
endmodule
""")
    cmd = (f"read_liberty -lib {lib}; read_verilog add.v; synth -top add4 -flatten; abc -liberty {lib}; "
           f"hilomap -hicell nt_tiehi L_HI -locell nt_tielo L_LO; opt_clean; stat -liberty {lib}; "
           f"write_verilog -noattr mapped.v")
    p = subprocess.run(["yosys", "-p", cmd], cwd=tmp_path, capture_output=True, text=True)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and "ERROR" not in log, log[-3000:]
    mapped = (tmp_path / "mapped.v").read_text()
    cells = re.findall(r"^\s*(\w+)\s+\S+\s*\($", mapped, re.M)      # instance headers "  cell name ("
    assert cells and all(c.startswith("nt_") for c in cells), cells
    # the mapped netlist with our Verilog models equals the RTL on all 512 input vectors
    tb = """`timescale 1ps/1ps
module tb; reg [8:0] v; wire [4:0] y1, y2; wire p1, p2; integer i, bad;
  add4 ref (.a(v[3:0]), .b(v[7:4]), .s(v[8]), .y(y1), .p(p1));
  add4_m dut (.a(v[3:0]), .b(v[7:4]), .s(v[8]), .y(y2), .p(p2));
  initial begin bad = 0; for (i = 0; i < 512; i = i + 1) begin v = i; #10000;
    if (y1 !== y2 || p1 !== p2) bad = bad + 1; end
    $display("MISMATCHES %0d", bad); $finish; end
endmodule
"""
    (tmp_path / "tb.v").write_text(tb)
    (tmp_path / "mapped_m.v").write_text(mapped.replace("module add4", "module add4_m"))
    p = subprocess.run(["iverilog", "-o", "tb.vvp", "tb.v", "add.v", "mapped_m.v", VLOG], cwd=tmp_path,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert "MISMATCHES 0" in p.stdout, p.stdout


# --- re-simulation --------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_random_arc_per_cell_resimulated(pex_build, corner, tmp_path):
    print(f"\nresim seed {SEED} corner {corner} (set NT_RESIM_SEED to another seed to change it)")
    res = resim.run(LIBS[corner], corner, SEED, build=pex_build["build"], workroot=str(tmp_path))
    for r in res:
        print(f"  {r['cell']:14s} {'pass' if r['ok'] else 'FAIL'} {r['summary']}")
    core = [r["name"] for r in celltable.CELLS if r["kind"] == "core"]
    assert sorted(r["cell"] for r in res) == sorted(core)
    bad = [r["summary"] for r in res if not r["ok"]]
    assert not bad, f"seed {SEED}: " + "\n".join(bad)


def timing_group_lines(lines, cell, out, rel, when):
    """(first, end) line indices of the timing group of `cell` pin `out` with related pin `rel` and `when`
    string (or '-' for an unconditional group) in the lines of a Liberty text."""
    k = lines.index(f"  cell ({cell}) {{")
    k = next(j for j in range(k, len(lines)) if lines[j].strip() == f"pin ({out}) {{")
    while True:
        k = next(j for j in range(k + 1, len(lines)) if lines[j].strip() == "timing () {")
        end = next(j for j in range(k, len(lines)) if lines[j] == lines[k][:len(lines[k]) - len(lines[k].lstrip())] + "}")
        body = [b.strip() for b in lines[k:end]]
        w = [b for b in body if b.startswith("when :")]
        if f'related_pin : "{rel}";' in body and (w[0] if w else None) == (f'when : "{when}";' if when != "-" else None):
            return k, end
        k = end


def scale_tables(text, cell, out, rel, when, factors, fmt=".10g"):
    """A damaged copy of a Liberty text: every number of the tables {quantity: factor} of one timing
    group multiplied by its factor (written with `fmt`); the interpolation at any point scales alike."""
    lines = text.split("\n")
    k, end = timing_group_lines(lines, cell, out, rel, when)
    table = None
    for j in range(k, end):
        s = lines[j].strip()
        if s.endswith("{"):
            table = s.split(" (")[0]
        elif table in factors and s.startswith('"'):
            lines[j] = re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", lambda m: f"{float(m.group(0)) * factors[table]:{fmt}}", lines[j])
    return "\n".join(lines)


def test_mutation_halved_delay_is_caught(pex_build, tmp_path):
    """One real re-simulation; the same comparison on a copy with that arc's delay tables halved fails."""
    cell = next(r["name"] for r in celltable.CELLS if r["kind"] == "core" and len(r["inputs"]) >= 2)
    lib = libparse.read(LIBS["typ"])
    (i, o, side, sense, tg), slew, load = resim.pick(lib, cell, SEED)
    bad = tmp_path / "halved.lib"
    bad.write_text(scale_tables(open(LIBS["typ"]).read(), cell, o, i, libparse.unquote(tg.attrs.get("when", "-")),
                                {"cell_rise": 0.5, "cell_fall": 0.5}, fmt=".5g"))
    good = resim.check_cell(lib, cell, "typ", SEED, build=pex_build["build"], workdir=str(tmp_path / "run"))
    worse = resim.compare(libparse.read(str(bad)), cell, SEED, good["sim"])
    print(good["summary"], "\n", worse["summary"])
    assert good["ok"] and not worse["ok"], (good["summary"], worse["summary"])
    assert worse["err"]["cell_rise"] > 0.45 and worse["err"]["cell_fall"] > 0.45


def drop_groups(text, cell, kind="cell", having=None):
    """A damaged copy of a Liberty text: the group of `cell` removed (kind 'cell'), or every group `kind`
    (e.g. 'timing') inside it (only those whose text holds `having`, when given)."""
    lines = text.split("\n")
    k = lines.index(f"  cell ({cell}) {{")
    end = lines.index("  }", k)
    if kind == "cell":
        return "\n".join(lines[:k] + lines[end + 1:])
    out, j = lines[:k], k
    while j <= end:
        if lines[j].strip() == f"{kind} () {{":
            indent = lines[j][:len(lines[j]) - len(lines[j].lstrip())]
            e = lines.index(indent + "}", j)
            if having is None or any(having in x for x in lines[j:e]):
                j = e + 1
                continue
        out.append(lines[j])
        j += 1
    return "\n".join(out + lines[end + 1:])


def _table_values(lib):
    """A stand-in for resim.simulate that returns the Liberty's own interpolation (no ngspice): with it every
    cell that has an arc passes, so only the structural verdicts are left to see."""
    tmpl = libparse.templates(lib)
    return lambda cell, corner, arc, slew, load, netlist, workdir: {
        q: libparse.Table(arc[4].one(q), tmpl)(slew, load) for q in resim.QUANTITIES}


CORE = [r["name"] for r in celltable.CELLS if r["kind"] == "core"]


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_resim_structure_of_the_committed_liberty(corner):
    """Every core cell of the table is in the committed Liberty with an arc to re-simulate."""
    lib = libparse.read(LIBS[corner])
    assert {c: resim.structure(lib, c) for c in CORE} == {c: None for c in CORE}


def test_resim_fails_a_core_cell_without_timing_groups(tmp_path, monkeypatch):
    """A copy of the typ Liberty with one core cell's timing groups removed: that cell FAILS naming why, decided
    without ngspice (simulate must not be called for it); the intact copy of the same cell passes."""
    cell = "nt_nand2_1"
    p = tmp_path / "notiming.lib"
    p.write_text(drop_groups(open(LIBS["typ"]).read(), cell, "timing"))
    bad = libparse.read(str(p))
    assert bad.sub("cell", cell) and not any(q.sub("timing") for q in bad.one("cell", cell).sub("pin"))

    def no_ngspice(*a, **k):
        raise AssertionError("a structural failure must be decided without ngspice")
    monkeypatch.setattr(resim, "simulate", no_ngspice)
    r = resim.check_cell(bad, cell, "typ", SEED, build=str(tmp_path / "nobuild"), workdir=str(tmp_path / "run"))
    print(r["summary"])
    assert not r["ok"] and "without timing groups" in r["summary"], r
    monkeypatch.setattr(resim, "simulate", _table_values(bad))
    res = {x["cell"]: x for x in resim.run(str(p), "typ", SEED, jobs=2, build=str(tmp_path), workroot=str(tmp_path))}
    assert sorted(res) == sorted(CORE)
    assert [c for c, x in res.items() if not x["ok"]] == [cell], {c: x["summary"] for c, x in res.items()}
    good = libparse.read(LIBS["typ"])
    monkeypatch.setattr(resim, "simulate", _table_values(good))
    assert resim.check_cell(good, cell, "typ", SEED, build=str(tmp_path), workdir=str(tmp_path / "run"))["ok"]


def test_resim_takes_only_core_cells_of_the_table():
    for name in ("nt_tiehi", "nt_nokit_1"):
        with pytest.raises(ValueError, match=f"cells {name}: not core cells of the cell table"):
            resim.run(LIBS["typ"], "typ", SEED, cells=[name])


def test_resim_fails_a_cell_left_with_default_arcs_only():
    """nt_xor2_1 with its `when` timing groups removed keeps only default (worst-of) arcs, whose side inputs are
    not definite: nothing to re-simulate is a FAIL, not a skip."""
    cell = "nt_xor2_1"
    text = open(LIBS["typ"]).read()
    bad = libparse.parse(drop_groups(text, cell, "timing", having="when :"))
    assert any(q.sub("timing") for q in bad.one("cell", cell).sub("pin"))
    assert resim.structure(libparse.parse(text), cell) is None
    assert "no timing group with definite side inputs" in resim.structure(bad, cell)


def test_resim_fails_a_core_cell_missing_from_the_liberty(tmp_path, monkeypatch, capsys):
    """A copy of the typ Liberty with one core cell removed: run() still checks it (the list comes from the cell
    table) and it FAILS, every other cell passes; the CLI prints the FAIL line and exits 1. No ngspice: the
    other cells get the Liberty's own interpolation as their simulation."""
    cell = "nt_fa_1"
    p = tmp_path / "nocell.lib"
    p.write_text(drop_groups(open(LIBS["typ"]).read(), cell))
    bad = libparse.read(str(p))
    assert not bad.sub("cell", cell)
    monkeypatch.setattr(resim, "simulate", _table_values(bad))
    res = {x["cell"]: x for x in resim.run(str(p), "typ", SEED, jobs=2, build=str(tmp_path), workroot=str(tmp_path))}
    assert sorted(res) == sorted(CORE)
    assert [c for c, x in res.items() if not x["ok"]] == [cell], {c: x["summary"] for c, x in res.items()}
    assert "not in the Liberty" in res[cell]["summary"]
    monkeypatch.setattr(resim.C, "BUILD", str(tmp_path))
    assert resim.main(["resim.py", "--lib", str(p), "--corner", "typ"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert re.search(rf"^resim {cell} +FAIL  not in the Liberty", out, re.M), out
    assert f"resim: {len(CORE) - 1}/{len(CORE)} cells within" in out
    monkeypatch.setattr(resim, "simulate", _table_values(libparse.read(LIBS["typ"])))
    assert resim.main(["resim.py", "--lib", LIBS["typ"], "--corner", "typ"]) == 0


# --- regeneration ---------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_liberty_characterized_from_the_current_layout_and_method(pex_build, corner):
    """Every cell's netlist fingerprint recorded in the committed Liberty equals a fresh extraction's
    (structure exactly, R and C sums within spice.FINGERPRINT_TOL: Magic's own run-to-run spread;
    libchecks.fingerprint_mismatch), and the method sha1 equals the current characterization code."""
    import char
    text = open(LIBS[corner]).read()
    rec = libchecks.recorded_fingerprints(text)
    bad = {}
    for r in celltable.CELLS:
        if r["kind"] not in ("core", "tie"):
            continue
        fp = spice.netlist_fingerprint(os.path.join(pex_build["build"], "pex", r["name"], r["name"] + "_pex.spice"))
        why = libchecks.fingerprint_mismatch(rec.get(r["name"]), fp)
        if why:
            bad[r["name"]] = why
    assert not bad, f"{LIBS[corner]} was characterized from other netlists (run `make lib`): {bad}"
    m = re.search(r"Characterization method sha1 ([0-9a-f]+)", text)
    assert m and m.group(1) == char.method_sha(), "characterization code changed since the Liberty: run `make lib`"


def test_liberty_sample_equals_regenerated(pex_build, tmp_path):
    """Two cells (seeded random, small ones: the whole library takes minutes, `make lib-check`)
    re-characterized at every corner give the committed cell groups (numbers within
    make_liberty.REGEN_TOL)."""
    import make_liberty
    small = [r["name"] for r in celltable.CELLS if r["kind"] == "core" and len(boolexpr.arcs(r)) <= 6]
    rng = random.Random(SEED)
    cells = sorted(rng.sample(small, 2))
    print(f"\nregenerating {cells} (seed {SEED})")
    build = overlay_build(pex_build["build"], tmp_path)     # char.py writes build/char here, not in the shared build
    testbuild.run(["characterization/char.py"] + cells, dict(pex_build["env"], NT_BUILD=build))
    for corner, path in LIBS.items():
        committed = open(path).read()
        for c in cells:
            d = make_liberty.load_cells(os.path.join(build, "char"), corner, [c])[0]
            old = make_liberty.cell_group(committed, c)
            assert old is not None, f"{c} not in {path}"
            why = make_liberty.same_numbers(make_liberty.cell_text(d), old)
            assert why is None, f"{c} at {corner} differs from {path} ({why}): run `make lib`"


def test_mutation_regeneration_compare_catches_a_changed_number(tmp_path):
    """The comparison of `make lib-check` and of the sample test: a table number 1 % off in one cell,
    or a changed method sha1, is reported; the committed file equals itself."""
    import make_liberty
    path = LIBS["typ"]
    text = open(path).read()
    cell = next(r["name"] for r in celltable.CELLS if r["kind"] == "core")
    grp = make_liberty.cell_group(text, cell)
    m = re.search(r'values \( \\\n\s*"([-0-9.e]+)', grp)
    old = m.group(1)
    bad_grp = grp[:m.start(1)] + f"{float(old) * 1.01:.5g}" + grp[m.end(1):]
    cases = {"same": text, "number": text.replace(grp, bad_grp),
             "sha": re.sub(r"method sha1 ([0-9a-f])", lambda x: "method sha1 " + ("0" if x.group(1) != "0" else "1"), text)}
    got = {}
    for k, t in cases.items():
        p = tmp_path / f"{k}.lib"
        p.write_text(t)
        got[k] = make_liberty.check("typ", str(p), path, [r["name"] for r in celltable.CELLS])
    assert got["same"] == []
    assert [c for c, _ in got["number"]] == [cell], got["number"]
    assert [c for c, _ in got["sha"]] == ["header"], got["sha"]
