"""docs/x2_published.md (make x2published): the committed report re-read and its numbers re-run on the walk's first
vectors at typ and slow (x2_published.RERUN_VECTORS, one ngspice run of a few seconds per corner); garbled copies,
a damaged netlist and runs that could not measure must fail."""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "compressors"))
import x2_published as X  # noqa: E402

REPORT = X.REPORT


@pytest.fixture(scope="module")
def reruns(tmp_path_factory):
    d = tmp_path_factory.mktemp("x2rerun")
    return {k: X.rerun(k, str(d / k)) for k in X.RS.CORNERS}


def garbled(tmp_path, old, new, count=1):
    text = open(REPORT).read()
    assert old in text, f"{old!r} not in the report"
    p = tmp_path / "x2_published.md"
    p.write_text(text.replace(old, new, count))
    return str(p)


def test_committed_report_agrees_with_a_rerun(reruns):
    assert os.path.exists(REPORT), "docs/x2_published.md missing: run make x2published"
    for k, r in reruns.items():
        assert r["why"] is None and not r["missing"], (k, r["why"], r["missing"][:3])
    assert X.check_report(REPORT, reruns) == []


def test_report_states_the_study():
    rep = X.read_report(REPORT)
    assert rep["problems"] == []
    assert set(rep["rows"]) == {(f, k) for f in X.FORMS for k in X.RS.CORNERS}
    assert rep["nets"]["published"][0] == len(X.published()[0]) == 44
    assert "cornerMOSlv.lib" in rep["text"] and X.THREADS_LINE in rep["text"]
    assert re.search(r"^Made by: `make x2published`", rep["text"], re.M)


@pytest.mark.parametrize("old,new", [
    ("| typ | 3 | 11110 |", "| typ | 3 | 11110 | 9.999"),                 # unparsed re-run row
    ("## Levels of every node", "## Levels"),                                # section gone
    ("| x | internal |", "| x | internal | n/a |"),                          # unparsed level row
    ("Made by: `make x2published`", "Made by: hand"),                        # no run named
    ("| FAIL |", "| pass |"),                                                # verdict against its counts
    ("MN1a h X2 h_s VSS sg13_lv_nmos w=0.96u", "MN1a h X2 h_s VSS sg13_lv_nmos w=0.48u"),   # listing not the netlist
    ("sg13_lv_nmos w=0.96u, sg13_lv_pmos", "sg13_lv_nmos w=0.48u, sg13_lv_pmos"),            # widths not the table's
    ("| published | slow | 1.08 | 1025 |", "| published | slow | 1.2 | 1025 |"),   # VDD not the corner's
])
def test_garbled_report_fails(tmp_path, reruns, old, new):
    assert X.check_report(garbled(tmp_path, old, new), reruns) != []


def test_missing_report_or_rerun_fails(tmp_path, reruns):
    with pytest.raises(OSError):
        X.check_report(str(tmp_path / "x2_published.md"), reruns)
    broken = dict(reruns, slow=dict(reruns["slow"], why="ngspice exit 1"))
    assert X.check_report(REPORT, broken) != []


def test_verdict_section_against_the_table_fails(tmp_path, reruns):
    """The verdict section's count of failing vectors one off the results table is caught."""
    m = re.search(r"^\* published \(\d+ T\): typ \w+ \((\d+) of", open(REPORT).read(), re.M)
    assert m, "no verdict line of the published form"
    bad = m.group(0).replace(f"({m.group(1)} of", f"({int(m.group(1)) + 1} of")
    assert X.check_report(garbled(tmp_path, m.group(0), bad), reruns) != []


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor,fails", [(1.05, True), (0.95, False)])
def test_just_past_the_tolerance(tmp_path, reruns, corner, sign, factor, fails):
    """A re-run level of the report moved to the re-run's value +- 1.05 x DOC_LEVEL_TOL x VDD fails, +- 0.95 x passes
    (printed with the report's 1 mV steps)."""
    rep = X.read_report(REPORT)
    row = rep["rerun"][(corner, 3)]
    got = reruns[corner]["meas"][3]["s"]
    line = f"| {corner} | 3 | {row['vec']} | {row['S']:.3f} |"
    moved = f"| {corner} | 3 | {row['vec']} | {got + sign * factor * X.S.DOC_LEVEL_TOL * X.RS.CORNERS[corner]['vdd']:.3f} |"
    assert (X.check_report(garbled(tmp_path, line, moved), reruns) != []) == fails


def test_better_node_level_than_the_rerun_fails(tmp_path, reruns):
    """The report's worst low of x made better (lower) than the 12 re-run vectors already read is caught."""
    text = open(REPORT).read()
    m = re.search(r"^\| x \| internal \| ([0-9.]+) \| ([0-9.]+) \|", text, re.M)
    assert m, "no level row of x"
    bad = m.group(0).replace(f"| {m.group(2)} |", "| 0.000 |")
    assert X.check_report(garbled(tmp_path, m.group(0), bad), reruns) != []


def test_switch_level_proof():
    for f in X.FORMS:
        assert X.prove(f) == [], f


def test_damaged_netlist_fails_the_proof():
    # deliberate test bug: the S mux's nMOS passes CI instead of !CI
    devs = [(n, t, d, g, "CI" if n == "MN13" else s) for n, t, d, g, s in X.published()[0]]
    assert X.prove("published", devs)


class Done:
    """A finished future holding one run()'s result."""
    def __init__(self, v):
        self.v = v

    def result(self):
        return self.v


def test_unmeasured_or_crashed_run_fails(tmp_path):
    """Samples all present and at their levels (first54, first vectors at typ) pass; the same with one sample
    gone, or from a run that did not complete, fail."""
    r0 = X.rerun("typ", str(tmp_path / "r0"), n=4, form="first54")
    vecs = X.RS.all_transitions(len(X.INPUTS))[:4]
    assert r0["why"] is None and r0["ok"], r0["worst"]
    assert X.collect("first54", "typ", vecs, [(0, 4)], [Done((r0["meas"], None, 1.0))])["ok"]
    crashed = X.collect("first54", "typ", vecs, [(0, 4)], [Done((r0["meas"], "ngspice exit 1", 1.0))])
    assert crashed["crashed"] and not crashed["ok"] and "FAIL" in X.verdict_line(crashed)
    gone = {k: dict(v) for k, v in r0["meas"].items()}
    del gone[2]["x"]
    r = X.collect("first54", "typ", vecs, [(0, 4)], [Done((gone, None, 1.0))])
    assert r["missing"] and not r["ok"]


def test_missing_tool_or_kit_stops_naming_it(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), NT_BUILD=str(tmp_path))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "compressors", "x2_published.py"), "--out",
                        str(tmp_path / "r.md")], env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "ngspice" in r.stderr
    env = dict(os.environ, PDK_ROOT=str(tmp_path), NT_BUILD=str(tmp_path))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "compressors", "x2_published.py"), "--out",
                        str(tmp_path / "r.md")], env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "ihp-sg13g2" in r.stderr
    assert not (tmp_path / "r.md").exists()
