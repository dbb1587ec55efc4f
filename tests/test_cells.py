"""The cell table, the hand CDL and the primitive recipes agree with each other (no external tools:
klayout.db only, seconds). The real checks (DRC, LVS, sim) are in test_library.py; this catches a
wrong table row or CDL before they run."""
import itertools
import os
import re
import sys
from collections import Counter

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, d) for d in ("flow", "verification/sim")]
import common as C  # noqa: E402
import celltable  # noqa: E402
import primitives as P  # noqa: E402
import gatematrix as GM  # noqa: E402
import template as T  # noqa: E402
import run_sim  # noqa: E402

import klayout.db as db  # noqa: E402
NAMES = [r["name"] for r in celltable.CELLS]
KINDS = ("core", "tie", "tap", "fill")


@pytest.fixture(scope="module")
def built():
    import build as B
    layout, infos = B.build_all()
    for info in infos.values():
        info["layout"] = layout        # keeps the layout (and the cells) alive
    return infos


def cdl(name):
    return open(os.path.join(C.CDL_DIR, name + ".cdl")).read()


def cdl_devices(name):
    """Counter of (type, w um) over the device lines of the hand CDL."""
    out = Counter()
    for line in cdl(name).splitlines():
        if line[:1].upper() == "M":
            w = line.split()
            typ = "nmos" if "nmos" in w[5] else "pmos"
            width = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
            out[(typ, round(width, 3))] += 1
    return out


@pytest.mark.parametrize("name", NAMES)
def test_row_fields(name):
    r = celltable.get(name)
    assert r["kind"] in KINDS
    assert r["why"].strip(), "every row states its sizing reasoning"
    assert set(r["function"]) == set(r["outputs"])
    if r["kind"] in ("core", "tie"):
        assert r["recipe"][0] in P.PRIMITIVES, r["recipe"]
    if r["kind"] == "tie":
        assert not r["inputs"] and len(r["outputs"]) == 1
        assert r["function"][r["outputs"][0]].strip() in ("0", "1")
    if r["kind"] == "fill":
        assert r["sites"] >= 1 and not r["inputs"] and not r["outputs"]


@pytest.mark.parametrize("name", NAMES)
def test_cdl_ports_and_header(name):
    r = celltable.get(name)
    assert C.cdl_ports(os.path.join(C.CDL_DIR, name + ".cdl"), name) == r["outputs"] + r["inputs"] + ["VDD", "VSS"]
    header = "\n".join(l for l in cdl(name).splitlines() if l.startswith("*"))
    n = C.cdl_transistors(os.path.join(C.CDL_DIR, name + ".cdl"))
    assert "Hand-written" in header or "No devices" in header
    if n:
        assert "Topology:" in header, "the CDL header names the topology"
        m = re.search(r"(\d+) transistors", header)
        assert m and int(m.group(1)) == n, f"header says {m and m.group(1)} transistors, the netlist has {n}"


@pytest.mark.parametrize("name", NAMES)
def test_recipe_devices_match_cdl(built, name):
    """Same transistors (type and width, fingers counted one by one) in the layout recipe and the CDL."""
    devs = Counter((t, round(w, 3)) for t, d, g, s, w in built[name]["devices"])
    assert devs == cdl_devices(name)


@pytest.mark.parametrize("name", NAMES)
def test_width_on_site_grid(built, name):
    w = built[name]["width"]
    assert abs(w / T.SITE_W - round(w / T.SITE_W)) < 1e-9
    r = celltable.get(name)
    if r["kind"] == "fill":
        assert abs(w - r["sites"] * T.SITE_W) < 1e-9


@pytest.mark.parametrize("name", [n for n in NAMES if celltable.get(n)["kind"] == "core"])
def test_function_is_a_full_truth_table(name):
    r = celltable.get(name)
    for vec in itertools.product((0, 1), repeat=len(r["inputs"])):
        vals = dict(zip(r["inputs"], vec))
        for o, expr in r["function"].items():
            assert run_sim.evaluate(expr, vals) in (0, 1)


def test_adders_compute_addition():
    for name in ("nt_fa_1", "nt_fa_2", "nt_fapass_1", "nt_fapass_2", "nt_ha_1"):
        r = celltable.get(name)
        for vec in itertools.product((0, 1), repeat=len(r["inputs"])):
            vals = dict(zip(r["inputs"], vec))
            got = run_sim.evaluate(r["function"]["S"], vals) + 2 * run_sim.evaluate(r["function"]["CO"], vals)
            assert got == sum(vec), (name, vals)


def test_mux_function_selects_a1_when_s():
    for name in ("nt_mux2_1", "nt_mux2_2"):
        f = celltable.get(name)["function"]["X"]
        assert run_sim.evaluate(f, {"A0": 0, "A1": 1, "S": 1}) == 1
        assert run_sim.evaluate(f, {"A0": 0, "A1": 1, "S": 0}) == 0


# --- engine/concat behaviour the new cells rely on ------------------------------------------------
def test_width_step_gets_a_diffusion_break():
    a = P.inverter("A", "Y", "0.74u", "1.12u")
    b = P.inverter("Y", "Z", "0.96u", "1.34u")
    cols = P.concat(P._rev(a), b)
    assert [c.kind for c in cols] == ["sd", "g", "sd", "gap", "sd", "g", "sd"]
    same = P.concat(P._rev(a), P.inverter("Y", "Z", "0.74u", "1.12u"))
    assert [c.kind for c in same] == ["sd", "g", "sd", "g", "sd"]


def test_jump_rides_on_a_rail_column():
    inv = P.inverter("A", "Y", "0.74u", "1.12u")      # SD(VSS,VDD) G SD(Y,Y)
    cols = P.concat(P._rev(inv), [GM.JUMP("S")], [GM.SD("Q", "Q")])
    assert [c.kind for c in cols] == ["sd", "g", "sd", "gap", "sd"]
    assert cols[2].jump == ["S"] and (cols[2].nnet, cols[2].pnet) == ("VSS", "VDD")
    with pytest.raises(GM.GeometryError):
        GM.SD("Y", "VDD", jump=["S"])


def test_jump_on_adjacent_levels_is_one_metal1_shape(built):
    """mux2 S/S#2 sit on neighbouring levels: their jump pads must be one Metal1 shape (M1.b)."""
    r = celltable.get("nt_mux2_1")
    cols = P.PRIMITIVES[r["recipe"][0]](**r["recipe"][1])
    i = next(k for k, c in enumerate(cols) if "S" in getattr(c, "jump", []))
    lev = built["nt_mux2_1"]["tracks"]
    assert abs(lev["S"] - lev["S#2"]) == 1
    y0, y1 = sorted(T.channel_y(lev[n]) for n in ("S", "S#2"))
    x = T.col_x(i)
    cell = built["nt_mux2_1"]["cell"]
    ly = built["nt_mux2_1"]["layout"]
    m1 = db.Region(cell.begin_shapes_rec(ly.layer(*T.LAYERS["Metal1"]))).merged()
    win = db.DBox(x - T.PAD_W / 2, y0 - T.PAD_H / 2, x + T.PAD_W / 2, y1 + T.PAD_H / 2).to_itype(ly.dbu)
    assert (db.Region(win) - m1).is_empty() and (m1 & db.Region(win)).count() == 1
