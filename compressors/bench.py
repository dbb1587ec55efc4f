"""Benchmark of the 4-2 compressors on their extracted netlists -> docs/compressors.md

usage: python3 compressors/bench.py [part ...] [cell ...] [--no-prepare] [--doc-only]     (NT_BUILD as the Makefile)
parts: levels delay power chain (default: all). Results are cached per part in
build/compressors/bench/*.json, so the document can be rewritten from what has run.

Every simulation uses the Magic R+C netlists of build/pex (the cells between two taps, as
verification/pex/run_pex.py writes them), the kit corners of verification/sim/run_sim.py
(typ: mos_tt 1.2 V 25 C, slow: mos_ss 1.08 V 125 C) and ngspice with the kit's .spiceinit (C.NGSPICE_INIT:
also one thread per run).

  levels  every one of the 32 vectors in Gray order (CI is the low bit, so each X1..X4 vector is seen
          with CI = 0 and CI = 1 one after the other), HOLD each, on a netlist extracted with every
          internal net labelled (so its node can be probed): worst high and low level of every internal
          node and output at the slow corner, the output levels against the library thresholds (>= 0.8
          VDD / <= 0.2 VDD) at both corners, and the Cout independence check: at each CI toggle CO
          keeps its logic value and never moves more than 0.1 VDD from it.
  delay   inputs driven by extracted nt_buf_2 cells, every output loaded by an extracted nt_buf_4
          input. Transition set: EVERY single-input change: each of the 5 inputs toggled up and down in each
          of the 16 states of the other four, 160 steps, walked in one transient per cell and corner as a
          closed Eulerian circuit over the 5-cube (toggle_walk: every step changes one input, none repeats).
          Delay of a step = the input's 50 % crossing at the cell pin to the LATEST 50 % crossing of any
          output in that step; worst over the 160 steps, typ and slow, named by the output that crossed last
          and that output's edge, with the step. Per (input, output): the worst delay to that output's own
          last crossing over the steps where it toggles, output rise and fall apart. Changes of several
          inputs at once are not in the set: STA times one input pin to one output pin with the others
          steady (as the Liberty arcs are characterized), so the worst single change over every state of the
          other inputs bounds every arc STA can use; coincident arrivals are the placed design's, not the cell's.
          Not varied: the history before a step (charge left on inner stack nodes moves a step's delay by a
          few %; the doc gives the measured spread of nt_c42cfa_1's worst step).
          A step whose toggling output does not cross 50 %, or ends on the wrong side, is a problem (listed);
          an output crossing 50 % without toggling (a glitch) counts in its step's latest crossing and is counted.
  power   typ corner, 1 MHz: 32 vectors from a 5-bit maximal LFSR (x^5 + x^3 + 1, seed 0b00001, every
          non-zero vector once, then 0) held 1 us each through the nt_buf_2 drivers into the nt_buf_4
          loads; average power = mean VDD current of the compressor alone x VDD.
  chain   8 compressors, CO of stage k -> CI of stage k+1, X inputs of every stage driven; Cin of stage 0
          toggled with the X fixed (every CO must not move), then all X changed (every CO must settle,
          and its settling time must not grow along the chain).
The reference compressor is built of the kit's own cells (sg13g2_stdcell.spice subckts, schematic
netlists, not extracted): FA = 2 x sg13g2_xor2_1 + sg13g2_mux2_1 (S = A^B^CI, CO = (A^B) ? CI : A),
two of them cascaded as nt_c42cfa_1.
"""
import itertools
import json
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
# the bench measures the compressors whether or not they are in the library yet (rows.READY)
os.environ.setdefault("NT_C42_PENDING", "all")
sys.path[:0] = [HERE, os.path.join(ROOT, "flow"), os.path.join(ROOT, "verification", "sim"),
                os.path.join(ROOT, "verification", "pex")]
import common as C  # noqa: E402
import run_sim as RS  # noqa: E402
import celltable  # noqa: E402
import signoff  # noqa: E402   (tech/, on sys.path through common)
import logic  # noqa: E402   compressors/logic.py: the reference papers' titles

CELLS = ["nt_c42cfa_1", "nt_c42xm3_1", "nt_c42x2_1", "nt_c42p48_1", "nt_c42p28_1", "nt_c42p28r_1"]
REF = "kit_c42"
INPUTS = ["X1", "X2", "X3", "X4", "CI"]
OUTPUTS = ["S", "C", "CO"]
HOLD = 2e-9
EDGE = 50e-12
OUT = lambda: os.path.join(C.BUILD, "compressors", "bench")  # noqa: E731
# one line per cell in the tables and the datasheets
TOPOLOGY = {"nt_c42cfa_1": "two cascaded mirror FAs", "nt_c42xm3_1": "XOR/XNOR + MUX, 3 static XOR levels",
            "nt_c42x2_1": "2 XOR levels (6 T pass XOR/XNOR pairs, static XOR2), MUX outputs", "nt_c42p28_1": "28 T pass logic, no inverters",
            "nt_c42p28r_1": "28 T pass logic + restoring output inverters",
            "nt_c42p48_1": "pass logic, no inverters, full swing (10 T pairs, TG muxes)", "kit_c42": "kit cells: 4 xor2_1 + 2 mux2_1 "
            "(schematic, not extracted)"}

KIT_REF_SUBCKT = """.subckt kit_c42 S C CO X1 X2 X3 X4 CI VDD VSS
* FA1(X1, X2, X3) -> s1, CO; FA2(s1, X4, CI) -> S, C; FA = xor2, xor2, mux2 (CO = (A^B) ? CI : A)
XA h1 X1 X2 VDD VSS sg13g2_xor2_1
XB s1 h1 X3 VDD VSS sg13g2_xor2_1
XC CO X1 X3 h1 VDD VSS sg13g2_mux2_1
XD h2 s1 X4 VDD VSS sg13g2_xor2_1
XE S h2 CI VDD VSS sg13g2_xor2_1
XF C s1 CI h2 VDD VSS sg13g2_mux2_1
.ends
"""
KIT_REF_TRANSISTORS = 4 * 10 + 2 * 12     # xor2_1: 10 T, mux2_1: 12 T (kit CDL)
# the design each cell stands for and the count the reference papers quote for it (compressors/logic.py REVIEW,
# section 4, Table 2: its references [19] 64 T, the pass-logic version of the cascaded adders, and [20] 60 T, its own
# 2-XOR-level form 66 T; PASS_LOGIC, section II: 28 T)
PAPER_OF = {"nt_c42cfa_1": ("the review's [19] (cascaded adders, there in pass logic)", 64),
            "nt_c42xm3_1": ("the review's [20] (XOR/XNOR + MUX)", 60),
            "nt_c42x2_1": ("the review's own 2-XOR-level form", 66),
            "nt_c42p28_1": ("the 28 T pass-logic compressor", 28),
            "nt_c42p28r_1": ("the 28 T pass-logic compressor (+ our restoring stages)", 28),
            "nt_c42p48_1": ("the 28 T pass-logic compressor (our full-swing form)", 28)}
# where each count comes from (the CDL headers say the same)
WHY_COUNT = {
    "nt_c42cfa_1": "2 x 28 T mirror adders",
    "nt_c42xm3_1": "4 static XOR2 x 10 T + 2 select inverters + 2 TG muxes x 4 T + 4 restoring/driving inverters",
    "nt_c42x2_1": "2 x 6 T pass XOR/XNOR pairs + a static XOR2 (10 T) and its inverter + CI inverter + 2 NAND2 + 2 NOR2 + "
                  "the X3+X4 inverter + 3 TG muxes x 4 T + 3 output inverters",
    "nt_c42p28_1": "4 x 6 T pass XOR/XNOR pairs + 2 x 2 T pass muxes, no inverter",
    "nt_c42p28r_1": "nt_c42p28_1 + 2 inverters behind each pass mux",
    "nt_c42p48_1": "4 x 10 T XOR/XNOR pairs (6 T pass pair + series nMOS/pMOS stacks) + 2 TG muxes x 4 T, no inverter",
}


def fn(cell):
    if cell == REF:
        return {"S": "X1 ^ X2 ^ X3 ^ X4 ^ CI", "C": "(X1 ^ X2 ^ X3 ^ X4) ? CI : (X1 ^ X2 ^ X3)",
                "CO": "(X1 ^ X2) ? X3 : X1"}
    return celltable.get(cell)["function"]


def value(cell, vec):
    vals = {p: (vec >> (4 - i)) & 1 for i, p in enumerate(INPUTS)}
    return {o: RS.evaluate(e, vals) for o, e in fn(cell).items()}


# ---------------------------------------------------------------------------------------------
def pex_netlist(cell):
    return os.path.join(C.BUILD, "pex", cell, cell + "_pex.spice")


def instance(name, netlist, conn, cell):
    """X line for an extracted netlist (Magic's port order), or for the kit reference."""
    if netlist is None:
        ports = ["S", "C", "CO"] + INPUTS + ["VDD", "VSS"]
        sub = REF
    else:
        sub, ports = RS.subckt_line(netlist)
    nodes = [conn.get(p, f"{name}_{p}") for p in ports]
    return f"X{name} {' '.join(nodes)} {sub}"


# Numerical aids of the retries (power, chain): the pass networks of nt_c42p28_1/p28r (keeper latches fed by
# pass transistors, no restoring stage) have no DC operating point in a chain and make ngspice cut its step
# to the double-precision floor at some input edges of the 32 us power run ("Timestep too small"). A retry
# puts 1 Tohm from every node to ground (rshunt: <= 1.3 pA per node, so < 0.05 nW on the leakage column for
# the ~40 nodes of a compressor), first with the plain run's step, then with a 200 ps largest step. Only a run
# that failed the plain way is retried, and the tables say which numbers come from a retry.
AIDS = [dict(options="rshunt=1e12", tmax=None), dict(options="rshunt=1e12", tmax="200p")]


def ngspice_with_aid(workdir, corner, includes, body, tstop, probes, tstep="5p", tmax=None):
    """ngspice(); after a failed run, once more with each of AIDS in turn. Returns (times, waves, aid used or None)."""
    errors = []
    for k, aid in enumerate([None] + AIDS):
        try:
            if aid is None:
                return ngspice(workdir, corner, includes, body, tstop, probes, tstep, tmax) + (None,)
            ts, w = ngspice(f"{workdir}_aid{k}", corner, includes, body, tstop, probes, tstep, aid["tmax"] or tmax,
                            aid["options"])
            return ts, w, dict(options=aid["options"], tmax=aid["tmax"], first_error=errors[0])
        except RuntimeError as e:
            errors.append(str(e).split(" in /")[0])
    raise RuntimeError(errors[0] + "; with " + "; with ".join(f"{a['options']} {a['tmax'] or ''}: {e}"
                                                           for a, e in zip(AIDS, errors[1:])))


def ngspice(workdir, corner, includes, body, tstop, probes, tstep="5p", tmax=None, options=""):
    """Run a deck, return (times, {probe: values})."""
    if os.path.isdir(workdir):
        shutil.rmtree(workdir)
    os.makedirs(workdir)
    shutil.copyfile(C.NGSPICE_INIT, os.path.join(workdir, ".spiceinit"))
    cv = RS.CORNERS[corner]
    lines = [f"* compressor bench {os.path.basename(workdir)}", f".lib cornerMOSlv.lib {cv['lib']}"]
    lines += [f".include {os.path.abspath(i)}" for i in includes]
    lines += [f".temp {cv['temp']}", f"Vdd vdd 0 {cv['vdd']}", "Vss vss 0 0"] + body
    lines.append(f".option minbreak={RS._fmt(RS.MINBREAK)}" + (" " + options if options else ""))   # as run_sim: no abort at a PWL breakpoint
    lines += [f".tran {tstep} {tstop:.4g}" + (f" 0 {tmax}" if tmax else ""), ".control", "run",
              "wrdata wave.txt " + " ".join(probes), ".endc", ".end"]
    with open(os.path.join(workdir, "deck.sp"), "w") as f:
        f.write("\n".join(lines) + "\n")
    env = C.spice_env()
    with open(os.path.join(workdir, "ngspice.log"), "w") as f:
        rc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=env, stdout=f, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL).returncode
    wave = os.path.join(workdir, "wave.txt")
    if rc != 0 or not os.path.exists(wave):
        import re
        why = re.search(r"(Timestep too small; time = [-+0-9.eE]+)", open(os.path.join(workdir, "ngspice.log"), errors="replace").read())
        raise RuntimeError(f"ngspice failed (exit {rc}{': ' + why.group(1) if why else ''}) in {workdir}")
    ts, vs = [], [[] for _ in probes]
    with open(wave) as f:
        for line in f:
            w = line.split()
            if len(w) < 2 * len(probes):
                continue
            try:
                nums = [float(x) for x in w]
            except ValueError:
                continue
            ts.append(nums[0])
            for i in range(len(probes)):
                vs[i].append(nums[2 * i + 1])
    return ts, dict(zip(probes, vs))


def at(ts, v, t):
    import bisect
    i = bisect.bisect_left(ts, t)
    if i <= 0:
        return v[0]
    if i >= len(ts):
        return v[-1]
    t0, t1 = ts[i - 1], ts[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (t - t0) / (t1 - t0) if t1 > t0 else v[i]


def crossings(ts, v, level, t0, t1):
    out = []
    for i in range(1, len(ts)):
        if ts[i] < t0 or ts[i - 1] > t1:
            continue
        a, b = v[i - 1] - level, v[i] - level
        if a == 0 or a * b < 0:
            tc = ts[i - 1] + (ts[i] - ts[i - 1]) * (-a) / (b - a) if b != a else ts[i - 1]
            if t0 <= tc <= t1:
                out.append(tc)
    return out


def pwl(vectors, bit, vdd, hold, edge=EDGE):
    pts = []
    for k, vec in enumerate(vectors):
        v = vdd if (vec >> bit) & 1 else 0.0
        t0 = k * hold
        pts.append(f"{(t0 + (edge if k else 0)) * 1e12:.0f}p {v}")
        pts.append(f"{(t0 + hold) * 1e12:.0f}p {v}")
    return "PWL(" + " ".join(pts) + ")"


def kit_includes():
    p = os.path.join(OUT(), "kit_c42.sp")
    os.makedirs(OUT(), exist_ok=True)
    with open(p, "w") as f:
        f.write(f".include {C.KIT_SPICE}\n" + KIT_REF_SUBCKT)
    return [p]


def dut_files(cell, netlist=None):
    if cell == REF:
        return None, kit_includes()
    n = netlist or pex_netlist(cell)
    if not os.path.exists(n):
        raise FileNotFoundError(f"{n}: run make pex first")
    return n, [n]


# ---------------------------------------------------------------------------------------------
def labelled_netlist(cell):
    """Magic R+C netlist of the cell between taps with every internal net labelled (probe-able):
    a Metal1 text on the largest Metal1 shape of each net, as the pins are labelled."""
    import klayout.db as db
    import build as B
    import template as T
    d = os.path.join(OUT(), "labelled", cell)
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    layout, infos = B.build_all([cell, "nt_tap"])
    info = infos[cell]
    c = info["cell"]
    row = celltable.get(cell)
    t = layout.layer(*T.LAYERS["Metal1.text"])
    for net, shapes in info["shapes"].items():
        if net in row["inputs"] + row["outputs"] + ["VDD", "VSS"]:
            continue
        m1 = [b for k, b in shapes if k == "Metal1"]
        if m1:
            b = max(m1, key=lambda x: x.area())
            c.shapes(t).insert(db.DText("n" + net.strip("_"), db.DTrans(b.center().x, b.center().y)))
    top = layout.create_cell("ALONE_" + cell)
    tap = layout.cell("nt_tap")
    x = 0.0
    for cc in (tap, c, tap):
        top.insert(db.DCellInstArray(cc.cell_index(), db.DTrans(db.DVector(x, 0))))
        x += cc.dbbox_per_layer(layout.layer(*T.LAYERS["prBoundary"])).width()
    top.flatten(-1, True)
    one = db.Layout()
    one.dbu = layout.dbu
    one.create_cell(top.name).copy_tree(top)
    flat = os.path.join(d, top.name + "_flat.gds")
    one.write(flat)
    env = dict(os.environ, TOP=top.name, GDS=flat, OUT=cell)
    C.run(["magic", "-dnull", "-noconsole", "-rcfile", C.MAGICRC, os.path.join(ROOT, "verification", "pex",
                                                                               "ext_pex.tcl")],
          os.path.join(d, "magic.log"), cwd=d, env=env)
    rc = os.path.join(d, cell + "_rc.spice")
    if not os.path.exists(rc):
        rc = os.path.join(d, cell + "_c.spice")
    return rc


def co_at_ci_toggle(before, after, seg, vdd):
    """The one Cout-independence judge (levels and chain): at a CI toggle CO keeps its logic value (before
    and after the toggle on the same side of VDD/2) and never moves more than signoff.COUT_EXCURSION * VDD
    from its value before the toggle (compared in ppm of VDD). seg: CO's samples over the toggle's step.
    Returns (ok, excursion in V, why or None)."""
    dev = max(abs(v - before) for v in seg) if seg else 0.0
    if (before > vdd / 2) != (after > vdd / 2):
        return False, dev, "CO flips its logic value"
    if round(dev / vdd, 6) > signoff.COUT_EXCURSION:
        return False, dev, f"excursion over {signoff.COUT_EXCURSION:g} VDD"
    return True, dev, None


def gray_vectors():
    return [k ^ (k >> 1) for k in range(32)]


def levels(cell, corner, netlist=None, labelled=True):
    """labelled=False: the given (or build/pex) netlist as it is, outputs and CO only (no internal probes)."""
    """Gray walk over the 32 vectors: output check, internal levels, Cout independence of CI."""
    if cell == REF:
        net, inc = dut_files(cell)
        internal = []
    else:
        lab = os.path.join(OUT(), "labelled", cell, cell + "_rc.spice")
        net = netlist or ((lab if os.path.exists(lab) else labelled_netlist(cell)) if labelled else pex_netlist(cell))
        inc = [net]
        import re
        text = open(net).read() if labelled else ""
        # labelled internal nets (n<name>), probed inside the instance as xdut.<name>
        internal = sorted(set(re.findall(r"\b(n[a-z][a-z0-9]*)\b", text)) - {"nt"})
    vdd = RS.CORNERS[corner]["vdd"]
    vecs = gray_vectors()
    conn = {"VDD": "vdd", "VSS": "vss"}
    body = []
    for i, p in enumerate(INPUTS):
        conn[p] = "in_" + p.lower()
        body.append(f"V{p} in_{p.lower()} 0 {pwl(vecs, 4 - i, vdd, HOLD)}")
    for p in OUTPUTS:
        conn[p] = "out_" + p.lower()
        body.append(f"CL{p} out_{p.lower()} 0 5f")
    for p in internal:
        conn[p] = "xdut." + p.lower()
    body.append(instance("DUT", net, conn, cell))
    probes = [f"v({conn[p]})" for p in OUTPUTS + internal]
    wd = os.path.join(OUT(), "levels", f"{cell}_{corner}")
    ts, w = ngspice(wd, corner, inc, body, len(vecs) * HOLD, probes)
    res = dict(cell=cell, corner=corner, vdd=vdd, nodes={}, fails=[], indep_fails=[])
    for p in OUTPUTS + internal:
        v = w[f"v({conn[p]})"]
        hi = lo = None
        samples = [at(ts, v, (k + 1) * HOLD - 100e-12) for k in range(len(vecs))]
        logic = [s > vdd / 2 for s in samples]
        for s, l in zip(samples, logic):
            if l:
                hi = s if hi is None else min(hi, s)
            else:
                lo = s if lo is None else max(lo, s)
        swing = (hi is None or RS.level_ok(hi, 1, vdd)) and (lo is None or RS.level_ok(lo, 0, vdd))
        res["nodes"][p] = dict(worst_high=hi, worst_low=lo, full_swing=swing, output=p in OUTPUTS)
        if p in OUTPUTS:
            for k, vec in enumerate(vecs):
                want = value(cell, vec)[p]
                s = samples[k]
                if not RS.level_ok(s, want, vdd):
                    res["fails"].append(f"{p}={s:.3f} V want {want} at vector {vec:05b}")
    # Cout independence: at each CI toggle (odd Gray steps) CO keeps its value, no excursion > 0.1 VDD
    co = w[f"v({conn['CO']})"]
    worst_dev = 0.0
    for k in range(1, len(vecs)):
        if (vecs[k] ^ vecs[k - 1]) != 1:
            continue
        before = at(ts, co, k * HOLD - 100e-12)
        after = at(ts, co, (k + 1) * HOLD - 100e-12)
        seg = [v for t, v in zip(ts, co) if k * HOLD <= t <= (k + 1) * HOLD]
        ok, dev, why = co_at_ci_toggle(before, after, seg, vdd)
        worst_dev = max(worst_dev, dev)
        if not ok:
            res["indep_fails"].append(f"CI toggle at step {k} ({vecs[k - 1]:05b}->{vecs[k]:05b}): CO {before:.3f} -> "
                                      f"{after:.3f} V, excursion {dev:.3f} V: {why}")
    res["co_worst_excursion_at_ci_toggle"] = worst_dev
    res["functional_ok"] = not res["fails"]
    res["cout_independent"] = not res["indep_fails"]
    return res


# ---------------------------------------------------------------------------------------------
def toggle_walk():
    """Every single-input change once, as one walk: the 160 directed edges of the 5-cube (5 inputs x 16 states
    of the other four x up and down) in a closed Eulerian circuit from 00000 back to 00000 (Hierholzer; at each
    vector the unused edges are taken in input order X1..CI, so the walk is fixed). 161 vectors, X1 the high bit;
    step k (vectors k-1 -> k) toggles exactly one input, and no (input, state of the others, direction) repeats."""
    return RS.euler_circuit({v: [v ^ (1 << (4 - i)) for i in range(len(INPUTS))][::-1] for v in range(32)})  # X1 first


def edges(ts, v, level, t0, t1):
    """[(time, 'rise' | 'fall')] of every crossing of `level` in [t0, t1]."""
    return [(t, "rise" if at(ts, v, t + 1e-12) > level else "fall") for t in crossings(ts, v, level, t0, t1)]



def driven_body(cell, net, vecs, vdd, hold, prefix="", loads=True):
    """Sources -> nt_buf_2 -> DUT inputs; DUT outputs -> nt_buf_4 inputs."""
    b2, b4 = pex_netlist("nt_buf_2"), pex_netlist("nt_buf_4")
    conn = {"VDD": "vdd", "VSS": "vss"}
    body = []
    for i, p in enumerate(INPUTS):
        src, pin = f"src_{p.lower()}", f"in_{p.lower()}"
        conn[p] = pin
        body.append(f"V{p} {src} 0 {pwl(vecs, 4 - i, vdd, hold)}")
        body.append(instance(f"B{p}", b2, {"A": src, "X": pin, "VDD": "vdd", "VSS": "vss"}, "nt_buf_2"))
    for p in OUTPUTS:
        conn[p] = "out_" + p.lower()
        if loads:
            body.append(instance(f"L{p}", b4, {"A": conn[p], "X": f"ld_{p.lower()}", "VDD": "vdd", "VSS": "vss"},
                                 "nt_buf_4"))
    return conn, body, [b2, b4]


def delay(cell, corner):
    """Every single-input change (toggle_walk) through the nt_buf_2 drivers into the nt_buf_4 loads. Per step:
    the input's first 50 % crossing at the cell pin to the last 50 % crossing of any output; the step's path is
    named by the output that crossed last and that output's edge. Per (input, output): the worst delay to that
    output's own last crossing over the steps where it toggles, output rising and falling apart."""
    net, inc = dut_files(cell)
    vdd = RS.CORNERS[corner]["vdd"]
    hold = 3e-9
    vecs = toggle_walk()
    conn, body, extra = driven_body(cell, net, vecs, vdd, hold)
    body.append(instance("DUT", net, conn, cell))
    probes = [f"v({conn[p]})" for p in INPUTS + OUTPUTS]
    wd = os.path.join(OUT(), "delay", f"{cell}_{corner}")
    ts, w = ngspice(wd, corner, extra + inc, body, len(vecs) * hold, probes)
    res = dict(cell=cell, corner=corner, transitions=len(vecs) - 1, paths={}, worst=None, problems=[], glitches=[],
               steps=[])
    for k in range(1, len(vecs)):
        a, b = vecs[k - 1], vecs[k]
        p = INPUTS[4 - ((a ^ b).bit_length() - 1)]     # the one input that changes
        step = f"{a:05b}->{b:05b}"
        t0, t1 = k * hold, (k + 1) * hold
        ci = crossings(ts, w[f"v({conn[p]})"], vdd / 2, t0, t1)
        want = {q: (value(cell, a)[q], value(cell, b)[q]) for q in OUTPUTS}
        outs = {q: edges(ts, w[f"v({conn[q]})"], vdd / 2, t0, t1) for q in OUTPUTS}
        for q in OUTPUTS:
            end = at(ts, w[f"v({conn[q]})"], t1 - 100e-12) > vdd / 2
            if end != bool(want[q][1]):
                res["problems"].append(f"{step}: {q} not at {want[q][1]} at the end of the step")
            elif want[q][0] != want[q][1] and not outs[q]:
                res["problems"].append(f"{step}: {q} toggles without a 50 % crossing")
            elif want[q][0] == want[q][1] and outs[q]:
                res["glitches"].append(f"{step}: {q} crosses 50 % {len(outs[q])} times without toggling")
        if not ci:
            res["problems"].append(f"{step}: {p} at the cell pin without a 50 % crossing")
            continue
        last = [(t, q, e) for q in OUTPUTS for t, e in outs[q][-1:]]
        if not last:
            continue
        t, q, e = max(last)
        dl = t - ci[0]
        res["steps"].append([step, p, q, e, dl])
        if res["worst"] is None or dl > res["worst"][0]:
            res["worst"] = [dl, f"{p}->{q}", e, step]
        for q in OUTPUTS:
            if want[q][0] != want[q][1] and outs[q]:
                t, e = outs[q][-1]
                d = res["paths"].setdefault(f"{p}->{q}", {})
                d[e] = max(d.get(e, 0.0), t - ci[0])
    order = {f"{p}->{q}": (i, j) for i, p in enumerate(INPUTS) for j, q in enumerate(OUTPUTS)}
    res["paths"] = dict(sorted(res["paths"].items(), key=lambda kv: order[kv[0]]))
    return res


def lfsr32():
    s, out = 1, []
    for _ in range(31):
        out.append(s)
        s = ((s << 1) | (((s >> 4) ^ (s >> 2)) & 1)) & 31
    return out + [0]


def power(cell, corner="typ"):
    net, inc = dut_files(cell)
    vdd = RS.CORNERS[corner]["vdd"]
    period = 1e-6
    vecs = lfsr32()
    conn, body, extra = driven_body(cell, net, vecs, vdd, period)
    conn = dict(conn, VDD="vdd_dut")
    body.append("Vmeas vdd vdd_dut 0")
    body.append(instance("DUT", net, conn, cell))
    wd = os.path.join(OUT(), "power", f"{cell}_{corner}")
    ts, w, aid = ngspice_with_aid(wd, corner, extra + inc, body, len(vecs) * period, ["i(Vmeas)"], tstep="20p",
                                  tmax="2n")
    i = w["i(Vmeas)"]

    def mean(t0, t1):
        """Charge-averaged current over [t0, t1] (trapezoids: the trapezoidal rule's +-alternating ringing
        of a source current at 2 ns steps cancels, where a plain mean of the samples does not)."""
        q = sum((ts[k] - ts[k - 1]) * (i[k] + i[k - 1]) / 2 for k in range(1, len(ts)) if t0 <= ts[k - 1] and ts[k] <= t1)
        return q / (t1 - t0)
    avg = mean(ts[0], ts[-1])
    # leakage: over the second half of the last vector (everything settled)
    leak = mean(ts[-1] - period / 2, ts[-1])
    return dict(cell=cell, corner=corner, vectors=len(vecs), period=period, vdd=vdd, aid=aid,
                avg_power_w=abs(avg) * vdd, leak_w=abs(leak) * vdd,
                sequence=[f"{v:05b}" for v in vecs])


def chain(cell, corner="typ", n=8, netlist=None):
    net, inc = dut_files(cell, netlist)
    vdd = RS.CORNERS[corner]["vdd"]
    hold = 4e-9
    import random
    rnd = random.Random(42)
    xa = [rnd.randrange(16) for _ in range(n)]
    xb = [rnd.randrange(16) for _ in range(n)]
    # steps: 0 X=xa CI0=0 | 1 CI0=1 | 2 CI0=0 | 3 X=xb | 4 CI0=1 | 5 CI0=0
    steps = [(xa, 0), (xa, 1), (xa, 0), (xb, 0), (xb, 1), (xb, 0)]
    body = []
    for k in range(n):
        for i, p in enumerate(INPUTS[:4]):
            pts = []
            for s, (xs, _) in enumerate(steps):
                v = vdd if (xs[k] >> (3 - i)) & 1 else 0.0
                pts.append(f"{(s * hold + (EDGE if s else 0)) * 1e12:.0f}p {v}")
                pts.append(f"{(s + 1) * hold * 1e12:.0f}p {v}")
            body.append(f"V{p}_{k} x{k}_{p.lower()} 0 PWL({' '.join(pts)})")
    pts = []
    for s, (_, c0) in enumerate(steps):
        v = vdd if c0 else 0.0
        pts.append(f"{(s * hold + (EDGE if s else 0)) * 1e12:.0f}p {v}")
        pts.append(f"{(s + 1) * hold * 1e12:.0f}p {v}")
    body.append(f"VCI0 ci0 0 PWL({' '.join(pts)})")
    for k in range(n):
        conn = {"VDD": "vdd", "VSS": "vss", "CI": f"ci{k}", "CO": f"ci{k + 1}", "S": f"s{k}", "C": f"c{k}"}
        conn.update({p: f"x{k}_{p.lower()}" for p in INPUTS[:4]})
        body.append(instance(f"U{k}", net, conn, cell))
        body += [f"CLs{k} s{k} 0 5f", f"CLc{k} c{k} 0 5f"]
    body.append(f"CLco ci{n} 0 5f")
    probes = [f"v(ci{k + 1})" for k in range(n)]
    wd = os.path.join(OUT(), "chain", f"{cell}_{corner}")
    ts, w, aid = ngspice_with_aid(wd, corner, inc, body, len(steps) * hold, probes)
    res = dict(cell=cell, corner=corner, n=n, stages=[], ok=True, xa=xa, xb=xb, aid=aid)
    for k in range(n):
        v = w[f"v(ci{k + 1})"]
        want_a = value(cell, xa[k] << 1)["CO"]
        want_b = value(cell, xb[k] << 1)["CO"]
        st = dict(stage=k, co_a=at(ts, v, 3 * hold - 100e-12), co_b=at(ts, v, 6 * hold - 100e-12), want_a=want_a,
                  want_b=want_b)
        # CI toggles at steps 1, 2, 4, 5: CO must not move (excursion from its value before the toggle)
        dev, still = 0.0, True
        for s in (1, 2, 4, 5):
            before, after = at(ts, v, s * hold - 100e-12), at(ts, v, (s + 1) * hold - 100e-12)
            seg = [x for t, x in zip(ts, v) if s * hold <= t <= (s + 1) * hold]
            ok, d, _ = co_at_ci_toggle(before, after, seg, vdd)
            dev, still = max(dev, d), still and ok
        st["excursion_at_cin_toggles"] = dev
        # settling after the X change at step 3: last time CO is outside 10 % of its final value
        fin = st["co_b"]
        seg = [(t, x) for t, x in zip(ts, v) if 3 * hold <= t <= 4 * hold]
        late = [t for t, x in seg if abs(x - fin) > 0.1 * vdd]
        st["settle_s"] = (max(late) - 3 * hold) if late else 0.0
        ok = (st["co_a"] > vdd / 2) == bool(want_a) and (st["co_b"] > vdd / 2) == bool(want_b) and still
        st["ok"] = ok
        res["ok"] &= ok
        res["stages"].append(st)
    return res


# ---------------------------------------------------------------------------------------------
def cell_area(cell):
    import klayout.db as db
    import build as B
    import template as T
    if cell == REF:
        import compare_kit as K
        a = K.kit_areas()
        return round(sum(a[c][0] * a[c][1] for c in ["sg13g2_xor2_1"] * 4 + ["sg13g2_mux2_1"] * 2), 3)   # (w, h)
    layout, infos = B.build_all([cell])
    return round(infos[cell]["width"] * T.ROW_HEIGHT, 3)


def transistors(cell):
    if cell == REF:
        return KIT_REF_TRANSISTORS
    return C.cdl_transistors(os.path.join(C.CDL_DIR, cell + ".cdl"))


def run_parts(parts, cells):
    os.makedirs(OUT(), exist_ok=True)
    if "levels" in parts:
        for c in cells:
            if c != REF:
                labelled_netlist(c)     # once, before the corners run in parallel
    jobs = []
    for c in cells:
        if "levels" in parts:
            jobs += [("levels", c, "slow"), ("levels", c, "typ")]
        if "delay" in parts:
            jobs += [("delay", c, "typ"), ("delay", c, "slow")]
        if "power" in parts:
            jobs.append(("power", c, "typ"))
        if "chain" in parts:
            jobs.append(("chain", c, "typ"))
    fns = {"levels": levels, "delay": delay, "power": power, "chain": chain}

    def one(job):
        part, c, k = job
        t0 = time.time()
        try:
            r = fns[part](c, k)
        except Exception as e:  # noqa: BLE001
            r = dict(cell=c, corner=k, error=str(e))
        r["seconds"] = round(time.time() - t0, 1)
        with open(os.path.join(OUT(), f"{part}_{c}_{k}.json"), "w") as f:
            json.dump(r, f, indent=1)
        print(f"bench {part:6s} {c:14s} {k:4s} {r['seconds']:7.1f} s {'error: ' + r['error'] if 'error' in r else ''}",
              flush=True)
        return r

    with ThreadPoolExecutor(max_workers=C.jobs()) as ex:
        list(ex.map(one, jobs))


def load(part, c, k):
    p = os.path.join(OUT(), f"{part}_{c}_{k}.json")
    if not os.path.exists(p):
        return None
    with open(p) as f:
        return json.load(f)


def ps(x):
    return "-" if x is None else f"{x * 1e12:.0f}"


def delay_text(r):
    """Worst delay of a delay run: 'ps (input->output that crossed last, its edge; step; problems)'."""
    if r is None:
        return "not run"
    if "error" in r:
        return "error"
    if not r["worst"]:
        return "-"
    x = r["worst"]
    n = len(r["problems"])
    a, b = (int(v, 2) for v in x[3].split("->"))
    q = x[1].split("->")[1]
    glitch = f", a glitch: {q} does not toggle" if value(r["cell"], a)[q] == value(r["cell"], b)[q] else ""
    return f"{x[0] * 1e12:.0f} ({x[1]} {x[2]}{glitch}; {x[3]}{f'; {n} steps with a problem' if n else ''})"


def level_text(d):
    """'worst high / worst low' of one node of a levels run, V."""
    f = lambda x: "-" if x is None else f"{x:.3f}"  # noqa: E731
    return f"{f(d['worst_high'])} / {f(d['worst_low'])}" + ("" if d["full_swing"] else " (not full swing)")


def aid_mark(r):
    """Table mark of a number from a retry with one of AIDS (see ngspice_with_aid)."""
    a = r.get("aid")
    if not a:
        return ""
    step = f", {a['tmax']} step" if a.get("tmax") else ""
    return f" (retry {a['options']}{step}; plain run: {a['first_error'].replace('ngspice failed ', '')})"


def full_swing(r):
    """Outputs of a levels run within the library thresholds (>= 0.8 VDD / <= 0.2 VDD); None if not run."""
    if not r or "error" in r:
        return None
    return all(d["full_swing"] for d in r["nodes"].values() if d["output"])


def summary_table(cells):
    """One row per cell: topology, transistors, area, delay typ/slow, 1 MHz power, worst internal levels
    at slow, output full-swing flag and library status (READY or why not)."""
    import rows
    L = ["| cell | topology | T (CDL) | area um^2 | delay typ ps | delay slow ps | power 1 MHz uW | worst internal "
         f"high / low at slow, V (VDD {RS.CORNERS['slow']['vdd']:g}) | outputs full swing (typ / slow) | in the library |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for c in cells:
        dt, ds, pw = load("delay", c, "typ"), load("delay", c, "slow"), load("power", c, "typ")
        lt, lsw = load("levels", c, "typ"), load("levels", c, "slow")
        d = lambda r: "-" if not r or "error" in r or not r["worst"] else f"{r['worst'][0] * 1e12:.0f}"  # noqa: E731
        p = "-" if not pw or "error" in pw else f"{pw['avg_power_w'] * 1e6:.3g}" + (" (retry, see Power)" if pw.get("aid") else "")
        inner = "-"
        if lsw and "error" not in lsw:
            hs = [v["worst_high"] for n, v in lsw["nodes"].items() if not v["output"] and v["worst_high"] is not None]
            ls = [v["worst_low"] for n, v in lsw["nodes"].items() if not v["output"] and v["worst_low"] is not None]
            inner = f"{min(hs):.2f} / {max(ls):.2f}" if hs and ls else "-"
        fs = " / ".join("-" if x is None else ("yes" if x else "**NO (flagged)**") for x in (full_swing(lt), full_swing(lsw)))
        lib = "kit reference" if c == REF else ("yes" if c in rows.READY_NAMES else "green, joins with its Liberty" if c in rows.GREEN_NAMES else "pending (see its row)")
        L.append(f"| {c} | {TOPOLOGY[c]} | {transistors(c)} | {cell_area(c):.2f} | {d(dt)} | {d(ds)} | {p} | {inner} | {fs} | "
                 f"{lib} |")
    return L


def ranking(cells):
    """Our order by typ delay and by power beside the published ranking (logic.REVIEW, section 4)."""
    def order(part, key):
        got = [(key(r), c) for c in cells for r in [load(part, c, "typ")] if r and "error" not in r and key(r) is not None]
        return " < ".join(f"{c} ({v:.3g})" for v, c in sorted(got)) or "not run"
    return ("Ranking here, typ corner: delay (ps) " + order("delay", lambda r: r["worst"] and r["worst"][0] * 1e12) +
            "; power (uW) " + order("power", lambda r: r["avg_power_w"] * 1e6) + ". The published figures (compared, "
            f"not required; *{logic.REVIEW}*, section 4, Figs. 12 and 13, Table 2; bracketed numbers are its references): "
            "delay 2-XOR < [21] < [22] < [20] < [19], power lowest for [20] (the XOR/XNOR + MUX form, "
            "our nt_c42xm3_1 reading; [19] is the cascaded adders in pass logic, our nt_c42cfa_1 is them in static CMOS; "
            "2-XOR is nt_c42x2_1; [21], [22] not built).")


def write_doc(cells, path, prov):
    """docs/compressors.md; prov: the run's provenance line (common.provenance)."""
    L = ["# 4-2 compressors: benchmark", "", prov, "",
         "Generated by `python3 compressors/bench.py` (`make compressors`) from the extracted (Magic R+C) netlists; "
         "method in the script's docstring, summarised with each table. Cells: compressors/rows.py, recipes: "
         "compressors/recipes.py, hand CDL: cdl/nt_c42*.cdl, logic: compressors/logic.py.", "",
         "## Summary", ""]
    L += summary_table(cells)
    L += ["", ranking(cells)]
    L += ["", "## Size", "",
          "| cell | topology | transistors (CDL) | area um^2 |", "|---|---|---|---|"]
    for c in cells:
        L.append(f"| {c} | {TOPOLOGY[c]} | {transistors(c)} | {cell_area(c):.2f} |")
    L += ["", f"Transistor counts beside the published figures (compared, not pass marks; *{logic.REVIEW}*, 'the "
          f"review' below, section 4, Table 2, and *{logic.PASS_LOGIC}*, section II): " +
          "; ".join(f"{c}: {transistors(c)} T against {PAPER_OF[c][1]} T of {PAPER_OF[c][0]}" for c in CELLS) +
          ". (The same table also quotes 68 T for [21] and 70 T for [22], designs we did not build.) Our counts, read from "
          "the hand CDL, follow from restoring and buffering: " +
          "; ".join(f"{c}: {WHY_COUNT[c]}" for c in CELLS) + ".", ""]
    # levels / functional
    L += ["## Output levels, internal levels (slow corner) and Cout independence", "",
          "Gray walk over all 32 vectors (HOLD 2 ns, 5 fF on each output), netlist extracted with every internal net "
          "labelled. Output check: >= 0.8 VDD high, <= 0.2 VDD low, as the library check. Cout independence: at each "
          "of the 16 CI toggles CO keeps its value and moves less than 0.1 VDD. This is not the library's exhaustive "
          "check (every vector after every other, verification/sim/run_sim.py); see the verdicts for that.", "",
          "| cell | outputs typ | outputs slow | CO excursion at CI toggles (typ / slow) | not full swing at slow "
          f"(node: worst high / worst low, V; VDD {RS.CORNERS['slow']['vdd']:g}) |", "|---|---|---|---|---|"]
    for c in cells:
        t, s = load("levels", c, "typ"), load("levels", c, "slow")

        def fo(r):
            if r is None:
                return "not run"
            if "error" in r:
                return "error"
            return "pass" if r["functional_ok"] else f"**FAIL** ({len(r['fails'])}: {r['fails'][0]})"

        def ex(r):
            if r is None or "error" in r:
                return "-"
            return f"{r['co_worst_excursion_at_ci_toggle'] * 1000:.0f} mV" + ("" if r["cout_independent"] else " **FAIL**")
        weak = "-"
        if s and "error" not in s:
            bad = [(n, d) for n, d in s["nodes"].items() if not d["full_swing"]]
            weak = ", ".join(f"{'**' + n + '**' if d['output'] else n}: "
                             f"{'-' if d['worst_high'] is None else format(d['worst_high'], '.2f')} / "
                             f"{'-' if d['worst_low'] is None else format(d['worst_low'], '.2f')}" for n, d in bad) or "none"
        L.append(f"| {c} | {fo(t)} | {fo(s)} | {ex(t)} / {ex(s)} | {weak} |")
    L += ["", "Every node, slow corner (worst high = lowest level read as 1, worst low = highest level read as 0):", ""]
    for c in cells:
        s = load("levels", c, "slow")
        if not s or "error" in s:
            continue
        items = []
        for n, d in s["nodes"].items():
            hi = "-" if d["worst_high"] is None else f"{d['worst_high']:.3f}"
            lo = "-" if d["worst_low"] is None else f"{d['worst_low']:.3f}"
            items.append(f"{n} {hi}/{lo}{'' if d['full_swing'] else ' (not full swing)'}")
        L.append(f"- {c}: " + "; ".join(items))
    # delay
    L += ["", "## Delay", "",
          "Inputs driven through extracted nt_buf_2, outputs loaded by extracted nt_buf_4 inputs. Transition set: "
          "every single-input change, i.e. each of the 5 inputs toggled up and down in each of the 16 states of the "
          "other four: 160 steps, walked in one transient per cell and corner as a closed circuit over the 32 vectors "
          "in which every step changes one input and no step repeats (bench.toggle_walk), 3 ns each. Delay of a step: "
          "the input's 50 % crossing at the cell pin to the LATEST 50 % crossing of any output in that step. Worst over "
          "the 160 steps; its path is named by the output that actually crossed last and that output's edge "
          "(`input->output edge`), then the step (X1 X2 X3 X4 CI before -> after). An output that crosses 50 % "
          "in a step without changing its value (a glitch, counted in the last column) counts in that step's latest "
          "crossing as any other; where one decides the worst, the path says so.", "",
          "Why the set holds the worst: a path through the compressor, as STA times it, is one input pin to one "
          "output pin with the other inputs steady (the Liberty's arcs are characterized so, one input switching, "
          "the others held), and its delay depends on the state of those other inputs. The set takes every input in "
          "every state of the others, both directions, so the worst over it is the worst of every such arc at this "
          "drive and load, not the arc of one chosen vector, for the history the walk gives each step: a step's delay "
          "also moves with the vectors before it (charge left on the inner nodes of series stacks), by a few %: "
          "nt_c42cfa_1's worst step took 559.6 to 575.0 ps typ over the 32 vectors held before its 'before' vector "
          "(measured once with verification/libcheck/compressor_figures.py's deck), and the set does not vary that. "
          "Changes of several inputs at once are not in the set: "
          "STA never times them (it takes the latest-arriving input's arc, one input at a time), their delay has no "
          "single input to start from, and what they add is coincidence of arrival times, which the placed design "
          "decides, not the cell.", "",
          "| cell | steps | worst typ, ps (path; step) | worst slow, ps (path; step) | output crossing 50 % without "
          "toggling, steps typ / slow |", "|---|---|---|---|---|"]
    for c in cells:
        t, s = load("delay", c, "typ"), load("delay", c, "slow")
        n = (t or s or {}).get("transitions", "-")
        g = " / ".join("-" if not r or "error" in r else str(len(r.get("glitches", []))) for r in (t, s))
        L.append(f"| {c} | {n} | {delay_text(t)} | {delay_text(s)} | {g} |")
    for c in cells:
        for k in ("typ", "slow"):
            r = load("delay", c, k)
            if r and "error" not in r and r["problems"]:
                L += ["", f"{c} {k}: {len(r['problems'])} steps with a problem, first: {r['problems'][0]}."]
    L += ["", "Per path (input->output): the worst delay to that output's own last 50 % crossing over the steps "
          "where it toggles, output rise / fall at typ (slow in brackets), ps; '-': no such step measured:", ""]
    for c in cells:
        t, s = load("delay", c, "typ"), load("delay", c, "slow")
        if not t or "error" in t:
            continue
        sp = (s or {}).get("paths", {})
        rf = lambda d: f"{ps((d or {}).get('rise'))}/{ps((d or {}).get('fall'))}"  # noqa: E731
        L.append(f"- {c}: " + ", ".join(f"{k} {rf(v)} (slow {rf(sp.get(k))})" for k, v in t["paths"].items()))
    # power
    L += ["", "## Average power at 1 MHz (typ)", "",
          "32 vectors of a 5-bit maximal LFSR (x^5 + x^3 + 1, seed 00001, then 00000), 1 us each, through the "
          "nt_buf_2 drivers into the nt_buf_4 loads; the compressor's own VDD current only. A run ngspice aborts is "
          "retried with 1 Tohm from every node to ground, then also with a 200 ps largest step (marked; bench.AIDS).", ""]
    seq = next((p["sequence"] for c in cells for p in [load("power", c, "typ")] if p and "sequence" in p), None)
    if seq:
        L += ["The sequence (X1 X2 X3 X4 CI, X1 the high bit; the state shifts up one bit and takes bit 4 xor bit 2 as "
              "its new low bit): " + " ".join(seq) + ".", ""]
    L += ["| cell | average power uW | leakage (last vector) nW |", "|---|---|---|"]
    for c in cells:
        p = load("power", c, "typ")
        if p is None or "error" in p:
            L.append(f"| {c} | {'not run' if p is None else 'error: ' + p['error'].split(' in /')[0]} | - |")
        else:
            L.append(f"| {c} | {p['avg_power_w'] * 1e6:.4g}{aid_mark(p)} | {p['leak_w'] * 1e9:.2f} |")
    # chain
    L += ["", "## Chain of 8 (CO -> CI of the next), typ", "",
          "X inputs of every stage fixed, CI of stage 0 toggled twice; then every X changed and CI toggled again. Each "
          "CO must have the right value, must not move more than 0.1 VDD at any CI toggle, and settles after the X "
          "change in a time that does not grow along the chain.", "",
          "| cell | all stages right, CO still at CI toggles | worst CO excursion at CI toggles | CO settling after X "
          "change, stage 0..7 (ps) |", "|---|---|---|---|"]
    for c in cells:
        r = load("chain", c, "typ")
        if r is None or "error" in r:
            L.append(f"| {c} | {'not run' if r is None else 'error'} | - | - |")
            continue
        L.append(f"| {c} | {'yes' if r['ok'] else '**NO**'}{aid_mark(r)} | "
                 f"{max(s['excursion_at_cin_toggles'] for s in r['stages']) * 1000:.0f} mV | "
                 + " ".join(f"{s['settle_s'] * 1e12:.0f}" for s in r["stages"]) + " |")
    L.append("")
    with open(path, "w") as f:
        f.write("\n".join(L))


def prepare(cells):
    """GDS, placements and Magic R+C netlists (build/pex) of the compressors and of nt_buf_2/nt_buf_4,
    made here so the bench always measures the current layouts (the library's `make pex` covers only
    the rows in the library, rows.READY)."""
    d = os.path.join(OUT(), "gds")
    names = [c for c in cells if c != REF] + ["nt_buf_2", "nt_buf_4", "nt_inv_1", "nt_tap"]
    env = dict(os.environ)
    for cmd in (["cells/build.py", d] + names,
                ["verification/drc/arrays.py", os.path.join(d, "nibbletree.gds"), os.path.join(d, "arrays.gds")]
                + [n for n in names if n != "nt_tap"],
                ["verification/pex/run_pex.py", os.path.join(d, "arrays.gds")] + [n for n in names if n != "nt_tap"]):
        r = subprocess.run([sys.executable] + cmd, cwd=ROOT, env=env, capture_output=True, text=True)
        if r.returncode != 0:
            raise SystemExit(f"{' '.join(cmd[:1])} failed:\n{r.stdout}{r.stderr}")


def study_datasheets(prov, outdir=os.path.join(ROOT, "docs", "datasheets")):
    """One page per compressor outside the library table (no Liberty, so no `make datasheets` page): what the
    bench measured, and the full-swing flag first. Layout picture from this bench's GDS (docs/make_pictures.py)."""
    import rows
    names = [c for c in CELLS if c not in rows.READY_NAMES]
    gds = os.path.join(OUT(), "gds", "nibbletree.gds")
    if os.path.exists(gds):
        subprocess.run([sys.executable, os.path.join(ROOT, "docs", "make_pictures.py"), "--only", gds] + names,
                       cwd=ROOT, check=True, capture_output=True)
    row = {r["name"]: r for r in rows.ROWS}
    for c in names:
        lv = {k: load("levels", c, k) for k in ("typ", "slow")}
        dl = {k: load("delay", c, k) for k in ("typ", "slow")}
        pw, ch = load("power", c, "typ"), load("chain", c, "typ")
        fs = {k: full_swing(lv[k]) for k in lv}
        status = ("green in every library check, not in the library table (no Liberty: see its row)"
                  if c in rows.GREEN_NAMES else "not green (see its row), not in the library")
        L = [f"# {c} (study cell: {status})", "", prov, ""]
        if False in fs.values():
            bad = ", ".join(f"{k}: {lv[k]['fails'][0]}" for k in ("typ", "slow") if fs[k] is False)
            L += [f"**FLAGGED: outputs not full swing at 1.2 V** (library thresholds 0.8/0.2 VDD; first failing "
                  f"sample {bad}). Not for use as a library cell.", ""]
        elif None in fs.values():
            L += ["**Output levels not measured** (levels run missing or failed).", ""]
        else:
            L += ["Outputs full swing at typ and slow (every node below).", ""]
        L += [f"Function: {', '.join(f'{o} = {f}' for o, f in row[c]['function'].items())}. Topology: {TOPOLOGY[c]}.",
              "", f"Why: {row[c]['why']}", "", f"![layout of {c}](../img/cells/{c}.png)", "",
              "From `make compressors` (compressors/bench.py, extracted netlists; method and every other cell in "
              "[docs/compressors.md](../compressors.md)).", "",
              "| quantity | " + " | ".join(f"{k} ({v['vdd']:g} V {v['temp']} C)" for k, v in RS.CORNERS.items()) + " |", "|---|---|---|",
              f"| transistors (CDL) | {transistors(c)} | |", f"| area (um^2) | {cell_area(c):.2f} | |"]

        L.append(f"| worst delay, ps (path) | {delay_text(dl['typ'])} | {delay_text(dl['slow'])} |")
        p = "-" if not pw or "error" in pw else f"{pw['avg_power_w'] * 1e6:.3f}{aid_mark(pw)}"
        L.append(f"| average power at 1 MHz, uW | {p} | |")
        yn = {True: "yes", False: "**NO**", None: "-"}
        L.append(f"| outputs full swing | {yn[fs['typ']]} | {yn[fs['slow']]} |")
        ex = [("-" if not r or "error" in r else f"{r['co_worst_excursion_at_ci_toggle'] * 1e3:.0f} mV, "
               + ("independent" if r["cout_independent"] else "**depends on CI**")) for r in (lv["typ"], lv["slow"])]
        L.append(f"| CO at CI toggles | {ex[0]} | {ex[1]} |")
        if ch and "error" not in ch:
            L.append(f"| chain of 8, every CO right and still at CI toggles | {'yes' if ch['ok'] else '**NO**'}"
                     f"{aid_mark(ch)} | |")
        if lv["slow"] and "error" not in lv["slow"]:
            L += ["", f"Worst high / worst low level of every node at slow (VDD {RS.CORNERS['slow']['vdd']:g} V):", ""]
            L += [f"- {n}: {level_text(d)}" for n, d in lv["slow"]["nodes"].items()]
        L.append("")
        with open(os.path.join(outdir, c + ".md"), "w") as f:
            f.write("\n".join(L))
        print(f"wrote docs/datasheets/{c}.md")


def main(argv):
    args = [a for a in argv[1:] if not a.startswith("--")]
    parts = [a for a in args if a in ("levels", "delay", "power", "chain")] or ["levels", "delay", "power", "chain"]
    cells = [a for a in args if a in CELLS + [REF]] or CELLS + [REF]
    if "--doc-only" not in argv:
        if "--no-prepare" not in argv:
            prepare(cells)
        run_parts(parts, cells)
    import rows
    doc = os.path.join(ROOT, "docs", "compressors.md")
    studies = [os.path.join(ROOT, "docs", "datasheets", c + ".md") for c in CELLS if c not in rows.READY_NAMES]
    pics = [os.path.join(ROOT, "docs", "img", "cells", c + ".png") for c in CELLS if c not in rows.READY_NAMES]
    prov = C.provenance(C.command(__file__, argv[1:]), outputs=[doc] + studies + pics)
    write_doc(CELLS + [REF], doc, prov)
    print("wrote docs/compressors.md")
    study_datasheets(prov)


if __name__ == "__main__":
    main(sys.argv)
