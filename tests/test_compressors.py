"""4-2 compressors: table/recipe/CDL agreement (fast) and the mutations each check must catch
(kit LVS, extracted simulation, the Cout-independence check of compressors/bench.py)."""
import itertools
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, d) for d in ("flow", "verification/sim", "compressors")]
import common as C  # noqa: E402
import run_sim  # noqa: E402
import rows  # noqa: E402
import logic as L  # noqa: E402
import recipes as R  # noqa: E402
import gatematrix as GM  # noqa: E402

PY = sys.executable
CELLS = {"nt_c42cfa_1": "cfa", "nt_c42xm3_1": "xm3", "nt_c42x2_1": "x2", "nt_c42p28_1": "p28", "nt_c42p28r_1": "p28", "nt_c42p48_1": "p28"}
INPUTS = ["X1", "X2", "X3", "X4", "CI"]
ROW = {r["name"]: r for r in rows.ROWS}      # pending rows too (the library table takes rows.READY only)
WIP = {"NT_C42_PENDING": "all"}              # lets the check scripts see the pending rows


# ---- fast: the table follows compressors/logic.py, the layout devices follow the CDL ---------------
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_function_is_the_logic_reading(cell):
    row = ROW[cell]
    assert row["inputs"] == INPUTS and row["outputs"] == ["S", "C", "CO"]
    assert "CI" not in row["function"]["CO"]
    fn = L.TOPOLOGIES[CELLS[cell]]
    for v in itertools.product((0, 1), repeat=5):
        want = dict(zip(("S", "C", "CO"), fn(*v)))
        vals = dict(zip(INPUTS, v))
        got = {o: run_sim.evaluate(e, vals) for o, e in row["function"].items()}
        assert got == want, (v, got, want)


def _cdl_devices(cell):
    out = []
    for line in open(os.path.join(C.CDL_DIR, cell + ".cdl")):
        if line[:1] == "M":
            w = line.split()
            out.append((w[5].split("_")[-1], float(re.search(r"w=([0-9.]+)u", line).group(1))))
    return sorted(out)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_layout_devices_match_cdl_count_and_widths(cell):
    fn, kw = ROW[cell]["recipe"]
    devs = GM.devices(R.RECIPES[fn](**kw))
    got = sorted((t, round(w, 3)) for t, d, g, s, w in devs)
    assert got == _cdl_devices(cell)
    head = open(os.path.join(C.CDL_DIR, cell + ".cdl")).read().split(".SUBCKT")[0]
    assert f"{len(devs)} transistors" in head, "the CDL header states topology and transistor count"
    assert C.cdl_ports(os.path.join(C.CDL_DIR, cell + ".cdl"), cell) == \
        ["S", "C", "CO", "X1", "X2", "X3", "X4", "CI", "VDD", "VSS"]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_found_order_routes(cell):
    """The piece order kept as data still routes in the six-level channel (engine may change)."""
    fn, kw = ROW[cell]["recipe"]
    GM._route_plan(R.RECIPES[fn](**kw))


# ---- mutations (real tools) -----------------------------------------------------------------------
def run(args, build, env_extra=None):
    env = dict(os.environ, NT_BUILD=str(build), **WIP, **(env_extra or {}))
    return subprocess.run([PY] + args, cwd=ROOT, env=env, capture_output=True, text=True)


def verdict(build, stage, cell):
    import json
    with open(os.path.join(build, "verdicts", stage, cell + ".json")) as f:
        return json.load(f)


def damaged(tmp_path, kind, *args, cells=()):
    gds = tmp_path / f"{kind}.gds"
    r = run(["verification/mutations/mutate.py", kind, str(gds)] + list(args), tmp_path)
    assert r.returncode == 0, r.stderr + r.stdout
    print(r.stdout.strip())
    arrays = tmp_path / f"{kind}_arrays.gds"
    r = run(["verification/drc/arrays.py", str(gds), str(arrays)] + list(cells), tmp_path)
    assert r.returncode == 0, r.stderr
    return gds, arrays


def bench_levels(tmp_path, cell, netlist, corner="typ"):
    """compressors/bench.levels on a given extracted netlist, in its own build folder."""
    code = ("import sys, json; sys.path.insert(0, 'compressors'); import bench as B; "
            f"r = B.levels({cell!r}, {corner!r}, netlist={str(netlist)!r}, labelled=False); print(json.dumps(r))")
    r = subprocess.run([PY, "-c", code], cwd=ROOT, env=dict(os.environ, NT_BUILD=str(tmp_path), **WIP), capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stderr
    import json
    return json.loads(r.stdout.strip().splitlines()[-1])


def lvs_fails_then_simulate(tmp_path, arrays, cell):
    """Asserts the kit LVS fails on the damaged placement, then extracts it and returns the
    bench's levels run on it (outputs checked on all 32 vectors)."""
    r = run(["verification/lvs/run_lvs.py", str(arrays), cell], tmp_path)
    v = verdict(tmp_path, "lvs", cell)
    print("caught by: kit LVS", v["summary"])
    assert r.returncode != 0 and v["verdict"] == "FAIL"
    r = run(["verification/pex/run_pex.py", str(arrays), cell], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    res = bench_levels(tmp_path, cell, tmp_path / "pex" / cell / f"{cell}_pex.spice")
    print("caught by: extracted simulation,", len(res["fails"]), "output samples wrong, e.g.", res["fails"][:2])
    return res


def test_x2_inner_h3_node_cut_caught_by_lvs_and_simulation(tmp_path):
    """The 2-XOR-level compressor's level-2 XOR node (H3 = X = H ^ K, net _x) cut in the layout."""
    cell = "nt_c42x2_1"
    gds, arrays = damaged(tmp_path, "cutnode", cell, "_x", cells=(cell, "nt_inv_1"))
    res = lvs_fails_then_simulate(tmp_path, arrays, cell)
    assert not res["functional_ok"]


def test_mux_data_inputs_swapped_in_compressor_caught_by_lvs(tmp_path):
    """nt_c42xm3_1's CO multiplexer with its data inputs X1/X3 exchanged (those four devices only)."""
    cell = "nt_c42xm3_1"
    arrays = tmp_path / "arrays.gds"
    assert run(["cells/build.py", str(tmp_path / "gds"), cell, "nt_inv_1", "nt_tap"], tmp_path).returncode == 0
    assert run(["verification/drc/arrays.py", str(tmp_path / "gds" / "nibbletree.gds"), str(arrays), cell,
                "nt_inv_1"], tmp_path).returncode == 0
    cdl = tmp_path / "cdl"
    cdl.mkdir()
    n = 0
    for f in os.listdir(C.CDL_DIR):
        text = open(os.path.join(C.CDL_DIR, f)).read()
        if f == cell + ".cdl":
            lines = []
            for line in text.splitlines():
                if re.match(r"M[NP]5[12] ", line):      # the CO TG mux devices
                    w = line.split()
                    w[1:4] = [{"X1": "X3", "X3": "X1"}.get(x, x) for x in w[1:4]]
                    n += 1
                    line = " ".join(w)
                lines.append(line)
            text = "\n".join(lines) + "\n"
        (cdl / f).write_text(text)
    assert n == 4
    r = run(["verification/lvs/run_lvs.py", str(arrays), cell], tmp_path, {"NT_CDL_DIR": str(cdl)})
    v = verdict(tmp_path, "lvs", cell)
    print("caught by: kit LVS", v["summary"])
    assert r.returncode != 0 and v["verdict"] == "FAIL"


def test_mux_data_inputs_swapped_in_compressor_layout_caught_by_lvs_and_simulation(tmp_path):
    """The same damage in the layout: nt_c42xm3_1 rebuilt with its CO mux passing X1 at H1 = 1 and X3 at
    H1 = 0 (CO = H1 ? X1 : X3); the hand CDL is intact."""
    cell = "nt_c42xm3_1"
    gds, arrays = damaged(tmp_path, "c42mux", cell, cells=(cell, "nt_inv_1"))
    res = lvs_fails_then_simulate(tmp_path, arrays, cell)
    assert not res["functional_ok"] and all(f.startswith("CO=") for f in res["fails"])


def test_cout_made_to_depend_on_cin_caught_by_independence_check(tmp_path):
    """CI and X3 labels exchanged in nt_c42xm3_1: the CO mux now passes CI (CO = H1 ? CI : X1), so CO
    depends on CI; the independence check on the extracted netlist must fail."""
    cell = "nt_c42xm3_1"
    gds, arrays = damaged(tmp_path, "swappins", cell, "CI", "X3", cells=(cell, "nt_inv_1"))
    r = run(["verification/pex/run_pex.py", str(arrays), cell], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    res = bench_levels(tmp_path, cell, tmp_path / "pex" / cell / f"{cell}_pex.spice")
    print("caught by: Cout independence,", res["indep_fails"][:2])
    assert not res["cout_independent"]


@pytest.mark.parametrize("cell", sorted(set(rows.GREEN_NAMES) - set(rows.READY_NAMES)))
def test_green_compressor_outside_the_table_passes_every_check(tmp_path, cell):
    """A row counted green (rows.GREEN_NAMES) but not yet in the library table (no Liberty) is not in
    `make checks`; here it goes through the same scripts: kit DRC, LVS, template deck, kitxor, pex, sim typ/slow.
    (Each script's ability to fail is shown by the mutation tests of the library checks and of this file.)"""
    arrays = tmp_path / "arrays.gds"
    gds = tmp_path / "gds" / "nibbletree.gds"
    assert run(["cells/build.py", str(tmp_path / "gds"), cell, "nt_inv_1", "nt_tap"], tmp_path).returncode == 0
    assert run(["verification/drc/arrays.py", str(gds), str(arrays), cell, "nt_inv_1"], tmp_path).returncode == 0
    steps = [("drc", ["verification/drc/run_drc.py", str(arrays), cell]),
             ("lvs", ["verification/lvs/run_lvs.py", str(arrays), cell]),
             ("template", ["verification/template/run_template.py", str(gds), str(arrays), cell]),
             ("kitxor", ["verification/kitxor/run_kitxor.py", str(gds), cell]),
             ("pex", ["verification/pex/run_pex.py", str(arrays), cell]),
             ("sim", ["verification/sim/run_sim.py", cell])]
    for stage, args in steps:
        r = run(args, tmp_path)
        lines = [ln for ln in r.stdout.splitlines() if cell in ln]
        assert r.returncode == 0 and lines and all(" pass " in ln for ln in lines), (stage, r.stdout[-2000:], r.stderr[-2000:])
