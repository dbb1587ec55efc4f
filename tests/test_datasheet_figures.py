"""docs/datasheets' figures re-derived independently (verification/libcheck/datasheet_figures.py, issue 12 deliverable 3):
the committed pages of nt_xor2_1, nt_mux2_1 and nt_nand2_1 agree, typ and slow, with libcheck's own re-simulation
at the page's stated point; damaged copies are caught (a delay x2, delay and transition rise <-> fall swapped, the
best state taken for the worst, an internal energy x2, the leakage x2, a capacitance x2, the stated point changed,
a row missing); DATASHEET_FIGURE_TOL fails just past it (1.05 x) and passes just inside (0.95 x), above and below,
for each kind of figure, and so does the printing's half step. One re-simulation per test session (ngspice ~11
CPU-s, on the shared library build's extracted netlists); every damaged page is judged against it, in tmp_path."""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path[:0] = [os.path.join(ROOT, "verification", "libcheck"), os.path.join(ROOT, "views")]
import datasheet_figures as DF  # noqa: E402
import testbuild  # noqa: E402
import signoff as S  # noqa: E402   (tech/, on sys.path through common)

PAST, INSIDE = 1.05, 0.95
SCRIPT = os.path.join("verification", "libcheck", "datasheet_figures.py")
TOL = S.DATASHEET_FIGURE_TOL


@pytest.fixture(scope="session")
def rederived(library_build, tmp_path_factory):
    """The CLI on the committed pages: its output, exit code and the saved re-simulation. Run once per test
    session: under xdist the first worker to get here simulates (in its own folder; a lock in the session's
    shared temporary folder) and the others read the result it published and what it saved."""
    pb = testbuild.pex_build(library_build)
    res = testbuild.run_once(tmp_path_factory, "datasheet_figures", [SCRIPT, "--build", pb["build"], "--work",
                             "{dir}/work", "--save", "{dir}/measured.json"], pb["env"])
    d = pathlib.Path(res["dir"])
    print(res["out"], res["err"])
    assert os.path.exists(d / "measured.json"), res["out"] + res["err"]
    return dict(res, measured=json.load(open(d / "measured.json")), path=str(d / "measured.json"))


def committed(cell):
    return open(os.path.join(DF.PAGES, cell + ".md")).read()


def edit(text, label, corner, fn):
    """The page with fn(old) in the 'ours <corner>' column of the row `label`."""
    lines, head = text.splitlines(), None
    for n, line in enumerate(lines):
        cols = line.strip().strip("|").split("|")
        if cols[0].strip() == "quantity":
            head = [c.strip() for c in cols]
        elif head and cols[0].strip() == label:
            k = head.index(f"ours {corner}")
            cols[k] = " " + fn(cols[k].strip()) + " "
            lines[n] = "|" + "|".join(cols) + "|"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no row {label!r}")


def value(text, label, corner):
    got = []
    edit(text, label, corner, lambda s: got.append(s) or s)
    return got[0]


def pages(tmp_path, changed):
    """A folder with every committed page of DF.CELLS, `changed` {cell: text} in place of some: {cell: path}."""
    d = tmp_path / "pages"
    d.mkdir(exist_ok=True)
    for c in DF.CELLS:
        shutil.copyfile(os.path.join(DF.PAGES, c + ".md"), d / (c + ".md"))
        if c in changed:
            (d / (c + ".md")).write_text(changed[c])
    return {c: str(d / (c + ".md")) for c in DF.CELLS}


def failing(tmp_path, measured, changed):
    """{check name: text} of the checks that fail on the committed pages with `changed` in place."""
    return {n: t for n, ok, t in DF.check(pages(tmp_path, changed), measured) if not ok}


def sim_of(measured, cell, corner, label):
    """The re-derived value of a row, in the row's own unit."""
    return DF.derive(measured[cell][corner])[label][0] / DF.UNIT[re.search(r"\((\w+)\)$", label).group(1)]


# ==== the committed pages ===================================================================================
def test_committed_pages_are_rederived(rederived):
    """Every figure of the three pages agrees at typ and slow; one line per check, a verdict line that is not a
    bare 'N passed, N failed'; every simulated row of each page is judged."""
    out = rederived["out"].splitlines()
    checks = DF.check({c: os.path.join(DF.PAGES, c + ".md") for c in DF.CELLS}, rederived["measured"])
    assert rederived["rc"] == 0 and all(ok for _, ok, _ in checks), rederived["out"]
    lines = [x for x in out if x.startswith("datasheet_figures ")]
    assert len(lines) == len(checks) and all(" pass " in x for x in lines), rederived["out"]
    assert out[-1].startswith("datasheet_figures: ") and "re-derived within tolerance" in out[-1], out[-1]
    assert not any(re.fullmatch(r"\s*\d+ passed, \d+ failed\s*", x) for x in out)
    for cell in DF.CELLS:
        page = DF.read_page(os.path.join(DF.PAGES, cell + ".md"))
        assert (page["slew"], page["load"]) == (pytest.approx(0.08e-9), pytest.approx(5e-15)), page
        for corner in S.SIM_CORNERS:
            judged = {n.split(" ", 2)[2] for n, _, _ in checks if n.startswith(f"{corner} {cell} ")}
            assert judged == {lab for c, lab in page["figures"] if c == corner} | {"stated point"}, (cell, corner)
    assert len(checks) == 2 * (14 + 20 + 14)       # xor2, mux2 (3 inputs), nand2: point + leakage + C + 5 per pair


def test_chosen_pairs_have_states_that_differ(rederived):
    """nt_xor2_1 is the telling page: in each pair its two sensitizing states differ by more than twice the
    tolerance in every timing quantity, and the four quantities' worst is not the same state (the default
    arc's row is the worst per quantity: A->X's rise transition, B->X's fall transition come from the other state)."""
    for corner in S.SIM_CORNERS:
        for pair, tm in rederived["measured"]["nt_xor2_1"][corner]["timing"].items():
            per = [{(d, q): e[q] for d, e in DF._out_edges(st).items() for q in ("delay", "transition")}
                   for st in tm["states"]]
            assert len(per) == 2
            for k in per[0]:
                a, b = per[0][k], per[1][k]
                assert max(a, b) / min(a, b) - 1 > 2 * TOL, (corner, pair, k, a, b)
            worst = {k: max(range(2), key=lambda n: per[n][k]) for k in per[0]}
            assert len(set(worst.values())) == 2, (corner, pair, worst)


# ==== damaged copies of the pages ===========================================================================
def _swap(text, label_rise, label_fall, corner):
    r, f = value(text, label_rise, corner), value(text, label_fall, corner)
    return edit(edit(text, label_rise, corner, lambda _: f), label_fall, corner, lambda _: r)


def _most_different(kind):
    """(cell, pair, corner) whose page rows '<pair> <kind> rise' and '... fall' differ most."""
    best = None
    for cell in DF.CELLS:
        page = DF.read_page(os.path.join(DF.PAGES, cell + ".md"))
        for (corner, lab), (_, v, _) in page["figures"].items():
            m = re.fullmatch(rf"(\S+) {kind} rise \(ps\)", lab)
            if m:
                f = page["figures"][(corner, f"{m.group(1)} {kind} fall (ps)")][1]
                d = abs(v - f) / min(v, f)
                if best is None or d > best[0]:
                    best = (d, cell, m.group(1), corner)
    assert best[0] > 2 * TOL, best
    return best[1:]


def _min_over_states(measured, cell, pair, corner, text):
    """The pair's four timing rows replaced by the MIN over its states (printed as the page prints)."""
    tm = measured[cell][corner]["timing"][pair]
    for lab, (d, q) in DF.TIMING.items():
        v = min(DF._out_edges(st)[d][q] for st in tm["states"])
        text = edit(text, f"{pair} {lab} (ps)", corner, lambda _, v=v: f"{v * 1e12:.1f}")
    return text


def _scaled(factor, digits):
    return lambda s: f"{float(s) * factor:.{digits}f}"


def damage(kind, measured):
    """({cell: damaged page text}, {the checks that must fail, and only they})."""
    if kind == "delay x2":
        lab = "A->X delay rise (ps)"
        return {"nt_xor2_1": edit(committed("nt_xor2_1"), lab, "typ", _scaled(2, 1))}, {f"typ nt_xor2_1 {lab}"}
    if kind in ("delay rise<->fall swapped", "transition rise<->fall swapped"):
        q = kind.split()[0]
        cell, pair, corner = _most_different(q)
        labs = [f"{pair} {q} {e} (ps)" for e in ("rise", "fall")]
        return {cell: _swap(committed(cell), *labs, corner)}, {f"{corner} {cell} {x}" for x in labs}
    if kind == "the best state for the worst":
        text = committed("nt_xor2_1")
        for corner in S.SIM_CORNERS:
            text = _min_over_states(measured, "nt_xor2_1", "A->X", corner, text)
        return {"nt_xor2_1": text}, {f"{c} nt_xor2_1 A->X {x} (ps)" for c in S.SIM_CORNERS for x in DF.TIMING}
    if kind == "energy x2":
        lab = "S->X internal energy (fJ)"
        return {"nt_mux2_1": edit(committed("nt_mux2_1"), lab, "slow", _scaled(2, 1))}, {f"slow nt_mux2_1 {lab}"}
    if kind == "leakage x2":
        return ({"nt_nand2_1": edit(committed("nt_nand2_1"), "leakage (nW)", "typ", _scaled(2, 3))},
                {"typ nt_nand2_1 leakage (nW)"})
    if kind == "capacitance x2":
        lab = "C(B) (fF)"
        return {"nt_xor2_1": edit(committed("nt_xor2_1"), lab, "slow", _scaled(2, 2))}, {f"slow nt_xor2_1 {lab}"}
    if kind == "stated point changed":
        text = committed("nt_xor2_1").replace("at input slew 0.08 ns", "at input slew 0.18 ns", 1)
        return {"nt_xor2_1": text}, {f"{c} nt_xor2_1 stated point" for c in S.SIM_CORNERS}
    if kind == "a row missing":
        lab = "B->Y transition fall (ps)"
        text = "\n".join(x for x in committed("nt_nand2_1").splitlines() if not x.startswith(f"| {lab} |")) + "\n"
        return {"nt_nand2_1": text}, {f"{c} nt_nand2_1 {lab}" for c in S.SIM_CORNERS}
    raise KeyError(kind)


DAMAGES = ["delay x2", "delay rise<->fall swapped", "transition rise<->fall swapped", "the best state for the worst",
           "energy x2", "leakage x2", "capacitance x2", "stated point changed", "a row missing"]


@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_page_is_caught(rederived, tmp_path, kind):
    """Exactly the damaged figures' checks fail."""
    changed, want = damage(kind, rederived["measured"])
    for c, t in changed.items():
        assert t != committed(c), kind
    got = failing(tmp_path, rederived["measured"], changed)
    print("\n".join(f"{n}: {t}" for n, t in got.items()))
    assert set(got) == want


def test_damaged_page_fails_the_cli(rederived, tmp_path):
    """The CLI (on the saved re-simulation) exits 1 and names the figure in its verdict line."""
    changed, want = damage("energy x2", rederived["measured"])
    p = pages(tmp_path, changed)
    r = subprocess.run([sys.executable, SCRIPT, "--pages", os.path.dirname(p["nt_mux2_1"]), "--measured", rederived["path"]],
                       cwd=ROOT, capture_output=True, text=True)
    print(r.stdout, r.stderr)
    last = r.stdout.splitlines()[-1]
    assert r.returncode == 1 and "1 DISAGREE" in last and next(iter(want)) in last, r.stdout
    assert re.search(r"^datasheet_figures slow nt_mux2_1 S->X internal energy \(fJ\): FAIL ", r.stdout, re.M)


# ==== just past the tolerance ===============================================================================
ROWS = {"delay": ("nt_xor2_1", "typ", "A->X delay fall (ps)"),
        "transition": ("nt_xor2_1", "slow", "A->X transition rise (ps)"),
        "energy": ("nt_mux2_1", "typ", "S->X internal energy (fJ)"),
        "leakage": ("nt_nand2_1", "slow", "leakage (nW)"),
        "capacitance": ("nt_mux2_1", "slow", "C(A0) (fF)")}


@pytest.mark.parametrize("kind", list(ROWS))
@pytest.mark.parametrize("side", [1, -1], ids=["page_above", "page_below"])
@pytest.mark.parametrize("k,passes", [(PAST, False), (INSIDE, True)])
def test_just_past_the_tolerance(rederived, tmp_path, kind, side, k, passes):
    """One figure of each kind written (9 decimals: half step 5e-10 of its unit, allowed on top) k x the
    tolerance above or below the re-simulation: 1.05 x fails, 0.95 x passes; nothing else moves."""
    cell, corner, lab = ROWS[kind]
    m = rederived["measured"]
    sim = sim_of(m, cell, corner, lab)
    v = sim * (1 + side * k * TOL) + side * 5e-10
    text = edit(committed(cell), lab, corner, lambda _: f"{v:.9f}")
    page = DF.read_page(pages(tmp_path, {cell: text})[cell])
    _, val, half = page["figures"][(corner, lab)]
    ok, e = DF.agrees(val, half, DF.derive(m[cell][corner])[lab][0])
    print(kind, side, k, v, sim, e)
    assert e == pytest.approx(side * k * TOL, rel=1e-5) and ok is passes
    assert set(failing(tmp_path, m, {cell: text})) == (set() if passes else {f"{corner} {cell} {lab}"})


@pytest.mark.parametrize("side", [1, -1], ids=["page_above", "page_below"])
@pytest.mark.parametrize("k,passes", [(PAST, False), (INSIDE, True)])
def test_agrees_just_past_the_tolerance(side, k, passes):
    """The judging function alone: the error relative to the simulation, k x the tolerance, no printing."""
    for sim in (125.61e-12, 9.15e-15, 0.16172e-9, 12.5e-15):
        ok, e = DF.agrees(sim * (1 + side * k * TOL), 0.0, sim)
        assert ok is passes and e == pytest.approx(side * k * TOL, rel=1e-9)
        assert DF.agrees(sim * (1 + side * TOL), 0.0, sim)[0]          # exactly at the limit: inclusive


@pytest.mark.parametrize("txt,unit", [("125.6", "ps"), ("9.2", "fJ"), ("0.063", "nW"), ("12.54", "fF")])
@pytest.mark.parametrize("side", [1, -1], ids=["page_above", "page_below"])
@pytest.mark.parametrize("k,passes", [(PAST, False), (INSIDE, True)])
def test_printing_allowance_just_past(txt, unit, side, k, passes):
    """The printing: a value printed with d decimals is allowed half a unit of its last digit on top of the
    tolerance; the simulation placed tol x sim + k x that half step away (above and below): 1.05 x fails,
    0.95 x passes. The half step is the printed text's own (0.05 ps, 0.05 fJ, 0.0005 nW, 0.005 fF)."""
    v, h = DF.printed(txt, unit)
    digits = len(txt.split(".")[1])
    assert h == pytest.approx(0.5 * 10 ** -digits * DF.UNIT[unit], rel=1e-12)
    sim = (v - side * k * h) / (1 + side * TOL)           # |v - sim| = TOL * sim + k * h
    assert abs(v - sim) == pytest.approx(TOL * sim + k * h, rel=1e-9)
    ok, _ = DF.agrees(v, h, sim)
    assert ok is passes


def test_page_reader(tmp_path):
    """The reader takes the point from the page's sentence, each row's unit from its label, only the 'ours'
    columns, and leaves rows that are not simulated (area, transistors, kit-like) out."""
    text = edit(committed("nt_nand2_1"), "leakage (nW)", "typ", lambda _: "0.0625")
    text = text.replace("| C(A) (fF) |", "| C(A), kit-like (fF) | 4.06 | 2.89 | 3.9 | 2.7 |\n| C(A) (fF) |", 1)
    p = tmp_path / "nt_nand2_1.md"
    p.write_text(text)
    page = DF.read_page(str(p))
    f = page["figures"]
    assert page["cell"] == "nt_nand2_1" and page["slew"] == pytest.approx(8e-11) and page["load"] == pytest.approx(5e-15)
    assert f[("typ", "leakage (nW)")] == ("0.0625", pytest.approx(6.25e-11), pytest.approx(5e-14))
    assert f[("slow", "A->Y delay rise (ps)")][1] == pytest.approx(float(value(text, "A->Y delay rise (ps)", "slow")) * 1e-12)
    labels = {lab for _, lab in f}
    assert not any("area" in x or "transistors" in x or "kit-like" in x for x in labels)
    assert {c for c, _ in f} == {"typ", "slow"} and len(f) == 2 * 13
