"""docs/compressors.md's figures re-derived independently (verification/libcheck/compressor_figures.py, issue 12):
the committed document agrees with a fresh re-simulation of nt_c42cfa_1; damaged copies of it are caught
(delay x2, a wrong path name, power x2 and /2, a level verdict, a full-swing flag or a worst level flipped,
the LFSR sequence changed), and each tolerance fails just past it (1.05 x) and passes just inside (0.95 x),
above and below. One re-simulation per test run (the module fixture, on the shared library build's extracted
netlists); every damaged copy is compared with it, written to tmp_path."""
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path[:0] = [os.path.join(ROOT, "verification", "libcheck"), os.path.join(ROOT, "views")]
import compressor_figures as CF  # noqa: E402
import testbuild  # noqa: E402
import signoff as S  # noqa: E402   (tech/, on sys.path through common)

CELL = CF.CELL
PAST, INSIDE = 1.05, 0.95
SCRIPT = os.path.join("verification", "libcheck", "compressor_figures.py")


@pytest.fixture(scope="session")
def rederived(library_build, tmp_path_factory):
    """The CLI on the committed document: its output, exit code and the saved re-simulation. Run once per
    test session (testbuild.run_once: under xdist one worker simulates, the others read its folder)."""
    pb = testbuild.pex_build(library_build)
    res = testbuild.run_once(tmp_path_factory, "compressor_figures",
                             [SCRIPT, "--work", "{dir}/work", "--save", "{dir}/measured.json"], pb["env"])
    print(res["out"], res["err"])
    d = pathlib.Path(res["dir"])
    assert os.path.exists(d / "measured.json"), res["out"] + res["err"]
    return dict(res, measured=json.load(open(d / "measured.json")), path=str(d / "measured.json"))


def failing(doc_path, measured):
    return {n for n, ok, _ in CF.judge(CF.doc_figures(str(doc_path)), measured) if not ok}


def edit_cell(text, second_header, column, fn, cell=CELL):
    """text with fn(old) in `cell`'s row, column starting `column`, of the first table whose 2nd header starts
    so and which has that column."""
    lines = text.splitlines()
    head = None
    for i, line in enumerate(lines):
        cols = line.strip().strip("|").split("|")
        if line.startswith("| cell |"):
            h = [c.strip() for c in cols]
            head = h if h[1].startswith(second_header) and any(x.startswith(column) for x in h) else None
        elif head and cols[0].strip() == cell:
            k = next(j for j, h in enumerate(head) if h.startswith(column))
            cols[k] = " " + fn(cols[k].strip()) + " "
            lines[i] = "|" + "|".join(cols) + "|"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no {cell} row under a table '{second_header}'")


def scale_lead(factor, digits=6):
    """fn for edit_cell: the cell's leading number times factor."""
    return lambda s: re.sub(r"^[0-9.]+", lambda m: f"{float(m.group()) * factor:.{digits}f}", s, count=1)


def set_lead(value, digits=6):
    return lambda s: re.sub(r"^[0-9.]+", f"{value:.{digits}f}", s, count=1)


def node_level(text, node, high=None, low=None):
    """The slow-corner node list: `node`'s worst high and/or low of CELL replaced."""
    def one(m):
        h, lo = m.group(2), m.group(3)
        return f"{m.group(1)}{h if high is None else f'{high:.6f}'}/{lo if low is None else f'{low:.6f}'}"
    out = []
    for line in text.splitlines():
        if line.startswith(f"- {CELL}: "):
            line = re.sub(rf"(\b{node} )([0-9.]+)/([0-9.]+)", one, line, count=1)
        out.append(line)
    return "\n".join(out) + "\n"


def committed():
    return open(CF.DOC).read()


def test_committed_doc_is_rederived(rederived):
    """Every figure agrees; one line per check, a verdict line that is not a bare 'N passed, N failed'."""
    lines = [x for x in rederived["out"].splitlines() if x.startswith("compressor_figures")]
    checks = CF.judge(CF.doc_figures(CF.DOC), rederived["measured"])
    assert rederived["rc"] == 0 and all(ok for _, ok, _ in checks), rederived["out"]
    assert len(lines) == len(checks) + 1 and "re-derived within tolerance" in lines[-1], rederived["out"]
    assert not any(re.fullmatch(r"\s*\d+ passed, \d+ failed\s*", x) for x in rederived["out"].splitlines())
    m = rederived["measured"]
    assert m["cell"] == CELL and len(m["delay"]) == 1 + CF.SAMPLE and len(m["sequence"]) == 32


def _damage(kind, text):
    if kind == "delay worst x2":
        return edit_cell(text, "steps", "worst typ", scale_lead(2, 0))
    if kind == "summary delay x2":
        return edit_cell(text, "topology", "delay typ", scale_lead(2, 0))
    if kind == "path: another output":
        return edit_cell(text, "steps", "worst typ", lambda s: re.sub(r"->(S|CO|C) ", lambda m: "->" + {"S": "C", "C": "S", "CO": "S"}[m.group(1)] + " ", s, count=1))
    if kind == "path: the other edge":
        return edit_cell(text, "steps", "worst typ", lambda s: re.sub(r" (rise|fall);", lambda m: " " + {"rise": "fall", "fall": "rise"}[m.group(1)] + ";", s, count=1))
    if kind == "power x2":
        return edit_cell(text, "average power", "average power", scale_lead(2, 5))
    if kind == "power /2":
        return edit_cell(text, "average power", "average power", scale_lead(0.5, 5))
    if kind == "levels verdict slow flipped":
        return edit_cell(text, "outputs typ", "outputs slow", lambda s: "**FAIL** (1: S=0.500 V want 1 at vector 00001)")
    if kind == "full swing flag flipped":
        return edit_cell(text, "topology", "outputs full swing", lambda s: "yes / **NO (flagged)**")
    if kind == "worst level flipped":
        return node_level(text, "S", high=0.0, low=S.corner("slow")["vdd"])
    if kind == "LFSR sequence changed":
        return re.sub(r"(The sequence [^:]*: )([01]{5}) ([01]{5})", r"\1\3 \2", text, count=1)
    raise KeyError(kind)


DAMAGES = {"delay worst x2": {"delay worst typ"}, "summary delay x2": {"delay summary typ"},
           "path: another output": {"delay worst path name"}, "path: the other edge": {"delay worst path name"},
           "power x2": {"power 1 MHz typ"}, "power /2": {"power 1 MHz typ"},
           "levels verdict slow flipped": {"levels outputs slow"},
           "full swing flag flipped": {"levels full swing typ / slow"},
           "worst level flipped": {"levels S worst high/low slow"},
           "LFSR sequence changed": {"power LFSR sequence"}}


@pytest.mark.parametrize("kind", list(DAMAGES))
def test_damaged_doc_is_caught(rederived, tmp_path, kind):
    """Exactly the damaged figure's check fails."""
    bad = tmp_path / "compressors.md"
    bad.write_text(_damage(kind, committed()))
    assert bad.read_text() != committed(), kind
    assert failing(bad, rederived["measured"]) == DAMAGES[kind]


def test_damaged_doc_fails_the_cli(rederived, tmp_path):
    """The CLI (on the saved re-simulation) exits 1 and names the figure in its verdict line."""
    bad = tmp_path / "compressors.md"
    bad.write_text(_damage("power x2", committed()))
    r = subprocess.run([sys.executable, SCRIPT, "--doc", str(bad), "--measured", rederived["path"]], cwd=ROOT,
                       capture_output=True, text=True)
    print(r.stdout)
    assert r.returncode == 1 and "1 of" in r.stdout.splitlines()[-1] and "power 1 MHz typ" in r.stdout.splitlines()[-1]


def _at(kind, side, k, measured, text):
    """The document with one figure set k x its tolerance above (side +1) or below (-1) the re-simulation."""
    tol, vdd = S.DOC_FIGURE_TOL, S.corner("slow")["vdd"]
    if kind == "delay":
        v = measured["delay"][0][2] * (1 + side * k * tol) * 1e12
        return edit_cell(text, "steps", "worst typ", set_lead(v)), "delay worst typ"
    if kind == "power":
        v = measured["power"] * (1 + side * k * tol) * 1e6
        return edit_cell(text, "average power", "average power", set_lead(v, 9)), "power 1 MHz typ"
    hi, lo = measured["levels_slow"]["worst"]["S"]
    d = side * k * S.DOC_LEVEL_TOL * vdd
    if kind == "level high":
        return node_level(text, "S", high=hi + d), "levels S worst high/low slow"
    return node_level(text, "S", low=lo + d), "levels S worst high/low slow"


@pytest.mark.parametrize("kind", ["delay", "power", "level high", "level low"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("k,passes", [(PAST, False), (INSIDE, True)])
def test_just_past_each_tolerance(rederived, tmp_path, kind, side, k, passes):
    """DOC_FIGURE_TOL (delay, power; relative to the re-simulation) and DOC_LEVEL_TOL (levels, x VDD):
    1.05 x the tolerance off fails, 0.95 x passes, above and below."""
    m = rederived["measured"]
    text, check = _at(kind, side, k, m, committed())
    bad = tmp_path / "compressors.md"
    bad.write_text(text)
    got = failing(bad, m)
    assert (check not in got) is passes, (kind, side, k, got)
    if passes:
        assert not got, got
