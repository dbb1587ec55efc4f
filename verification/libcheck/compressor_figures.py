"""Independent re-derivation of the figures docs/compressors.md reports, on one cell (issue 12, deliverable 3).

usage: python3 verification/libcheck/compressor_figures.py [--doc PATH] [--work DIR] [--save JSON]
           [--measured JSON] [--sample N|all] [--seed N]
(extracted netlists from $NT_BUILD/pex, as the Makefile's BUILD; --measured reuses a saved re-simulation and
only compares; exit 1 when any figure disagrees.)

The cell is nt_c42cfa_1: the library's default compressor (the demo's choice) and the one whose worst path
the document once misnamed. The numbers are read from the document's markdown tables and re-simulated from
scratch with the setup the document describes; nothing is shared with compressors/bench.py or
characterization/ (this file writes its own ngspice decks, reads ngspice's ASCII raw file itself, finds its
own crossings, generates its own LFSR and vector orders). Shared: flow/common.py (paths, the ngspice
environment) and tech/signoff.py (corners, level thresholds, DOC_FIGURE_TOL, DOC_LEVEL_TOL).

  delay (typ)   inputs through extracted nt_buf_2, every output into an extracted nt_buf_4 input. The
                document's worst step (its 'before -> after' vector, one input changing) is re-simulated:
                input 50 % at the cell pin to the latest 50 % crossing of any output; the delay must agree
                within DOC_FIGURE_TOL and the path named by the output that crossed last and its edge must
                be the document's exactly. A seeded sample of the other 159 single-input steps (--sample,
                default SAMPLE; 'all' takes every one) is simulated the same way: none may exceed the
                document's worst by more than DOC_FIGURE_TOL. Each measured step is preceded by a step
                holding its 'before' vector (reached by whatever inputs differ: not measured).
  power (typ)   the 32 vectors of a 5-bit maximal LFSR (x^5 + x^3 + 1, seed 00001, then 00000) 1 us each
                through the same drivers and loads; mean supply current of the compressor's own VDD source
                (trapezoid rule) x VDD, within DOC_FIGURE_TOL. The LFSR's sequence must equal the one the
                document prints.
  levels        every vector held 2 ns in counting order (not the document's Gray order: the settled levels
                of a static cell do not depend on the order, and a cell where they did would disagree),
                5 fF on each output, sampled 100 ps before each change: the 'outputs typ / slow' verdicts
                and the summary's full-swing flags must be the document's exactly, and the worst high / low
                of S, C, CO at slow within DOC_LEVEL_TOL x VDD of the document's.
"""
import argparse
import json
import os
import random
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import common as C  # noqa: E402
import celltable  # noqa: E402   (cells/, on sys.path through common)
import signoff as S  # noqa: E402   (tech/, on sys.path through common)

CELL = "nt_c42cfa_1"
PINS_IN = ("X1", "X2", "X3", "X4", "CI")     # X1 the high bit of a vector
PINS_OUT = ("S", "C", "CO")
DOC = os.path.join(ROOT, "docs", "compressors.md")
SAMPLE, SEED = 12, 12        # delay steps besides the named worst; seed of their choice
STEP_T = 3e-9                # every delay step held this long (as the document's 3 ns)
RAMP = 50e-12                # source edges
LEVEL_HOLD, LEVEL_LOAD, LEVEL_SAMPLE = 2e-9, "5f", 100e-12
POWER_PERIOD = 1e-6


# ==== the document ===========================================================================================
def md_tables(text):
    """[(header cells, [row cells])] of every markdown table in text."""
    out, cur = [], None
    for line in text.splitlines():
        if line.startswith("|"):
            cells = [x.strip() for x in line.strip().strip("|").split("|")]
            if cur is None:
                cur = (cells, [])
                out.append(cur)
            elif not all(set(x) <= set("-:") for x in cells):
                cur[1].append(cells)
        else:
            cur = None
    return out


def table_row(tables, second, cell, needs=""):
    """{header: value} of `cell`'s row in the first table whose second column header starts with `second`
    and which has a column starting with `needs`."""
    for head, rows in tables:
        if len(head) > 1 and head[0] == "cell" and head[1].startswith(second) and any(h.startswith(needs) for h in head):
            for r in rows:
                if r[0] == cell:
                    return dict(zip(head, r))
            raise ValueError(f"no row {cell} in the table '{' | '.join(head)}'")
    raise ValueError(f"no table whose second column starts '{second}' with a column '{needs}'")


def column(row, starts):
    keys = [k for k in row if k.startswith(starts)]
    if len(keys) != 1:
        raise ValueError(f"{len(keys)} columns start with '{starts}' in {list(row)}")
    return row[keys[0]]


NUM = r"([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)"


def doc_figures(path, cell=CELL):
    """The figures of `cell` the document prints (a ValueError names what it could not read)."""
    text = open(path).read()
    t = md_tables(text)
    d = table_row(t, "steps", cell)
    m = re.match(NUM + r" \((\S+->\S+ (?:rise|fall))(?:, [^;]*)?; ([01]{5})->([01]{5})", column(d, "worst typ"))
    if not m:
        raise ValueError(f"worst typ delay of {cell} unreadable: {column(d, 'worst typ')!r}")
    summary = table_row(t, "topology", cell, needs="delay typ")
    p = table_row(t, "average power", cell)
    lv = table_row(t, "outputs typ", cell)
    pw = re.match(NUM, p["average power uW"])
    seq = re.search(r"The sequence \(X1 X2 X3 X4 CI[^:]*: ((?:[01]{5} ?)+)\.", text)
    node = re.search(rf"^- {re.escape(cell)}: (.*)$", text[text.index("Every node, slow corner"):], re.M)
    if not (pw and seq and node):
        raise ValueError(f"power, LFSR sequence or slow-corner node levels of {cell} unreadable")
    levels = {}
    for item in node.group(1).split(";"):
        mm = re.match(r"\s*(\S+) (-?" + NUM + ")/(-?" + NUM + ")", item)
        if mm and mm.group(1) in PINS_OUT:
            levels[mm.group(1)] = (float(mm.group(2)), float(mm.group(4)))
    return dict(cell=cell, delay_typ=float(m.group(1)) * 1e-12, path=m.group(2),
                step=(int(m.group(3), 2), int(m.group(4), 2)),
                summary_delay_typ=float(summary["delay typ ps"]) * 1e-12,
                power=float(pw.group(1)) * 1e-6, sequence=[int(x, 2) for x in seq.group(1).split()],
                verdict_typ=lv["outputs typ"], verdict_slow=lv["outputs slow"],
                full_swing=column(summary, "outputs full swing").replace("**", ""), levels_slow=levels)


# ==== logic, vectors ==========================================================================================
def logic(cell=CELL):
    """vector -> {output: 0/1} from the cell table's expressions (only ^ & | ( ) on the input names: read by
    Python itself after that is checked)."""
    fns = celltable.get(cell)["function"]
    for e in fns.values():
        if re.sub(r"\b(X1|X2|X3|X4|CI)\b|[\s^&|()]", "", e):
            raise ValueError(f"{cell}: expression {e!r} uses more than ^ & | ( )")

    def f(vec):
        env = {p: (vec >> (4 - i)) & 1 for i, p in enumerate(PINS_IN)}
        return {o: eval(e, {"__builtins__": {}}, env) & 1 for o, e in fns.items()}   # noqa: S307
    return f


def lfsr(poly=(5, 3), seed=1):
    """Fibonacci LFSR of x^5 + x^3 + 1: the state moves up a bit, the new low bit is the xor of the bits
    the polynomial's terms name (x^k -> bit k-1); every non-zero state once from `seed`, then 00000."""
    s, out = seed, []
    for _ in range(31):
        out.append(s)
        fb = 0
        for k in poly:
            fb ^= (s >> (k - 1)) & 1
        s = ((s << 1) | fb) & 31
    return out + [0]


def single_steps():
    """Every single-input change: (before, after), 5 inputs x 32 starting vectors = 160."""
    return [(v, v ^ (1 << b)) for v in range(32) for b in range(4, -1, -1)]


def changed_input(a, b):
    x = a ^ b
    if x == 0 or x & (x - 1):
        raise ValueError(f"{a:05b}->{b:05b} is not a single-input change")
    return PINS_IN[4 - (x.bit_length() - 1)]


# ==== ngspice =================================================================================================
def pex(build, cell):
    p = os.path.join(build, "pex", cell, cell + "_pex.spice")
    if not os.path.exists(p):
        raise FileNotFoundError(f"{p}: no extracted netlist (make pex)")
    return p


def x_line(name, netlist, cell, nodes):
    """Instance of Magic's subckt ALONE_<cell> (ports in the netlist's own order)."""
    sub = "ALONE_" + cell
    ports = C.cdl_ports(netlist, sub)
    return f"X{name} " + " ".join(nodes[p] for p in ports) + f" {sub}"


def source(name, node, times_values):
    """PWL voltage source through (time, value) corners."""
    pts = " ".join(f"{t * 1e12:.3f}p {v:.6g}" for t, v in times_values)
    return f"V{name} {node} 0 PWL({pts})"


def steps_to_pwl(vectors, bit, vdd, hold):
    """Corners of one input's source over vectors held `hold` each (edges RAMP at each boundary)."""
    lv = [vdd * ((v >> bit) & 1) for v in vectors]
    pts = [(0.0, lv[0])]
    for k in range(1, len(lv)):
        if lv[k] != lv[k - 1]:
            pts += [(k * hold, lv[k - 1]), (k * hold + RAMP, lv[k])]
    pts.append((len(lv) * hold, lv[-1]))
    return pts


def deck(build, corner, vectors, hold, drivers, probes, tran, cell=CELL):
    """Deck text: DUT on its own supply source VDUT; drivers=True: sources -> nt_buf_2 -> pins, outputs ->
    nt_buf_4 inputs (buffers on VBUF); False: sources on the pins, LEVEL_LOAD on each output."""
    cv = S.corner(corner)
    vdd = cv["vdd"]
    net = pex(build, cell)
    inc = [net]
    nodes = {p: "p_" + p.lower() for p in PINS_IN}
    nodes.update({p: "o_" + p.lower() for p in PINS_OUT}, VDD="vdut", VSS="0")
    lines = [f"* compressor_figures {cell} {corner}", f".lib cornerMOSlv.lib {cv['lib']}", f".temp {cv['temp']}",
             f"VDUT vdut 0 {vdd}"]
    if drivers:
        b2, b4 = pex(build, "nt_buf_2"), pex(build, "nt_buf_4")
        inc += [b2, b4]
        lines.append(f"VBUF vbuf 0 {vdd}")
        for i, p in enumerate(PINS_IN):
            lines.append(source(p, "s_" + p.lower(), steps_to_pwl(vectors, 4 - i, vdd, hold)))
            lines.append(x_line("D" + p, b2, "nt_buf_2", dict(A="s_" + p.lower(), X=nodes[p], VDD="vbuf", VSS="0")))
        for p in PINS_OUT:
            lines.append(x_line("L" + p, b4, "nt_buf_4", dict(A=nodes[p], X="l_" + p.lower(), VDD="vbuf", VSS="0")))
    else:
        for i, p in enumerate(PINS_IN):
            lines.append(source(p, nodes[p], steps_to_pwl(vectors, 4 - i, vdd, hold)))
        lines += [f"C{p} {nodes[p]} 0 {LEVEL_LOAD}" for p in PINS_OUT]
    lines.append(x_line("DUT", net, cell, nodes))
    lines = lines[:2] + [f".include {os.path.abspath(i)}" for i in inc] + lines[2:]
    lines += [tran, ".control", "set filetype=ascii", "run", "write out.raw " + " ".join(probes(nodes)), ".endc",
              ".end"]
    return "\n".join(lines) + "\n", nodes


def run_ngspice(workdir, text):
    """One ngspice run in its own folder; {vector name: [values]} from its ASCII raw file (time under 'time')."""
    if os.path.isdir(workdir):
        shutil.rmtree(workdir)
    os.makedirs(workdir)
    shutil.copyfile(C.NGSPICE_INIT, os.path.join(workdir, ".spiceinit"))
    with open(os.path.join(workdir, "deck.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        rc = subprocess.run([C.need_tool("ngspice"), "-b", "deck.sp"], cwd=workdir, env=C.spice_env(),
                            stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    raw = os.path.join(workdir, "out.raw")
    if rc != 0 or not os.path.exists(raw):
        raise RuntimeError(f"ngspice exit {rc} in {workdir} (see ngspice.log)")
    return read_raw(raw)


def read_raw(path):
    """ngspice ASCII raw file -> {name: [floats]}."""
    names, values, nvar = [], None, None
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [lines[i + 1 + k].split()[1].lower() for k in range(nvar)]
            i += nvar
        elif line.startswith("Values:"):
            tok = " ".join(lines[i + 1:]).split()
            rec = nvar + 1                          # point index, then one value per variable
            values = [[float(tok[r * rec + 1 + k]) for r in range(len(tok) // rec)] for k in range(nvar)]
            break
        i += 1
    if values is None:
        raise RuntimeError(f"{path}: no Values section")
    return dict(zip(names, values))


def cross(t, v, level, t0, t1):
    """[(time, +1 rising / -1 falling)] where v passes `level` within [t0, t1], linear between points (a
    point exactly at the level counts as above it)."""
    above = [x >= level for x in v]
    hits = [(t[k - 1] + (t[k] - t[k - 1]) * (level - v[k - 1]) / (v[k] - v[k - 1]), 1 if above[k] else -1)
            for k in range(1, len(t)) if above[k] != above[k - 1]]
    return [(tc, d) for tc, d in hits if t0 <= tc <= t1]


def value_at(t, v, when):
    k = next(i for i in range(len(t)) if t[i] >= when)
    if k == 0 or t[k] == when:
        return v[k]
    return v[k - 1] + (v[k] - v[k - 1]) * (when - t[k - 1]) / (t[k] - t[k - 1])


# ==== the three measurements ===================================================================================
def measure_delay(build, work, steps, corner="typ"):
    """[(before, after, delay s, 'IN->OUT edge')] of each single-input step, as the module docstring says."""
    vdd = S.corner(corner)["vdd"]
    vectors = [x for a, b in steps for x in (a, b)]
    text, nodes = deck(build, corner, vectors, STEP_T, True,
                       lambda n: [f"v({n[p]})" for p in PINS_IN + PINS_OUT], f".tran 5p {len(vectors) * STEP_T:.6g} 0 5p")
    w = run_ngspice(os.path.join(work, f"delay_{corner}"), text)
    t = w["time"]
    out = []
    for k, (a, b) in enumerate(steps):
        t0, t1 = (2 * k + 1) * STEP_T, (2 * k + 2) * STEP_T
        p = changed_input(a, b)
        ci = cross(t, w[f"v({nodes[p]})"], vdd / 2, t0, t1)
        last = [(c[-1][0], o, "rise" if c[-1][1] > 0 else "fall") for o in PINS_OUT
                for c in [cross(t, w[f"v({nodes[o]})"], vdd / 2, t0, t1)] if c]
        if not ci or not last:
            out.append((a, b, None, f"{p}: {'no input crossing' if not ci else 'no output crossed'}"))
            continue
        tl, o, e = max(last)
        out.append((a, b, tl - ci[0][0], f"{p}->{o} {e}"))
    return out


def measure_power(build, work, corner="typ"):
    vdd = S.corner(corner)["vdd"]
    seq = lfsr()
    text, _ = deck(build, corner, seq, POWER_PERIOD, True, lambda n: ["i(VDUT)"],
                   f".tran 20p {len(seq) * POWER_PERIOD:.6g} 0 2n")
    w = run_ngspice(os.path.join(work, f"power_{corner}"), text)
    t, i = w["time"], w["i(vdut)"]
    q = sum((t[k] - t[k - 1]) * (i[k] + i[k - 1]) / 2 for k in range(1, len(t)))
    return abs(q / (t[-1] - t[0])) * vdd, seq


def measure_levels(build, work, corner):
    """Counting order over the 32 vectors: per output worst high / worst low (V) and the wrong samples."""
    vdd = S.corner(corner)["vdd"]
    vectors = list(range(32))
    text, nodes = deck(build, corner, vectors, LEVEL_HOLD, False, lambda n: [f"v({n[p]})" for p in PINS_OUT],
                       f".tran 5p {len(vectors) * LEVEL_HOLD:.6g}")
    w = run_ngspice(os.path.join(work, f"levels_{corner}"), text)
    want = logic()
    res = dict(worst={}, wrong=[])
    for o in PINS_OUT:
        hi, lo = [], []
        for k, vec in enumerate(vectors):
            x = value_at(w["time"], w[f"v({nodes[o]})"], (k + 1) * LEVEL_HOLD - LEVEL_SAMPLE)
            (hi if x > vdd / 2 else lo).append(x)
            good = round(x / vdd, 6) >= S.LEVEL_HIGH if want(vec)[o] else round(x / vdd, 6) <= S.LEVEL_LOW
            if not good:
                res["wrong"].append(f"{o}={x:.3f} V want {want(vec)[o]} at {vec:05b}")
        res["worst"][o] = (min(hi) if hi else None, max(lo) if lo else None)
    res["full_swing"] = all((h is None or round(h / vdd, 6) >= S.LEVEL_HIGH) and (lo is None or round(lo / vdd, 6) <= S.LEVEL_LOW)
                            for h, lo in res["worst"].values())
    return res


def measure(build, work, doc, sample=SAMPLE, seed=SEED):
    """Every re-simulation the comparison needs (pool of common.jobs(): NT_JOBS)."""
    worst_step = doc["step"]
    others = [s for s in single_steps() if s != worst_step]
    chosen = others if sample == "all" else random.Random(seed).sample(others, int(sample))
    jobs = {"delay": lambda: measure_delay(build, work, [worst_step] + chosen),
            "power": lambda: measure_power(build, work),
            "levels_typ": lambda: measure_levels(build, work, "typ"),
            "levels_slow": lambda: measure_levels(build, work, "slow")}
    with ThreadPoolExecutor(max_workers=C.jobs()) as ex:
        fut = {k: ex.submit(f) for k, f in jobs.items()}
        got = {k: f.result() for k, f in fut.items()}
    pw, seq = got["power"]
    return dict(cell=CELL, sample=sample, seed=seed, delay=got["delay"], power=pw, sequence=seq,
                levels_typ=got["levels_typ"], levels_slow=got["levels_slow"])


# ==== the comparison ==========================================================================================
def rel_ok(doc, sim, tol):
    """|doc - sim| <= tol x sim (relative to the re-simulation; compared in ppm of the tolerance, so a value
    exactly at the limit is not decided by float rounding)."""
    return round(abs(doc - sim) / (abs(sim) * tol), 6) <= 1.0


def abs_ok(doc, sim, tol_v):
    return round(abs(doc - sim) / tol_v, 6) <= 1.0


def judge(doc, m):
    """[(check, ok, text)] comparing the document's figures with the re-simulation m (measure's dict)."""
    tol, ltol = S.DOC_FIGURE_TOL, S.DOC_LEVEL_TOL
    out = []
    ps = lambda x: "-" if x is None else f"{x * 1e12:.1f} ps"  # noqa: E731
    a, b, d, name = m["delay"][0]
    wa, wb = doc["step"]
    same_step = (a, b) == (wa, wb)
    out.append(("delay worst typ", same_step and d is not None and rel_ok(doc["delay_typ"], d, tol),
                f"doc {ps(doc['delay_typ'])} at {wa:05b}->{wb:05b}, re-derived {ps(d)} (tol {tol:.0%})"))
    out.append(("delay summary typ", d is not None and rel_ok(doc["summary_delay_typ"], d, tol),
                f"summary {ps(doc['summary_delay_typ'])}, re-derived {ps(d)} (tol {tol:.0%})"))
    out.append(("delay worst path name", name == doc["path"], f"doc '{doc['path']}', re-derived '{name}'"))
    rest = m["delay"][1:]
    over = [(x, y, dd, nm) for x, y, dd, nm in rest if dd is None or not doc["delay_typ"] * (1 + tol) >= dd]
    top = max(rest, key=lambda r: -1 if r[2] is None else r[2]) if rest else None
    out.append((f"delay {len(rest)} other steps (seed {m['seed']}) within the doc's worst", not over,
                (f"largest {ps(top[2])} ({top[3]}; {top[0]:05b}->{top[1]:05b})" if top else "no step") +
                f", doc worst {ps(doc['delay_typ'])} + {tol:.0%}" +
                ("; over: " + ", ".join(f"{x:05b}->{y:05b} {ps(dd)} {nm}" for x, y, dd, nm in over[:3]) if over else "")))
    out.append(("power 1 MHz typ", rel_ok(doc["power"], m["power"], tol),
                f"doc {doc['power'] * 1e6:.4g} uW, re-derived {m['power'] * 1e6:.4g} uW (tol {tol:.0%})"))
    out.append(("power LFSR sequence", doc["sequence"] == m["sequence"],
                f"doc {len(doc['sequence'])} vectors, ours {len(m['sequence'])}, "
                f"{'equal' if doc['sequence'] == m['sequence'] else 'different'}"))
    for k in ("typ", "slow"):
        lv = m[f"levels_{k}"]
        mine = "pass" if not lv["wrong"] else "FAIL"
        theirs = doc[f"verdict_{k}"].replace("**", "")
        out.append((f"levels outputs {k}", theirs.split(" ")[0] == mine,
                    f"doc '{doc[f'verdict_{k}']}', re-derived {mine}" + (f" ({lv['wrong'][0]})" if lv["wrong"] else "")))
    fs = " / ".join("yes" if m[f"levels_{k}"]["full_swing"] else "NO (flagged)" for k in ("typ", "slow"))
    out.append(("levels full swing typ / slow", doc["full_swing"] == fs, f"doc '{doc['full_swing']}', re-derived '{fs}'"))
    vdd = S.corner("slow")["vdd"]
    for o in PINS_OUT:
        dh, dl = doc["levels_slow"].get(o, (None, None))
        sh, sl = m["levels_slow"]["worst"][o]
        ok = None not in (dh, dl, sh, sl) and abs_ok(dh, sh, ltol * vdd) and abs_ok(dl, sl, ltol * vdd)
        f3 = lambda x: "-" if x is None else f"{x:.3f}"  # noqa: E731
        out.append((f"levels {o} worst high/low slow", ok, f"doc {f3(dh)}/{f3(dl)} V, re-derived {f3(sh)}/{f3(sl)} V "
                                                          f"(tol {ltol:g} VDD = {ltol * vdd * 1e3:.1f} mV)"))
    return out


def report(checks, doc_path):
    """One line per check and the verdict line; returns the exit code."""
    for name, ok, text in checks:
        print(f"compressor_figures {CELL} {name:48s} {'agrees ' if ok else 'DIFFERS'} {text}")
    bad = [n for n, ok, _ in checks if not ok]
    print(f"compressor_figures {os.path.relpath(doc_path, ROOT) if doc_path.startswith(ROOT) else doc_path}: "
          + (f"every one of {len(checks)} figures of {CELL} re-derived within tolerance" if not bad else
             f"{len(bad)} of {len(checks)} figures of {CELL} differ: {', '.join(bad)}"))
    return 1 if bad else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--doc", default=DOC)
    ap.add_argument("--work", default=os.path.join(C.BUILD, "compressor_figures"))
    ap.add_argument("--save", help="write the re-simulation here (JSON)")
    ap.add_argument("--measured", help="compare with this saved re-simulation instead of simulating")
    ap.add_argument("--sample", default=str(SAMPLE), help="delay steps besides the worst: a count or 'all'")
    ap.add_argument("--seed", type=int, default=SEED)
    a = ap.parse_args(argv)
    doc = doc_figures(a.doc)
    if a.measured:
        with open(a.measured) as f:
            m = json.load(f)
    else:
        C.need_kit()
        m = measure(C.BUILD, os.path.abspath(a.work), doc, a.sample if a.sample == "all" else int(a.sample), a.seed)
    if a.save:
        with open(a.save, "w") as f:
            json.dump(m, f, indent=1)
    return report(judge(doc, m), os.path.abspath(a.doc))


if __name__ == "__main__":
    sys.exit(main())
