"""The independent Liberty check (verification/libcheck, issue 12 deliverable 2).

* Every core cell of the committed Liberty passes at typ, slow and fast (one test per corner and cell, so
  xdist workers share the corners; each simulates its own cell: NT_JOBS=1 per worker).
* Damaged copies of the committed typ Liberty, each judged against ONE real simulation of the cell: one
  timing table x2, cell_rise <-> cell_fall swapped, timing_sense swapped, the default group replaced by
  the MIN over its `when` groups, the internal power of every toggling output multiplied by their number
  (the old double count), a capacitance x2, one leakage state x2; a CLI run on a damaged file exits 1.
* Just past each tolerance on both sides (Liberty above and below the simulation): copies scaled so the
  judged error is 1.05 x the limit fail, 0.95 x pass; the limits are inclusive (9 digits).
Everything written goes to tmp_path; the shared library build's extracted netlists are only read.
"""
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path[:0] = [os.path.join(ROOT, "verification", "libcheck"), os.path.join(ROOT, "flow"), os.path.join(ROOT, "views")]
import common as C  # noqa: E402
import signoff as S  # noqa: E402
import lcread  # noqa: E402
import lcjudge  # noqa: E402
import lcsim  # noqa: E402
import lctable  # noqa: E402
import libcheck  # noqa: E402
import testbuild  # noqa: E402

CORNERS = list(S.CORNERS)
LIBS = {c: libcheck.lib_path(c) for c in CORNERS}
SEED = libcheck.seed_from()       # NT_LIBCHECK_SEED, else 1: the same on every run and worker
PAST, INSIDE = 1.05, 0.95
CORE = {c: [r["name"] for r in lctable.core_rows()] for c in CORNERS}    # from the cell table, not the Liberty


@pytest.fixture(scope="module")
def pex(library_build):
    """The shared build's extracted netlists (read only); a missing magic/ngspice fails naming it."""
    return testbuild.pex_build(library_build)["build"]


def simulate(build, workroot, corner, cell, pair=None, path=None):
    """(Lib, sim dict) of one cell: libcheck's plan (the seed's pair, or `pair`) and its three runs."""
    C.need_tool("ngspice")
    lib = lcread.read(path or LIBS[corner])
    net = os.path.join(build, "pex", cell, cell + "_pex.spice")
    return lib, libcheck.simulate(libcheck.plan(lib, cell, SEED, net, pair), str(workroot))


def verdicts(lib, sim):
    return {r["check"]: r for r in lcjudge.judge(lib, sim)}


# ==== the committed Liberty =================================================================================
@pytest.mark.parametrize("corner,cell", [(c, x) for c in CORNERS for x in CORE[c]])
def test_committed_liberty_passes(pex, tmp_path, corner, cell):
    lib, sim = simulate(pex, tmp_path, corner, cell)
    res = lcjudge.judge(lib, sim)
    for r in res:
        print(f"libcheck {corner} {cell} {r['check']} {'pass' if r['ok'] else 'FAIL'} {r['text']}")
    assert all(r["ok"] for r in res), [f"{r['check']}: {r['text']}" for r in res if not r["ok"]]


# ==== damaged copies of the committed typ Liberty ==========================================================
def _blocks(text, a, b):
    """[(header, start of body, end of body)] of the groups directly inside text[a:b]."""
    out, i = [], a
    while True:
        m = re.compile(r"([A-Za-z_]\w*)\s*\(([^()]*)\)\s*\{").search(text, i, b)
        if not m:
            return out
        depth, j = 1, m.end()
        while depth:
            j = text.index("}", j) if text.find("{", j, text.index("}", j)) < 0 else text.index("{", j)
            depth += 1 if text[j] == "{" else -1
            j += 1
        out.append((f"{m.group(1)}({m.group(2).strip()})", m.end(), j - 1))
        i = j


def _own(text, a, b, attr):
    """The value of a simple attribute at this group's own level (not inside its sub-groups)."""
    inner = [(s, e) for _, s, e in _blocks(text, a, b)]
    for m in re.finditer(rf"\b{attr}\s*:\s*\"?([^\";]*)\"?\s*;", text[a:b]):
        if not any(s <= a + m.start() < e for s, e in inner):
            return m.group(1)
    return None


def _span(text, cell, pin=None, kind=None, related=None, when="-"):
    """(start, end) of the cell, of one of its pins, or of the group `kind` of that pin related to
    `related` with that `when` ('-': none)."""
    cs = next((s, e) for h, s, e in _blocks(text, 0, len(text)) for hh, s, e in _blocks(text, s, e)
              if hh == f"cell({cell})")
    if pin is None:
        return cs
    ps = next((s, e) for h, s, e in _blocks(text, *cs) if h == f"pin({pin})")
    if kind is None:
        return ps
    return next((s, e) for h, s, e in _blocks(text, *ps) if h == f"{kind}()" and _own(text, s, e, "related_pin") == related
                and (_own(text, s, e, "when") or "-") == when)


def scale_tables(text, span, factors):
    """Every number of the tables {name: factor} directly in the group `span`, written exactly (repr)."""
    out, last = [], 0
    for h, s, e in sorted(_blocks(text, *span), key=lambda x: x[1]):
        name = h.split("(")[0]
        if name in factors:
            v = text.index("values", s, e)
            body = re.sub(r"-?\d+(\.\d+)?(e[-+]?\d+)?", lambda m: repr(float(m.group(0)) * factors[name]), text[v:e])
            out += [text[last:v], body]
            last = e
    return "".join(out) + text[last:]


def set_attr(text, span, attr, value):
    """The simple attribute `attr` of the group `span` (its own level) set to `value`."""
    inner = [(s, e) for _, s, e in _blocks(text, *span)]
    for m in re.finditer(rf"\b({attr}\s*:\s*)([^;]*);", text[span[0]:span[1]]):
        if not any(s <= span[0] + m.start() < e for s, e in inner):
            a, b = span[0] + m.start(2), span[0] + m.end(2)
            return text[:a] + value + text[b:]
    raise KeyError(attr)


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return lcread.read(str(p))


MULTI_CELLS = ("nt_mux2_1", "nt_xor2_1", "nt_xnor2_1", "nt_ha_1", "nt_fa_1", "nt_c42cfa_1")


def multi_pair(lib):
    """(cell, (input, output)): the first pair (cheap cells first) with `when` groups of opposite sense
    whose tables differ by more than twice the timing tolerance at the seed's point."""
    for cell in MULTI_CELLS:
        c = lib.cells[cell]
        p = libcheck.pick(lib, cell, SEED)
        for i, o in c.pairs():
            gs = [g for _, g in c.timing(i, o) if g.get("when")]
            if len({g.get("timing_sense") for g in gs}) < 2:
                continue
            for q in lcjudge.QUANT:
                v = [c.table(g, q)(p["slew"], p["load"]) for g in gs]
                if max(v) / min(v) - 1 > 2 * S.LIBCHECK_TIMING_TOL:
                    return cell, (i, o)
    raise AssertionError("no pair with `when` states of opposite sense that differ by 2 x the tolerance")


@pytest.fixture(scope="module")
def multi_sim(pex, tmp_path_factory):
    """ONE real simulation at typ of the pair multi_pair() finds (nt_mux2_1 S->X in today's Liberty: two
    states of opposite sense whose delays differ), the seed's point."""
    cell, pair = multi_pair(lcread.read(LIBS["typ"]))
    return simulate(pex, tmp_path_factory.mktemp("multi"), "typ", cell, pair=pair)


def _pair(sim):
    return sim["cell"], sim["timing"]["input"], sim["timing"]["output"]


@pytest.fixture(scope="module")
def fa_sim(pex, tmp_path_factory):
    """ONE real simulation of nt_fa_1 at typ with its A->CO pair: in both states S and CO toggle."""
    return simulate(pex, tmp_path_factory.mktemp("fa"), "typ", "nt_fa_1", pair=("A", "CO"))


@pytest.fixture(scope="module")
def inv_sim(pex, tmp_path_factory):
    """ONE real simulation of nt_inv_1 at typ (the seed's point)."""
    return simulate(pex, tmp_path_factory.mktemp("inv"), "typ", "nt_inv_1")


def _base(sim_fixture, *checks):
    lib, sim = sim_fixture
    v = verdicts(lib, sim)
    for c in checks:
        assert v[c]["ok"], f"the committed Liberty itself fails {c}: {v[c]['text']}"
    return lib, sim, open(lib.path).read()


def test_damaged_timing_table_doubled(multi_sim, tmp_path):
    lib, sim, text = _base(multi_sim, "timing", "default")
    cell, i, o = _pair(sim)
    w = _when_groups(lib, cell, i, o)[0].get("when")
    bad = write(tmp_path, "x2.lib", scale_tables(text, _span(text, cell, o, "timing", i, w), {"cell_fall": 2.0}))
    v = verdicts(bad, sim)
    print(v["timing"]["text"])
    assert not v["timing"]["ok"] and v["timing"]["worst"] == pytest.approx(1.0, abs=0.1)


def _when_groups(lib, cell, i, o):
    return [g for _, g in lib.cells[cell].timing(i, o) if g.get("when")]


def test_damaged_rise_fall_swapped(multi_sim, fa_sim, inv_sim, tmp_path):
    """cell_rise <-> cell_fall swapped in the timing group (of the three simulated pairs) where they differ
    most at the point: more than twice the tolerance (asserted)."""
    best = None
    for lib, sim in (multi_sim, fa_sim, inv_sim):
        c, p, tm = lib.cells[sim["cell"]], sim["pick"], sim["timing"]
        for _, g in c.timing(tm["input"], tm["output"]):
            r, f = (c.table(g, q)(p["slew"], p["load"]) for q in ("cell_rise", "cell_fall"))
            d = abs(r - f) / min(r, f)
            if best is None or d > best[0]:
                best = (d, lib, sim, g.get("when") or "-")
    d, lib, sim, when = best
    assert d > 2 * S.LIBCHECK_TIMING_TOL, best
    cell, tm = sim["cell"], sim["timing"]
    text = open(lib.path).read()
    sp = _span(text, cell, tm["output"], "timing", tm["input"], when)
    t = text[:sp[0]] + text[sp[0]:sp[1]].replace("cell_rise (", "@@ (").replace("cell_fall (", "cell_rise (").replace(
        "@@ (", "cell_fall (") + text[sp[1]:]
    v = verdicts(write(tmp_path, "swap.lib", t), sim)
    base = verdicts(lib, sim)
    print(cell, when, d, v["timing"]["text"], v.get("default", {}).get("text"))
    kind = "timing" if when != "-" or "default" not in base else "default"
    assert base[kind]["ok"] and not v[kind]["ok"]


def test_damaged_sense_swapped(multi_sim, tmp_path):
    """Each `when` group's timing_sense swapped; the default group's set to one of its states' senses."""
    lib, sim, text = _base(multi_sim, "sense")
    cell, i, o = _pair(sim)
    swap = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "positive_unate"}
    for g in _when_groups(lib, cell, i, o):
        w = g.get("when")
        t = set_attr(text, _span(text, cell, o, "timing", i, w), "timing_sense", swap[g.get("timing_sense")])
        v = verdicts(write(tmp_path, "sense.lib", t), sim)
        print(w, v["sense"]["text"])
        assert not v["sense"]["ok"], w
    # the default group over states of opposite sense must be non_unate
    t = set_attr(text, _span(text, cell, o, "timing", i, "-"), "timing_sense", "positive_unate")
    assert not verdicts(write(tmp_path, "sense_default.lib", t), sim)["sense"]["ok"]


def test_damaged_when_coverage(multi_sim, tmp_path):
    """A `when` group moved onto a state that does not toggle the output, leaving its own states without a
    group: caught from the functions alone."""
    lib, sim, text = _base(multi_sim, "when")
    cell, i, o = _pair(sim)
    c = lib.cells[cell]
    quiet = next(st for st in c.side_states(i) if o not in c.toggles(i, st))
    w = _when_groups(lib, cell, i, o)[0].get("when")
    t = set_attr(text, _span(text, cell, o, "timing", i, w), "when", '"' + lcjudge._sname(quiet) + '"')
    v = verdicts(write(tmp_path, "when.lib", t), sim)["when"]
    print(v["text"])
    assert not v["ok"] and "does not toggle" in v["text"] and "without a when group" in v["text"]


def test_damaged_default_is_min(multi_sim, tmp_path):
    """The unconditional group's tables replaced by the pointwise MIN over its `when` groups: the default
    must be the worst state; the states differ by more than twice the tolerance here (multi_pair)."""
    lib, sim, text = _base(multi_sim, "default")
    cell, i, o = _pair(sim)
    c = lib.cells[cell]
    gs = _when_groups(lib, cell, i, o)
    t = text
    for q in lcjudge.QUANT:
        tabs = [c.table(g, q).v for g in gs]
        mins = [[min(t_[r][k] for t_ in tabs) for k in range(len(tabs[0][0]))] for r in range(len(tabs[0]))]
        blk = next((a_, b_) for h, a_, b_ in _blocks(t, *_span(t, cell, o, "timing", i, "-")) if h.startswith(q + "("))
        v0 = t.index("values", *blk)
        rows = ", \\\n".join('"' + ", ".join(repr(x) for x in r) + '"' for r in mins)
        t = t[:v0] + f"values ( \\\n{rows} \\\n);" + t[t.index(";", v0) + 1:]
    v = verdicts(write(tmp_path, "min.lib", t), sim)
    print(v["default"]["text"])
    assert not v["default"]["ok"]


def test_damaged_power_not_split(fa_sim, tmp_path):
    """Each output's internal_power tables multiplied by the number of outputs toggling in the state (the
    old double count: every output carrying the whole cell energy)."""
    lib, sim, text = fa_sim[0], fa_sim[1], open(fa_sim[0].path).read()
    c = lib.cells["nt_fa_1"]
    t = text
    for st in sim["timing"]["states"]:
        n = len(c.toggles("A", st["state"]))
        assert n == 2, st["state"]
    for o in ("S", "CO"):
        for g in c.power("A", o):
            t = scale_tables(t, _span(t, "nt_fa_1", o, "internal_power", "A", g.get("when") or "-"),
                             {"rise_power": 2.0, "fall_power": 2.0})
    base, v = verdicts(lib, sim)["power"], verdicts(write(tmp_path, "double.lib", t), sim)["power"]
    print(base["text"], "\n", v["text"])
    assert not v["ok"] and v["worst"] > base["worst"] + 0.9


def test_damaged_capacitance_and_leakage(inv_sim, tmp_path):
    lib, sim, text = _base(inv_sim, "capacitance", "leakage")
    pin = _span(text, "nt_inv_1", "A")
    t = set_attr(text, pin, "rise_capacitance", repr(2 * float(lib.cells["nt_inv_1"].pin["A"].get("rise_capacitance"))))
    v = verdicts(write(tmp_path, "cap.lib", t), sim)["capacitance"]
    print(v["text"])
    assert not v["ok"]
    cs = _span(text, "nt_inv_1")
    lk = next((s, e) for h, s, e in _blocks(text, *cs) if h == "leakage_power()")
    t = set_attr(text, lk, "value", repr(2 * float(_own(text, *lk, "value"))))
    v = verdicts(write(tmp_path, "leak.lib", t), sim)["leakage"]
    print(v["text"])
    assert not v["ok"]


def test_cli_exits_1_on_a_damaged_file(pex, tmp_path):
    text = open(LIBS["typ"]).read()
    pin = _span(text, "nt_inv_1", "A")
    (tmp_path / "bad.lib").write_text(set_attr(text, pin, "fall_capacitance", "0.0086"))
    env = dict(os.environ, NT_JOBS="1")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "verification", "libcheck", "libcheck.py"), "--lib",
                        str(tmp_path / "bad.lib"), "--build", pex, "--workroot", str(tmp_path / "runs"), "nt_inv_1"],
                       capture_output=True, text=True, env=env)
    print(p.stdout, p.stderr)
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(r"^libcheck typ nt_inv_1 capacitance FAIL ", p.stdout, re.M)
    assert re.search(r"^libcheck typ: \d+ checks, \d+ pass, 1 FAIL \(seed \d+\)$", p.stdout, re.M), p.stdout


def test_missing_model_section_fails_clearly(tmp_path):
    text = open(LIBS["typ"]).read().replace("cornerMOSlv.lib mos_tt", "models")
    with pytest.raises(ValueError, match="model section"):
        write(tmp_path, "nomodel.lib", text)


# ==== just past each tolerance =============================================================================
@pytest.mark.parametrize("sign", [1, -1], ids=["lib_above", "lib_below"])
@pytest.mark.parametrize("q", lcjudge.QUANT)
def test_timing_tolerance_just_past(inv_sim, tmp_path, q, sign):
    """The inverter's table of one quantity scaled so its interpolation lands 1.05 / 0.95 x the tolerance
    above or below the simulation (interpolation is linear in the table values)."""
    lib, sim, text = _base(inv_sim, "timing")
    c, p = lib.cells["nt_inv_1"], sim["pick"]
    g = c.timing("A", "Y")[0][1]
    simv = lcjudge._sim_quant(sim["timing"]["states"][0])[q]
    libv = c.table(g, q)(p["slew"], p["load"]) * lib.time
    for frac, passes in ((PAST, False), (INSIDE, True)):
        t = scale_tables(text, _span(text, "nt_inv_1", "Y", "timing", "A"), {q: simv * (1 + sign * frac * S.LIBCHECK_TIMING_TOL) / libv})
        v = verdicts(write(tmp_path, f"{q}_{frac}.lib", t), sim)["timing"]
        print(frac, v["text"])
        assert v["worst"] == pytest.approx(sign * frac * S.LIBCHECK_TIMING_TOL, rel=1e-6) and v["ok"] is passes


@pytest.mark.parametrize("sign", [1, -1], ids=["lib_above", "lib_below"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_power_tolerance_just_past(inv_sim, tmp_path, edge, sign):
    """The inverter's internal_power table of the output edge that input `edge` makes, scaled so the sum the
    judge compares lands 1.05 / 0.95 x the tolerance above or below the simulated internal energy."""
    lib, sim, text = _base(inv_sim, "power")
    x = next(x for x in lcjudge.power_items(lib, sim) if x["edge"] == edge)
    (_, q), = x["tables"]
    simv, libv, den = x["sim"], x["lib"], x["den"]
    for frac, passes in ((PAST, False), (INSIDE, True)):
        target = simv + sign * frac * S.LIBCHECK_POWER_TOL * den
        t = scale_tables(text, _span(text, "nt_inv_1", "Y", "internal_power", "A"), {q: target / libv})
        v = verdicts(write(tmp_path, f"{q}_{frac}.lib", t), sim)["power"]
        print(frac, v["text"])
        assert v["worst"] == pytest.approx(sign * frac * S.LIBCHECK_POWER_TOL, rel=1e-6) and v["ok"] is passes


def _cap_mean(lib, sim, kind):
    pts = [p[f"q_{kind}"] / lib.vdd for st in sim["cap"]["states"] for p in st["points"]]
    return sum(pts) / len(pts)


@pytest.mark.parametrize("sign", [1, -1], ids=["lib_above", "lib_below"])
@pytest.mark.parametrize("kind", ["rise", "fall"])
def test_capacitance_tolerance_just_past(inv_sim, tmp_path, kind, sign):
    """{kind}_capacitance set 1.05 / 0.95 x the tolerance off the simulated mean (one state: weights 1)."""
    lib, sim, text = _base(inv_sim, "capacitance")
    mean = _cap_mean(lib, sim, kind)
    for frac, passes in ((PAST, False), (INSIDE, True)):
        val = mean * (1 + sign * frac * S.LIBCHECK_CAP_TOL) / lib.cap
        v = verdicts(write(tmp_path, f"{kind}_{frac}.lib", set_attr(text, _span(text, "nt_inv_1", "A"),
                                                                      f"{kind}_capacitance", repr(val))), sim)
        v = v["capacitance"]
        print(frac, v["text"])
        assert v["worst"] == pytest.approx(sign * frac * S.LIBCHECK_CAP_TOL, rel=1e-6) and v["ok"] is passes


@pytest.mark.parametrize("sign", [1, -1], ids=["lib_above", "lib_below"])
def test_leakage_tolerance_just_past(inv_sim, tmp_path, sign):
    """One leakage_power state 1.05 / 0.95 x the tolerance off its simulated value."""
    lib, sim, text = _base(inv_sim, "leakage")
    cs = _span(text, "nt_inv_1")
    lk = next((s, e) for h, s, e in _blocks(text, *cs) if h == "leakage_power()")
    st = lib.cells["nt_inv_1"].leak_states(_own(text, *lk, "when"))[0]
    simv = next(r["power"] for r in sim["leak"]["states"] if r["state"] == st)
    for frac, passes in ((PAST, False), (INSIDE, True)):
        val = (simv + sign * frac * S.LIBCHECK_LEAK_TOL * max(simv, S.LIBCHECK_LEAK_FLOOR)) / lib.leak_unit
        v = verdicts(write(tmp_path, f"leak_{frac}.lib", set_attr(text, lk, "value", repr(val))), sim)["leakage"]
        print(frac, v["text"])
        assert v["worst"] == pytest.approx(sign * frac * S.LIBCHECK_LEAK_TOL, rel=1e-6) and v["ok"] is passes


@pytest.mark.parametrize("tol", ["LIBCHECK_TIMING_TOL", "LIBCHECK_POWER_TOL", "LIBCHECK_CAP_TOL", "LIBCHECK_LEAK_TOL"])
def test_judge_limits_are_inclusive(tol):
    """An error exactly at the limit passes (9-digit comparison), 1.05 x fails, both signs."""
    t = getattr(S, tol)
    for sim in (0.0123, 1.7e-15, 4.2e-11):
        for sign in (1, -1):
            assert lcjudge.ok(lcjudge.err(sim * (1 + sign * t), sim), t)
            assert not lcjudge.ok(lcjudge.err(sim * (1 + sign * PAST * t), sim), t)
            assert lcjudge.ok(lcjudge.err(sim * (1 + sign * INSIDE * t), sim), t)


def test_reader_reads_tables_from_templates_and_or_whens(tmp_path):
    """Tables without their own index_1/index_2 take the template's; an OR of terms in `when` covers each
    term's states; Liberty operators (! ' & * space | + ^) and their precedence (^ before &, & before |)."""
    text = open(LIBS["typ"]).read()
    lib = lcread.read(LIBS["typ"])
    n = text.count("_template (")
    assert text.count("index_1 (") == n          # the committed tables carry no indices: only the templates
    # the same file with every table's indices written out (each from its template) reads the same
    idx = dict(re.findall(r"_template \((\w+)\) \{\n[^}]*?(\s*index_1 \([^)]*\);\n\s*index_2 \([^)]*\);)", text))
    expanded = re.sub(r"(\n(\s*)\w+ \((\w+)\) \{)(?=\n\s*values)",
                      lambda m: m.group(1) + "\n" + "\n".join(m.group(2) + "  " + x.strip()
                                                             for x in idx[m.group(3)].strip().split("\n")), text)
    assert expanded.count("index_1 (") > n
    full = write(tmp_path, "full.lib", expanded)
    c0, c1 = lib.cells["nt_mux2_1"], full.cells["nt_mux2_1"]
    for (_, g0), (_, g1) in zip(c0.timing("S", "X"), c1.timing("S", "X")):
        assert c0.table(g0, "cell_rise")(0.123, 0.0123) == c1.table(g1, "cell_rise")(0.123, 0.0123)
    assert [s for s in c0.when_states("(!A0&A1)|(A0&!A1)", "S")] == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    e = lcread.Expr
    for expr, vals, want in (("A B + C'", dict(A=1, B=0, C=1), 0), ("A*B+!C", dict(A=1, B=1, C=1), 1),
                             ("A^B&C", dict(A=1, B=1, C=0), 0), ("A|B^C", dict(A=0, B=1, C=1), 0),
                             ("!(A&B)", dict(A=1, B=1), 0), ("A'", dict(A=0), 1)):
        assert e(expr)(vals) == want, expr


def test_start_from_zero_when_no_operating_point(pex, inv_sim, tmp_path, monkeypatch):
    """A case ngspice finds no operating point for runs again from zero (uic, supplies ramped): made to
    happen on the inverter, its delays, transitions and energies agree with the run from the DC point."""
    lib, sim = inv_sim
    pl = libcheck.plan(lib, "nt_inv_1", SEED, os.path.join(pex, "pex", "nt_inv_1", "nt_inv_1_pex.spice"))
    real = lcsim.run_cases

    def no_op(*a, **k):
        r = real(*a, **k)
        return r if k.get("uic") else [None] * len(r)
    monkeypatch.setattr(lcsim, "run_cases", no_op)
    got = lcsim.timing(pl["timing"], str(tmp_path))
    a, b = got["states"][0], sim["timing"]["states"][0]
    assert a["uic"] and not b["uic"]
    for e in ("rise", "fall"):
        for q in ("delay", "transition", "energy"):
            x, y = a["edges"][e][q], b["edges"][e][q]
            assert abs(x - y) <= 0.01 * abs(y), (e, q, x, y)


# ==== the structure the cell table asks for (no simulation) ================================================
def _drop(text, span):
    """The text without the whole group whose body is `span` (its header line through its closing brace)."""
    a = text.rfind("\n", 0, text.rfind("{", 0, span[0])) + 1
    return text[:a] + text[span[1] + 1:].split("\n", 1)[1]


def _drop_attr(text, span, attr):
    """The text without the simple attribute `attr` at the group's own level."""
    inner = [(s, e) for _, s, e in _blocks(text, *span)]
    for m in re.finditer(rf"\n[ \t]*{attr}\s*:[^;]*;", text[span[0]:span[1]]):
        if not any(s <= span[0] + m.start() + 1 < e for s, e in inner):
            return text[:span[0] + m.start()] + text[span[0] + m.end():]
    raise KeyError(attr)


def _drop_kind(text, cell, pin, kind, related=None):
    """Every group `kind` of the cell's pin (related to `related`, or all) removed."""
    while True:
        sp = next(((s, e) for h, s, e in _blocks(text, *_span(text, cell, pin)) if h == f"{kind}()"
                   and related in (None, _own(text, s, e, "related_pin"))), None)
        if sp is None:
            return text
        text = _drop(text, sp)


def _drop_cell_timing(text, cell):
    for o in next(r for r in lctable.core_rows() if r["name"] == cell)["outputs"]:
        text = _drop_kind(text, cell, o, "timing")
    return text


# kind -> (cell, damage of the typ text, words the FAIL line must hold)
GARBLED = {
    "cell_timing_removed": ("nt_mux2_1", lambda t: _drop_cell_timing(t, "nt_mux2_1"), "no timing groups"),
    "cell_removed": ("nt_fa_1", lambda t: _drop(t, _span(t, "nt_fa_1")), "not in the Liberty"),
    "capacitance_removed": ("nt_nand2_1", lambda t: _drop_attr(t, _span(t, "nt_nand2_1", "B"), "capacitance"),
                            "input B: capacitance missing"),
    "rise_capacitance_removed": ("nt_inv_1", lambda t: _drop_attr(t, _span(t, "nt_inv_1", "A"), "rise_capacitance"),
                                 "input A: rise_capacitance missing"),
    "fall_capacitance_removed": ("nt_xor2_1", lambda t: _drop_attr(t, _span(t, "nt_xor2_1", "A"), "fall_capacitance"),
                                 "input A: fall_capacitance missing"),
    "output_pin_removed": ("nt_ha_1", lambda t: _drop(t, _span(t, "nt_ha_1", "CO")), "pin CO missing"),
    "input_pin_removed": ("nt_nor2_1", lambda t: _drop(t, _span(t, "nt_nor2_1", "A")), "pin A missing"),
    "function_removed": ("nt_buf_2", lambda t: _drop_attr(t, _span(t, "nt_buf_2", "X"), "function"),
                         "output X: function missing"),
    "function_inverted": ("nt_inv_1", lambda t: set_attr(t, _span(t, "nt_inv_1", "Y"), "function", '"A"'),
                          "differs from the table's"),
    "function_reads_another_pin": ("nt_and2_1", lambda t: set_attr(t, _span(t, "nt_and2_1", "X"), "function",
                                                                   '"A&C"'), "not inputs"),
    "one_arc_timing_removed": ("nt_nand2_1", lambda t: _drop_kind(t, "nt_nand2_1", "Y", "timing", "B"),
                               "B->Y: no timing group"),
    "one_arc_power_removed": ("nt_fa_1", lambda t: _drop_kind(t, "nt_fa_1", "S", "internal_power", "CI"),
                              "CI->S: no internal_power group"),
    "direction_garbled": ("nt_inv_2", lambda t: set_attr(t, _span(t, "nt_inv_2", "A"), "direction", '"inout"'),
                          "pin A: direction inout, want input"),
    "capacitance_zero": ("nt_inv_1", lambda t: set_attr(t, _span(t, "nt_inv_1", "A"), "capacitance", "0"),
                         "input A: capacitance '0' is not a number > 0"),
    "capacitance_negative": ("nt_inv_1", lambda t: set_attr(t, _span(t, "nt_inv_1", "A"), "capacitance", "-1e-07"),
                             "is not a number > 0"),
    "capacitance_garbled": ("nt_inv_1", lambda t: set_attr(t, _span(t, "nt_inv_1", "A"), "fall_capacitance", "0.0o5"),
                            "fall_capacitance '0.0o5' is not a number > 0"),
}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_structure_passes(corner):
    """Every core cell of the cell table is in the committed Liberty as the table asks (no simulation)."""
    st = libcheck.structure(lcread.read(LIBS[corner]))
    assert list(st) == CORE[corner] and len(st) == sum(r["kind"] == "core" for r in lctable.celltable.CELLS)
    assert {c: r["text"] for c, r in st.items() if not r["ok"]} == {}


@pytest.mark.parametrize("kind", list(GARBLED))
def test_garbled_structure_fails(tmp_path, kind):
    """A garbled copy of the typ Liberty: the damaged cell's structure line FAILS naming what is wrong (without
    simulation), every other cell still passes."""
    cell, damage, words = GARBLED[kind]
    text = open(LIBS["typ"]).read()
    bad = damage(text)
    assert bad != text
    st = libcheck.structure(write(tmp_path, f"{kind}.lib", bad))
    print(st[cell]["text"])
    assert list(st) == CORE["typ"]
    assert [c for c, r in st.items() if not r["ok"]] == [cell], {c: r["text"] for c, r in st.items() if not r["ok"]}
    assert words in st[cell]["text"] and "not simulated" in st[cell]["text"]


def test_capacitance_just_above_zero_passes(tmp_path):
    """The structure's limit is a number > 0: the smallest printed positive value passes (0 fails above)."""
    text = open(LIBS["typ"]).read()
    t = set_attr(text, _span(text, "nt_inv_1", "A"), "capacitance", "1e-07")
    assert libcheck.structure(write(tmp_path, "tiny.lib", t), ["nt_inv_1"])["nt_inv_1"]["ok"]


def test_unknown_cell_name_is_an_error():
    with pytest.raises(ValueError, match="nt_nokit_1: not core cells of the cell table"):
        libcheck.structure(lcread.read(LIBS["typ"]), ["nt_inv_1", "nt_nokit_1"])
    with pytest.raises(ValueError, match="nt_tiehi"):
        lctable.core_rows(["nt_tiehi"])


def test_garbled_cells_fail_make_libcheck_without_simulation(tmp_path, monkeypatch, capsys):
    """libcheck's CLI on a copy with nt_mux2_1's timing groups and nt_fa_1 removed: both are FAIL lines and the
    exit code is 1; the other 22 core cells go to the simulation (stood in for here: the structural verdicts
    need none), the damaged ones do not."""
    text = open(LIBS["typ"]).read()
    bad = tmp_path / "bad.lib"
    bad.write_text(GARBLED["cell_removed"][1](GARBLED["cell_timing_removed"][1](text)))
    asked = []

    def no_ngspice(lib, cells=None, *a, **k):
        asked.extend(cells)
        return {c: dict(cell=c, **{x: dict(cpu=0.0) for x in ("timing", "cap", "leak")}) for c in cells}
    monkeypatch.setattr(libcheck, "run", no_ngspice)
    monkeypatch.setattr(lcjudge, "judge", lambda lib, sim: [])
    rc = libcheck.main(["libcheck.py", "--lib", str(bad)])
    out = capsys.readouterr().out
    print(out)
    assert rc == 1
    assert sorted(asked) == sorted(set(CORE["typ"]) - {"nt_mux2_1", "nt_fa_1"})
    assert re.search(r"^libcheck typ nt_mux2_1 structure FAIL .*no timing groups", out, re.M)
    assert re.search(r"^libcheck typ nt_fa_1 structure FAIL not in the Liberty", out, re.M)
    assert re.search(rf"^libcheck typ: {len(CORE['typ'])} checks, {len(CORE['typ']) - 2} pass, 2 FAIL ", out, re.M)
    asked.clear()
    assert libcheck.main(["libcheck.py", "--lib", LIBS["typ"]]) == 0
    assert sorted(asked) == sorted(CORE["typ"])


def test_garbled_cells_fail_the_cli_exit_code(tmp_path):
    """The real CLI (a subprocess, no stand-ins) on the damaged cells alone: nothing to simulate, exit 1."""
    text = open(LIBS["typ"]).read()
    bad = tmp_path / "bad.lib"
    bad.write_text(GARBLED["capacitance_removed"][1](GARBLED["output_pin_removed"][1](text)))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "verification", "libcheck", "libcheck.py"), "--lib", str(bad),
                        "--build", str(tmp_path / "nobuild"), "--workroot", str(tmp_path / "runs"), "nt_ha_1",
                        "nt_nand2_1"], capture_output=True, text=True, env=dict(os.environ, NT_JOBS="1"))
    print(p.stdout, p.stderr)
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(r"^libcheck typ nt_ha_1 structure FAIL .*pin CO missing", p.stdout, re.M)
    assert re.search(r"^libcheck typ nt_nand2_1 structure FAIL .*input B: capacitance missing", p.stdout, re.M)
    assert re.search(r"^libcheck typ: 2 checks, 0 pass, 2 FAIL ", p.stdout, re.M)


def test_damaged_capacitance_missing(inv_sim, tmp_path):
    """The simulation's capacitance check also fails a missing `capacitance` (it was skipped)."""
    lib, sim, text = _base(inv_sim, "capacitance")
    v = verdicts(write(tmp_path, "nocap.lib", _drop_attr(text, _span(text, "nt_inv_1", "A"), "capacitance")), sim)
    print(v["capacitance"]["text"])
    assert not v["capacitance"]["ok"] and "capacitance missing" in v["capacitance"]["text"]


def test_libcheck_reads_no_characterization_code():
    """libcheck, its reader, judge, simulator and table reader import nothing from characterization/."""
    code = ("import sys; sys.path.insert(0, 'verification/libcheck'); import libcheck, lcread, lcjudge, lcsim, lctable; "
            "import os; print([m.__file__ for m in list(sys.modules.values()) if 'characterization' in "
            "os.path.abspath(getattr(m, '__file__', None) or '')])")
    p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout.strip() == "[]", p.stdout + p.stderr

