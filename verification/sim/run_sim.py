"""Functional transient simulation of each logic cell on its extracted (Magic R+C) netlist.

usage: python3 verification/sim/run_sim.py [cell ...]   (after verification/pex/run_pex.py)
  -> build/verdicts/sim_typ/<cell>.json, build/verdicts/sim_slow/<cell>.json

Corners: typ = mos_tt 1.2 V 25 C, slow = mos_ss 1.08 V 125 C. The inputs walk through all 2^n
vectors in Gray-code order (one input changes per step), each held HOLD seconds, with a 5 fF load
on every output. Each output is sampled just before the end of each vector and compared with the
celltable 'function' (Verilog expression): high >= 0.8*VDD, low <= 0.2*VDD, anything between fails.
The port order is read from the .subckt line of the netlist (Magic's order, not the CDL's).
Long walks (5 inputs: 1025 vectors) are split into runs of SEGMENT vectors that go in parallel;
each later run first replays the WARMUP vectors before its own (see segments()), so each vector
is still reached from the same predecessor as in one long run, and every run is measured.
Tie cells (kind 'tie') have no inputs: their one vector checks the output level (function '1' / '0').

Importable: simulate(cell, corner, function_override=None, netlist=None) -> dict(ok, summary, ...)
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "flow"))
import common as C  # noqa: E402
import signoff as S  # noqa: E402

CORNERS = {k: S.CORNERS[k] for k in S.SIM_CORNERS}   # typ and slow (tech/signoff.py)
HOLD = 2e-9        # each vector held this long
EDGE = 50e-12      # input rise/fall time
SAMPLE = 100e-12   # sample this long before the end of a vector
CLOAD = "5f"
# Time step: .tran TSTEP ... 0 TMAX. ngspice's default largest internal step is TSTEP (5 ps: 400 forced
# steps per hold, most of the CPU of a long walk). TMAX = 20 ps gives the same sampled levels (within
# 3 uV over every vector of every cell and corner, against 5 ps) at about 1/3 of the CPU; the edges keep
# their PWL breakpoints. MINBREAK: without it ngspice aborted some 20 ps runs with "Timestep too small
# ... vss#branch" at a breakpoint (a rounding artifact at t > 100 ns); 1 ps is far below the 50 ps
# between any two PWL corners, so no breakpoint is dropped.
TSTEP, TMAX, MINBREAK = 5e-12, 20e-12, 1e-12
SIMULATED = ("core", "tie")   # kinds with an output: logic cells, and ties (no inputs: one vector, the level)
HIGH, LOW = S.LEVEL_HIGH, S.LEVEL_LOW


def level_ok(v, want, vdd):
    """The one level judge (run_sim.simulate, compressors/bench.py): a logic 1 at >= LEVEL_HIGH * VDD, a 0 at
    <= LEVEL_LOW * VDD (tech/signoff.py), compared in ppm of VDD so that a level exactly at the limit is not
    decided by float rounding (ngspice prints 0.8 VDD at slow as 0.864 V, and 0.864 / 1.08 = 0.7999999999999999)."""
    x = round(v / vdd, 6)
    return x >= HIGH if want else x <= LOW


# --- Verilog expression evaluator: ~ ! & | ^ ~^ ^~ ( ) ?: , identifiers, 0/1, 1'b0/1'b1 ----------
_TOK = re.compile(r"\s*(?:(1'b[01]|[01])|([A-Za-z_][A-Za-z0-9_]*)|(~\^|\^~|[~!&|^()?:]))")


def _tokens(expr):
    pos, out = 0, []
    expr = expr.strip()
    while pos < len(expr):
        m = _TOK.match(expr, pos)
        if not m or m.end() == pos:
            raise ValueError(f"cannot parse {expr!r} at {expr[pos:]!r}")
        num, name, op = m.groups()
        out.append(("num", int(num[-1])) if num else ("name", name) if name else ("op", op))
        pos = m.end()
        while pos < len(expr) and expr[pos].isspace():
            pos += 1
    return out


def evaluate(expr, values):
    """Value (0/1) of a 1-bit Verilog expression; precedence ~ > & > ^ ~^ > | > ?: ."""
    toks = _tokens(expr)
    i = 0

    def peek():
        return toks[i] if i < len(toks) else (None, None)

    def take(op=None):
        nonlocal i
        t = peek()
        if op is not None and t != ("op", op):
            raise ValueError(f"expected {op!r} in {expr!r}, got {t[1]!r}")
        i += 1
        return t

    def unary():
        t = take()
        if t in (("op", "~"), ("op", "!")):
            return 1 - unary()
        if t == ("op", "("):
            v = cond()
            take(")")
            return v
        if t[0] == "num":
            return t[1]
        if t[0] == "name":
            if t[1] not in values:
                raise ValueError(f"unknown input {t[1]!r} in {expr!r}")
            return values[t[1]] & 1
        raise ValueError(f"unexpected {t[1]!r} in {expr!r}")

    def band():
        v = unary()
        while peek() == ("op", "&"):
            take()
            v &= unary()
        return v

    def bxor():
        v = band()
        while peek() in (("op", "^"), ("op", "~^"), ("op", "^~")):
            x = take()[1]
            v = v ^ band() if x == "^" else 1 - (v ^ band())
        return v

    def bor():
        v = bxor()
        while peek() == ("op", "|"):
            take()
            v |= bxor()
        return v

    def cond():
        c = bor()
        if peek() == ("op", "?"):
            take()
            a = cond()
            take(":")
            b = cond()
            return a if c else b
        return c

    v = cond()
    if i != len(toks):
        raise ValueError(f"trailing {toks[i][1]!r} in {expr!r}")
    return v


def gray(n):
    return [k ^ (k >> 1) for k in range(1 << n)]


def euler_circuit(out_edges, start=0):
    """Hierholzer: a closed walk from `start` using every edge once. out_edges: {vertex: [successor, ...]}
    (every vertex with as many edges in as out; consumed, the last successor is taken first)."""
    stack, circuit = [start], []
    while stack:
        u = stack[-1]
        if out_edges[u]:
            stack.append(out_edges[u].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def all_transitions(n):
    """A vector sequence in which every vector follows every vector (each ordered pair once, an
    Euler circuit of the complete digraph with loops), so a node that only keeps its value by
    charge storage from one predecessor is still caught from another."""
    N = 1 << n
    if N == 1:
        return [0]
    return euler_circuit({u: list(range(N)) for u in range(N)})   # outgoing edges not yet used


def default_netlist(cell):
    return os.path.join(C.BUILD, "pex", cell, cell + "_pex.spice")


def subckt_line(path):
    with open(path) as f:
        for line in f:
            w = line.split()
            if w and w[0].lower() == ".subckt":
                return w[1], w[2:]
    raise ValueError(f"no .subckt line in {path}")


def _fmt(t):
    return f"{t * 1e12:.0f}p"


def write_deck(path, netlist, subckt, ports, inputs, outputs, corner, vectors):
    cv = CORNERS[corner]
    vdd = cv["vdd"]
    lines = [f"* functional check, corner {corner}",
             f".lib cornerMOSlv.lib {cv['lib']}",
             f".include {os.path.abspath(netlist)}",
             f".temp {cv['temp']}",
             f"VDD vdd 0 {vdd}", "VSS vss 0 0"]
    node = {"VDD": "vdd", "VSS": "vss"}
    for p in inputs:
        node[p] = "in_" + p.lower()
        bit = inputs.index(p)
        pts = []
        for k, vec in enumerate(vectors):
            v = vdd if (vec >> (len(inputs) - 1 - bit)) & 1 else 0.0   # first input = MSB
            t0 = k * HOLD
            pts.append(f"{_fmt(t0 + (EDGE if k else 0))} {v}")
            pts.append(f"{_fmt(t0 + HOLD)} {v}")
        lines.append(f"V_{p} {node[p]} 0 PWL({' '.join(pts)})")
    for p in outputs:
        node[p] = "out_" + p.lower()
        lines.append(f"CL_{p} {node[p]} 0 {CLOAD}")
    missing = [p for p in ports if p not in node]
    if missing:
        raise ValueError(f"netlist ports {missing} are neither inputs, outputs nor VDD/VSS")
    absent = [p for p in node if p not in ports]
    if absent:
        raise ValueError(f"pins {absent} are not ports of the extracted subckt ({' '.join(ports)})")
    lines.append(f"XDUT {' '.join(node[p] for p in ports)} {subckt}")
    lines.append(f".option minbreak={_fmt(MINBREAK)}")
    lines.append(f".tran {_fmt(TSTEP)} {_fmt(len(vectors) * HOLD)} 0 {_fmt(TMAX)}")
    for k in range(len(vectors)):
        for p in outputs:
            lines.append(f".measure tran v_{p.lower()}_{k} FIND v({node[p]}) AT={_fmt((k + 1) * HOLD - SAMPLE)}")
    lines.append(".end")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


SEGMENT = 128      # vectors per ngspice run (a long walk is split into runs that go in parallel)
WARMUP = 2         # each later run first replays the WARMUP vectors before its own, unmeasured


def segments(n):
    """[(lo, hi)]: the walk's vector indices lo..hi-1 measured by one ngspice run each. A run
    simulates vectors[max(0, lo - WARMUP):hi] and measures only lo..hi-1, so every vector of the walk
    is still reached from its predecessor of the walk (the same ordered pairs, each measured once),
    after the same vector before it; only the first run starts from the DC point of vector 0."""
    k = max(1, -(-(n - 1) // SEGMENT))          # runs of about SEGMENT vectors, of even length
    cut = [round(i * n / k) for i in range(k + 1)]
    return list(zip(cut, cut[1:]))


def run_segment(workdir, netlist, subckt, ports, inputs, outputs, corner, vectors, lo, hi):
    """One ngspice run over vectors[lo:hi] (after the warm-up): ({global index: {output: V}}, rc, s)."""
    os.makedirs(workdir, exist_ok=True)
    shutil.copyfile(C.NGSPICE_INIT, os.path.join(workdir, ".spiceinit"))
    first = max(0, lo - WARMUP)
    write_deck(os.path.join(workdir, "deck.sp"), netlist, subckt, ports, inputs, outputs, corner,
               vectors[first:hi])
    t0 = time.time()
    log = os.path.join(workdir, "ngspice.log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=C.spice_env(), stdout=f,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = open(log, errors="replace").read()
    meas = {}
    for m in re.finditer(r"^\s*v_(\w+)_(\d+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        k = first + int(m.group(2))
        if k >= lo:
            meas.setdefault(k, {})[m.group(1)] = float(m.group(3))
    return meas, rc, time.time() - t0


def simulate(cell, corner, function_override=None, netlist=None, workdir=None, executor=None):
    """Run one corner on one cell. function_override: {output: expr} (or one expr for a
    single-output cell); netlist: another extracted netlist (e.g. a damaged copy); executor: a
    concurrent.futures executor for the segment runs (default: one after the other)."""
    import celltable
    row = celltable.get(cell)
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    func = dict(row["function"])
    if function_override is not None:
        func = function_override if isinstance(function_override, dict) else {o: function_override for o in row["outputs"]}
    inputs, outputs = list(row["inputs"]), list(row["outputs"])
    netlist = netlist or default_netlist(cell)
    res = dict(ok=False, cell=cell, corner=corner, netlist=netlist)
    if not os.path.exists(netlist):
        res["summary"] = f"no extracted netlist {netlist} (run verification/pex/run_pex.py)"
        return res
    if workdir is None:
        if function_override is None and netlist == default_netlist(cell):
            workdir = os.path.join(C.BUILD, "sim", cell, corner)
            if os.path.isdir(workdir):
                shutil.rmtree(workdir)
            os.makedirs(workdir)
        else:   # ad-hoc run (mutation tests): its own folder, safe in parallel
            os.makedirs(os.path.join(C.BUILD, "sim", "_adhoc"), exist_ok=True)
            workdir = tempfile.mkdtemp(prefix=f"{cell}_{corner}_", dir=os.path.join(C.BUILD, "sim", "_adhoc"))
    os.makedirs(workdir, exist_ok=True)
    subckt, ports = subckt_line(netlist)
    vectors = all_transitions(len(inputs))
    segs = segments(len(vectors))
    args = [(os.path.join(workdir, f"seg{j}") if len(segs) > 1 else workdir, netlist, subckt, ports, inputs,
             outputs, corner, vectors, lo, hi) for j, (lo, hi) in enumerate(segs)]
    runs = list((executor.map if executor else map)(lambda a: run_segment(*a), args))
    meas = {k: v for m, _, _ in runs for k, v in m.items()}
    rc = max(abs(r) for _, r, _ in runs)
    res["seconds"] = round(sum(t for _, _, t in runs), 2)
    res["runs"] = len(runs)
    vdd = CORNERS[corner]["vdd"]
    good, bad = 0, []
    worst_high, worst_low = None, None   # lowest level read as 1, highest read as 0
    for k, vec in enumerate(vectors):
        vals = {p: (vec >> (len(inputs) - 1 - i)) & 1 for i, p in enumerate(inputs)}
        vec_ok = True
        for p in outputs:
            want = evaluate(func[p], vals)
            v = meas.get(k, {}).get(p.lower())
            if v is None:
                vec_ok = False
                bad.append(f"{p}@{vals}: not measured")
                continue
            if want:
                worst_high = v if worst_high is None else min(worst_high, v)
            else:
                worst_low = v if worst_low is None else max(worst_low, v)
            if not level_ok(v, want, vdd):
                vec_ok = False
                prev = "".join(str((vectors[k - 1] >> (len(inputs) - 1 - i)) & 1) for i in range(len(inputs))) if k else "DC"
                bad.append(f"{p}={v:.3f}V want {want} at " + "".join(f"{a}{b}" for a, b in vals.items()) + f" (from {prev})")
        good += vec_ok
    n = len(vectors)
    res.update(vectors=n, vectors_ok=good, ngspice_rc=rc, failures=bad, workdir=workdir,
               worst_high=worst_high, worst_low=worst_low, vdd=vdd)
    res["ok"] = rc == 0 and good == n
    lv = lambda v: "-" if v is None else f"{v:.3f}"  # noqa: E731
    res["summary"] = (f"{good}/{n} vectors, worst high {lv(worst_high)} V, worst low {lv(worst_low)} V"
                      f" (VDD {vdd})" + ("" if rc == 0 else f", ngspice exit {rc}")
                      + (f"; {bad[0]}" if bad else ""))
    return res


def main(argv):
    C.need_tool("ngspice")
    C.need_file(C.NGSPICE_INIT, "kit ngspice .spiceinit")
    import celltable
    cells = argv[1:] or [r["name"] for r in celltable.CELLS if r["kind"] in SIMULATED]
    cells = [c for c in cells if celltable.get(c)["kind"] in SIMULATED]
    jobs = [(c, k) for c in cells for k in CORNERS]
    bad = 0
    # cell-corners wait on their segment runs in a second pool of the same size: at most C.jobs()
    # ngspice processes run at once, and a long walk's runs spread over the free workers
    with ThreadPoolExecutor(max_workers=C.jobs()) as runs, ThreadPoolExecutor(max_workers=len(jobs) or 1) as ex:
        futs = {j: ex.submit(simulate, *j, executor=runs) for j in jobs}
        for (c, k), fut in futs.items():
            try:
                r = fut.result()
            except Exception as e:  # noqa: BLE001
                r = dict(ok=False, summary=f"error: {e}")
            info = {x: r[x] for x in ("vectors", "vectors_ok", "worst_high", "worst_low", "vdd", "seconds", "runs", "failures")
                    if x in r}
            C.write_verdict("sim_" + k, c, r["ok"], summary=r["summary"], corner=k, **info)
            bad += not r["ok"]
    print(f"sim: {len(jobs) - bad}/{len(jobs)} cell-corners pass")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
