"""LEF, tracks and Verilog views: regenerated from source equal the committed files, LEF pins equal
the layout pin shapes, the Verilog models equal the cell table and the extracted netlists, OpenROAD
places a block of our cells on our site. Mutations: a moved LEF pin and swapped Verilog functions
are caught."""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.abspath(__file__))
while not os.path.exists(os.path.join(ROOT, "cells", "celltable.py")):
    ROOT = os.path.dirname(ROOT)
sys.path[:0] = [os.path.join(ROOT, "views"), os.path.join(ROOT, "views", "lef"), os.path.join(ROOT, "cells"),
                os.path.join(ROOT, "characterization"), os.path.join(ROOT, "tech"), os.path.join(ROOT, "flow")]
import celltable  # noqa: E402
import checks  # noqa: E402
import common as C  # noqa: E402
import template as T  # noqa: E402
import testbuild  # noqa: E402

LEF = os.path.join(ROOT, "views", "lef", "nibbletree.lef")
TRACKS = [os.path.join(ROOT, "views", "lef", f) for f in ("make_tracks.tcl", "tracks.info")]
VLOG = os.path.join(ROOT, "views", "verilog", "nibbletree.v")
TYP_LIB = os.path.join(ROOT, "views", "lib", "nibbletree_typ_1p20V_25C.lib")
TECH_LEF = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2", "lef", "sg13g2_tech.lef")


@pytest.fixture(scope="module")
def gds_build(library_build):
    return dict(build=library_build["build"], env=library_build["env"], gds=library_build["gds"])


@pytest.fixture(scope="module")
def pex_build(library_build):
    return testbuild.pex_build(library_build)


# --- LEF ------------------------------------------------------------------------------------------
def test_lef_committed_equals_regenerated(gds_build, tmp_path):
    out = tmp_path / "nibbletree.lef"
    testbuild.run(["views/lef/make_lef.py", gds_build["gds"], str(out)], gds_build["env"])
    for new, old in [(out, LEF)] + [(tmp_path / os.path.basename(t), t) for t in TRACKS]:
        assert open(new).read() == open(old).read(), f"{old} is stale: run `make lef` and commit it"


def test_lef_pins_equal_layout_pins(gds_build):
    errs = checks.lef_vs_gds(LEF, gds_build["gds"])
    assert not errs, "\n".join(errs)


def test_lef_has_every_cell_with_the_right_class():
    lef = checks.parse_lef(LEF)
    import make_lef
    for r in celltable.CELLS:
        m = lef[r["name"]]
        assert " ".join(m["attrs"]["CLASS"]) == make_lef.CLASS[r["kind"]]
        assert m["attrs"]["SYMMETRY"] == ["X", "Y"]
        for p in ("VDD", "VSS"):
            assert m["pins"][p]["attrs"]["SHAPE"] == ["ABUTMENT"]
        assert m["pins"]["VDD"]["attrs"]["USE"] == ["POWER"] and m["pins"]["VSS"]["attrs"]["USE"] == ["GROUND"]
        for p in r["inputs"]:      # a gate, or a pass-gate diffusion (mux data inputs)
            assert any(a[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and float(a[1]) > 0
                       for a in m["pins"][p]["antenna"]), (r["name"], p)
        for p in r["outputs"]:
            if r["kind"] == "core":
                assert any(a[0] == "ANTENNADIFFAREA" and float(a[1]) > 0 for a in m["pins"][p]["antenna"]), (r["name"], p)


def _move_signal_rects(text, dx, dy, nth):
    """A mutation: in every macro, shift the nth RECT of each signal pin's layer by (dx, dy) um.
    Returns the new text and the set of (macro, pin, layer) that got a moved RECT."""
    lines = text.split("\n")
    macro = pin = layer = None
    seen, moved = {}, set()
    for k, line in enumerate(lines):
        w = line.split()
        if w[:1] == ["MACRO"]:
            macro, pin = w[1], None
        elif w[:1] == ["PIN"]:
            pin = w[1] if w[1] not in ("VDD", "VSS") else None
        elif w[:1] == ["END"] and pin is not None and w[1:2] == [pin]:
            pin = None
        elif w[:1] == ["LAYER"]:
            layer = w[1]
        elif w[:1] == ["RECT"] and pin is not None:
            key = (macro, pin, layer)
            i = seen.get(key, 0)
            seen[key] = i + 1
            if i == nth:
                x0, y0, x1, y1 = (float(v) for v in w[1:5])
                new = f"RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f} ;"
                lines[k] = line[:len(line) - len(line.lstrip())] + new
                moved.add(key)
    return "\n".join(lines), moved


# one database unit, the finest move a LEF (DATABASE MICRONS 1000) can state: a pin off by less is
# the same pin, one off by exactly this much is a different one
LEF_STEP = T.DBU


@pytest.mark.parametrize("dx,dy", [(LEF_STEP, 0), (-LEF_STEP, 0), (0, LEF_STEP), (0, -LEF_STEP)],
                         ids=["x+1dbu", "x-1dbu", "y+1dbu", "y-1dbu"])
def test_mutation_lef_pin_moved_one_dbu_is_caught(gds_build, tmp_path, dx, dy):
    """Every signal pin RECT of every cell, one at a time per (cell, pin, layer), moved by one dbu:
    lef_vs_gds must name each moved pin."""
    text = open(LEF).read()
    nth, total = 0, 0
    while True:
        bad, moved = _move_signal_rects(text, dx, dy, nth)
        if not moved:
            break
        p = tmp_path / f"moved{nth}.lef"
        p.write_text(bad)
        errs = checks.lef_vs_gds(str(p), gds_build["gds"])
        missed = sorted(f"{m}/{pin} {lay}" for m, pin, lay in moved
                        if not any(e.startswith(f"{m}/{pin} {lay}: LEF pin shapes differ from the layout pin shapes")
                                   for e in errs))
        assert not missed, f"RECT #{nth} moved by ({dx}, {dy}) um not caught in: {missed}"
        total += len(moved)
        nth += 1
    print(f"{total} signal pin RECTs moved by ({dx}, {dy}) um: every one caught")
    assert total > 0, "no signal pin RECT found in the LEF"


def test_tracks_follow_the_template():
    tcl = open(TRACKS[0]).read()
    assert re.search(rf"make_tracks Metal1 -x_offset 0 -x_pitch {T.M2_PITCH:g} -y_offset {T.M1_TRACK_OFFSET:g} -y_pitch {T.M1_PITCH:g}", tcl)
    assert re.search(rf"make_tracks Metal2 -x_offset {T.M2_TRACK_OFFSET:g} -x_pitch {T.M2_PITCH:g}", tcl)
    info = open(TRACKS[1]).read().split("\n")
    assert f"Metal1 Y {T.M1_TRACK_OFFSET:g} {T.M1_PITCH:g}" in info and f"Metal2 X {T.M2_TRACK_OFFSET:g} {T.M2_PITCH:g}" in info


# --- OpenROAD -------------------------------------------------------------------------------------
BLOCK = """module blk (a, b, c, d, y, s, co);
  input a, b, c, d; output y, s, co;
  wire n1, n2, n3, n4, n5, n6;
  nt_xor2_1 u1 (.A(a), .B(b), .X(n1));
  nt_inv_1 u2 (.A(n1), .Y(n2));
  nt_fa_1 u3 (.A(n2), .B(b), .CI(c), .S(n4), .CO(co));
  nt_mux2_1 u4 (.A0(n2), .A1(n4), .S(d), .X(n3));
  nt_nand2_1 u5 (.A(n3), .B(a), .Y(n5));
  nt_buf_2 u6 (.A(n5), .X(y));
  nt_ha_1 u7 (.A(n4), .B(d), .S(s), .CO(n6));
  nt_nor2_1 u8 (.A(n6), .B(n1), .Y());
endmodule
"""


def test_openroad_places_a_block_on_our_site(tmp_path):
    openroad = C.need_tool("openroad")      # missing: the test fails naming it (scripts/setup.sh stops on it too)
    (tmp_path / "blk.v").write_text(BLOCK)
    script = f"""read_lef {TECH_LEF}
read_lef {LEF}
read_liberty {TYP_LIB}
read_verilog blk.v
link_design blk
initialize_floorplan -site {T.SITE_NAME} -utilization 40 -aspect_ratio 1 -core_space 5
source {TRACKS[0]}
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6
detailed_placement
check_placement -verbose
set block [ord::get_db_block]
foreach row [$block getRows] {{ puts "ROW [[$row getSite] getName] [$row getOrient] [$row getOrigin]" }}
foreach inst [$block getInsts] {{ puts "INST [$inst getName] [[$inst getMaster] getName] [$inst getPlacementStatus] [$inst getLocation] [$inst getOrient]" }}
"""
    (tmp_path / "place.tcl").write_text(script)
    p = subprocess.run([openroad, "-exit", "-no_init", "place.tcl"], cwd=tmp_path, capture_output=True, text=True)
    log = p.stdout + p.stderr
    print(log[-3000:])
    assert p.returncode == 0, log[-3000:]
    assert "[ERROR" not in log, log[-3000:]
    rows = re.findall(r"^ROW (\S+) (\S+) (\d+) (\d+)", log, re.M)
    assert rows and all(r[0] == T.SITE_NAME for r in rows), rows
    row_at = {int(y): (int(x), orient) for _, orient, x, y in rows}
    insts = re.findall(r"^INST (\S+) (\S+) (\S+) (\d+) (\d+) (\S+)", log, re.M)
    assert len(insts) == BLOCK.count(" u"), insts
    site = round(T.SITE_W * 1000)
    for name, master, status, x, y, orient in insts:
        assert status == "PLACED", (name, status)
        assert int(y) in row_at, (name, y, sorted(row_at))
        x0, row_orient = row_at[int(y)]
        assert (int(x) - x0) % site == 0, (name, x, x0)
        assert orient in (row_orient, {"R0": "MY", "MX": "R180"}[row_orient]), (name, orient, row_orient)


# --- Verilog --------------------------------------------------------------------------------------
def test_verilog_committed_equals_regenerated(tmp_path):
    out = tmp_path / "nibbletree.v"
    testbuild.run(["views/verilog/make_verilog.py", "--lib", TYP_LIB, str(out)], dict(os.environ))
    assert out.read_text() == open(VLOG).read(), "views/verilog/nibbletree.v is stale: run `make verilog`"


def test_verilog_compiles_in_iverilog(tmp_path):
    iverilog = C.need_tool("iverilog")
    for flags in ([], ["-gspecify"]):
        p = subprocess.run([iverilog] + flags + ["-o", str(tmp_path / "a.vvp"), VLOG], capture_output=True, text=True)
        assert p.returncode == 0 and not p.stderr.strip(), p.stdout + p.stderr


def test_verilog_reads_in_yosys():
    yosys = C.need_tool("yosys")
    names = " ".join(r["name"] for r in celltable.CELLS)
    for cmd in (f"read_verilog {VLOG}; hierarchy -check; check -assert",
                f"read_verilog -specify {VLOG}; hierarchy -check"):
        p = subprocess.run([yosys, "-p", cmd], capture_output=True, text=True)
        log = p.stdout + p.stderr
        assert p.returncode == 0 and "ERROR" not in log, log[-2000:]
        assert "Warning" not in log, [line for line in log.splitlines() if "Warning" in line][:5]
    assert all(f"module {n} " in open(VLOG).read() for n in names.split())


def test_verilog_functions_equal_cell_table():
    errs = checks.verilog_vs_table(VLOG)
    assert not errs, "\n".join(errs)


def test_verilog_functions_equal_extracted_simulation(pex_build, monkeypatch):
    monkeypatch.setenv("NT_BUILD", pex_build["build"])
    import common
    monkeypatch.setattr(common, "BUILD", pex_build["build"])
    errs = checks.verilog_vs_extracted(VLOG)
    assert not errs, "\n".join(errs)


def _swap_functions(text, a, b):
    """Swap the assign lines of cells a and b (same output names needed) - a mutation."""
    def body(name):
        m = re.search(rf"module {name} \(.*?endmodule", text, re.S)
        return m.group(0)
    ba, bb = body(a), body(b)
    aa = re.findall(r"  assign .*;", ba)
    ab = re.findall(r"  assign .*;", bb)
    na, nb = ba, bb
    for x, y in zip(aa, ab):
        na = na.replace(x, y)
    for x, y in zip(ab, aa):
        nb = nb.replace(x, y)
    return text.replace(ba, na).replace(bb, nb)


def _swap_pair():
    """Two core cells with the same pins and different functions."""
    rows = [r for r in celltable.CELLS if r["kind"] == "core"]
    for i, a in enumerate(rows):
        for b in rows[i + 1:]:
            if (a["inputs"], a["outputs"]) == (b["inputs"], b["outputs"]) and \
                    checks.table_truth(a) != checks.table_truth(b):
                return a["name"], b["name"]
    raise AssertionError("no two core cells with equal pins and different functions: the swap mutation has no pair")


def test_mutation_swapped_verilog_functions_are_caught(pex_build, tmp_path, monkeypatch):
    a, b = _swap_pair()
    bad = tmp_path / "swapped.v"
    bad.write_text(_swap_functions(open(VLOG).read(), a, b))
    errs = checks.verilog_vs_table(str(bad))
    assert any(e.startswith(a + ".") for e in errs) and any(e.startswith(b + ".") for e in errs), errs
    monkeypatch.setenv("NT_BUILD", pex_build["build"])
    import common
    monkeypatch.setattr(common, "BUILD", pex_build["build"])
    errs = checks.verilog_vs_extracted(str(bad), cells=[a, b])
    assert any(e.startswith(a + ":") for e in errs) and any(e.startswith(b + ":") for e in errs), errs
