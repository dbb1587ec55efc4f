"""ngspice decks for characterization.

One ngspice process = one arc (input, side-input state, measured output) of one cell at one corner:
the extracted subckt once, with its own supply, input ramp, side inputs tied to the rails and output
loads, and a .control script that runs one .tran per (input slew, output load) point, changing the
load and the ramp with `alter` between runs (the netlist and model library are parsed once; one copy
per run is ~2x cheaper than many copies in one .tran, whose edges all share the time steps). Each
.tran has both edges: the input rises at T1 and falls one window later. Leakage: one .op with one
copy per input state.
"""
import hashlib
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import common as C  # noqa: E402
import signoff as S  # noqa: E402

CORNERS = S.CORNERS   # kit Liberty corners and cornerMOSlv.lib sections (tech/signoff.py)
SLEW_LO, SLEW_HI = 0.2, 0.8     # kit: slew_lower/upper_threshold_pct 20/80 (slew_derate_from_library 1)
DELAY_TH = 0.5                  # kit: input/output_threshold_pct 50
MIN_LOAD = 0.001                # pF on outputs that are not measured
TSTEP = 0.05                    # ns: .tran step (= maximum internal step; the error control sets the rest)
T1 = 0.1                        # ns: first input edge starts here


def subckt_line(path):
    with open(path) as f:
        for line in f:
            w = line.split()
            if w and w[0].lower() == ".subckt":
                return w[1], w[2:]
    raise ValueError(f"no .subckt line in {path}")


def _n(x):
    return f"{x:.6g}"


def _canonical(path):
    """Element lines of an extracted netlist without comments and element names, R/C node pairs
    sorted, lines sorted: Magic writes the same elements in another order from run to run."""
    lines = []
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            k = w[0][0].upper()
            if k in "RC" and len(w) >= 4:
                lines.append([k] + sorted(w[1:3]) + w[3:])
            elif k == "X":
                lines.append(["X"] + w[1:])
            else:
                lines.append(w)
    return sorted(lines)


def _value(v):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", v)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * scale[m.group(2).lower()]


def netlist_fingerprint(path):
    """What the Liberty records of the netlist a cell was characterized from: a sha1 of its structure
    (devices with their parameters, R/C elements with their nodes, values left out) and the sums of
    its R and C values. Magic's values vary in the 5th digit from run to run (summation order), so
    values are compared as sums within FINGERPRINT_TOL, the structure exactly."""
    lines = _canonical(path)
    struct = [" ".join(w[:3] if w[0] in ("R", "C") else w) for w in lines]
    c_sum = sum(_value(w[3]) for w in lines if w[0] == "C") * 1e15
    r_sum = sum(_value(w[3]) for w in lines if w[0] == "R")
    return dict(structure=hashlib.sha1("\n".join(struct).encode()).hexdigest()[:16],
                c_fF=float(f"{c_sum:.6g}"), r_ohm=float(f"{r_sum:.6g}"))


FINGERPRINT_TOL = 1e-3


def run_key(deck_text, netlist):
    """Identity of a run: the deck and the netlist it includes (order-independent, values to 4 digits)."""
    body = "\n".join(" ".join(w[:3] + [f"{_value(w[3]):.4g}"] + w[4:]) if w[0] in ("R", "C") else " ".join(w)
                     for w in _canonical(netlist))
    return hashlib.sha1((deck_text + body).encode()).hexdigest()




def run_ngspice(deck_text, workdir, netlist=None):
    """ngspice -b in workdir; with `netlist`, a finished run of the same deck on the same netlist is
    reused instead of simulated again (`make lib` after a change re-runs only what changed). Every
    finished run is kept under its key (workdir/runs/<key>.log): the runs of one arc share the folder
    (a retry with longer windows, a derived state's full grid) and each stays reusable. run.key +
    ngspice.log name the last run (older builds kept only that one; it is filed under its key first)."""
    os.makedirs(workdir, exist_ok=True)
    keyf, logf = os.path.join(workdir, "run.key"), os.path.join(workdir, "ngspice.log")
    kept = os.path.join(workdir, "runs")
    if os.path.exists(keyf) and os.path.exists(logf):
        with open(keyf) as f:
            last = f.read().strip()
        if last and not os.path.exists(os.path.join(kept, last + ".log")):
            os.makedirs(kept, exist_ok=True)
            shutil.copyfile(logf, os.path.join(kept, last + ".log"))
    key = run_key(deck_text, netlist) if netlist else None
    if key and os.path.exists(os.path.join(kept, key + ".log")):
        with open(os.path.join(kept, key + ".log")) as g:
            return 0, g.read()
    if os.path.exists(keyf):
        os.remove(keyf)
    shutil.copyfile(C.NGSPICE_INIT, os.path.join(workdir, ".spiceinit"))
    with open(os.path.join(workdir, "deck.sp"), "w") as f:
        f.write(deck_text)
    # one thread per ngspice run (C.spice_env); no time limit: a run ends by its own step count
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=C.spice_env(), capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    with open(logf, "w") as f:
        f.write(out)
    if key and p.returncode == 0:
        with open(keyf, "w") as f:
            f.write(key + "\n")
        os.makedirs(kept, exist_ok=True)
        shutil.copyfile(logf, os.path.join(kept, key + ".log"))
    return p.returncode, out


def header(netlist, corner):
    cv = CORNERS[corner]
    return [f"* nibbletree characterization, corner {corner}",
            f".lib cornerMOSlv.lib {cv['lib']}",
            f".include {os.path.abspath(netlist)}",
            f".temp {cv['temp']}",
            # tight local-error control instead of a small fixed step: within 1 % of a 0.5 ps-step
            # reference on 10-30 ps edges, 3-6x faster than a 2 ps maximum step
            ".option method=gear reltol=1e-5 trtol=1"]


def port_map(ports, mapping, k):
    missing = [p for p in ports if p not in mapping]
    if missing:
        raise ValueError(f"netlist ports {missing} are neither inputs, outputs nor VDD/VSS")
    return " ".join(mapping[p].format(k=k) for p in ports)


def arc_deck(netlist, corner, row, pin, out, side, positive, points, settle):
    """One cell copy (own supply, input ramp, side inputs at the rails, `out` loaded, other outputs
    MIN_LOAD) and a .control script that runs one .tran per point (slew ns, load pF), changing the
    load and the input ramp with `alter` (one netlist parse for all points). The input rises at T1
    and falls at T1 + hold (hold = ramp + settle). positive: `out` rises when `pin` rises."""
    subckt, ports = subckt_line(netlist)
    vdd = CORNERS[corner]["vdd"]
    th, lo, hi = DELAY_TH * vdd, SLEW_LO * vdd, SLEW_HI * vdd
    m = {"VDD": "vdd0", "VSS": "vss", pin: "in0"}
    for s_, v in side.items():
        m[s_] = "vhi" if v else "vss"
    L = header(netlist, corner) + ["VSS vss 0 0", "VHI vhi 0 " + _n(vdd), f"VDD0 vdd0 0 {_n(vdd)}"]
    for o in row["outputs"]:
        m[o] = f"o_{o.lower()}"
        L.append(f"CL_{o.lower()} o_{o.lower()} 0 {_n(MIN_LOAD)}p")
    L.append("VIN0 in0 0 PWL(0 0 1n 0)")
    L.append(f"X0 {port_map(ports, m, 0)} {subckt}")
    o = f"v(o_{out.lower()})"
    e1, e2 = ("RISE", "FALL") if positive else ("FALL", "RISE")
    L += [".control", f"save v(in0) {o} i(VDD0) i(VIN0)"]
    names = ("d1", "d2", "s1", "s2", "e1", "e2", "q1", "q2", "l1", "l2", "f1", "f2")
    for k, (slew, load) in enumerate(points):
        ramp = slew / (SLEW_HI - SLEW_LO)
        hold = ramp + settle
        t2, tend = T1 + hold, T1 + 2 * hold
        a1, b1 = (lo, hi) if e1 == "RISE" else (hi, lo)
        a2, b2 = (lo, hi) if e2 == "RISE" else (hi, lo)
        L += [f"alter CL_{out.lower()} = {_n(load)}p",
              f"alter @VIN0[pwl] = [ 0 0 {_n(T1)}n 0 {_n(T1 + ramp)}n {_n(vdd)} {_n(t2)}n {_n(vdd)} "
              f"{_n(t2 + ramp)}n 0 ]",
              f"tran {_n(TSTEP)}n {_n(tend)}n"]
        L += [f"let {x} = 1e99" for x in names]     # stays if a measurement fails
        L += [f"meas tran d1 TRIG v(in0) VAL={_n(th)} RISE=1 TARG {o} VAL={_n(th)} {e1}=1",
              f"meas tran d2 TRIG v(in0) VAL={_n(th)} FALL=1 TARG {o} VAL={_n(th)} {e2}=1 TD={_n(t2)}n",
              f"meas tran s1 TRIG {o} VAL={_n(a1)} {e1}=1 TARG {o} VAL={_n(b1)} {e1}=1",
              f"meas tran s2 TRIG {o} VAL={_n(a2)} {e2}=1 TD={_n(t2)}n TARG {o} VAL={_n(b2)} {e2}=1 TD={_n(t2)}n",
              f"meas tran e1 INTEG i(VDD0) FROM={_n(T1)}n TO={_n(t2)}n",
              f"meas tran e2 INTEG i(VDD0) FROM={_n(t2)}n TO={_n(tend)}n",
              f"meas tran q1 INTEG i(VIN0) FROM={_n(T1)}n TO={_n(t2)}n",
              f"meas tran q2 INTEG i(VIN0) FROM={_n(t2)}n TO={_n(tend)}n",
              f"meas tran l1 FIND i(VDD0) AT={_n(t2 - 0.001)}n",
              f"meas tran l2 FIND i(VDD0) AT={_n(tend - 0.001)}n",
              f"meas tran f1 FIND {o} AT={_n(t2 - 0.001)}n",
              f"meas tran f2 FIND {o} AT={_n(tend - 0.001)}n",
              f"echo \"RESULT {k} " + " ".join(f"$&{x}" for x in names) + "\"",
              "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n", names


_RESULT = re.compile(r"^RESULT (\d+) (.*)$", re.M)


def toggling_outputs(row, pin, side):
    """{output: rises when `pin` rises} for every output that toggles with `pin` in state `side`."""
    import boolexpr
    out = {}
    for o in row["outputs"]:
        ast = boolexpr.parse(row["function"][o])
        lo, hi = boolexpr.ev(ast, dict(side, **{pin: 0})), boolexpr.ev(ast, dict(side, **{pin: 1}))
        if lo != hi:
            out[o] = bool(hi)
    return out


def settled(v, want, vdd):
    """The output has reached its rail at the end of a window: within S.SETTLE_TOL * VDD of it
    (compared in ppm of VDD, so that a level exactly at the limit is not decided by float rounding)."""
    return round(abs(v - want) / vdd, 6) <= S.SETTLE_TOL


def leak_settled(a, b):
    """The two leakage windows (pW) agree: within S.LEAK_SETTLED of the last, or S.LEAK_SETTLED_ABS pW."""
    return round(abs(a - b), 9) <= max(S.LEAK_SETTLED_ABS, round(S.LEAK_SETTLED * abs(b), 9))


def measure(netlist, corner, row, pin, out, side, positive, points, settle, workdir, tries=4):
    """Simulate `points` [(slew ns, load pF)] of one arc in one ngspice process. Per point: dict with
    times in ns, caps in pF, energies in pJ (= V*pF, the Liberty internal-power unit for 1V/1pF).
    Points whose output has not settled by the end of a window are re-run with settle doubled."""
    vdd = CORNERS[corner]["vdd"]
    res = [None] * len(points)
    todo = list(range(len(points)))
    for attempt in range(tries):
        deck, names = arc_deck(netlist, corner, row, pin, out, side, positive, [points[k] for k in todo], settle)
        rc, text = run_ngspice(deck, workdir, netlist)
        got = {int(mm.group(1)): mm.group(2).split() for mm in _RESULT.finditer(text)}
        again = []
        for n, k in enumerate(todo):
            vals = got.get(n)
            if rc != 0 or vals is None or len(vals) != len(names):
                raise RuntimeError(f"ngspice rc {rc}, no result for point {points[k]} ({workdir}/ngspice.log)")
            m = dict(zip(names, (float(v) for v in vals)))
            bad = [x for x in names if m[x] >= 1e98]
            slew, load = points[k]
            hold_s = (slew / (SLEW_HI - SLEW_LO) + settle) * 1e-9
            want1, want2 = (vdd, 0.0) if positive else (0.0, vdd)
            if bad or not settled(m["f1"], want1, vdd) or not settled(m["f2"], want2, vdd):
                if attempt == tries - 1:
                    raise RuntimeError(
                        f"{row['name']} {pin}->{out} {side} at {points[k]}: " +
                        (f"not measured {bad}" if bad else "") +
                        f" output at the window ends {m['f1']:.3f} / {m['f2']:.3f} V, want {want1} / {want2} V, "
                        f"windows {settle:.1f} ns after the ramp ({workdir}/ngspice.log)")
                again.append(k)
                continue
            # supply energy per window, leakage taken off; source current < 0. The leakage current is the
            # smaller of the two window-end currents: the end of the window in which the measured output
            # rises may still carry its load's charging tail (inv_8 at slow, 0.64 pF: 2.5 uA at the end of a
            # 4 ns window, which taken as leakage removed 0.011 pJ of a 0.033 pJ edge), the other end is
            # quiescent; the two states' leakages differ by pW, i.e. < 1e-5 pJ over a window.
            i_q = min(m["l1"], m["l2"], key=abs)
            e1 = -vdd * (m["e1"] - i_q * hold_s) * 1e12
            e2 = -vdd * (m["e2"] - i_q * hold_s) * 1e12
            # load charging energy (from VDD) belongs to the rising output, not internal power: C * V_end * VDD
            # with the measured output's level at the window end (within SETTLE_TOL of VDD, not exactly VDD)
            for oo, rises1 in toggling_outputs(row, pin, side).items():
                cl = load if oo == out else MIN_LOAD
                v_end = (m["f1"] if rises1 else m["f2"]) if oo == out else vdd
                if rises1:
                    e1 -= cl * vdd * v_end
                else:
                    e2 -= cl * vdd * v_end
            r = dict(slew=slew, load=load, settle=settle,
                     in_rise_cap=-m["q1"] * 1e12 / vdd, in_fall_cap=m["q2"] * 1e12 / vdd)
            d1, d2, s1, s2 = (m[x] * 1e9 for x in ("d1", "d2", "s1", "s2"))
            if positive:
                r.update(cell_rise=d1, rise_transition=s1, rise_power=e1, cell_fall=d2, fall_transition=s2,
                         fall_power=e2)
            else:
                r.update(cell_fall=d1, fall_transition=s1, fall_power=e1, cell_rise=d2, rise_transition=s2,
                         rise_power=e2)
            res[k] = r
        if not again:
            return res
        todo, settle = again, settle * 2
    raise AssertionError("unreachable")


LEAK_RAMP = 1.0                      # ns: supply and inputs ramp up
LEAK_WINDOWS = ((90e3, 100e3), (900e3, 1000e3))   # ns: mean I(VDD) over each; the last one is the leakage
LEAK_STEP = 1000.0                   # ns: .tran step (the steps grow once the circuit is quiet)


def leakage(netlist, corner, row, workdir):
    """Leakage power (pW) per input state: one copy per state in one transient from zero (uic: no DC
    operating point, which does not converge for some pass-transistor cells), supply and inputs
    ramped up, leakage = mean supply current over the last window. Internal nodes of off stacks
    charge by subthreshold current: a window 20 ns after the ramp read 90x the .op leakage of a
    nand2 with A=1, B=0 (at 50 and 100 us: within 0.03 % of the .op value); a full adder state still
    drifts 2 % between 50 and 100 us and is settled by 0.5 ms. Both windows are measured and must
    agree (leak_settled)."""
    subckt, ports = subckt_line(netlist)
    vdd = CORNERS[corner]["vdd"]
    import boolexpr
    states = list(boolexpr.vectors(row["inputs"]))
    up = f"PWL(0 0 {_n(LEAK_RAMP)}n {_n(vdd)})"
    L = header(netlist, corner) + ["VSS vss 0 0", f"VHI vhi 0 {up}"]
    for k, st in enumerate(states):
        L.append(f"VDD{k} vdd{k} 0 {up}")
        m = {"VDD": f"vdd{k}", "VSS": "vss"}
        for p, v in st.items():
            m[p] = "vhi" if v else "vss"
        for o in row["outputs"]:
            m[o] = f"o{k}_{o.lower()}"
            L.append(f"CL{k}_{o.lower()} o{k}_{o.lower()} 0 {_n(MIN_LOAD)}p")
        L.append(f"X{k} {port_map(ports, m, k)} {subckt}")
    L.append(f".tran {_n(LEAK_STEP)}n {_n(LEAK_WINDOWS[-1][1])}n uic")
    L += [f".measure tran lk{w}_{k} AVG i(VDD{k}) FROM={_n(t0)}n TO={_n(t1)}n"
          for k in range(len(states)) for w, (t0, t1) in enumerate(LEAK_WINDOWS)]
    L.append(".end")
    rc, text = run_ngspice("\n".join(L) + "\n", workdir, netlist)
    got = {(int(w), int(k)): -float(v) * vdd * 1e12
           for w, k, v in re.findall(r"^lk(\d+)_(\d+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    last = len(LEAK_WINDOWS) - 1
    if rc != 0 or len(got) != len(states) * len(LEAK_WINDOWS):
        raise RuntimeError(f"leakage: ngspice rc {rc}, {len(got)}/{len(states) * len(LEAK_WINDOWS)} currents ({workdir})")
    for k, st in enumerate(states):
        a, b = got[(last - 1, k)], got[(last, k)]
        if not leak_settled(a, b):
            raise RuntimeError(f"leakage of {row['name']} {st} not settled: {a:.4g} pW then {b:.4g} pW ({workdir})")
    return [(st, got[(last, k)]) for k, st in enumerate(states)]
