"""libcheck's judging side: a pure function of the parsed Liberty (lcread.Lib) and one cell's simulation
dict (libcheck.simulate / lcsim); no ngspice here, so a damaged copy of the Liberty is judged against the
same simulation as the real one.

Errors are relative to the simulation (the independent side): |lib - sim| / max(|sim|, floor), compared
to 9 digits (an error exactly at the limit passes, float rounding does not decide). Limits:
tech/signoff.py LIBCHECK_*.
"""
import itertools
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tech"))
import signoff as S  # noqa: E402
import lctable  # noqa: E402

QUANT = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def err(lib, sim, floor=0.0):
    """Signed error of the Liberty relative to the simulation (denominator at least `floor`)."""
    return (lib - sim) / max(abs(sim), floor)


def ok(e, tol):
    return round(abs(e), 9) <= tol


def _key(state):
    return tuple(sorted(state.items()))


def _sname(state):
    return "&".join(("" if v else "!") + p for p, v in sorted(state.items())) or "-"


def _sim_quant(st):
    """{quantity: s} of one simulated state: the delay/transition of the edge in which the output rose
    (cell_rise, rise_transition) and fell (cell_fall, fall_transition)."""
    q = {}
    for e in st["edges"].values():
        if e["out_dir"] == "rise":
            q["cell_rise"], q["rise_transition"] = e["delay"], e["transition"]
        elif e["out_dir"] == "fall":
            q["cell_fall"], q["fall_transition"] = e["delay"], e["transition"]
    return q


def _sense(st):
    """The state's unateness seen in the simulation: the output moves against (negative) or with
    (positive) the input on both edges; 'none' when it does not move or moves the same way twice."""
    r, f = st["edges"]["rise"]["out_dir"], st["edges"]["fall"]["out_dir"]
    if (r, f) == ("rise", "fall"):
        return "positive_unate"
    if (r, f) == ("fall", "rise"):
        return "negative_unate"
    return "none"


def _groups(cell, i, o, sims):
    """[(timing group, [(state, sim record)])]: each group of the pair with the simulated states it covers
    (a `when` group its own states, the unconditional group every simulated state)."""
    out = []
    for _, g in cell.timing(i, o):
        w = g.get("when")
        if w:
            sts = [(s, sims.get(_key(s))) for s in cell.when_states(w, i)]
        else:
            sts = [(r["state"], r) for r in sims.values()]
        out.append((g, sts))
    return out


def _fmt(x, unit):
    return f"{x / unit:.5g}"


def judge_timing(lib, sim, tol=None):
    """[timing, default] results: every `when` group's four tables at the point against each of its
    states, the unconditional group against the worst (max) over the simulated states."""
    tol = S.LIBCHECK_TIMING_TOL if tol is None else tol
    cell, tm, p = lib.cells[sim["cell"]], sim["timing"], sim["pick"]
    i, o = tm["input"], tm["output"]
    sims = {_key(r["state"]): r for r in tm["states"]}
    whens = [g for _, g in cell.timing(i, o) if g.get("when")]
    res = {"timing": [], "default": []}
    for g, sts in _groups(cell, i, o, sims):
        w = g.get("when")
        kind = "timing" if (w or not whens) else "default"
        for q in QUANT:
            tb = cell.table(g, q)
            if tb is None:
                res[kind].append((None, f"{q} missing in the group when {w or '-'}"))
                continue
            lv = tb(p["slew"], p["load"]) * lib.time
            vals = [(_sim_quant(r).get(q) if r else None, s) for s, r in sts]
            if not vals or any(v is None for v, _ in vals):
                res[kind].append((None, f"{q} when {w or '-'}: output did not {q.split('_')[-1]} in "
                                        f"{[_sname(s) for v, s in vals if v is None] or 'any simulated state'}"))
                continue
            if kind == "default" or not w:
                sv, s = max(vals, key=lambda x: x[0])
                res[kind].append((err(lv, sv), f"{q} {'default' if w is None else 'when ' + w} vs worst state "
                                               f"{_sname(s)}: lib {_fmt(lv, lib.time)} sim {_fmt(sv, lib.time)}"))
            else:
                for sv, s in vals:
                    res[kind].append((err(lv, sv), f"{q} when {w} state {_sname(s)}: lib {_fmt(lv, lib.time)} "
                                                   f"sim {_fmt(sv, lib.time)}"))
    at = f"{i}->{o} at slew {p['slew']:.5g} load {p['load']:.5g}"
    return [_worst(k, v, tol, at) for k, v in res.items() if v]


def _worst(check, items, tol, where):
    """One result from [(signed error or None for a missing value, description)]."""
    bad = [d for e, d in items if e is None]
    if bad:
        return dict(check=check, ok=False, worst=None, text=f"{where}: {bad[0]}" + (f" (+{len(bad) - 1} more)" if len(bad) > 1 else ""))
    e, d = max(items, key=lambda x: abs(x[0]))
    good = all(ok(x, tol) for x, _ in items)
    return dict(check=check, ok=good, worst=e, text=f"worst {100 * e:+.2f}% (tol {100 * tol:.3g}%) {d}; {where}, "
                                                    f"{len(items)} values")


def judge_sense(lib, sim):
    """timing_sense of every group of the pair vs the simulated direction in each of its states."""
    cell, tm = lib.cells[sim["cell"]], sim["timing"]
    i, o = tm["input"], tm["output"]
    sims = {_key(r["state"]): r for r in tm["states"]}
    bad, n = [], 0
    for g, sts in _groups(cell, i, o, sims):
        seen = {_sense(r) if r else "not simulated" for _, r in sts}
        want = seen.pop() if len(seen) == 1 else ("non_unate" if seen <= {"positive_unate", "negative_unate"} else None)
        have = g.get("timing_sense")
        n += 1
        if want is None or want in ("none", "not simulated") or have != want:
            bad.append(f"when {g.get('when') or '-'}: timing_sense {have}, simulated "
                       + ", ".join(f"{_sname(s)} {_sense(r) if r else 'not simulated'}" for s, r in sts))
    return dict(check="sense", ok=not bad, worst=None,
                text=(f"{i}->{o}: " + ("; ".join(bad) if bad else f"{n} groups, {len(sims)} states as simulated")))


def judge_when(lib, sim):
    """Every pair of the cell: its `when` groups hold in sensitizing states only and cover all of them
    (from the functions alone; a pair without `when` groups is covered by its unconditional group)."""
    cell = lib.cells[sim["cell"]]
    bad, n = [], 0
    for i, o in cell.pairs():
        sens = {_key(s) for s in cell.sensitizing(i, o)}
        ws = [g.get("when") for _, g in cell.timing(i, o) if g.get("when")]
        defaults = [g for _, g in cell.timing(i, o) if not g.get("when")]
        n += 1
        if len(defaults) != 1:
            bad.append(f"{i}->{o}: {len(defaults)} unconditional groups")
        if not ws:
            continue
        got = {}
        for w in ws:
            st = cell.when_states(w, i)
            if not st:
                bad.append(f"{i}->{o} when {w}: holds in no state")
            for s in st:
                got[_key(s)] = w
                if _key(s) not in sens:
                    bad.append(f"{i}->{o} when {w}: state {_sname(s)} does not toggle {o}")
        miss = sens - set(got)
        if miss:
            bad.append(f"{i}->{o}: sensitizing states without a when group: {[_sname(dict(k)) for k in sorted(miss)]}")
    return dict(check="when", ok=not bad, worst=None, text="; ".join(bad) if bad else f"{n} pairs covered")


def power_floor(lib, sim):
    """The smallest denominator of a power error (J): LIBCHECK_POWER_FLOOR times the energy that charges
    the input pin over an edge (C_in * VDD^2, C_in the simulated mean of the pin), the scale of the
    cell's own switching energy. Internal energies cross zero (an inverter's output falling at slow
    input slews): there an error is judged against that scale, not against a vanishing value."""
    pts = [(p["q_rise"] + p["q_fall"]) / 2 for st in sim["cap"]["states"] for p in st["points"]]
    return S.LIBCHECK_POWER_FLOOR * sum(pts) / len(pts) * lib.vdd


def power_items(lib, sim, floor=None):
    """Per simulated state and input edge: dict(state, edge, sim = the cell's internal energy (J), lib = the
    sum over the outputs that toggled of their internal_power table at the point (J; None when a table is
    missing), tables [(output, rise_power|fall_power)], den = the error's denominator, text)."""
    floor = power_floor(lib, sim) if floor is None else floor
    cell, tm, p = lib.cells[sim["cell"]], sim["timing"], sim["pick"]
    i, vdd = tm["input"], lib.vdd
    leak = {_key(r["state"]): r["power"] for r in sim["leak"]["states"]}
    out = []
    for st in tm["states"]:
        s = st["state"]
        for n, (e, rec) in enumerate(st["edges"].items()):
            after = dict(s, **{i: 1 if e == "rise" else 0})
            moved = {oo: v[n + 1] - v[n] for oo, v in st["levels"].items() if v[n + 1] != v[n]}
            if not moved:
                continue
            # VDD energy over the window, less the DC leakage of the state after the edge, less the charge
            # of the load of every output that rose
            internal = rec["energy"] - leak.get(_key(after), 0.0) * rec["window"]
            internal -= sum(tm["load"] * vdd * vdd for d in moved.values() if d > 0)
            total, tables = 0.0, []
            for oo, d in moved.items():
                gs = cell.power(i, oo)
                g = next((x for x in gs if x.get("when") and s in cell.when_states(x.get("when"), i)), None)
                g = g or next((x for x in gs if not x.get("when")), None)
                q = "rise_power" if d > 0 else "fall_power"
                tb = cell.table(g, q) if g is not None else None
                tables.append((oo, q))
                if tb is None or total is None:
                    total = None
                    continue
                total += tb(p["slew"], p["load"]) * lib.energy
            txt = f"state {_sname(s)} input {e} ({' + '.join(f'{oo} {q}' for oo, q in tables)})"
            out.append(dict(state=s, edge=e, sim=internal, lib=total, tables=tables, den=max(abs(internal), floor),
                            text=txt + (f": lib {_fmt(total, lib.energy)} sim {_fmt(internal, lib.energy)}"
                                        if total is not None else ": an internal_power table is missing")))
    return out


def judge_power(lib, sim, tol=None, floor=None):
    """Per simulated state and input edge: the cell's internal energy vs the sum over the outputs that
    toggled of their internal_power table (`when` group of the state, else the unconditional one)."""
    tol = S.LIBCHECK_POWER_TOL if tol is None else tol
    p, i = sim["pick"], sim["timing"]["input"]
    items = [((x["lib"] - x["sim"]) / x["den"] if x["lib"] is not None else None, x["text"])
             for x in power_items(lib, sim, floor)]
    return _worst("power", items, tol, f"{i} at slew {p['slew']:.5g} load {p['load']:.5g} on every output")


def judge_capacitance(lib, sim, tol=None):
    """rise/fall_capacitance of the input = mean over (sensitizing state of every arc, grid slew) of the
    charge over a full edge / VDD; capacitance = their mean; *_capacitance_range = min/max of those, and
    every simulated value inside the range +- tol."""
    tol = S.LIBCHECK_CAP_TOL if tol is None else tol
    cell, cp = lib.cells[sim["cell"]], sim["cap"]
    i = cp["input"]
    pin = cell.pin[i]
    items, means = [], {}
    for kind in ("rise", "fall"):
        vals = []                     # (value, weight = arcs of the state, state, slew)
        for st in cp["states"]:
            w = len(cell.toggles(i, st["state"]))
            vals += [(pt[f"q_{kind}"] / lib.vdd, w, st["state"], pt["slew"]) for pt in st["points"]]
        mean = sum(v * w for v, w, _, _ in vals) / sum(w for _, w, _, _ in vals)
        means[kind] = mean
        lo, hi = min(vals, key=lambda x: x[0]), max(vals, key=lambda x: x[0])
        a = pin.get(f"{kind}_capacitance")
        if a is None:
            items.append((None, f"{kind}_capacitance missing"))
            continue
        items.append((err(float(a) * lib.cap, mean), f"{kind}_capacitance lib {a} sim {_fmt(mean, lib.cap)}"))
        rng = pin.complex.get(f"{kind}_capacitance_range")
        if not rng:
            items.append((None, f"{kind}_capacitance_range missing"))
            continue
        rlo, rhi = (float(x) * lib.cap for x in rng[0])
        items.append((err(rlo, lo[0]), f"{kind}_capacitance_range min lib {_fmt(rlo, lib.cap)} sim {_fmt(lo[0], lib.cap)}"))
        items.append((err(rhi, hi[0]), f"{kind}_capacitance_range max lib {_fmt(rhi, lib.cap)} sim {_fmt(hi[0], lib.cap)}"))
        for v, _, s, sl in vals:      # every value inside the range +- tol (relative to the value)
            if v < rlo:
                items.append((err(rlo, v), f"{kind} value {_fmt(v, lib.cap)} ({_sname(s)}, slew {sl / lib.time:.4g}) "
                                           f"below the range min {_fmt(rlo, lib.cap)}"))
            elif v > rhi:
                items.append((err(rhi, v), f"{kind} value {_fmt(v, lib.cap)} ({_sname(s)}, slew {sl / lib.time:.4g}) "
                                           f"above the range max {_fmt(rhi, lib.cap)}"))
    c = pin.get("capacitance")
    if c is None:
        items.append((None, "capacitance missing"))
    else:
        m = (means["rise"] + means["fall"]) / 2
        items.append((err(float(c) * lib.cap, m), f"capacitance lib {c} sim {_fmt(m, lib.cap)}"))
    n = sum(len(st["points"]) for st in cp["states"])
    return _worst("capacitance", items, tol, f"pin {i}, {len(cp['states'])} states x {n // max(1, len(cp['states']))} slews")


def judge_leakage(lib, sim, tol=None, floor=None):
    """Every leakage_power group vs the simulated supply power of its state(s); cell_leakage_power vs the
    mean over every input state. A state simulated by a transient must have settled (two windows within
    signoff.LEAK_SETTLED) and every simulated state must show the outputs its functions give."""
    tol = S.LIBCHECK_LEAK_TOL if tol is None else tol
    floor = S.LIBCHECK_LEAK_FLOOR if floor is None else floor
    cell, lk = lib.cells[sim["cell"]], sim["leak"]
    pw = {_key(r["state"]): r for r in lk["states"]}
    items = []
    for r in lk["states"]:
        want = {o: cell.values(r["state"])[o] for o in cell.outputs}
        if r["levels"] != want:
            items.append((None, f"state {_sname(r['state'])}: outputs {r['levels']}, functions give {want}"))
        if abs(r["power"] - r["power_before"]) > max(S.LEAK_SETTLED * abs(r["power"]), S.LEAK_SETTLED_ABS * 1e-12):
            items.append((None, f"state {_sname(r['state'])}: not settled ({r['power_before']:.4g} then {r['power']:.4g} W)"))
    groups, total = cell.leakage()
    for w, v in groups:
        st = cell.leak_states(w) if w else []
        if not st:
            items.append((None, f"leakage_power when {w or '-'} holds in no input state"))
        for s in st:
            sv = pw[_key(s)]["power"]
            items.append((err(v, sv, floor), f"when {w}: lib {_fmt(v, lib.leak_unit)} sim {_fmt(sv, lib.leak_unit)}"))
    mean = sum(r["power"] for r in lk["states"]) / len(lk["states"])
    if total is None:
        items.append((None, "cell_leakage_power missing"))
    else:
        items.append((err(total, mean, floor), f"cell_leakage_power lib {_fmt(total, lib.leak_unit)} "
                                               f"sim mean {_fmt(mean, lib.leak_unit)}"))
    return _worst("leakage", items, tol, f"{len(groups)} groups, {len(lk['states'])} states")


CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")


def _positive(text):
    try:
        v = float(text)
    except ValueError:
        return False
    return math.isfinite(v) and v > 0


def judge_structure(lib, row):
    """What the cell table says the Liberty must hold for one core cell (`row` of cells/celltable.py),
    judged without simulation: one cell group of its name with timing groups; the table's pins and no
    other, each once and with its direction; every input with capacitance, rise_capacitance and
    fall_capacitance, each a number > 0; every output with a function equal to the table's on every input
    vector, and a timing group and an internal_power group related to every input its function depends on
    (and to no other pin). dict(check='structure', ok, worst=None, text)."""
    name, ins, outs = row["name"], row["inputs"], row["outputs"]
    nodes = [c for c in lib.root.kids("cell") if c.name == name]
    if len(nodes) != 1:
        why = "not in the Liberty" if not nodes else f"{len(nodes)} cell groups of this name in the Liberty"
        return dict(check="structure", ok=False, worst=None, text=f"{why} (a core cell of the cell table); not simulated")
    cell, bad = lib.cells[name], []
    if not cell.timing():
        bad.append("no timing groups")
    names = [p.name for p in cell.node.kids("pin")]
    bad += [f"pin {p} missing" for p in ins + outs if p not in names]
    bad += [f"pin {p} not in the cell table" for p in dict.fromkeys(names) if p not in ins + outs]
    bad += [f"pin {p}: {names.count(p)} groups" for p in dict.fromkeys(names) if names.count(p) > 1]
    for p in [p for p in ins + outs if p in names]:
        want = "input" if p in ins else "output"
        if cell.pin[p].get("direction") != want:
            bad.append(f"pin {p}: direction {cell.pin[p].get('direction')}, want {want}")
    for p in [p for p in ins if p in names]:
        for a in CAPS:
            v = cell.pin[p].get(a)
            if v is None or not _positive(v):
                bad.append(f"input {p}: {a} " + ("missing" if v is None else f"{v!r} is not a number > 0"))
    vectors = [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
    n_arcs = 0
    for o in [o for o in outs if o in cell.func]:
        f, want = cell.func[o], row["function"][o]
        if set(f.names) - set(ins):
            bad.append(f"output {o}: function {f.text!r} reads {sorted(set(f.names) - set(ins))}, not inputs")
        elif any(f(v) != lctable.verilog_value(want, v) for v in vectors):
            v = next(v for v in vectors if f(v) != lctable.verilog_value(want, v))
            bad.append(f"output {o}: function {f.text!r} differs from the table's {want!r} at {_sname(v)}")
    for o in [o for o in outs if o in names]:
        if o not in cell.func:
            bad.append(f"output {o}: function missing")
        related = {t.get("related_pin") for _, t in cell.timing(None, o)}
        if not related:
            bad.append(f"output {o}: no timing groups")
        bad += [f"output {o}: timing related to {r}, not an input" for r in sorted(related - set(ins), key=str)]
        for i in ins:
            if all(lctable.verilog_value(row["function"][o], dict(v, **{i: 0})) ==
                   lctable.verilog_value(row["function"][o], dict(v, **{i: 1})) for v in vectors):
                continue                       # the table's function of o does not depend on i
            n_arcs += 1
            if i not in related:
                bad.append(f"{i}->{o}: no timing group")
            if not cell.power(i, o):
                bad.append(f"{i}->{o}: no internal_power group")
    if bad:
        return dict(check="structure", ok=False, worst=None,
                    text=f"against the cell table: {'; '.join(bad)}; not simulated")
    return dict(check="structure", ok=True, worst=None,
                text=f"as the cell table: {len(ins)} inputs with capacitance, rise/fall_capacitance; {len(outs)} "
                     f"outputs with the table's function; {n_arcs} arcs with timing and internal_power")


def judge(lib, sim):
    """Every check of one cell: [dict(check, ok, worst, text)]."""
    return (judge_timing(lib, sim) + [judge_sense(lib, sim), judge_when(lib, sim), judge_power(lib, sim),
                                      judge_capacitance(lib, sim), judge_leakage(lib, sim)])
