"""Every check must be able to fail: each damaged copy (verification/mutations/mutate.py) is run
through the real check and must be caught by the check named here."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PY = sys.executable
sys.path[:0] = [os.path.join(ROOT, "verification", "drc"), os.path.join(ROOT, "verification", "lvs"),
                os.path.join(ROOT, "tech"), os.path.join(ROOT, "cells")]
import celltable  # noqa: E402
import run_drc  # noqa: E402
import run_lvs  # noqa: E402
import template as T  # noqa: E402


def run(args, build):
    env = dict(os.environ, NT_BUILD=str(build))
    return subprocess.run([PY] + args, cwd=ROOT, env=env, capture_output=True, text=True)


def verdict(build, stage, cell):
    with open(os.path.join(build, "verdicts", stage, cell + ".json")) as f:
        return json.load(f)


def damaged(tmp_path, kind, *args, cells=()):
    """The damaged library and its placements; cells: only these in the arrays (ALONE_ and the
    abutment array), to keep a test that needs one cell between taps short."""
    gds = tmp_path / f"{kind}.gds"
    r = run(["verification/mutations/mutate.py", kind, str(gds)] + list(args), tmp_path)
    assert r.returncode == 0, r.stderr + r.stdout
    print(r.stdout.strip())
    arrays = tmp_path / f"{kind}_arrays.gds"
    r = run(["verification/drc/arrays.py", str(gds), str(arrays)] + list(cells), tmp_path)
    assert r.returncode == 0, r.stderr
    return gds, arrays


def swapped_cdl(tmp_path, cell, a, b):
    """A copy of cdl/ where, in CELL's device lines, nets a and b are exchanged (ports untouched)."""
    cdl = tmp_path / "cdl"
    cdl.mkdir()
    n = 0
    for f in os.listdir(os.path.join(ROOT, "cdl")):
        text = open(os.path.join(ROOT, "cdl", f)).read()
        if f == cell + ".cdl":
            lines = []
            for line in text.splitlines():
                if line[:1].upper() == "M":
                    w = line.split()
                    for i in (1, 2, 3):
                        if w[i] in (a, b):
                            w[i] = b if w[i] == a else a
                            n += 1
                    line = " ".join(w)
                lines.append(line)
            text = "\n".join(lines) + "\n"
        (cdl / f).write_text(text)
    assert n > 0, f"no device terminal on {a}/{b} in {cell}.cdl"
    return cdl


def lvs_with_cdl(tmp_path, arrays, cell, cdl):
    env = dict(os.environ, NT_BUILD=str(tmp_path), NT_CDL_DIR=str(cdl))
    return subprocess.run([PY, "verification/lvs/run_lvs.py", str(arrays), cell], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_rail_parameter_under_template_caught_by_template_deck(tmp_path):
    """nt_inv_1 redrawn by the Inverter PCell with its rail_w parameter 0.01 um under the template's RAIL_W (the
    spec's rail fault): the damaged copy holds rails of that width, and the template deck fails R1 on it."""
    gds, arrays = damaged(tmp_path, "rail", "nt_inv_1")
    import klayout.db as db
    bad = round(T.RAIL_W - 0.01, 3)
    ly = db.Layout()
    ly.read(str(gds))
    m1 = db.Region(ly.cell("nt_inv_1").shapes(ly.layer(*T.LAYERS["Metal1"]))).merged()
    assert [round(-p.bbox().bottom * ly.dbu * 2, 3) for p in m1.each() if p.bbox().bottom < 0] == [bad]
    assert [round((p.bbox().top * ly.dbu - T.ROW_HEIGHT) * 2, 3) for p in m1.each()
            if p.bbox().top * ly.dbu > T.ROW_HEIGHT] == [bad]
    r = run(["verification/template/run_template.py", str(gds), str(arrays)], tmp_path)
    v = verdict(tmp_path, "template", "nt_inv_1")
    print("caught by: template deck", v["summary"])
    assert r.returncode != 0 and v["verdict"] == "FAIL" and "R1_" in v["summary"]
    assert verdict(tmp_path, "template", "nt_xor2_1")["verdict"] == "pass"


GRID = 0.005   # one grid step (the kit's manufacturing grid; tech/template.py GRID)
SPACINGS = [("nt_xor2_1", "Metal1", "M1.b"), ("nt_fa_1", "GatPoly", "Gat.b"), ("nt_mux2_1", "Activ", "Act.b")]


def test_spacing_rules_are_the_kits():
    """The spacings the mutations cut against (tech/template.py) are the kit deck's values."""
    assert (T.M1_S, T.GAT_S, T.ACT_S, T.GRID) == (run_drc.kit_rule("M1_b"), run_drc.kit_rule("Gat_b"),
                                                   run_drc.kit_rule("Act_b"), GRID)


@pytest.mark.parametrize("cell,layer,rule", SPACINGS)
def test_spacing_cut_caught_by_kit_drc(tmp_path, cell, layer, rule):
    """One gap on LAYER cut one grid step (0.005 um) below its rule: the kit DRC flags exactly that rule in that
    cell, and in the abutment array that holds the cell."""
    gds, arrays = damaged(tmp_path, "spacing", cell, layer, str(GRID), cells=(cell, "nt_inv_1"))
    r = run(["verification/drc/run_drc.py", str(arrays), cell, "nt_inv_1"], tmp_path)
    v = verdict(tmp_path, "drc", cell)
    print("caught by: kit DRC", v["summary"])
    assert r.returncode != 0 and v["verdict"] == "FAIL" and set(v["rules"]) == {rule}
    assert verdict(tmp_path, "drc", "nt_inv_1")["verdict"] == "pass"
    a = verdict(tmp_path, "drc", "array")
    assert a["verdict"] == "FAIL" and set(a["rules"]) == {rule} and not a["incomplete"], a["summary"]


@pytest.mark.parametrize("cell,layer,rule", SPACINGS)
def test_spacing_at_rule_passes_kit_drc(tmp_path, cell, layer, rule):
    """The same gap closed to exactly its rule (just inside): the kit DRC passes the cell and the array."""
    gds, arrays = damaged(tmp_path, "spacing", cell, layer, "0", cells=(cell, "nt_inv_1"))
    r = run(["verification/drc/run_drc.py", str(arrays), cell, "nt_inv_1"], tmp_path)
    v = verdict(tmp_path, "drc", cell)
    print(f"{layer} gap at the {rule} rule:", v["summary"])
    assert r.returncode == 0, r.stdout + r.stderr
    assert v["verdict"] == "pass" and verdict(tmp_path, "drc", "array")["verdict"] == "pass"


@pytest.mark.parametrize("delta,caught", [(GRID, True), (0.0, False)])
def test_array_instance_spacing_cut_caught_by_array_drc(tmp_path, library_build, delta, caught):
    """One Metal1 gap in ONE placement of nt_xor2_1 inside an abutment-array part cut one grid step below M1.b
    fails the 'array' verdict naming M1.b; the lone cells stay green. The same gap at the rule passes."""
    arrays = tmp_path / "arrays.gds"
    r = run(["verification/drc/arrays.py", library_build["gds"], str(arrays), "nt_xor2_1", "nt_inv_1"], tmp_path)
    assert r.returncode == 0, r.stderr
    bad = tmp_path / "arrays_cut.gds"
    r = run(["verification/mutations/mutate.py", "arrayspacing", str(bad), str(arrays), "nt_xor2_1", "Metal1",
             str(delta)], tmp_path)
    assert r.returncode == 0, r.stderr + r.stdout
    print(r.stdout.strip())
    r = run(["verification/drc/run_drc.py", str(bad), "nt_xor2_1", "nt_inv_1"], tmp_path)
    a = verdict(tmp_path, "drc", "array")
    print("array:", a["summary"])
    assert all(verdict(tmp_path, "drc", c)["verdict"] == "pass" for c in ("nt_xor2_1", "nt_inv_1"))
    if caught:
        assert r.returncode != 0 and a["verdict"] == "FAIL" and set(a["rules"]) == {"M1.b"} and a["errors"] >= 1
        assert not a["incomplete"], a["incomplete"]
    else:
        assert r.returncode == 0 and a["verdict"] == "pass", a["summary"]


ANT_B = run_drc.kit_rule("Ant_b")   # 200: cumulative metal / gate area without a diode, >= is an error


@pytest.mark.parametrize("steps,caught", [(0, True), (-1, False)])
def test_antenna_ratio_one_grid_step_either_side_of_ant_b(tmp_path, library_build, steps, caught):
    """A Metal2 plate on nt_inv_1's input A (lone placement) sized on the 0.005 um grid: the lowest plate that
    reaches the kit's Ant.b ratio (200) fails the kit's antenna deck (Ant.b_Metal2 and the cumulative rules above it),
    one grid step lower (ratio < 200 by ~0.2) passes."""
    import re
    arrays = tmp_path / "arrays.gds"
    r = run(["verification/drc/arrays.py", library_build["gds"], str(arrays), "nt_inv_1"], tmp_path)
    assert r.returncode == 0, r.stderr
    bad = tmp_path / "antenna.gds"
    r = run(["verification/mutations/mutate.py", "antenna", str(bad), str(arrays), "nt_inv_1", "A", str(ANT_B),
             str(steps)], tmp_path)
    assert r.returncode == 0, r.stderr + r.stdout
    print(r.stdout.strip())
    ratio = float(re.search(r"metal / gate = ([0-9.]+)", r.stdout).group(1))
    assert (ratio >= ANT_B) == caught and abs(ratio - ANT_B) < 0.25, ratio
    r = run(["verification/drc/run_drc.py", str(bad), "nt_inv_1"], tmp_path)
    v = verdict(tmp_path, "drc", "nt_inv_1")
    print(f"ratio {ratio}: kit DRC", v["summary"])
    assert verdict(tmp_path, "drc", "array")["verdict"] == "pass"
    if caught:
        assert r.returncode != 0 and v["verdict"] == "FAIL" and "Ant.b_Metal2" in v["rules"], v["summary"]
        assert all(k.startswith("Ant.b_") for k in v["rules"]), v["rules"]
    else:
        assert r.returncode == 0 and v["verdict"] == "pass", v["summary"]


def test_only_contact_removed_caught_by_lvs(tmp_path):
    gds, arrays = damaged(tmp_path, "contact", "nt_xor2_1")
    r = run(["verification/lvs/run_lvs.py", str(arrays), "nt_xor2_1"], tmp_path)
    v = verdict(tmp_path, "lvs", "nt_xor2_1")
    print("caught by: kit LVS", v["summary"])
    assert r.returncode != 0 and v["verdict"] == "FAIL"


def test_inner_node_cut_caught_by_lvs_and_simulation(tmp_path):
    gds, arrays = damaged(tmp_path, "cutnode", "nt_xor2_1", "_X_n")
    r = run(["verification/lvs/run_lvs.py", str(arrays), "nt_xor2_1"], tmp_path)
    assert r.returncode != 0 and verdict(tmp_path, "lvs", "nt_xor2_1")["verdict"] == "FAIL"
    r = run(["verification/pex/run_pex.py", str(arrays), "nt_xor2_1"], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    r = run(["verification/sim/run_sim.py", "nt_xor2_1"], tmp_path)
    for corner in ("sim_typ", "sim_slow"):
        v = verdict(tmp_path, corner, "nt_xor2_1")
        print(f"caught by: LVS and {corner}", v["summary"])
        assert v["verdict"] == "FAIL"
    assert r.returncode != 0


def cdl_with(tmp_path, cell, old, new):
    """A copy of cdl/ with OLD replaced by NEW in CELL's file (it must be there)."""
    cdl = tmp_path / "cdl"
    cdl.mkdir()
    for f in os.listdir(os.path.join(ROOT, "cdl")):
        text = open(os.path.join(ROOT, "cdl", f)).read()
        if f == cell + ".cdl":
            assert old in text, f"{old} not in {f}"
            text = text.replace(old, new)
        (cdl / f).write_text(text)
    return cdl


@pytest.mark.parametrize("w,caught", [("0.745u", True), ("0.735u", True), ("0.74u", False)])
def test_hand_cdl_width_one_grid_step_off_caught_by_lvs(tmp_path, library_build, w, caught):
    """The hand CDL's nMOS width one grid step (0.005 um) above or below the drawn 0.74 um must not match: LVS
    compares W exactly (the kit deck sets no MOS tolerance; its tolerances are for inductors and diodes only).
    The unchanged width matches (the copy of cdl/ itself is sound)."""
    cdl = cdl_with(tmp_path, "nt_inv_1", "w=0.74u", f"w={w}")
    r = lvs_with_cdl(tmp_path, library_build["arrays"], "nt_inv_1", cdl)
    v = verdict(tmp_path, "lvs", "nt_inv_1")
    print(f"hand CDL w={w}:", v["summary"])
    if caught:
        assert r.returncode != 0 and v["verdict"] == "FAIL"
        assert f"W={float(w[:-1]):.4g}" in v["summary"] and "W=0.74 " in v["summary"], v["summary"]
    else:
        assert r.returncode == 0 and v["verdict"] == "pass", v["summary"]


# Two ports of a .subckt line exchanged in a copy of cdl/ (the devices untouched): the cells are not symmetric
# in these pins, so the kit LVS of ALONE_<cell> (ports and X0 in the cell table's order) must not match. None:
# the unchanged copy matches.
PORT_SWAPS = [("nt_mux2_1", "A0", "A1"), ("nt_fa_1", "A", "CI"), ("nt_fa_1", "S", "CO"), ("nt_mux2_1", None, None)]


@pytest.mark.parametrize("cell,a,b", PORT_SWAPS)
def test_hand_cdl_ports_swapped_caught_by_lvs(tmp_path, library_build, cell, a, b):
    line = ".SUBCKT " + " ".join([cell] + celltable.ports(cell))
    if a:
        swapped = [b if p == a else a if p == b else p for p in celltable.ports(cell)]
        cdl = cdl_with(tmp_path, cell, line + "\n", ".SUBCKT " + " ".join([cell] + swapped) + "\n")
    else:
        cdl = cdl_with(tmp_path, cell, line + "\n", line + "\n")
    r = lvs_with_cdl(tmp_path, library_build["arrays"], cell, cdl)
    v = verdict(tmp_path, "lvs", cell)
    print(f"{cell} ports {a}/{b} exchanged in the hand CDL:", v["summary"])
    if a:
        assert r.returncode != 0 and v["verdict"] == "FAIL"
        assert f"Port mismatch '{a}' vs. '{b}'" in v["summary"], v["summary"]
    else:
        assert r.returncode == 0 and v["verdict"] == "pass", v["summary"]


def test_lvs_wrapper_takes_the_table_port_order(tmp_path):
    """ALONE_<cell>'s ports and its X0 instance follow the cell table, whatever the hand CDL's .subckt line says."""
    cdl = cdl_with(tmp_path, "nt_mux2_1", ".SUBCKT nt_mux2_1 X A0 A1 S ", ".SUBCKT nt_mux2_1 X A1 A0 S ")
    out = tmp_path / "ALONE.cdl"
    run_lvs.wrapper_cdl("nt_mux2_1", str(cdl), str(out))
    lines = out.read_text().splitlines()
    want = " ".join(celltable.ports("nt_mux2_1"))
    assert want == "X A0 A1 S VDD VSS"
    assert f".SUBCKT ALONE_nt_mux2_1 {want}" in lines and f"X0 {want} nt_mux2_1" in lines
    run_lvs.wrapper_cdl("nt_fill_1", str(cdl), str(out))
    assert "X0 VDD VSS nt_fill_1" in out.read_text().splitlines()


@pytest.mark.parametrize("delta", [GRID, -GRID])
def test_layout_width_one_grid_step_off_caught_by_lvs(tmp_path, delta):
    """The layout side: nt_inv_1's nMOS Activ island one grid step wider / narrower (W 0.745 / 0.735 drawn)
    against the true hand CDL (w=0.74u) fails LVS on that device's W."""
    gds, arrays = damaged(tmp_path, "devwidth", "nt_inv_1", str(delta), cells=("nt_inv_1",))
    r = run(["verification/lvs/run_lvs.py", str(arrays), "nt_inv_1"], tmp_path)
    v = verdict(tmp_path, "lvs", "nt_inv_1")
    print(f"layout width {0.74 + delta:.3f}:", v["summary"])
    assert r.returncode != 0 and v["verdict"] == "FAIL"
    assert f"W={0.74 + delta:.4g}" in v["summary"] and "W=0.74 " in v["summary"], v["summary"]


# --- issue 3: MUX2, pass full adder, a spacing cut on another layer ---------------------------------
def test_mux_inputs_swapped_in_layout_caught_by_lvs_and_simulation(tmp_path):
    gds, arrays = damaged(tmp_path, "swapmux", "nt_mux2_1", cells=("nt_mux2_1", "nt_inv_1"))
    r = run(["verification/lvs/run_lvs.py", str(arrays), "nt_mux2_1"], tmp_path)
    v = verdict(tmp_path, "lvs", "nt_mux2_1")
    print("caught by: kit LVS", v["summary"])
    assert r.returncode != 0 and v["verdict"] == "FAIL"
    r = run(["verification/pex/run_pex.py", str(arrays), "nt_mux2_1"], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    r = run(["verification/sim/run_sim.py", "nt_mux2_1"], tmp_path)
    for corner in ("sim_typ", "sim_slow"):
        v = verdict(tmp_path, corner, "nt_mux2_1")
        print(f"caught by: {corner}", v["summary"])
        assert v["verdict"] == "FAIL" and v["vectors_ok"] < v["vectors"]
    assert r.returncode != 0


def test_mux_inputs_swapped_in_cdl_caught_by_lvs(tmp_path):
    arrays = tmp_path / "arrays.gds"
    assert run(["cells/build.py", str(tmp_path / "gds"), "nt_mux2_1", "nt_inv_1", "nt_tap"], tmp_path).returncode == 0
    assert run(["verification/drc/arrays.py", str(tmp_path / "gds" / "nibbletree.gds"), str(arrays),
                "nt_mux2_1", "nt_inv_1"], tmp_path).returncode == 0
    r = lvs_with_cdl(tmp_path, arrays, "nt_mux2_1", swapped_cdl(tmp_path, "nt_mux2_1", "A0", "A1"))
    v = verdict(tmp_path, "lvs", "nt_mux2_1")
    print("caught by: kit LVS", v["summary"])
    assert r.returncode != 0 and v["verdict"] == "FAIL"


def test_pass_adder_ci_and_a_swapped_caught_by_lvs(tmp_path):
    """CI and A of the pass-logic adder exchanged in the layout. S and CO are symmetric in A, B, CI,
    so the extracted simulation cannot see it (asserted: it still passes); the devices are not
    symmetric (A and B feed the first XOR pair, CI the second), so LVS must."""
    gds, arrays = damaged(tmp_path, "swappins", "nt_fapass_1", "CI", "A", cells=("nt_fapass_1", "nt_inv_1"))
    r = run(["verification/lvs/run_lvs.py", str(arrays), "nt_fapass_1"], tmp_path)
    v = verdict(tmp_path, "lvs", "nt_fapass_1")
    print("caught by: kit LVS", v["summary"])
    assert r.returncode != 0 and v["verdict"] == "FAIL"
    assert run(["verification/pex/run_pex.py", str(arrays), "nt_fapass_1"], tmp_path).returncode == 0
    run(["verification/sim/run_sim.py", "nt_fapass_1"], tmp_path)
    v = verdict(tmp_path, "sim_typ", "nt_fapass_1")
    print("not caught by sim_typ (symmetric function):", v["summary"])
    assert v["verdict"] == "pass"
