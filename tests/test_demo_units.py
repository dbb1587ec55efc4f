"""The demonstrator's pieces that run in CI without a routed block (issue 6): the block-CDL bulk pins for
deep LVS, the netlist pin swap of the mutation test, the OpenSTA path reader of the critical-path SPICE,
the via removal of the LVS mutation, and the placement fit of the compressors with taps at the template's
maximum pitch. The full `make demo` (place and route, sign-off, 65536 products, STA, SPICE) is
tests/test_demo.py."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path[:0] = [os.path.join(ROOT, "demo"), os.path.join(ROOT, "tech")]
import run_demo as R  # noqa: E402
import pathsim  # noqa: E402
import gen_multiplier as G  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def split_cdl(text):
    top, lib = text.split(".ENDS", 1)
    return top + ".ENDS", lib


def test_bulk_pins_turn_wells_into_pins_tied_in_the_block():
    top, lib = R.bulk_pins(*split_cdl(read("demo_block.cdl")))
    assert "Xu1 y a VDD VSS VDD VSS nt_inv_1" in top
    assert "Xf1 VDD VSS nt_fill_1" in top                     # no devices: no bulk pins
    assert ".SUBCKT nt_inv_1 Y A VDD VSS VNW VSUB" in lib
    assert "MN0 Y A VSS VSUB sg13_lv_nmos" in lib and "MP0 Y A VDD VNW sg13_lv_pmos" in lib
    assert ".SUBCKT nt_fill_1 VDD VSS\n" in lib


def test_bulk_pins_leave_self_tied_cells_on_the_rails():
    """A cell with in-cell ties (wider than a tap stretch) has VDD/VSS as bulk inside: no VNW/VSUB pins."""
    top, lib = R.bulk_pins(*split_cdl(read("demo_block.cdl")), self_tied={"nt_inv_1"})
    assert "Xu1 y a VDD VSS nt_inv_1" in top
    assert ".SUBCKT nt_inv_1 Y A VDD VSS\n" in lib and "MN0 Y A VSS VSS sg13_lv_nmos" in lib


def test_self_tied_are_the_cells_wider_than_a_tap_stretch(tmp_path):
    lef = tmp_path / "t.lef"
    lef.write_text("MACRO nt_inv_1\n  SIZE 1.44 BY 5.04 ;\nEND nt_inv_1\nMACRO nt_c42cfa_1\n  SIZE 30.72 BY 5.04 ;\n"
                   "END nt_c42cfa_1\n" + "".join(f"MACRO {c}\n  SIZE 2.4 BY 5.04 ;\nEND {c}\n" for c in other_cells()))
    assert R.self_tied(str(lef)) == {"nt_c42cfa_1"}


def other_cells():
    sys.path.insert(0, os.path.join(ROOT, "cells"))
    import celltable
    return [r["name"] for r in celltable.CELLS if r["name"] not in ("nt_inv_1", "nt_c42cfa_1")]


def test_bulk_pins_reject_an_unexpected_bulk():
    top, lib = split_cdl(read("demo_block.cdl").replace("MN0 Y A VSS VSS", "MN0 Y A VSS A"))
    with pytest.raises(ValueError, match="unexpected bulk"):
        R.bulk_pins(top, lib)


def test_swap_pins_keeps_escaped_names(tmp_path):
    out = tmp_path / "swapped.v"
    inst = R.swap_pins(os.path.join(CASES, "demo_netlist.v"), str(out), "nt_c42p28r_1", ("S", "C"))
    text = out.read_text()
    assert inst == "\\mul.u7"
    assert ".S(\\mul.c9 )" in text and ".C(s)" in text
    r = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "x"), str(out),
                        os.path.join(ROOT, "views", "verilog", "nibbletree.v"), "-s", "blk"],
                       capture_output=True, text=True)
    assert "syntax error" not in r.stderr      # escaped names keep their closing space


def test_swap_pins_refuses_pins_on_one_net(tmp_path):
    src = tmp_path / "same.v"
    src.write_text(read("demo_netlist.v").replace(".X2(b)", ".X2(a)"))
    with pytest.raises(ValueError, match="same net"):
        R.swap_pins(str(src), str(tmp_path / "o.v"), "nt_c42p28r_1", ("X1", "X2"))


def test_parse_path_reads_edges_and_stages():
    pts, arrival = pathsim.parse_path(read("demo_path.rpt"))
    assert arrival == pytest.approx(1.6294)
    assert pts[0]["pin"] == "a[6]" and pts[0]["inst"] is None and pts[0]["rise"]
    assert pts[-1]["pin"] == "p[15]" and not pts[-1]["rise"]
    st = pathsim.stages(pts)
    assert [(s["inst"], s["in_pin"], s["out_pin"]) for s in st] == [
        ("input19", "A", "X"), ("mul.u14", "A", "X"), ("mul.u71", "X2", "S"), ("output42", "A", "X")]
    assert st[2]["in_rise"] and not st[2]["out_rise"] and st[2]["load"] == pytest.approx(0.0113)
    with pytest.raises(ValueError):
        pathsim.parse_path("no path here")


def test_remove_via_takes_out_one_router_via(tmp_path):
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    via = ly.create_cell("VIA_Via2_YX")
    via.shapes(ly.layer(29, 0)).insert(db.Box(-95, -95, 95, 95))
    grid = ly.create_cell("VIA_via2_3_2200_480_1_5_410_410")
    grid.shapes(ly.layer(29, 0)).insert(db.Box(-95, -95, 95, 95))
    for x in (0, 5000, 10000):
        top.insert(db.CellInstArray(via.cell_index(), db.Trans(x, 0)))
    top.insert(db.CellInstArray(grid.cell_index(), db.Trans(5000, 0)))
    src, out = str(tmp_path / "a.gds"), str(tmp_path / "b.gds")
    ly.write(src)
    x, y = R.remove_via(src, out, "TOP")
    assert (x, y) == (5.0, 0.0)
    got = db.Layout()
    got.read(out)
    names = sorted(got.cell(i.cell_index).name for i in got.cell("TOP").each_inst())
    assert names == ["VIA_Via2_YX", "VIA_Via2_YX", "VIA_via2_3_2200_480_1_5_410_410"]


def test_tapcell_distance_is_half_the_template_pitch():
    import template as T
    text = read_platform("tapcell.tcl")
    assert f"variable distance {T.TAP_PITCH_MAX / 2:g}\n" in text and "variable master nt_tap\n" in text
    assert "tapcell -distance $distance -tapcell_master $master" in text


def read_platform(name):
    with open(os.path.join(ROOT, "demo", "platform", name)) as f:
        return f.read()


def test_fit_every_compressor_placeable_and_lu_clean(tmp_path):
    """Placement with taps at the maximum pitch (run_demo.py fit): every topology, the compressors wider than
    the gap between two taps of a row included (tapcell.tcl pre-places them), is legal and passes R5. The
    checks can fail: without the pre-placement (plain cut_rows + tapcell) x2 cannot be legalized, and the
    placed block with its taps taken out fails R5."""
    env = dict(os.environ, NT_BUILD=str(tmp_path))
    r = subprocess.run([sys.executable, "demo/run_demo.py", "--stages", "fit", "--out", str(tmp_path)], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    print(r.stdout + r.stderr)
    with open(tmp_path / G.DEFAULT_COMPRESSOR / "result.json") as f:
        fit = json.load(f)["fit_topologies"]
    assert r.returncode == 0 and sorted(fit) == sorted(G.COMPRESSORS)
    for topo, v in fit.items():
        assert v["legal"] and v["failures"] == 0 and v["r5"] and v["r5_markers"] == 0, topo
    assert fit["x2"]["width_um"] > 28.8 and fit["cfa"]["width_um"] > 28.8

    fitdir = tmp_path / "fit"
    plain = (fitdir / "fit_x2.tcl").read_text()
    src = next(line for line in plain.splitlines() if line.endswith("tapcell.tcl"))
    import template as T
    plain = plain.replace(src, f"cut_rows\ntapcell -distance {T.TAP_PITCH_MAX / 2:g} -tapcell_master nt_tap")
    (tmp_path / "plain_x2.tcl").write_text(plain.replace("fit_x2.def", "plain_x2.def"))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tmp_path / "plain_x2.tcl")],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "FIT: legal" not in p.stdout

    placed = (fitdir / "fit_x2.def").read_text()
    notaps = "\n".join(line for line in placed.splitlines() if " nt_tap " not in line) + "\n"
    (tmp_path / "notaps.def").write_text(notaps)
    gds = R.placed_gds(str(tmp_path / "notaps.def"), str(fitdir / "gds" / "nibbletree.gds"),
                       str(tmp_path / "notaps.gds"), "mul8")
    ok, n, per = R.tap_distance(gds, "mul8", str(tmp_path / "r5_notaps"))
    assert not ok and n > 0


def test_cell_usage_catches_a_kit_cell_and_a_missing_cell(tmp_path):
    import klayout.db as db
    ly = db.Layout()
    top = ly.create_cell("blk")
    for name in ("nt_inv_1", "sg13g2_inv_1", "nt_tap", "VIA_Via1_XY"):
        top.insert(db.CellInstArray(ly.create_cell(name).cell_index(), db.Trans()))
    gds = str(tmp_path / "blk.gds")
    ly.write(gds)
    # a placed-block DEF with one kit cell among ours (written here: *.def files are never tracked)
    dpath = tmp_path / "blk.def"
    dpath.write_text("VERSION 5.8 ;\nDESIGN blk ;\nUNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 3 ;\n"
                     "    - u1 nt_inv_1 + PLACED ( 0 0 ) N ;\n    - u2 sg13g2_inv_1 + PLACED ( 4800 0 ) N ;\n"
                     "    - t1 nt_tap + PLACED ( 9600 0 ) N ;\nEND COMPONENTS\nEND DESIGN\n")
    used, missing, foreign = R.cell_usage(str(dpath), gds,
                                          ["nt_inv_1", "nt_tap", "nt_fill_1"])
    assert used == {"nt_inv_1": 1, "sg13g2_inv_1": 1, "nt_tap": 1}
    assert missing == ["nt_fill_1"] and foreign == ["sg13g2_inv_1"]
