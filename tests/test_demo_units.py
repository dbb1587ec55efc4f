"""The demonstrator's pieces that run in CI without a routed block (issue 6): the block-CDL bulk pins for
deep LVS, the netlist pin swap of the mutation test, the OpenSTA path reader of the critical-path SPICE,
the via removal of the LVS mutation, the Metal2 pair of the DRC mutation, the placement fit of the compressors
with taps at the template's maximum pitch, and the sign-off comparison (demo/timing.py) on a two-inverter
fixture (tests/cases/demo_tiny.*): the SDC OpenSTA reads back, the derates it applies, the max slew/capacitance
checks each one step past and inside its limit, the SPICE-vs-STA tolerance on both sides. The full `make demo` (place and route, sign-off, 65536 products, STA, SPICE) is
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
import libviews  # noqa: E402
import signoff as S  # noqa: E402
import template as T  # noqa: E402
import timing  # noqa: E402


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


# ------------------------------------------------------------------ sign-off spec (tech/signoff.py) vs OpenSTA
TINY_LIB = os.path.join(CASES, "demo_tiny.lib")


def tiny_sta(tmp_path, sdc_text, tag="sta"):
    sdc = tmp_path / f"{tag}.sdc"
    sdc.write_text(sdc_text)
    return timing.run(os.path.join(CASES, "demo_tiny.v"), "tiny", str(sdc), [TINY_LIB], str(tmp_path / tag))


def test_demo_sdc_is_signoff_and_opensta_applies_it(tmp_path):
    """The SDC the demo gives ORFS is signoff.sdc_text(); OpenSTA reads back exactly the spec's clock, port
    delays, input transition, load and derates (derates also measured: 1.0 late and early), and the
    max slew/capacitance checks run and pass with the Liberty's limits."""
    d = R.Demo(G.DEFAULT_COMPRESSOR, 1, out=str(tmp_path / "demo"))
    R.Demo.write_config(d, str(tmp_path / "design"), "tiny", "tiny", "tiny.v", "")
    written = (tmp_path / "design" / "constraint.sdc").read_text()
    assert written == S.sdc_text()
    cfg = (tmp_path / "design" / "config.mk").read_text()
    assert f"export OR_SEED = {R.ORFS_SEED}\n" in cfg and "export NUM_CORES = 1\n" in cfg
    r = tiny_sta(tmp_path, written)
    assert timing.sdc_mismatches(r["sdc"], r["ports"]) == []
    assert r["sdc"]["clocks"] == {S.SDC["clock"]: S.SDC["period"]}
    assert r["sdc"]["load"] == {"y": [S.SDC["output_load"]]} and r["sdc"]["input_transition"] == {"a": [0.08]}
    assert r["derates"] == {"late": pytest.approx(1.0, abs=timing.DERATE_RES),
                            "early": pytest.approx(1.0, abs=timing.DERATE_RES)}
    assert timing.derate_mismatches(r["derates"]) == []
    assert r["checks"]["ok"] and r["checks"]["violators"] == [], r["checks"]
    lim = timing.applied_limits(r["checks"], timing.liberty_limits(TINY_LIB))
    assert lim["why"] == [] and lim["sta_max_slew_limit"] == S.MAX_TRANSITION
    assert lim["sta_max_cap_limit"] == lim["liberty_max_cap_of_pin"] == 0.08 and lim["liberty_pin"] == "nt_inv_1/Y"


DAMAGED = [("period", "set clk_period 10.0", "set clk_period 10.5", "clocks"),
           ("input delay", "set_input_delay 0.0 ", "set_input_delay 0.005 ", "input_delay"),
           ("output delay", "set_output_delay 0.0 ", "set_output_delay -0.005 ", "output_delay"),
           ("input transition", "set_input_transition 0.08 ", "set_input_transition 0.085 ", "input_transition"),
           ("output load", "set_load 0.005 ", "set_load 0.0055 ", "load"),
           ("late derate", "set_timing_derate -late 1.0", "set_timing_derate -late 1.05", "derate late"),
           ("early derate", "set_timing_derate -early 1.0", "set_timing_derate -early 0.95", "derate early"),
           ("input delay on one port only", "[all_inputs]\nset_output_delay", "[get_ports nothing]\nset_output_delay",
            "input_delay: not set")]


@pytest.mark.parametrize("what,old,new,named", DAMAGED, ids=[d[0] for d in DAMAGED])
def test_damaged_sdc_is_caught(tmp_path, what, old, new, named):
    """Each quantity of the SDC changed by a small step (the period 10.0 -> 10.5 among them) is caught by
    the comparison with tech/signoff.py, naming it; a derate also by the measured one."""
    text = S.sdc_text()
    assert old in text, old
    r = tiny_sta(tmp_path, text.replace(old, new))
    bad = timing.sdc_mismatches(r["sdc"], r["ports"])
    assert any(b.startswith(named) for b in bad), bad
    if "derate" in what:
        assert timing.derate_mismatches(r["derates"]), r["derates"]


def test_sdc_read_back_keeps_bus_ports():
    got = timing.read_sdc_back("create_clock -name vclk -period 10.000000\n"
                               "set_input_delay 0.000000 -clock [get_clocks {vclk}] -add_delay [get_ports {a[0] a[1]}]\n"
                               "set_load -pin_load 0.005000 [get_ports {p[15]}]\n")
    assert got["input_delay"] == {"a[0]": [0.0], "a[1]": [0.0]} and got["load"] == {"p[15]": [0.005]}
    assert got["derates"] == {"early": [1.0], "late": [1.0]}      # OpenSTA writes no derate of 1.0


LIMITS = [("max slew", f"set_input_transition {S.SDC['input_transition']} ", T.GRID, "set_input_transition {} "),
          ("max capacitance", f"set_load {S.SDC['output_load']} ", 0.0005, "set_load {} ")]


@pytest.mark.parametrize("check,old,step,fmt", LIMITS, ids=[x[0] for x in LIMITS])
@pytest.mark.parametrize("side", (+1, -1), ids=("past", "inside"))
def test_limit_checks_fail_one_step_past(tmp_path, check, old, step, fmt, side):
    """report_check_types: an input transition one grid step (5 ps) past signoff.MAX_TRANSITION, a load 0.5 fF
    past the pin's Liberty max_capacitance (80 fF) fail; one step inside they pass. OpenSTA's violator list
    alone misses the 0.5 fF (it treats |slack| < 1e-15 F as met); read_checks also takes the worst slack."""
    lib = timing.liberty_limits(TINY_LIB)
    assert lib["default_max_transition"] == S.MAX_TRANSITION and lib["max_capacitance"] == {"nt_inv_1/Y": 0.08}
    limit = S.MAX_TRANSITION if check == "max slew" else lib["max_capacitance"]["nt_inv_1/Y"]
    value = round(limit + side * step, 6)
    r = tiny_sta(tmp_path, S.sdc_text().replace(old, fmt.format(value)))
    w = r["checks"]["worst"][check]
    assert w["limit"] == limit and w["value"] == pytest.approx(value)
    if side > 0:
        assert not r["checks"]["ok"] and any(check in why and "past its limit" in why for why in r["checks"]["why"])
    else:
        assert r["checks"]["ok"], r["checks"]["why"]


def test_limit_checks_must_run():
    """A report with no worst pin for a check (no limit applied) fails."""
    r = timing.read_checks("", "")
    assert not r["ok"] and len(r["why"]) == 2


def test_liberty_default_max_transition_is_signoff():
    """Every sign-off corner's Liberty (the committed views the platform copies) sets default_max_transition
    = signoff.MAX_TRANSITION, the largest slew of the characterization grid."""
    import re
    import char
    assert S.MAX_TRANSITION == char.SLEWS[-1]
    for corner in S.STA_CORNERS:
        with open(os.path.join(ROOT, "views", "lib", libviews.lib_name(corner))) as f:
            head = f.read(4000)
        m = re.search(r"^\s*default_max_transition\s*:\s*([\d.]+)\s*;", head, re.M)
        assert m and float(m.group(1)) == S.MAX_TRANSITION, corner


def test_platform_carries_every_sta_corner(tmp_path):
    """config.mk names the Liberty of every corner the STA times (typ, slow, fast) and libviews builds them."""
    import re
    cfg = read_platform("config.mk")
    names = dict(re.findall(r"^export (TYP|SLOW|FAST)_LIB_FILES = \$\(PLATFORM_DIR\)/lib/(\S+)$", cfg, re.M))
    assert {k.lower(): v for k, v in names.items()} == {c: libviews.lib_name(c) for c in S.STA_CORNERS}
    assert tuple(libviews.CORNERS) == tuple(S.STA_CORNERS)
    d = R.Demo(G.DEFAULT_COMPRESSOR, 1, out=str(tmp_path))
    assert f"export CORNERS = {' '.join(S.STA_CORNERS)}\n" in R.Demo.our_platform(d)   # OpenROAD repairs at each
    assert libviews.lib_name("fast", "sg13g2_stdcell") == "sg13g2_stdcell_fast_1p32V_m40C.lib"


@pytest.mark.parametrize("ratio,ok", [(1.105, False), (0.895, False), (1.095, True), (0.905, True),
                                      (1.10, True), (0.90, True)])
def test_path_spice_tolerance_both_sides(ratio, ok):
    """signoff.PATH_SPICE_TOL (10 % of OpenSTA): SPICE 10.5 % above or below fails, 9.5 % passes, 10 % passes."""
    sta = 3.886
    good, err = timing.path_spice_verdict(sta * ratio, sta)
    assert good == ok and err == pytest.approx(ratio - 1)


def test_metal2_gaps_one_grid_step_inside_the_rule(tmp_path):
    """The DRC mutation's Metal2 pairs: GAP apart (the kit's Mn.b minus one grid step, and Mn.b), on the
    5 nm grid, in free space (no existing Metal2 within 1 um), clear of each other."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    m2 = ly.layer(*T.LAYERS["Metal2"])
    for x in range(0, 40000, 2000):              # a comb of Metal2 lines with one wide free spot in the middle
        if not 16000 <= x <= 24000:
            top.shapes(m2).insert(db.Box(x, 0, x + 200, 20000))
    src, out = str(tmp_path / "a.gds"), str(tmp_path / "b.gds")
    ly.write(src)
    limit = R.kit_rule("Mn_b")
    assert limit == 0.21
    gaps = (round(limit - T.GRID, 6), limit)
    pairs = R.metal2_gaps(src, out, "TOP", gaps)
    got = db.Layout()
    got.read(out)
    shapes = [s.dbox for s in got.cell("TOP").shapes(got.layer(*T.LAYERS["Metal2"])).each()]
    new = [b for b in shapes if b.height() == pytest.approx(1.0)]
    assert len(new) == 4 and len(shapes) == 4 + 15
    old = db.Region([s.box for s in got.cell("TOP").shapes(got.layer(*T.LAYERS["Metal2"])).each()
                     if s.dbox.height() != pytest.approx(1.0)])
    for (gap, box), bars in zip(pairs, (new[:2], new[2:])):
        bars = sorted(bars, key=lambda b: b.left)
        assert bars[1].left - bars[0].right == pytest.approx(gap, abs=1e-9)
        for b in bars:
            for v in (b.left, b.right, b.bottom, b.top):
                assert round(v / T.GRID, 6) == round(v / T.GRID)
            assert not old.interacting(db.Region(b.enlarged(0.99, 0.99).to_itype(got.dbu)))
    assert not pairs[0][1].enlarged(0.99, 0.99).overlaps(pairs[1][1])


def test_rcx_used_reads_the_orfs_log(tmp_path):
    """Which OpenRCX rule file the SPEF was extracted with, from ORFS's 6_report log."""
    kit = tmp_path / "kit.rules"
    kit.write_text("Extraction Rules for OpenRCX\nDensityModel 0\nMetal 1 RESOVER\n")
    plat = tmp_path / S.RCX_RULES
    plat.write_text(kit.read_text())
    log = tmp_path / "6_report.log"
    log.write_text(RCX_LOG.format(rules=plat))
    rc = R.rcx_used(str(log), str(kit))
    assert rc["rules"] == str(plat) and rc["rules_name"] == S.RCX_RULES and rc["kit_equal"] and rc["models"] == 1
    assert rc["rc"] == "nominal" and rc["model_index"] == 0
    assert R.rc_mismatches(rc) == []
    plat.write_text(kit.read_text() + "DensityModel 1\n")            # a second RC model: no longer the kit's one set
    rc = R.rcx_used(str(log), str(kit))
    assert not rc["kit_equal"] and rc["models"] == 2 and R.rc_mismatches(rc)
    log.write_text("no extraction here\n")
    assert R.rc_mismatches(R.rcx_used(str(log), str(kit)))


RCX_LOG = """[INFO RCX-0431] Defined process_corner X with ext_model_index 0
[INFO RCX-0029] Defined extraction corner X
[INFO RCX-0435] Reading extraction model file {rules} ...
[INFO RCX-0436] RC segment generation nibble_demo (max_merge_res 50.0) ...
"""


# ---- docs/multiplier.md's power rows (demo/multiplier_doc.py) ------------------------------------------------
def _metrics(vec_w, prop_w, halves=(1.0, 1.0), zero_w=None):
    pv = dict(total=vec_w, halves_w=[h * vec_w for h in halves], halves_diff=halves[1] - halves[0],
              zero_delay_w=zero_w or 0.8 * vec_w, periods=S.POWER_PERIODS, warmup=S.POWER_WARMUP, seed=S.POWER_SEED,
              activity=S.POWER_ACTIVITY, toggles_per_input=round(S.POWER_ACTIVITY * S.POWER_PERIODS))
    m = dict(cells=152, buffers=0, logic_area=7000.0, taps=10, tap_area=50.0, core_area=20000.0, power_vectors=pv)
    for c in S.STA_CORNERS:
        m[c] = dict(arrival=3.9, power_w=prop_w)
    return m


def test_doc_power_row_is_the_vector_figure_and_the_estimate_a_second_row():
    """The comparison table's "power typ (mW)" prints the vector-based figure of each column (ours and the kit's),
    the propagated estimate stands in its own labelled row, and the checker's reader (block_power.doc_power_mw)
    reads the vector row; the text under the table states the method from tech/signoff.py and the ratio."""
    import multiplier_doc as MD
    sys.path.insert(0, os.path.join(ROOT, "verification", "libcheck"))
    import block_power as BW
    rows = {"cfa": dict(cell="nt_c42cfa_1", mulonly_metrics=_metrics(0.2e-3, 1.4e-3, (1.01, 0.99)))}
    ref = _metrics(0.05e-3, 0.2e-3)
    table = "\n".join(MD.metrics_table(rows, ref))
    assert BW.doc_power_mw(table, "cfa") == 0.2
    assert BW.doc_power_mw(table, "cfa", MD.PROPAGATED_ROW) == 1.4
    vec = next(ln for ln in table.splitlines() if ln.startswith(f"| {MD.POWER_ROW} |"))
    assert vec.rstrip(" |").endswith("0.050")                         # the kit's column: its vector figure
    text = " ".join(MD.power_text(rows, ref))
    for want in (f"seed {S.POWER_SEED}", f"{S.POWER_PERIODS} periods", f"activity {S.POWER_ACTIVITY}",
                 "within 2.0 %", "4.0-7.0 x the vector figure", "propagated"):
        assert want in text, (want, text)
    assert BW.damage_doc_power(table, "cfa", 2.0) != table and BW.doc_power_mw(
        BW.damage_doc_power(table, "cfa", 2.0), "cfa", MD.PROPAGATED_ROW) == 1.4     # damage hits the vector row only


def test_doc_power_text_names_a_kit_model_without_delays(tmp_path):
    """The text says the kit's column counts no glitch exactly when its models' specify values are all 0."""
    import multiplier_doc as MD
    zero, some = tmp_path / "zero.v", tmp_path / "some.v"
    zero.write_text("module k (X, A); specify (A => X) = (0.0,0.0); endspecify endmodule\n")
    some.write_text("module k (X, A); specify (A => X) = (0.0,0.03); endspecify endmodule\n")
    rows = {"cfa": dict(cell="nt_c42cfa_1", mulonly_metrics=_metrics(0.2e-3, 1.4e-3))}
    ref = _metrics(0.05e-3, 0.2e-3)
    assert "counts no glitch" in " ".join(MD.power_text(rows, ref, [str(zero)]))
    assert "counts no glitch" not in " ".join(MD.power_text(rows, ref, [str(some)]))
