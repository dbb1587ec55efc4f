"""PEX (Magic R+C) + functional ngspice simulation of nt_inv_1 and nt_xor2_1, and mutation checks
that the simulation catches a cut node and a wrong function. Builds into a temporary NT_BUILD."""
import json
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, "verification", "sim"), os.path.join(ROOT, "flow")]
import common as C  # noqa: E402
import run_sim  # noqa: E402

CELLS = ["nt_inv_1", "nt_xor2_1"]


@pytest.fixture(scope="session")
def built(library_build):
    """The shared library build (conftest.py): its pex and sim stages ran on every cell. Without magic or
    ngspice this fails naming the tool."""
    for tool in ("magic", "ngspice"):
        C.need_tool(tool)
    lb = library_build
    return dict(build=lb["build"], pex_rc=lb["rc"], pex_out=lb["log"], sim_rc=lb["rc"], sim_out=lb["log"])


def _verdict(build, stage, cell):
    with open(os.path.join(build, "verdicts", stage, cell + ".json")) as f:
        return json.load(f)


def _netlist(built, cell):
    return os.path.join(built["build"], "pex", cell, cell + "_pex.spice")


@pytest.mark.parametrize("cell", CELLS)
def test_pex(built, cell):
    assert built["pex_rc"] == 0, built["pex_out"]
    v = _verdict(built["build"], "pex", cell)
    assert v["verdict"] == "pass", v
    assert os.path.exists(_netlist(built, cell))


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("stage", ["sim_typ", "sim_slow"])
def test_sim(built, cell, stage):
    assert built["sim_rc"] == 0, built["sim_out"]
    v = _verdict(built["build"], stage, cell)
    assert v["verdict"] == "pass", v
    assert v["vectors_ok"] == v["vectors"] == {"nt_inv_1": 5, "nt_xor2_1": 17}[cell]   # every ordered pair of vectors


def _cut_pullup(src, dst):
    """Disconnect one terminal: the drain/source of the first pMOS that touches an internal net which
    is the gate of another transistor (in nt_xor2_1: the NOR node's pull-up), renamed to a new net."""
    lines = open(src).read().splitlines()
    dev = [(i, l.split()) for i, l in enumerate(lines) if l[:1] in "XM" and " sg13_lv_" in l]
    gates = {w[2].split(".")[0] for _, w in dev}
    for i, w in dev:
        if "sg13_lv_pmos" not in w:
            continue
        for t in (1, 3):
            base = w[t].split(".")[0]
            if base.startswith("a_") and base in gates:
                w[t] = "cut_float"
                lines[i] = " ".join(w)
                with open(dst, "w") as f:
                    f.write("\n".join(lines) + "\n")
                return base
    raise AssertionError("no internal pMOS terminal to cut")


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_cut_node_fails(built, corner, tmp_path):
    bad = str(tmp_path / "xor_cut.spice")
    net = _cut_pullup(_netlist(built, "nt_xor2_1"), bad)
    r = run_sim.simulate("nt_xor2_1", corner, netlist=bad, workdir=str(tmp_path / "run"))
    assert not r["ok"], f"cut of {net} not caught: {r['summary']}"
    assert r["vectors_ok"] < r["vectors"]


def test_wrong_function_fails(built, tmp_path):
    r = run_sim.simulate("nt_xor2_1", "typ", function_override={"X": "A & B"},
                         netlist=_netlist(built, "nt_xor2_1"), workdir=str(tmp_path / "run"))
    assert not r["ok"], r["summary"]
    # A & B agrees with A ^ B only on 00: 5 of the 17 samples of the all-transitions sequence
    assert r["vectors_ok"] == 5, r["summary"]


def test_evaluator():
    ev = run_sim.evaluate
    assert ev("~A", {"A": 0}) == 1
    assert ev("A ^ B", {"A": 1, "B": 1}) == 0
    assert ev("(A & B) | C", {"A": 1, "B": 0, "C": 1}) == 1
    assert ev("A & B | C", {"A": 0, "B": 1, "C": 1}) == 1
    assert ev("S ? B : A", {"S": 1, "A": 0, "B": 1}) == 1
    assert ev("S ? B : A", {"S": 0, "A": 0, "B": 1}) == 0
    assert ev("~(A | B)", {"A": 0, "B": 0}) == 1
    assert ev("A ^ B & C", {"A": 1, "B": 1, "C": 0}) == 1   # & binds tighter than ^
    with pytest.raises(ValueError):
        ev("A + B", {"A": 1, "B": 1})
