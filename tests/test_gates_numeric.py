"""Every numeric gate of simulation, characterization and Liberty proven at its edge (issue 11).

Each gate's one judging function (the one its real check calls, limit from tech/signoff.py or the module
constant named) is driven just past its limit on each side and kind (must fail) and just inside (must
pass), and exactly at the limit where float rounding could decide (must pass: the limits are inclusive).
Where cheap, the real check runs end to end as well: fabricated behavioural netlists through
run_sim.simulate and the compressor bench, one real re-simulation against scaled copies of the Liberty,
damaged copies through the regeneration, fingerprint and monotonicity checks. Everything written goes to
the test's tmp_path; the shared library build (NT_TEST_BUILD) is only read.
"""
import decimal
import importlib.util
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path[:0] = [HERE] + [os.path.join(ROOT, d) for d in ("flow", "tech", "verification/sim", "characterization",
                                                          "views/lib")]
import common as C  # noqa: E402
import celltable  # noqa: E402   (imported before the compressor bench: see _compressor_bench)
import signoff as S  # noqa: E402
import run_sim  # noqa: E402
import libparse  # noqa: E402
import libchecks  # noqa: E402
import make_liberty  # noqa: E402
import resim  # noqa: E402
import spice  # noqa: E402
from test_liberty import LIBS, SEED, scale_tables  # noqa: E402

SIM_VDD = {k: S.CORNERS[k]["vdd"] for k in S.SIM_CORNERS}       # typ 1.2 V, slow 1.08 V
ALL_VDD = {k: v["vdd"] for k, v in S.CORNERS.items()}
PAST, INSIDE = 1.05, 0.95     # fraction of a relative tolerance just past / just inside it


def _compressor_bench():
    """compressors/bench.py as a module of its own name (characterization/bench.py is `bench` too). Its
    import sets NT_C42_PENDING=all for the process (the bench measures rows outside the library): the
    cell table is imported before it and the variable restored after, so no other test sees pending rows."""
    before = os.environ.get("NT_C42_PENDING")
    path = list(sys.path)
    try:
        spec = importlib.util.spec_from_file_location("compressor_bench", os.path.join(ROOT, "compressors", "bench.py"))
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
    finally:
        if before is None:
            os.environ.pop("NT_C42_PENDING", None)
        else:
            os.environ["NT_C42_PENDING"] = before
        sys.path[:] = path
    return mod


CB = _compressor_bench()


@pytest.fixture(scope="module")
def shared(library_build):
    """The shared library build (read only) with its extracted netlists; fails naming a missing tool."""
    C.need_tool("ngspice")
    return library_build["build"]


def _pex(build, cell):
    return os.path.join(build, "pex", cell, cell + "_pex.spice")


# ==== 1. sim levels: run_sim.level_ok, high >= LEVEL_HIGH * VDD, low <= LEVEL_LOW * VDD ==================
LEVEL_CASES = [  # (fraction of VDD, wanted logic value, passes)
    (S.LEVEL_HIGH - 0.01, 1, False), (S.LEVEL_HIGH, 1, True), (S.LEVEL_HIGH + 0.01, 1, True),
    (S.LEVEL_LOW + 0.01, 0, False), (S.LEVEL_LOW, 0, True), (S.LEVEL_LOW - 0.01, 0, True)]


@pytest.mark.parametrize("corner", list(SIM_VDD))
@pytest.mark.parametrize("k,want,passes", LEVEL_CASES)
def test_level_judge(corner, k, want, passes):
    vdd = SIM_VDD[corner]
    assert run_sim.level_ok(k * vdd, want, vdd) is passes, (corner, k, want)


def behavioural_inverter(path, ports, subckt, hi, lo, vdd, supply=None):
    """A netlist with the extracted inverter's .subckt line whose output is exactly `hi` V for A = 0 and
    `lo` V for A = VDD (linear in V(A) between: no step for the solver); supply: an ngspice expression of
    the current (A) it draws from VDD."""
    with open(path, "w") as f:
        f.write(f"* behavioural stand-in for {subckt}: Y = {hi!r} V at A=0, {lo!r} V at A=VDD\n"
                f".subckt {subckt} {' '.join(ports)}\n"
                f"B_Y Y VSS V = {lo!r} + ({hi!r} - {lo!r}) * (1 - V(A, VSS) / {vdd!r})\n"
                + (f"B_LEAK VDD VSS I = {supply}\n" if supply else "") + ".ends\n")


SIM_E2E = [  # (high fraction, low fraction, passes, which level fails)
    (S.LEVEL_HIGH + 0.01, S.LEVEL_LOW - 0.01, True, None),
    (S.LEVEL_HIGH, S.LEVEL_LOW, True, None),
    (S.LEVEL_HIGH - 0.01, S.LEVEL_LOW - 0.01, False, 1),
    (S.LEVEL_HIGH + 0.01, S.LEVEL_LOW + 0.01, False, 0)]


@pytest.mark.parametrize("corner", list(SIM_VDD))
@pytest.mark.parametrize("kh,kl,passes,bad", SIM_E2E)
def test_sim_levels_end_to_end(shared, tmp_path, corner, kh, kl, passes, bad):
    """run_sim.simulate on a behavioural nt_inv_1 (the extracted netlist's ports) whose 1 sits at kh*VDD and
    0 at kl*VDD: every vector of the walk measured, the verdict decided by the level alone."""
    vdd = SIM_VDD[corner]
    subckt, ports = run_sim.subckt_line(_pex(shared, "nt_inv_1"))
    net = str(tmp_path / "inv_behavioural.spice")
    behavioural_inverter(net, ports, subckt, kh * vdd, kl * vdd, vdd)
    r = run_sim.simulate("nt_inv_1", corner, netlist=net, workdir=str(tmp_path / "run"))
    print(r["summary"])
    assert r["ngspice_rc"] == 0 and r["vectors"] == 5, r["summary"]
    assert round(r["worst_high"] / vdd, 6) == round(kh, 6) and round(r["worst_low"] / vdd, 6) == round(kl, 6), r
    assert r["ok"] is passes, r["summary"]
    if not passes:
        assert r["failures"] and all(f" want {bad} " in f for f in r["failures"]), r["failures"]


# ==== 2. resim: |lib - sim| / |sim| <= RESIM_TOL for each of the four quantities ==========================
@pytest.mark.parametrize("q", resim.QUANTITIES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("frac,passes", [(PAST, False), (1.0, True), (INSIDE, True)])
def test_resim_judge(q, sign, frac, passes):
    sim = dict(cell_rise=0.0432, cell_fall=0.0517, rise_transition=0.0611, fall_transition=0.0389)
    lib = dict(sim, **{q: sim[q] * (1 + sign * frac * S.RESIM_TOL)})
    ok, errs = resim.judge(sim, lib)
    assert ok is passes, (q, sign, frac, errs)
    assert errs[q] == pytest.approx(frac * S.RESIM_TOL, rel=1e-9)


def test_resim_error_is_relative_to_the_simulation():
    # Liberty 10.5 % below the simulation: 10.5 % of the simulation (11.7 % of the Liberty value)
    assert resim.rel_err(0.895, 1.0) == pytest.approx(0.105) and resim.TOL == S.RESIM_TOL


@pytest.fixture(scope="module")
def resimulated(shared, tmp_path_factory):
    """ONE real re-simulation: the arc and off-grid point the seed picks in a two-input cell, typ."""
    cell = "nt_nand2_1"
    lib = libparse.read(LIBS["typ"])
    r = resim.check_cell(lib, cell, "typ", SEED, build=shared, workdir=str(tmp_path_factory.mktemp("resim")))
    print(f"resim seed {SEED}: {r['summary']}")
    return dict(cell=cell, res=r, text=open(LIBS["typ"]).read(), pick=resim.pick(lib, cell, SEED))


@pytest.mark.parametrize("q", resim.QUANTITIES)
@pytest.mark.parametrize("sign", [1, -1], ids=["lib_above", "lib_below"])
def test_resim_end_to_end(resimulated, tmp_path, q, sign):
    """The arc's table of one quantity scaled so that its interpolation lands 10.5 % / 9.5 % above or below
    the simulation (bilinear interpolation is linear in the table values), read back through libparse and
    compared by resim.compare (the comparison of check_cell): 10.5 % fails, 9.5 % passes."""
    base, cell = resimulated["res"], resimulated["cell"]
    assert base["ok"], f"the committed Liberty itself is off: {base['summary']}"
    (i, o, side, sense, tg), _, _ = resimulated["pick"]
    when = libparse.unquote(tg.attrs.get("when", "-"))
    for frac, passes in ((PAST, False), (INSIDE, True)):
        factor = base["sim"][q] * (1 + sign * frac * S.RESIM_TOL) / base["lib"][q]
        p = tmp_path / f"{q}_{frac}.lib"
        p.write_text(scale_tables(resimulated["text"], cell, o, i, when, {q: factor}))
        r = resim.compare(libparse.read(str(p)), cell, SEED, base["sim"])
        print(frac, r["summary"])
        assert r["err"][q] == pytest.approx(frac * S.RESIM_TOL, rel=1e-6), r["summary"]
        assert (r["lib"][q] > r["sim"][q]) == (sign > 0)
        assert r["ok"] is passes, r["summary"]


# ==== 3. REGEN_TOL: make_liberty.same_number / same_numbers ===============================================
@pytest.mark.parametrize("x", [0.012345, 1.0, 345.67, -0.5])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("frac,passes", [(PAST, False), (INSIDE, True)])
def test_regen_judge(x, sign, frac, passes):
    y = x * (1 + sign * frac * make_liberty.REGEN_TOL)
    assert make_liberty.same_number(x, y) is passes and make_liberty.same_number(y, x) is passes
    assert (make_liberty.same_numbers(f"v : {x!r};", f"v : {y!r};") is None) is passes


def test_regen_judge_at_the_limit_and_the_floor():
    tol, floor = make_liberty.REGEN_TOL, make_liberty.REGEN_ABS
    assert make_liberty.same_number(1.0, 1 / (1 - tol))        # exactly tol of the larger value
    for sign in (1, -1):
        assert not make_liberty.same_number(0.0, sign * PAST * floor)
        assert make_liberty.same_number(0.0, sign * INSIDE * floor)
        assert make_liberty.same_number(0.0, sign * floor)


def _first_table_number(grp):
    m = re.search(r'values \( \\\n\s*"([-0-9.e]+)', grp)
    return m, float(m.group(1))


@pytest.mark.parametrize("sign", [1, -1])
def test_regen_end_to_end(tmp_path, sign):
    """make_liberty.check (make lib-check, the sample test) on a copy of the committed typ Liberty with one
    table number of one cell off by 1.05x / 0.95x REGEN_TOL."""
    text = open(LIBS["typ"]).read()
    cell = "nt_inv_1"
    grp = make_liberty.cell_group(text, cell)
    m, old = _first_table_number(grp)
    for frac, passes in ((PAST, False), (INSIDE, True)):
        new = f"{old * (1 + sign * frac * make_liberty.REGEN_TOL):.9g}"
        p = tmp_path / f"regen_{frac}.lib"
        p.write_text(text.replace(grp, grp[:m.start(1)] + new + grp[m.end(1):]))
        bad = make_liberty.check("typ", str(p), LIBS["typ"], [cell])
        assert (bad == []) is passes, (old, new, bad)
        assert passes or bad == [(cell, f"{new} != {m.group(1)}")], bad


# ==== 4. FINGERPRINT_TOL: libchecks.fingerprint_mismatch ==================================================
FRESH = dict(structure="0123456789abcdef", c_fF=12.3456, r_ohm=4567.8)


@pytest.mark.parametrize("key", ["c_fF", "r_ohm"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("frac,passes", [(PAST, False), (1.0, True), (INSIDE, True)])
def test_fingerprint_judge(key, sign, frac, passes):
    rec = dict(FRESH, **{key: FRESH[key] * (1 + sign * frac * libchecks.FINGERPRINT_TOL)})
    assert (libchecks.fingerprint_mismatch(rec, FRESH) is None) is passes, rec
    assert libchecks.FINGERPRINT_TOL == spice.FINGERPRINT_TOL


def test_fingerprint_judge_structure():
    assert libchecks.fingerprint_mismatch(dict(FRESH), FRESH) is None
    assert "structure" in libchecks.fingerprint_mismatch(dict(FRESH, structure="0123456789abcdee"), FRESH)
    assert libchecks.fingerprint_mismatch(None, FRESH) == "no fingerprint recorded"


def _with_fingerprint(text, cell, fp):
    """The Liberty text with `cell`'s fingerprint comment rewritten as make_liberty writes it."""
    pat = re.compile(rf"(/\* {cell}: extracted netlist structure sha1 )[0-9a-f]+, sum C \S+ fF, sum R \S+ ohm")
    out, n = pat.subn(lambda m: f"{m.group(1)}{fp['structure']}, sum C {fp['c_fF']:g} fF, sum R {fp['r_ohm']:g} ohm",
                      text)
    assert n == 1
    return out


@pytest.mark.parametrize("key", ["c_fF", "r_ohm"])
@pytest.mark.parametrize("sign", [1, -1])
def test_fingerprint_end_to_end(shared, key, sign):
    """The check of the committed Liberty (recorded_fingerprints + fingerprint_mismatch against a fresh
    fingerprint of the extracted netlist) on a copy whose nt_inv_1 comment records the fresh sums with one
    of them off by 1.05x / 0.95x the tolerance, or another structure."""
    cell = "nt_inv_1"
    fresh = spice.netlist_fingerprint(_pex(shared, cell))
    text = open(LIBS["typ"]).read()
    for frac, passes in ((PAST, False), (INSIDE, True)):
        rec = dict(fresh, **{key: fresh[key] * (1 + sign * frac * spice.FINGERPRINT_TOL)})
        got = libchecks.recorded_fingerprints(_with_fingerprint(text, cell, rec))[cell]
        assert (libchecks.fingerprint_mismatch(got, fresh) is None) is passes, (got, fresh)
    other = dict(fresh, structure=("0" if fresh["structure"][0] != "0" else "1") + fresh["structure"][1:])
    got = libchecks.recorded_fingerprints(_with_fingerprint(text, cell, other))[cell]
    assert "structure" in libchecks.fingerprint_mismatch(got, fresh)


# ==== 5. monotonicity: libchecks.non_increasing_steps / load_monotonicity =================================
def next_printed(x):
    """The smallest number above x that the Liberty prints (make_liberty.num: 5 significant digits)."""
    d = decimal.Decimal(make_liberty.num(x))
    return float(d + decimal.Decimal(1).scaleb(d.adjusted() - 4))


def test_monotone_judge():
    row = [0.01234, 0.02345, 0.03456, 0.04567]
    assert libchecks.non_increasing_steps(row) == []
    assert libchecks.non_increasing_steps([0.01234, 0.02345, 0.02345, 0.04567]) == [1]
    assert libchecks.non_increasing_steps([0.01234, 0.02345, 0.02344, 0.04567]) == [1]
    assert libchecks.non_increasing_steps([0.01234, 0.02345, next_printed(0.02345), 0.04567]) == []
    assert next_printed(0.02345) == 0.023451 and next_printed(1.2345) == 1.2346 and next_printed(0.99999) == 1.0


def _edit_row(text, cell, quantity, k, fn):
    """The Liberty text with row k of the first `quantity` table of `cell` replaced by fn(row), printed
    as make_liberty prints it."""
    lines = text.split("\n")
    j = lines.index(f"  cell ({cell}) {{")
    j = next(n for n in range(j, len(lines)) if lines[n].strip().startswith(f"{quantity} ("))
    j = next(n for n in range(j, len(lines)) if lines[n].strip().startswith("values (")) + 1 + k
    row = libparse.floats(lines[j].strip().strip(",\\ ").strip('"'))
    new = fn(list(row))
    lines[j] = re.sub(r'"[^"]*"', f'"{make_liberty.nums(new)}"', lines[j])
    return "\n".join(lines), row, new


@pytest.mark.parametrize("quantity", ["cell_rise", "fall_transition"])
def test_monotone_end_to_end(tmp_path, quantity):
    """load_monotonicity (tests/test_liberty_table.py) on copies of the committed typ Liberty: one step of
    one row made equal is the one new offender; the same step made the smallest positive step the Liberty
    prints passes."""
    text = open(LIBS["typ"]).read()
    base = libchecks.load_monotonicity(libparse.read(LIBS["typ"]))
    cell, k, s = "nt_inv_1", 3, 2

    def equal(r):
        r[s + 1] = r[s]
        return r

    def smallest(r):
        r[s + 1] = next_printed(r[s])
        return r
    for fn, passes in ((equal, False), (smallest, True)):
        t, old, new = _edit_row(text, cell, quantity, k, fn)
        assert new[s + 1] <= old[s + 1] and new[s + 1] < new[s + 2]
        p = tmp_path / f"{fn.__name__}.lib"
        p.write_text(t)
        got = libchecks.load_monotonicity(libparse.read(str(p)))
        extra = [b for b in got if b not in base]
        assert (extra == []) is passes, extra
        if not passes:
            assert [(b[0], b[4], b[5], b[7]) for b in extra] == [(cell, quantity, k, [s])], extra


# ==== 6. characterization settle checks: spice.settled, spice.leak_settled ===============================
@pytest.mark.parametrize("corner", list(ALL_VDD))
@pytest.mark.parametrize("rail", [0, 1], ids=["VSS", "VDD"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("frac,passes", [(PAST, False), (1.0, True), (INSIDE, True)])
def test_settle_judge(corner, rail, sign, frac, passes):
    vdd = ALL_VDD[corner]
    want = rail * vdd
    v = want + sign * frac * S.SETTLE_TOL * vdd
    assert spice.settled(v, want, vdd) is passes, (corner, want, v)


@pytest.mark.parametrize("b", [100.0, 3.7, 0.1], ids=["100pW", "3.7pW", "0.1pW_floor"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("frac,passes", [(PAST, False), (1.0, True), (INSIDE, True)])
def test_leak_settled_judge(b, sign, frac, passes):
    """Within LEAK_SETTLED of the last window, or LEAK_SETTLED_ABS pW when that is larger (the floor: 0.1 pW)."""
    tol = max(S.LEAK_SETTLED * b, S.LEAK_SETTLED_ABS)
    assert (tol == S.LEAK_SETTLED_ABS) == (b == 0.1)
    a = b + sign * frac * tol
    assert spice.leak_settled(a, b) is passes, (a, b)


SETTLE_E2E = [  # (high, low as fractions of VDD, passes, the rail that is missed)
    (1 - INSIDE * S.SETTLE_TOL, INSIDE * S.SETTLE_TOL, True, None),
    (1 - S.SETTLE_TOL, S.SETTLE_TOL, True, None),
    (1 - PAST * S.SETTLE_TOL, INSIDE * S.SETTLE_TOL, False, "VDD"),
    (1 + PAST * S.SETTLE_TOL, INSIDE * S.SETTLE_TOL, False, "VDD"),
    (1 - INSIDE * S.SETTLE_TOL, PAST * S.SETTLE_TOL, False, "VSS"),
    (1 - INSIDE * S.SETTLE_TOL, -PAST * S.SETTLE_TOL, False, "VSS")]


@pytest.mark.parametrize("corner", list(SIM_VDD))
@pytest.mark.parametrize("kh,kl,passes,rail", SETTLE_E2E)
def test_settle_end_to_end(shared, tmp_path, corner, kh, kl, passes, rail):
    """spice.measure (the characterization deck of one arc) on a behavioural nt_inv_1 whose output ends
    its windows at kh*VDD / kl*VDD: within SETTLE_TOL of both rails it measures at the first try; past it
    every retry (settle doubled) misses the rail and the arc stops with the levels it saw."""
    import char
    vdd = ALL_VDD[corner]
    subckt, ports = run_sim.subckt_line(_pex(shared, "nt_inv_1"))
    net = str(tmp_path / "inv_behavioural.spice")
    behavioural_inverter(net, ports, subckt, kh * vdd, kl * vdd, vdd)
    args = (net, corner, celltable.get("nt_inv_1"), "A", "Y", {}, False, [(0.08, 0.005)], char.SETTLE,
            str(tmp_path / "run"))
    if passes:
        r = spice.measure(*args)[0]
        assert r["settle"] == char.SETTLE, r            # no retry
    else:
        with pytest.raises(RuntimeError, match="output at the window ends") as e:
            spice.measure(*args)
        print(e.value)
        want = f"{kl * vdd:.3f} / {kh * vdd:.3f} V"
        assert want in str(e.value), (want, str(e.value))


@pytest.mark.parametrize("b", [100.0, 0.1], ids=["100pW", "0.1pW_floor"])
@pytest.mark.parametrize("sign", [1, -1])
def test_leak_settled_end_to_end(shared, tmp_path, b, sign):
    """spice.leakage (the characterization's leakage transient) on a behavioural nt_inv_1 drawing a supply
    current that steps at 500 us: the early window (90-100 us) reads b*(1 +- f * LEAK_SETTLED) (or the
    LEAK_SETTLED_ABS floor), the last (0.9-1 ms) b pW. f = 1.05 stops the characterization, 0.95 passes."""
    vdd = ALL_VDD["typ"]
    subckt, ports = run_sim.subckt_line(_pex(shared, "nt_inv_1"))
    tol = max(S.LEAK_SETTLED * b, S.LEAK_SETTLED_ABS)
    for frac, passes in ((PAST, False), (INSIDE, True)):
        a = b + sign * frac * tol
        net = str(tmp_path / f"inv_leak_{frac}.spice")
        amps = lambda pw: f"{pw * 1e-12 / vdd!r}"  # noqa: E731   (pW at VDD -> A)
        behavioural_inverter(net, ports, subckt, vdd, 0.0, vdd, supply=f"time < 500u ? {amps(a)} : {amps(b)}")
        args = (net, "typ", celltable.get("nt_inv_1"), str(tmp_path / f"leak_{frac}"))
        if passes:
            got = spice.leakage(*args)
            assert [p for _, p in got] == pytest.approx([b, b], rel=1e-6), got
        else:
            with pytest.raises(RuntimeError, match="not settled"):
                spice.leakage(*args)


# ==== 7. Cout excursion at a CI toggle: compressors/bench.co_at_ci_toggle ================================
@pytest.mark.parametrize("corner", list(ALL_VDD))
@pytest.mark.parametrize("level", [0, 1], ids=["CO0", "CO1"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("frac,passes", [(1.01, False), (1.0, True), (0.99, True)])
def test_cout_judge(corner, level, sign, frac, passes):
    """0.101 VDD fails, 0.099 and exactly 0.1 VDD pass, a glitch up or down from either level."""
    vdd = ALL_VDD[corner]
    before = level * vdd
    peak = before + sign * frac * S.COUT_EXCURSION * vdd
    ok, dev, why = CB.co_at_ci_toggle(before, before, [before, peak, before], vdd)
    assert ok is passes, (before, peak, why)
    assert dev == pytest.approx(frac * S.COUT_EXCURSION * vdd)


@pytest.mark.parametrize("corner", list(ALL_VDD))
def test_cout_judge_flip(corner):
    """A CO that ends on the other side of VDD/2 fails even when it moved less than the excursion limit."""
    vdd = ALL_VDD[corner]
    ok, dev, why = CB.co_at_ci_toggle(0.51 * vdd, 0.49 * vdd, [0.51 * vdd, 0.49 * vdd], vdd)
    assert not ok and "flips" in why and dev < S.COUT_EXCURSION * vdd


def _minterms(expr, inputs):
    """Multilinear form of a Verilog expression over node voltages: exact 0/VDD at the rails."""
    terms = []
    for m in range(1 << len(inputs)):
        vals = {p: (m >> (len(inputs) - 1 - i)) & 1 for i, p in enumerate(inputs)}
        if run_sim.evaluate(expr, vals):
            terms.append("*".join(f"x{p.lower()}" if vals[p] else f"(1-x{p.lower()})" for p in inputs))
    return "(" + (" + ".join(terms) or "0") + ")"


def behavioural_compressor(path, subckt, ports, cell, vdd, co_kind, k):
    """A netlist with the compressor's extracted .subckt line: S and C right, CO = its function plus k*VDD
    while CI is high ('offset': an excursion of exactly k*VDD at every CI toggle), or CO = function XOR CI
    ('flip'). Multilinear in the input levels: exact at the rails, no step for the solver."""
    row = celltable.get(cell)
    ins = row["inputs"]
    lines = [f"* behavioural stand-in for {subckt} ({co_kind}, k = {k!r})", f".subckt {subckt} {' '.join(ports)}"]
    lines += [f"B_{p} x{p.lower()} 0 V = V({p}, VSS) / {vdd!r}" for p in ins]       # logic value 0..1
    for o in row["outputs"]:
        f = _minterms(row["function"][o], ins)
        if o == "CO" and co_kind == "offset":
            f = f"({f} + {k!r} * xci)"
        elif o == "CO" and co_kind == "flip":
            f = f"({f} * (1 - xci) + (1 - {f}) * xci)"
        lines.append(f"B_{o} {o} VSS V = {vdd!r} * " + re.sub(r"\b(x[a-z0-9]+)\b", r"V(\1)", f))
    lines.append(".ends")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


@pytest.mark.parametrize("corner,co_kind,k,independent", [
    ("typ", "offset", 1.01 * S.COUT_EXCURSION, False), ("typ", "offset", 0.99 * S.COUT_EXCURSION, True),
    ("slow", "offset", 1.01 * S.COUT_EXCURSION, False), ("slow", "offset", 0.99 * S.COUT_EXCURSION, True),
    ("typ", "flip", 0.0, False)])
def test_cout_end_to_end(shared, tmp_path, corner, co_kind, k, independent):
    """compressors/bench.levels (the bench's Gray walk, output levels and Cout check) on a behavioural
    nt_c42cfa_1 with the extracted netlist's ports, in its own NT_BUILD (tmp_path)."""
    from test_compressors import bench_levels
    cell = "nt_c42cfa_1"
    vdd = ALL_VDD[corner]
    subckt, ports = run_sim.subckt_line(_pex(shared, cell))
    net = tmp_path / "c42_behavioural.spice"
    behavioural_compressor(str(net), subckt, ports, cell, vdd, co_kind, k)
    r = bench_levels(tmp_path, cell, net, corner)
    print(r["indep_fails"][:3], r["co_worst_excursion_at_ci_toggle"])
    assert r["cout_independent"] is independent, r["indep_fails"]
    if co_kind == "offset":
        assert r["functional_ok"], r["fails"]
        assert r["co_worst_excursion_at_ci_toggle"] == pytest.approx(k * vdd, rel=1e-4)
        assert independent or all("excursion over" in f for f in r["indep_fails"]), r["indep_fails"]
    else:
        assert all("flips" in f for f in r["indep_fails"]) and len(r["indep_fails"]) == 16, r["indep_fails"]
