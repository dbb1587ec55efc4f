"""Issue 12, deliverable 3: the multiplier's figures in docs/multiplier.md re-derived by independent simulations.

The routes: this module routes, in its own folder, the multiplier alone (`mulonly`, whose power the doc's
"power typ (mW)" row reports: vector-based, demo/timing.py vector_power) and the every-cell block (`orfs` + `sta`, whose critical path the doc's SPICE
table reports), with the default compressor (cfa) and the committed Liberty, as `make demo` does
(demo/run_demo.py, fixed ORFS seed: the same route, to the digit, as the doc's). Trade-off: the doc's power is
checked on the very block it describes (the route's own vector-based figure too) for ORFS ~90 s; the every-cell block
is routed a second time beside test_demo.py's route (ORFS ~175 s at 2 threads): xdist puts the two modules on
different workers, so sharing that route would need a cross-worker lock and one fixture for both.
Measured (2 threads, shared machine at load ~20): the module 608 s wall; ORFS 175 + 87 s, block power 217 s
wall / 276 s CPU of ngspice (TMAX 0.1 ns; 261 / 319 s at the TMAX 0.05 ns committed) + 10 s Icarus/OpenSTA,
path 26-28 s Icarus + 4 x 36-46 s CPU of ngspice; the mulonly stage's vector-based power (1000 periods of Icarus
+ OpenSTA, demo/timing.py vector_power) 5-7 s.

Then, all on extracted cells and the SPEF, sharing no code with characterization/ or demo/pathsim.py:
  * verification/libcheck/block_power.py: ngspice of the whole routed multiplier, PERIODS periods of a
    fixed-seed random input sequence at the doc's activity, against OpenSTA report_power fed the very toggles
    of that run (a VCD of every net driver's VDD/2 crossings): signoff.BLOCK_POWER_TOL (the Liberty's power
    model). The same ngspice power against the doc's figure (OpenSTA read_vcd of Icarus's VCD of
    signoff.POWER_PERIODS periods of the same seed and activity, the models' specify delays; the route's own
    figure and the committed page's): signoff.DOC_POWER_TOL. The comparison's halves, and the vector figure's:
    signoff.POWER_HALVES_TOL.
  * verification/libcheck/block_path.py: the critical path's end-to-end delay by vectors on the whole routed
    every-cell block in ngspice at typ, against the doc's typ SPICE number (demo/pathsim.py's chain):
    signoff.BLOCK_PATH_TOL.
A figure not met must stand in docs/unmet.md (and one met must not): the test re-measures and compares.
Each judge is also driven just past its limit on both sides (1.05 x the tolerance fails, 0.95 x passes),
and the doc's figures damaged (power x2 and /2, path SPICE x2) must fail on the real measurements, as must
the Liberty's internal power x2, x1.5 (the double count) and /2.
By hand: python3 -m pytest -q -s tests/test_block_figures.py
"""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, "verification", "libcheck"), os.path.join(ROOT, "demo"), os.path.join(ROOT, "tech")]
import block_path as BP  # noqa: E402
import block_power as BW  # noqa: E402
import gen_multiplier as G  # noqa: E402
import libviews  # noqa: E402
import signoff as S  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "flow"))
import unmet  # noqa: E402

STAGES = "views,platform,orfs,sta,mulonly"
DOC = os.path.join(ROOT, "docs", "multiplier.md")
PAST, INSIDE = 1.05, 0.95     # fraction of a relative tolerance just past / just inside it
TOPO = G.DEFAULT_COMPRESSOR
LIB_FIGURE = "Liberty internal power on the routed multiplier"     # docs/unmet.md row names
DOC_FIGURE = "docs/multiplier.md power typ (mW)"
PATH_FIGURE = "docs/multiplier.md critical path SPICE (typ)"


@pytest.fixture(scope="module")
def routed(tmp_path_factory, library_build):
    """Both blocks routed and timed (demo/run_demo.py STAGES) -> dict(rc, result, dirs, pex)."""
    for tool in ("ngspice", "iverilog", "sta", "openroad"):
        BW.C.need_tool(tool)
    out = tmp_path_factory.mktemp("figures")
    r = subprocess.run([sys.executable, "demo/run_demo.py", "--stages", STAGES, "--out", str(out)], cwd=ROOT,
                       env=dict(os.environ, NT_BUILD=str(out)), capture_output=True, text=True)
    print(r.stdout + r.stderr)
    d = out / TOPO
    with open(d / "result.json") as f:
        result = json.load(f)
    return dict(rc=r.returncode, result=result, out=out,
                mulonly=str(d / "mulonly" / "run" / "results" / "ihp-sg13g2" / f"mul8_{TOPO}" / "base"),
                block=str(d / "run" / "results" / "ihp-sg13g2" / f"nibble_demo_{TOPO}" / "base"),
                lib=str(d / "platform" / "lib" / libviews.lib_name("typ")),
                models=str(out / f"views_{TOPO}" / "verilog" / "nibbletree.v"),
                pex=os.path.join(library_build["build"], "pex"))


@pytest.fixture(scope="module")
def power(routed, tmp_path_factory):
    """block_power.measure on the routed multiplier (PERIODS periods, fixed seed)."""
    return BW.measure(routed["mulonly"], routed["lib"], routed["models"], routed["pex"],
                      str(tmp_path_factory.mktemp("block_power")))


@pytest.fixture(scope="module")
def path(routed, tmp_path_factory):
    """block_path.measure on the routed every-cell block at typ."""
    return BP.measure(routed["block"], routed["lib"], routed["models"], routed["pex"],
                      str(tmp_path_factory.mktemp("block_path")), corner="typ")


def test_routes_pass(routed):
    for stage in STAGES.split(","):
        v = routed["result"].get(stage)
        assert v is not None and v["ok"], (stage, v)


# ---- block power -------------------------------------------------------------------------------------------
def _unmet_agrees(figure, ok, detail):
    """docs/unmet.md holds a row named FIGURE exactly when the figure is not met (the project's one list of
    figures not yet met: make release refuses while it holds a row)."""
    rows = [r for r in unmet.rows() if r["figure"] == figure]
    if ok:
        assert not rows, f"{figure} is met ({detail}): remove its row from docs/unmet.md"
    else:
        assert rows, f"{figure} is NOT met ({detail}) and docs/unmet.md has no row '{figure}'"


def test_stimulus_has_the_doc_activity(power):
    """Every input toggles in exactly round(POWER_ACTIVITY x PERIODS) of the measured periods."""
    sp = power["spice"]
    want = round(S.POWER_ACTIVITY * sp["periods"])
    assert sp["toggles"] and set(sp["toggles"].values()) == {want}, sp["toggles"]


def test_every_pin_annotated_from_spice(power):
    """OpenSTA read an activity for every pin from the VCD of the SPICE waveforms, as from Icarus's VCD."""
    assert power["sta_vcd_spice"]["annotated"] == power["sta_vcd_delays"]["annotated"] > 0, power


def test_comparison_converged(power):
    """OpenSTA (SPICE toggles) over ngspice agrees between the two halves of the window within POWER_HALVES_TOL
    of the whole window's ratio: the comparison the Liberty check judges has converged at PERIODS."""
    v = power["sta_vcd_spice"]
    ok, err = BW.halves_verdict(v["halves_over_spice"], v["over_spice"])
    assert ok, (v["halves_over_spice"], v["over_spice"], err)


def test_liberty_power_model_vs_spice(power):
    """OpenSTA report_power with the very toggles ngspice made (a VCD of every net driver's VDD/2 crossings)
    within BLOCK_POWER_TOL of the ngspice power: the Liberty's internal power and pin capacitances with the
    SPEF's switching, glitches included on both sides. Not met -> a row in docs/unmet.md."""
    ok, err = BW.power_verdict(power["sta_vcd_spice"]["total"], power["spice"]["power_w"], S.BLOCK_POWER_TOL)
    _unmet_agrees(LIB_FIGURE, ok, f"{err:+.1%}; " + BW.summary(power))


def test_opensta_propagation_recomputed_equals_route_stage(power, routed):
    """Our own report_power with the propagated activity equals what the mulonly stage reported (the doc's
    method on this route)."""
    assert power["sta_propagated"]["total"] == pytest.approx(routed["result"]["mulonly_metrics"]["typ"]["power_w"],
                                                             rel=1e-6)


def test_route_vector_power_method(routed):
    """The mulonly stage's vector-based power (the doc's "power typ (mW)") ran the stimulus of tech/signoff.py
    (POWER_PERIODS, POWER_WARMUP, POWER_SEED, POWER_ACTIVITY) with every pin of the block (instance pins and
    ports) read from the VCD."""
    pv = routed["result"]["mulonly_metrics"]["power_vectors"]
    assert (pv["periods"], pv["warmup"], pv["seed"], pv["activity"]) == \
        (S.POWER_PERIODS, S.POWER_WARMUP, S.POWER_SEED, S.POWER_ACTIVITY), pv
    assert pv["toggles_per_input"] == round(S.POWER_ACTIVITY * S.POWER_PERIODS) and pv["annotated"] == pv["pins"] > 0, pv


def test_route_vector_power_converged(routed):
    """The vector-based power of the two halves of its window agree within POWER_HALVES_TOL of the whole."""
    pv = routed["result"]["mulonly_metrics"]["power_vectors"]
    ok, err = BW.halves_verdict(pv["halves_w"], pv["total"])
    assert ok, (pv["halves_w"], pv["total"], err)


def test_route_vector_power_vs_spice(power, routed):
    """The route's own vector-based power (what `make demo` prints as the doc's "power typ (mW)" on this very
    route) within DOC_POWER_TOL of ngspice: the doc's method holds, whatever page is committed."""
    pv = routed["result"]["mulonly_metrics"]["power_vectors"]
    ok, err = BW.power_verdict(pv["total"], power["spice"]["power_w"], S.DOC_POWER_TOL)
    assert ok, (pv["total"], power["spice"]["power_w"], err)


def test_doc_power_rederived(power):
    """docs/multiplier.md's "power typ (mW)" (vector-based) of the default compressor within DOC_POWER_TOL of
    ngspice. Not met -> a row in docs/unmet.md."""
    with open(DOC) as f:
        doc = BW.doc_power_mw(f.read(), TOPO)
    ok, err = BW.power_verdict(doc * 1e-3, power["spice"]["power_w"], S.DOC_POWER_TOL)
    _unmet_agrees(DOC_FIGURE, ok, f"doc {doc} mW vs ngspice {power['spice']['power_w'] * 1e3:.4f} mW ({err:+.1%})")


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_doc_power_damaged_fails(power, factor):
    """The doc's power figure x2 and /2 (a damaged copy of the page) fails the doc check."""
    with open(DOC) as f:
        text = f.read()
    bad = BW.damage_doc_power(text, TOPO, factor)
    assert BW.doc_power_mw(bad, TOPO) == pytest.approx(factor * BW.doc_power_mw(text, TOPO), rel=1e-3)
    spice = power["spice"]["power_w"]
    ok, _ = BW.power_verdict(BW.doc_power_mw(bad, TOPO) * 1e-3, spice, S.DOC_POWER_TOL)
    assert not ok
    # and a figure equal to the simulation, damaged the same way, fails too (the check does not pass by luck)
    good = BW.damage_doc_power(text, TOPO, spice * 1e3 / BW.doc_power_mw(text, TOPO))
    assert BW.power_verdict(BW.doc_power_mw(good, TOPO) * 1e-3, spice, S.DOC_POWER_TOL)[0]
    ok, _ = BW.power_verdict(BW.doc_power_mw(BW.damage_doc_power(good, TOPO, factor), TOPO) * 1e-3, spice,
                             S.DOC_POWER_TOL)
    assert not ok


@pytest.mark.parametrize("factor", [2.0, 1.5, 0.5])
def test_liberty_power_damaged_fails(power, factor):
    """OpenSTA's power from the SPICE toggles with the internal power scaled as a Liberty that counts it x2,
    x1.5 (the double count of multi-output cells, issue 12) or halves it: the Liberty check fails. Scaled from
    the share that matches ngspice (what a right Liberty would give), so the case does not hang on today's."""
    p, spice = power["sta_vcd_spice"], power["spice"]["power_w"]
    right_internal = spice - p["switching"] - p["leakage"]
    bad = p["switching"] + p["leakage"] + factor * right_internal
    ok, _ = BW.power_verdict(bad, spice, S.BLOCK_POWER_TOL)
    assert not ok, (factor, p, spice)


# ---- critical path ----------------------------------------------------------------------------------------
def test_doc_path_spice_rederived(path):
    """docs/multiplier.md's typ critical-path SPICE number within BLOCK_PATH_TOL of the vector simulation of
    the whole routed block. Not met -> a row in docs/unmet.md."""
    with open(DOC) as f:
        doc = BP.doc_path_spice_ns(f.read(), "typ")
    ok, err = BP.path_verdict(doc, path["spice_ns"])
    _unmet_agrees(PATH_FIGURE, ok, f"doc {doc} ns vs whole-block vectors {path['spice_ns']} ns ({err:+.1%}); "
                  + BP.summary(path))


def test_doc_path_spice_damaged_fails(path):
    with open(DOC) as f:
        text = f.read()
    bad = BP.damage_doc_path(text, "typ", 2.0)
    assert BP.doc_path_spice_ns(bad, "typ") == pytest.approx(2 * BP.doc_path_spice_ns(text, "typ"), rel=1e-3)
    ok, _ = BP.path_verdict(BP.doc_path_spice_ns(bad, "typ"), path["spice_ns"])
    assert not ok


def test_sta_bounds_the_vectors(path):
    """No vector is slower than OpenSTA's worst arrival beyond the doc's own SPICE-vs-STA tolerance."""
    assert path["spice_ns"] <= path["path"]["arrival"] * (1 + S.PATH_SPICE_TOL), BP.summary(path)


# ---- the judges at their limits (no simulation) ------------------------------------------------------------
@pytest.mark.parametrize("tol_name", ["BLOCK_POWER_TOL", "DOC_POWER_TOL"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("k,ok", [(PAST, False), (INSIDE, True), (1.0, True)])
def test_power_judge_at_its_limit(tol_name, side, k, ok):
    tol = getattr(S, tol_name)
    ref = 0.3127e-3
    good, err = BW.power_verdict(ref * (1 + side * k * tol), ref, tol)
    assert good == ok and err == pytest.approx(side * k * tol)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("k,ok", [(PAST, False), (INSIDE, True), (1.0, True)])
def test_halves_judge_at_its_limit(side, k, ok):
    whole = 1.0213
    d = side * k * S.POWER_HALVES_TOL * whole
    good, err = BW.halves_verdict([whole - d / 2, whole + d / 2], whole)
    assert good == ok and err == pytest.approx(side * k * S.POWER_HALVES_TOL)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("k,ok", [(PAST, False), (INSIDE, True), (1.0, True)])
def test_path_judge_at_its_limit(side, k, ok):
    ref = 3.712
    good, err = BP.path_verdict(ref * (1 + side * k * S.BLOCK_PATH_TOL), ref)
    assert good == ok and err == pytest.approx(side * k * S.BLOCK_PATH_TOL)


def test_doc_readers_read_the_committed_page():
    """The readers find the figures in the committed docs/multiplier.md (a table change breaks them here): the
    vector-based power row and, apart from it, the propagated estimate."""
    import multiplier_doc
    with open(DOC) as f:
        text = f.read()
    assert BW.doc_power_mw(text, TOPO) > 0 and BP.doc_path_spice_ns(text, "typ") > 0
    assert BW.DOC_POWER_ROW == multiplier_doc.POWER_ROW != multiplier_doc.PROPAGATED_ROW
    assert BW.doc_power_mw(text, TOPO, multiplier_doc.PROPAGATED_ROW) > 0
