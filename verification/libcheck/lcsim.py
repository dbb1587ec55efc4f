"""libcheck's simulation side: ngspice decks of its own on the extracted netlist, results as plain dicts.

A run is one ngspice process with ONE copy of the cell (its own VDD source, a source on every input, a
capacitor on every output) and a list of cases run one after the other, the sources changed with `alter`
between them (models and netlist parsed once; many copies in one transient cost far more than one copy
per case: every copy takes every other copy's steps). Cases: one per side state (timing), per side
state and grid slew (capacitance), per input state (leakage, DC operating point). ngspice writes the
vectors at its own time points (binary raw file) and the measurements are made here on them: threshold
crossings by linear interpolation; charges and energies from charge meters the solver integrates itself
(_charge_meter), exact whatever the step. Values are SI (s, F, J, W, V).

A case starts from the DC operating point; when ngspice finds none (pass-transistor cells), it runs again
from zero with `uic`, supplies and inputs ramped up, and a longer quiet time before the first edge. A
case whose outputs have not settled at a window's end runs again with the settle time doubled (at most
SETTLE_TRIES times: counts, never the clock).
"""
import array
import os
import re
import shutil
import subprocess
import sys
import threading

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "flow"))
import common as C  # noqa: E402
sys.path.insert(0, os.path.join(HERE, "..", "pex"))
from run_pex import subckt_ports  # noqa: E402   (the extractor's reader of the .subckt line: name, port order)

SETTLED = 0.002        # an output within 0.2 % VDD of its rail has settled (its leftover charge is < 0.2 % C*VDD)
CAP_SETTLED = 0.02     # capacitance runs: outputs within 2 % VDD (the Miller charge of the last 2 % is negligible)
SETTLE_TRIES = 4       # settle time doubled at most this many times
T_START = 0.05e-9      # first edge after the DC operating point
T_START_UIC = 2e-9     # ... after a start from zero (uic): supplies ramp in T_RAMP, then the cell settles
T_RAMP = 0.1e-9
# delays and transitions within 0.8 % of a reltol 1e-5 / 0.5 ps-step reference (inv, nand2, xor2, fapass, c42xm3),
# 3-4x cheaper than a 5 ps maximum step; chgtol: the default (10 fC) is coarser than the charges measured;
# noopiter: straight to gmin stepping (the compressors' direct Newton fails; ~10 % of a capacitance run)
TIMING_OPTIONS = dict(options=".option reltol=1e-4 chgtol=1e-17 noopiter", tmax=50e-12)
# charges from _charge_meter are exact at any step, so only the trajectory counts: within 0.1 % of a reltol 1e-4
# run at half its cost (1.4 % on nt_c42x2_1's pass-XOR input at slow slews; reltol 3e-3 was 4 % off there)
CAP_OPTIONS = dict(options=".option reltol=1e-3 chgtol=1e-17 noopiter", tmax=100e-12)
LEAK_T = (0.5e-3, 0.6e-3, 0.9e-3, 1.0e-3)   # leakage: mean supply current over two late windows (s)
LEAK_OPTIONS = dict(options=".option reltol=1e-4 noopiter", tmax=20e-6)  # quiet after the ramp: long steps


class _Cpu:
    """CPU seconds of the ngspice processes started in this thread (the caller reads and resets it)."""

    def __init__(self):
        self.local = threading.local()

    def add(self, x):
        self.local.s = getattr(self.local, "s", 0.0) + x

    def take(self):
        x = getattr(self.local, "s", 0.0)
        self.local.s = 0.0
        return x


CPU = _Cpu()


def _g(x):
    return f"{x:.9g}"


# ---- one ngspice run -------------------------------------------------------------------------------------
def read_raw(path):
    """{vector name (lower case): [values]} of an ngspice binary raw file (real data)."""
    with open(path, "rb") as f:
        data = f.read()
    k = data.index(b"Binary:\n")
    head = data[:k].decode(errors="replace")
    nv = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    npt = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.split("\nVariables:", 1)[1], re.M)[:nv]
    a = array.array("d")
    a.frombytes(data[k + 8:k + 8 + 8 * nv * npt])
    if sys.byteorder != "little":
        a.byteswap()
    return {n.lower(): a[i::nv].tolist() for i, n in enumerate(names)}


def ngspice(deck, workdir):
    """ngspice -b deck in workdir (the project's init file C.NGSPICE_INIT as .spiceinit beside it: the kit's
    .spiceinit and one thread); -> (rc, log text, CPU s)."""
    C.need_tool("ngspice")
    os.makedirs(workdir, exist_ok=True)
    shutil.copyfile(C.need_file(C.NGSPICE_INIT, "kit ngspice .spiceinit"), os.path.join(workdir, ".spiceinit"))
    for f in os.listdir(workdir):
        if f.endswith(".raw"):
            os.remove(os.path.join(workdir, f))
    with open(os.path.join(workdir, "deck.sp"), "w") as f:
        f.write(deck)
    logf = os.path.join(workdir, "ngspice.log")
    with open(logf, "w") as log:
        p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=workdir, env=C.spice_env(), stdout=log,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, ru = os.wait4(p.pid, 0)          # this child's own CPU time (threads share the pool)
        p.returncode = os.waitstatus_to_exitcode(status)
    with open(logf) as f:
        return p.returncode, f.read(), ru.ru_utime + ru.ru_stime


def _charge_meter(source, node):
    """The charge `source` delivers, integrated by the solver itself: a copy of its current into a 1 F
    capacitor, V(node) = delivered charge in C. The capacitor's charge is advanced with the same formula
    as the device charges at every step, so the difference over a window is the charge the devices
    took, whatever the step size (a trapezoid sum of the current misses it at backward-Euler steps).
    1 ohm across it (tau 1 s) gives the node a DC path for the operating point."""
    return [f"FQ_{node} 0 {node} {source} 1", f"CQ_{node} {node} 0 1", f"RQ_{node} {node} 0 1"]


def run_cases(cond, netlist, inputs, outputs, cases, workdir, uic=False, options=".option reltol=1e-4", tmax=5e-12):
    """One ngspice process, one copy of the cell, its own source on VDD and on every input, a capacitor on
    every output; the cases run one after the other (`alter` between them: the netlist and models are
    parsed once). cond: dict(section, temp, vdd). Each case: dict(waves={input: [(t, v), ...]} for every
    input, load={output: F}, tstop (s) for a transient or None for an operating point). uic: start from
    zero (no operating point), the caller ramps the supplies and inputs. Returns one result per case:
    {'time': [...], 'in:<pin>': V, 'i_in:<pin>': A, '<output>': V, 'i_vdd': A}, or None for a case
    ngspice found no solution for."""
    subckt, ports = subckt_ports(netlist)
    vdd = cond["vdd"]
    up = f"PWL(0 0 {_g(T_RAMP)} {_g(vdd)})" if uic else f"DC {_g(vdd)}"
    node = {"VSS": "0", "VDD": "vdd"}
    L = [f"* libcheck: {subckt}, {len(cases)} cases",
         f".lib cornerMOSlv.lib {cond['section']}",
         f".include {os.path.abspath(netlist)}",
         f".temp {_g(cond['temp'])}",
         options,
         f"VDD vdd 0 {up}"]
    saves = ["i(vdd)", "v(q_vdd)"]
    L += _charge_meter("VDD", "q_vdd")
    first = cases[0]
    for p in inputs:
        n = "in_" + p.lower()
        node[p] = n
        L.append(f"VP_{p.lower()} {n} 0 PWL(" + " ".join(f"{_g(t)} {_g(v)}" for t, v in first["waves"][p]) + ")")
        L += _charge_meter(f"VP_{p.lower()}", f"q_{p.lower()}")
        saves += [f"v({n})", f"i(vp_{p.lower()})", f"v(q_{p.lower()})"]
    for o in outputs:
        n = "out_" + o.lower()
        node[o] = n
        L.append(f"CL_{o.lower()} {n} 0 {_g(first['load'][o])}")
        saves.append(f"v({n})")
    missing = [p for p in ports if p not in node]
    if missing:
        raise ValueError(f"{netlist}: ports {missing} are neither supplies, inputs nor outputs of the Liberty cell")
    L.append("X1 " + " ".join(node[p] for p in ports) + f" {subckt}")
    L += [".control", "set filetype=binary", "save " + " ".join(saves)]
    for k, c in enumerate(cases):
        for p in inputs:
            L.append(f"alter @vp_{p.lower()}[pwl] = [ " + " ".join(f"{_g(t)} {_g(v)}" for t, v in c["waves"][p]) + " ]")
        for o in outputs:
            L.append(f"alter CL_{o.lower()} = {_g(c['load'][o])}")
        if c["tstop"] is None:
            L.append("op")
        else:
            L.append(f"tran {_g(tmax)} {_g(c['tstop'])} 0 {_g(tmax)}" + (" uic" if uic else ""))
        L += [f"write out{k}.raw", "destroy all"]
    L += ["quit", ".endc", ".end"]
    rc, log, cpu = ngspice("\n".join(L) + "\n", workdir)
    CPU.add(cpu)
    res = []
    for k, c in enumerate(cases):
        raw = os.path.join(workdir, f"out{k}.raw")
        vec = read_raw(raw) if os.path.exists(raw) and os.path.getsize(raw) else None
        if vec is None or "i(vdd)" not in vec or (c["tstop"] is not None and (
                "time" not in vec or abs(vec["time"][-1] - c["tstop"]) > 1e-6 * c["tstop"])):
            res.append(None)                            # no solution (or stopped early) for this case
            continue
        d = {"time": vec.get("time", [0.0]), "i_vdd": vec["i(vdd)"], "q_vdd": vec["v(q_vdd)"]}
        for p in inputs:
            d["in:" + p] = vec[f"v(in_{p.lower()})"]
            d["i_in:" + p] = vec[f"i(vp_{p.lower()})"]
            d["q_in:" + p] = vec[f"v(q_{p.lower()})"]
        for o in outputs:
            d[o] = vec[f"v(out_{o.lower()})"]
        res.append(d)
    if rc != 0 and all(r is None for r in res):
        raise RuntimeError(f"ngspice rc {rc} and no result in {workdir} (ngspice.log)")
    return res


# ---- measurements on the stored points --------------------------------------------------------------------
def at(t, y, x):
    """y at time x (linear between stored points)."""
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        m = (lo + hi) // 2
        if t[m] <= x:
            lo = m
        else:
            hi = m
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def crossing(t, y, level, rising, t0, t1):
    """First time in [t0, t1] at which y crosses `level` upwards (rising) or downwards; None if it does not."""
    prev = None
    for n in range(len(t)):
        if t[n] < t0:
            continue
        if t[n] > t1:
            break
        if prev is not None:
            a, b = y[prev], y[n]
            if (rising and a < level <= b) or (not rising and a > level >= b):
                return t[prev] + (t[n] - t[prev]) * (level - a) / (b - a)
        prev = n
    return None


def integral(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1], the ends interpolated."""
    xs = [t0] + [x for x in t if t0 < x < t1] + [t1]
    ys = [at(t, y, x) for x in xs]
    return sum((xs[n + 1] - xs[n]) * (ys[n + 1] + ys[n]) / 2 for n in range(len(xs) - 1))


def ramp_time(slew, lo, hi, derate):
    """Full 0-100 % time of the linear input ramp whose measured slew (lo..hi threshold fractions, times
    slew_derate_from_library) is `slew`."""
    return slew / derate / (hi - lo)


# ---- the three kinds of run -------------------------------------------------------------------------------
def _tie(v, vdd, uic):
    """A static input: at its rail from the start (operating point), or ramped with the supply (uic)."""
    return [(0, 0), (T_RAMP, v * vdd)] if uic else [(0, v * vdd), (T_RAMP, v * vdd)]


def _run_all(plan, n, case, measure, workdir, what, opts):
    """Run n cases (case(k, settle, uic) -> run_cases case; measure(k, result, settle, uic) -> dict, or None
    when the window ends were not settled). Cases without an operating point run again from zero (uic);
    unsettled ones again with the settle time doubled, at most SETTLE_TRIES times."""
    cond, ins, outs = plan["cond"], plan["inputs"], plan["outputs"]
    done, todo, settle = [None] * n, list(range(n)), plan["settle"]
    for attempt in range(SETTLE_TRIES + 1):
        got = dict(zip(todo, run_cases(cond, plan["netlist"], ins, outs, [case(k, settle, False) for k in todo],
                                       os.path.join(workdir, f"{what}{attempt}"), **opts)))
        nosol = [k for k in todo if got[k] is None]
        if nosol:
            res = run_cases(cond, plan["netlist"], ins, outs, [case(k, settle, True) for k in nosol],
                            os.path.join(workdir, f"{what}{attempt}uic"), uic=True, **opts)
            for k, r in zip(nosol, res):
                if r is None:
                    raise RuntimeError(f"{what} {plan['cell']}: ngspice found no solution for case {k}, with or "
                                       f"without uic ({workdir})")
                got[k] = r
        again = []
        for k in todo:
            m = measure(k, got[k], settle, k in nosol)
            if m is None:
                again.append(k)
            else:
                m.update(settle=settle, uic=k in nosol)
                done[k] = m
        if not again:
            return done
        todo, settle = again, settle * 2
    raise RuntimeError(f"{what} {plan['cell']}: outputs not within {SETTLED:.1%} VDD of a rail "
                       f"{settle / 2 * 1e9:.3g} ns after an edge ({workdir})")


def _rail(v, vdd, tol=None):
    """0 or 1 when v is within tol (default SETTLED) * VDD of a rail, else None."""
    tol = SETTLED if tol is None else tol
    for r in (0, 1):
        if abs(v - r * vdd) <= tol * vdd:
            return r
    return None


def _levels(d, outputs, times, vdd, tol=None):
    lv = {o: [_rail(at(d["time"], d[o], x), vdd, tol) for x in times] for o in outputs}
    return None if any(x is None for v in lv.values() for x in v) else lv


def timing(plan, workdir):
    """The timing/power run of one (input, output) pair at one (slew, load), one case per side state.
    plan: dict(cell, netlist, cond, th, inputs, outputs, input, output, states [side dicts], slew (s),
    load (F, on every output), settle (s)). Per state and input edge ('rise', 'fall'): the rail of every
    output before and after; for the pair's output, the direction it moved, its delay and transition;
    the VDD energy over the window, the supply current at its end, the charge into the input."""
    cond, th, inp, out, vdd = plan["cond"], plan["th"], plan["input"], plan["output"], plan["cond"]["vdd"]
    rr = ramp_time(plan["slew"], th["slew_lo_rise"], th["slew_hi_rise"], th["derate"])
    rf = ramp_time(plan["slew"], th["slew_lo_fall"], th["slew_hi_fall"], th["derate"])

    def edges(settle, uic):
        t1 = T_START_UIC if uic else T_START
        return t1, t1 + rr + settle, t1 + rr + settle + rf + settle

    def case(k, settle, uic):
        t1, t2, t3 = edges(settle, uic)
        w = {p: _tie(v, vdd, uic) for p, v in plan["states"][k].items()}
        w[inp] = [(0, 0), (t1, 0), (t1 + rr, vdd), (t2, vdd), (t2 + rf, 0), (t3, 0)]
        return dict(waves=w, load={o: plan["load"] for o in plan["outputs"]}, tstop=t3)

    def measure(k, d, settle, uic):
        t = d["time"]
        t1, t2, t3 = edges(settle, uic)
        lv = _levels(d, plan["outputs"], (t1, t2, t3), vdd)
        if lv is None:
            return None
        rec = dict(state=plan["states"][k], levels=lv, edges={})
        for e, w0, w1, rin in (("rise", t1, t2, True), ("fall", t2, t3, False)):
            n = 0 if e == "rise" else 1
            # charges from the solver's own integrators (_charge_meter): a source delivering charge counts down
            x = dict(window=w1 - w0, energy=-vdd * (at(t, d["q_vdd"], w1) - at(t, d["q_vdd"], w0)),
                     q_in=-(at(t, d["q_in:" + inp], w1) - at(t, d["q_in:" + inp], w0)), out_dir=None)
            a, b = lv[out][n], lv[out][n + 1]
            if a != b:
                up = b > a
                tin = crossing(t, d["in:" + inp], vdd * th["in_rise" if rin else "in_fall"], rin, w0, w1)
                tout = crossing(t, d[out], vdd * th["out_rise" if up else "out_fall"], up, w0, w1)
                lo, hi = (th["slew_lo_rise"], th["slew_hi_rise"]) if up else (th["slew_lo_fall"], th["slew_hi_fall"])
                ta = crossing(t, d[out], vdd * (lo if up else hi), up, w0, w1)
                tb = crossing(t, d[out], vdd * (hi if up else lo), up, w0, w1)
                x.update(out_dir="rise" if up else "fall", delay=tout - tin, transition=(tb - ta) * th["derate"])
            rec["edges"][e] = x
        return rec

    states = _run_all(plan, len(plan["states"]), case, measure, workdir, "timing", TIMING_OPTIONS)
    return dict(cell=plan["cell"], input=inp, output=out, slew=plan["slew"], load=plan["load"], states=states)


def capacitance(plan, workdir):
    """Charge into `input` over each full edge at every grid slew, every output at its smallest table load:
    one case per (side state, slew), each from the DC operating point (the input low), the input rising
    and, once settled, falling (pass-transistor inputs draw a charge that depends on the history of slowly
    settling nodes: every edge pair starts from the same state). plan: dict(cell, netlist, cond, th,
    inputs, outputs, input, states, slews (s), loads {output: F}, settle). -> per state: [{slew, q_rise (C
    into the pin on its rising edge), q_fall (C out of it on the falling edge)}]."""
    cond, th, inp, vdd = plan["cond"], plan["th"], plan["input"], plan["cond"]["vdd"]
    cases = [(k, s) for k in range(len(plan["states"])) for s in plan["slews"]]

    def edges(s, settle, uic):
        rr = ramp_time(s, th["slew_lo_rise"], th["slew_hi_rise"], th["derate"])
        rf = ramp_time(s, th["slew_lo_fall"], th["slew_hi_fall"], th["derate"])
        t1 = T_START_UIC if uic else T_START
        return t1, t1 + rr + settle, t1 + rr + settle + rf + settle, rr, rf

    def case(n, settle, uic):
        k, s = cases[n]
        t1, t2, t3, rr, rf = edges(s, settle, uic)
        w = {p: _tie(v, vdd, uic) for p, v in plan["states"][k].items()}
        w[inp] = [(0, 0), (t1, 0), (t1 + rr, vdd), (t2, vdd), (t2 + rf, 0), (t3, 0)]
        return dict(waves=w, load=dict(plan["loads"]), tstop=t3)

    def measure(n, d, settle, uic):
        k, s = cases[n]
        t1, t2, t3, _, _ = edges(s, settle, uic)
        if _levels(d, plan["outputs"], (t1, t2, t3), vdd, CAP_SETTLED) is None:
            return None
        t, q = d["time"], d["q_in:" + inp]      # charge meter: delivering charge counts down
        return dict(slew=s, q_rise=at(t, q, t1) - at(t, q, t2), q_fall=at(t, q, t3) - at(t, q, t2))

    got = _run_all(plan, len(cases), case, measure, workdir, "cap", CAP_OPTIONS)
    states = [dict(state=s, points=[g for (k, _), g in zip(cases, got) if k == j]) for j, s in enumerate(plan["states"])]
    return dict(cell=plan["cell"], input=inp, states=states)


def leakage(plan, workdir):
    """Supply power per full input state: the DC operating point of each state; a state ngspice finds no
    operating point for is simulated from zero (uic) to LEAK_T[-1] instead and its power is the mean over
    the last window (off-stack nodes charge by subthreshold current for hundreds of microseconds), the
    window before it returned too (the judge checks they agree). plan: dict(cell, netlist, cond, inputs,
    outputs, states [full input dicts], load)."""
    cond, vdd = plan["cond"], plan["cond"]["vdd"]
    ins, outs = plan["inputs"], plan["outputs"]
    load = {o: plan["load"] for o in outs}
    res = run_cases(cond, plan["netlist"], ins, outs,
                    [dict(waves={p: _tie(v, vdd, False) for p, v in s.items()}, load=load, tstop=None)
                     for s in plan["states"]], os.path.join(workdir, "leak"), **LEAK_OPTIONS)
    out = []
    for k, s in enumerate(plan["states"]):
        d = res[k]
        if d is not None:
            p = -vdd * d["i_vdd"][0]
            rec = dict(state=s, power=p, power_before=p, method="op",
                       levels={o: _rail(d[o][0], vdd) for o in outs})
        else:
            r = run_cases(cond, plan["netlist"], ins, outs,
                          [dict(waves={p: _tie(v, vdd, True) for p, v in s.items()}, load=load, tstop=LEAK_T[-1])],
                          os.path.join(workdir, f"leak{k}uic"), uic=True, **LEAK_OPTIONS)[0]
            if r is None:
                raise RuntimeError(f"leakage {plan['cell']} {s}: ngspice found no solution ({workdir})")
            t, i = r["time"], r["i_vdd"]
            pw = [-vdd * integral(t, i, a, b) / (b - a) for a, b in ((LEAK_T[0], LEAK_T[1]), (LEAK_T[2], LEAK_T[3]))]
            rec = dict(state=s, power=pw[1], power_before=pw[0], method="tran",
                       levels={o: _rail(r[o][-1], vdd) for o in outs})
        out.append(rec)
    return dict(cell=plan["cell"], states=out)
