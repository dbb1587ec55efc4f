"""The review's 2-XOR-level 4-2 compressor with its published non-full-swing gates, as a schematic in ngspice
-> docs/x2_published.md

usage: python3 compressors/x2_published.py [--out docs/x2_published.md]        (`make x2published`; NT_JOBS workers)

The review ("Analysis and Design of High Speed 4-2 Compressor in CMOS Technology for High Speed Multipliers",
section 3) builds its proposed compressor from equations (2)-(4) with the non-full-swing XOR and XNOR gates of
its reference [22] and pass multiplexers, with no inverter at the outputs. Its figures are missing; the logic is
compressors/logic.two_xor_level (proven there on all 32 vectors), the gates are:

  published  (the study)  H = X1^X2, K = X3^X4 (level 1), X = H^K (level 2): 4 T XORs without feedback (two pMOS
             pass the highs, a series nMOS pair pulls low; a low passed by a pMOS is weak); S = X ? !CI : CI,
             C = X ? CI : X3.X4, CO = (X3+X4) ? (X1+X2) : (X1.X2) as 2 T pass muxes (the select's nMOS passes
             the 1-input, its pMOS the 0-input: one select polarity, so the level-2 XNOR is not needed), no
             restoring stage; static CMOS for !CI and the X1, X2 / X3, X4 AND/OR terms.
  first54    (reference)  the library cell's first version (54 T, cdl/nt_c42x2_1.cdl as of commit cf4b136): the
             same 4 T XORs at both levels plus a 4 T XNOR XN = !(H^K), TG muxes on inverted data, each output
             restored by an inverter. nt_c42x2_1's row says this version failed the slow corner as a schematic;
             measured here beside the study.

Every device at the cell table's widths of nt_c42x2_1 (row maximum), L = tech/template GAT_L; junctions from
the models' pre-layout defaults (as = ad = 0), no wiring capacitance. Before any simulation each netlist is
evaluated at switch level (ideal switches) on all 32 vectors: every logic node must get its function and the
outputs those of logic.two_xor_level (so the compressor equation, with CO independent of CI).

Simulation, per form and corner (tech/signoff.py SIM_CORNERS: typ mos_tt 1.2 V 25 C, slow mos_ss 1.08 V
125 C; the kit's cornerMOSlv.lib, its .spiceinit plus `set num_threads=1`: one ngspice thread): each input is
a PWL source (run_sim.EDGE) through our nt_buf_2 (its hand CDL) to the compressor's pin, each output loads
run_sim.CLOAD. The walk is verification/sim/run_sim.py's: all_transitions(5) (1025 vectors, every vector
after every other, a fixed order), HOLD each, sampled SAMPLE before the end of each vector, split into
run_sim.segments() runs with run_sim.WARMUP vectors replayed first, judged by run_sim.level_ok (LEVEL_HIGH /
LEVEL_LOW of tech/signoff.py). Every logic node and pin is sampled; stack nodes (between series devices) have
no logic value and are not. A form-corner passes when every output of every vector is at its level; the
internal nodes are reported, not judged (the library's `make sim` judges the outputs).

Exit 0: every run measured every node (the verdict lines say pass or FAIL); 1: a run crashed or a node was not
measured (the report is then not written); a missing tool or kit file stops it naming the file.
check_report() re-reads the report (tests/test_x2_published.py) against a re-run of RERUN_VECTORS.
"""
import argparse
import datetime
import itertools
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [HERE, os.path.join(ROOT, "flow"), os.path.join(ROOT, "verification", "sim")]
import common as C  # noqa: E402
import run_sim as RS  # noqa: E402
import conventions  # noqa: E402   (our_schematic: a hand CDL as an ngspice netlist)
import celltable  # noqa: E402
import logic  # noqa: E402
import signoff as S  # noqa: E402
import template as T  # noqa: E402

CELL = "nt_c42x2_1"                    # whose cell-table widths and function the study uses
INPUTS = ["X1", "X2", "X3", "X4", "CI"]
OUTPUTS = ["S", "C", "CO"]
DRIVER = "nt_buf_2"                    # our buffer between each source and the compressor's pin
REPORT = os.path.join(ROOT, "docs", "x2_published.md")
RERUN_VECTORS = 12                     # the test re-runs the walk's first vectors (from the DC point, as run 1 does)
THREADS_LINE = "set num_threads=1"     # appended to the kit's .spiceinit: one ngspice thread
VEC = lambda v: format(v, "05b")       # noqa: E731  a vector as X1 X2 X3 X4 CI


# ---- the schematics: gates as device lists (name, n/p, drain, gate, source) ---------------------------------
def inv(t, a, y):
    return [(f"MN{t}", "n", y, a, "VSS"), (f"MP{t}", "p", y, a, "VDD")]


def nand2(t, a, b, y):
    s = f"{y}_s"
    return [(f"MN{t}a", "n", y, a, s), (f"MN{t}b", "n", s, b, "VSS"),
            (f"MP{t}a", "p", y, a, "VDD"), (f"MP{t}b", "p", y, b, "VDD")]


def nor2(t, a, b, y):
    s = f"{y}_s"
    return [(f"MN{t}a", "n", y, a, "VSS"), (f"MN{t}b", "n", y, b, "VSS"),
            (f"MP{t}a", "p", y, a, s), (f"MP{t}b", "p", s, b, "VDD")]


def xor4(t, a, b, y):
    """4 T XOR without feedback: pMOS g=A passes B, pMOS g=B passes A (the highs), series nMOS (A, B) pulls Y low
    at A = B = 1; at A = B = 0 Y is a low passed by the pMOS (weak, about abs(Vtp))."""
    s = f"{y}_s"
    return [(f"MP{t}a", "p", y, a, b), (f"MP{t}b", "p", y, b, a),
            (f"MN{t}a", "n", y, b, s), (f"MN{t}b", "n", s, a, "VSS")]


def xnor4(t, a, b, y):
    """4 T XNOR (the dual): nMOS g=A passes B, nMOS g=B passes A (the lows), series pMOS (A, B) pulls Y high at
    A = B = 0; at A = B = 1 Y is a high passed by the nMOS (weak, about VDD - Vtn)."""
    s = f"{y}_s"
    return [(f"MN{t}a", "n", y, a, b), (f"MN{t}b", "n", y, b, a),
            (f"MP{t}a", "p", y, b, s), (f"MP{t}b", "p", s, a, "VDD")]


def pass2(t, sel, one, zero, y):
    """2 T pass mux: nMOS g=SEL passes ONE (SEL = 1), pMOS g=SEL passes ZERO (SEL = 0); weak 1 through the nMOS,
    weak 0 through the pMOS."""
    return [(f"MN{t}", "n", y, sel, one), (f"MP{t}", "p", y, sel, zero)]


def tg(t, a, y, en, enb):
    """Transmission gate A <-> Y, nMOS gate EN, pMOS gate ENB."""
    return [(f"MN{t}", "n", y, en, a), (f"MP{t}", "p", y, enb, a)]


H3 = "(X1 ^ X2 ^ X3 ^ X4)"
# logic nodes and their functions (Verilog, run_sim.evaluate); outputs: the cell table's function of CELL
COMMON_NODES = {"h": "X1 ^ X2", "k": "X3 ^ X4", "x": H3, "cin": "~CI",
                "a34n": "~(X3 & X4)", "o12n": "~(X1 | X2)", "a12n": "~(X1 & X2)", "o34n": "~(X3 | X4)", "o34": "X3 | X4"}


def published():
    devs = (xor4(1, "X1", "X2", "h") + xor4(2, "X3", "X4", "k")          # level 1
            + xor4(3, "h", "k", "x")                                       # level 2
            + inv(4, "CI", "cin")
            + nand2(5, "X3", "X4", "a34n") + inv(6, "a34n", "a34")         # X3.X4
            + nor2(7, "X1", "X2", "o12n") + inv(8, "o12n", "o12")          # X1+X2
            + nand2(9, "X1", "X2", "a12n") + inv(10, "a12n", "a12")        # X1.X2
            + nor2(11, "X3", "X4", "o34n") + inv(12, "o34n", "o34")        # X3+X4
            + pass2(13, "x", "cin", "CI", "S")                             # S = X ? !CI : CI
            + pass2(14, "x", "CI", "a34", "C")                             # C = X ? CI : X3.X4
            + pass2(15, "o34", "o12", "a12", "CO"))                        # CO = (X3+X4) ? (X1+X2) : (X1.X2)
    nodes = dict(COMMON_NODES, a34="X3 & X4", o12="X1 | X2", a12="X1 & X2")
    return devs, nodes


def first54():
    devs = (xor4(1, "X1", "X2", "h") + xor4(2, "X3", "X4", "k")
            + xor4(3, "h", "k", "x") + xnor4(4, "h", "k", "xn")
            + inv(5, "CI", "cin") + nand2(6, "X3", "X4", "a34n") + nor2(7, "X1", "X2", "o12n")
            + nand2(8, "X1", "X2", "a12n") + nor2(9, "X3", "X4", "o34n") + inv(10, "o34n", "o34")
            + tg(11, "cin", "ms", "xn", "x") + tg(12, "CI", "ms", "x", "xn") + inv(13, "ms", "S")       # S = !ms
            + tg(14, "a34n", "mc", "xn", "x") + tg(15, "cin", "mc", "x", "xn") + inv(16, "mc", "C")     # C = !mc
            + tg(17, "a12n", "mo", "o34n", "o34") + tg(18, "o12n", "mo", "o34", "o34n") + inv(19, "mo", "CO"))
    nodes = dict(COMMON_NODES, xn=f"~{H3}", ms=f"{H3} ? CI : ~CI", mc=f"{H3} ? ~CI : ~(X3 & X4)",
                 mo="(X3 | X4) ? ~(X1 | X2) : ~(X1 & X2)")
    return devs, nodes


FORMS = {
    "published": dict(build=published, title="The review's gates: three 4 T XORs without feedback (12 T), the CI "
                      "inverter (2 T), the four AND/OR terms as NAND2/NOR2 + inverter (24 T), three 2 T pass muxes "
                      "(6 T), no restoring stage: 44 T (the review states 66 T for its own circuit, whose figure is "
                      "missing)"),
    "first54": dict(build=first54, title="The library cell's first version (cdl/nt_c42x2_1.cdl as of commit "
                    "cf4b136): three 4 T XORs and a 4 T XNOR, the CI inverter, NAND2/NOR2 terms and the X3+X4 "
                    "inverter, three TG muxes on inverted data restored by output inverters: 54 T"),
}


def widths():
    """(wn, wp, l) strings: the cell table's widths of CELL, tech/template's gate length."""
    kw = celltable.get(CELL)["recipe"][1]
    return kw["wn_"], kw["wp_"], f"{T.GAT_L:g}u"


def subckt(form):
    """CDL text of the form (M lines, as cdl/); the deck prefixes them with X (the kit's models are subckts)."""
    devs, _ = FORMS[form]["build"]()
    wn, wp, ll = widths()
    lines = [f".SUBCKT x2_{form} {' '.join(OUTPUTS + INPUTS)} VDD VSS"]
    for name, t, d, g, s in devs:
        b, model, w = ("VSS", "sg13_lv_nmos", wn) if t == "n" else ("VDD", "sg13_lv_pmos", wp)
        lines.append(f"{name} {d} {g} {s} {b} {model} w={w} l={ll}")
    return "\n".join(lines + [".ENDS"]) + "\n"


def node_functions(form):
    """{node: Verilog expression} of every logic node: the internal ones, then the outputs (the cell's function)."""
    _, nodes = FORMS[form]["build"]()
    return dict(nodes, **celltable.get(CELL)["function"])


def stack_nodes(form):
    devs, nodes = FORMS[form]["build"]()
    every = {n for _, _, d, _, s in devs for n in (d, s)}
    return sorted(every - set(nodes) - set(OUTPUTS) - set(INPUTS) - {"VDD", "VSS"})


# ---- switch-level proof ----------------------------------------------------------------------------------
def switch_level(devs, values):
    """Node values of a netlist of ideal switches (nMOS on at gate 1, pMOS at gate 0) with VDD, VSS and the
    inputs as the only sources: a node takes the one value of the sources its conducting group reaches, None
    when it reaches none (floating) or both (a fight). Iterated until no gate changes (feed-forward netlists)."""
    val = dict(values, VDD=1, VSS=0)
    sources = set(val)
    nodes = sorted({n for _, _, d, g, s in devs for n in (d, g, s)} | sources)
    for _ in range(len(nodes) + 1):
        parent = {n: n for n in nodes}

        def find(n):
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n
        for _, t, d, g, s in devs:
            if val.get(g) == (1 if t == "n" else 0):
                parent[find(d)] = find(s)
        reach = {}
        for n in sources:
            reach.setdefault(find(n), set()).add(val[n])
        new = {n: (val[n] if n in sources else (next(iter(reach.get(find(n), ()))) if len(reach.get(find(n), ())) == 1
                                                 else None)) for n in nodes}
        fights = sorted(n for n in sources if len(reach[find(n)]) > 1)
        if new == val:
            return val, fights
        val = new
    raise RuntimeError("switch-level evaluation did not settle")


def prove(form, devs=None):
    """[] when the form's netlist (or devs, another device list judged against the form's node functions), at
    switch level, gives every logic node its function and S, C, CO those of logic.two_xor_level on all 32 vectors
    (which logic.prove holds to the compressor equation, CO independent of CI); else the problems."""
    devs = devs or FORMS[form]["build"]()[0]
    funcs = node_functions(form)
    problems = []
    errors, dep = logic.prove(logic.two_xor_level)
    if errors or dep:
        problems.append(f"logic.two_xor_level fails the equation on {len(errors)} vectors (CO depends on CI: {dep})")
    for bits in itertools.product((0, 1), repeat=5):
        vals = dict(zip(INPUTS, bits))
        got, fights = switch_level(devs, vals)
        if fights:
            problems.append(f"{''.join(map(str, bits))}: sources fight through {fights}")
        for n, e in funcs.items():
            if got.get(n) != RS.evaluate(e, vals):
                problems.append(f"{''.join(map(str, bits))}: {n} = {got.get(n)}, its function {e} = {RS.evaluate(e, vals)}")
        if tuple(got.get(o) for o in OUTPUTS) != logic.two_xor_level(*bits):
            problems.append(f"{''.join(map(str, bits))}: S C CO differ from logic.two_xor_level")
    return problems


# ---- ngspice ---------------------------------------------------------------------------------------------
def need_inputs():
    C.need_tool("ngspice")
    C.need_file(C.NGSPICE_INIT, "kit ngspice .spiceinit")
    C.need_file(os.path.join(C.KIT, "libs.tech/ngspice/models/cornerMOSlv.lib"), "kit MOS model library cornerMOSlv.lib")
    C.need_file(os.path.join(C.CDL_DIR, DRIVER + ".cdl"), f"hand CDL of the driver {DRIVER}")


def probes(form):
    """{name: ngspice node}: the pins (after the drivers), every logic node inside the instance, the outputs."""
    p = {f"pin_{i.lower()}": f"in_{i.lower()}" for i in INPUTS}
    p.update({n: f"xdut.{n}" for n in node_functions(form) if n not in OUTPUTS})
    p.update({o.lower(): f"out_{o.lower()}" for o in OUTPUTS})
    return p


def sample_times(n):
    return [(k + 1) * RS.HOLD - RS.SAMPLE for k in range(n)]


def write_deck(path, form, corner, vectors):
    """Deck of vectors (the first one from its DC point) writing every probe's waveform to wave.txt."""
    cv = RS.CORNERS[corner]
    vdd = cv["vdd"]
    wd = os.path.dirname(path)
    with open(os.path.join(wd, "dut.spice"), "w") as f:
        f.write("".join("X" + line if line[:1] == "M" else line for line in subckt(form).splitlines(True)))
    drv = conventions.our_schematic(DRIVER, wd)
    lines = [f"* x2 {form} {corner}", f".lib cornerMOSlv.lib {cv['lib']}", f".include {os.path.abspath(drv)}",
             ".include dut.spice", f".temp {cv['temp']}", f"VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for i, p in enumerate(INPUTS):
        pts = []
        for k, vec in enumerate(vectors):
            v = vdd if (vec >> (len(INPUTS) - 1 - i)) & 1 else 0.0
            pts.append(f"{RS._fmt(k * RS.HOLD + (RS.EDGE if k else 0))} {v}")
            pts.append(f"{RS._fmt((k + 1) * RS.HOLD)} {v}")
        lines.append(f"V{p} src_{p.lower()} 0 PWL({' '.join(pts)})")
        lines.append(f"XB{p} in_{p.lower()} src_{p.lower()} vdd vss {DRIVER}")
    for o in OUTPUTS:
        lines.append(f"CL{o} out_{o.lower()} 0 {RS.CLOAD}")
    lines.append(f"XDUT {' '.join([f'out_{o.lower()}' for o in OUTPUTS] + [f'in_{i.lower()}' for i in INPUTS])} vdd vss x2_{form}")
    # The run ends just after the last sample (autostop once the one .measure, SAMPLE / 2 later, is taken; the
    # step that lands on a time may fall short of it by rounding, so not at the sample itself). Run on to its final time,
    # ngspice 45 aborted most of these decks there ("Timestep too small" at TSTOP: its TMAX steps land some
    # 1e-22 s short of TSTOP and the step left does not converge); the samples before are the same to the last
    # digit either way (measured on a 12-vector deck at slow). One .measure only: autostop checks every .measure
    # at every time point (2560 of them made a 128-vector run 17 x slower). The waveform goes to wave.txt
    # (`run` + `quit` in .control: without quit, batch mode would run the .tran a second time).
    last = sample_times(len(vectors))[-1] + RS.SAMPLE / 2
    lines += [f".option minbreak={RS._fmt(RS.MINBREAK)} autostop",
              f".tran {RS._fmt(RS.TSTEP)} {RS._fmt(len(vectors) * RS.HOLD)} 0 {RS._fmt(RS.TMAX)}",
              f".measure tran m_end FIND v(out_s) AT={RS._fmt(last)}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata wave.txt " + " ".join(f"v({n})" for n in probes(form).values()), "quit", ".endc"]
    with open(path, "w") as f:
        f.write("\n".join(lines + [".end"]) + "\n")


def read_samples(path, names, times):
    """{name: [value at each of times]} from wrdata's table (time, then one column per probe), linear between the
    time points as .measure FIND AT reads; None where the table does not reach a time."""
    with open(path) as f:
        head = f.readline().split()
        if len(head) != len(names) + 1:
            raise ValueError(f"{path}: {len(head)} columns, expected time + {len(names)} probes")
        out = {n: [] for n in names}
        prev, i = None, 0
        for line in f:
            row = [float(x) for x in line.split()]
            while i < len(times) and row[0] >= times[i]:
                t = times[i]
                if prev is None or row[0] == t or prev[0] == row[0]:
                    vals = row[1:]
                else:
                    w = (t - prev[0]) / (row[0] - prev[0])
                    vals = [a + (b - a) * w for a, b in zip(prev[1:], row[1:])]
                for n, v in zip(names, vals):
                    out[n].append(v)
                i += 1
            prev = row
    for n in names:
        out[n] += [None] * (len(times) - len(out[n]))
    return out


def run(workdir, form, corner, vectors, lo, hi):
    """One ngspice run over vectors[max(0, lo - WARMUP):hi], sampled at lo..hi-1 (run_sim.segments' rule):
    ({walk index: {probe: V}}, None or why the run is not complete, seconds). Complete = exit 0, no abort or
    error in the log, the autostop .measure taken, wave.txt read."""
    if os.path.isdir(workdir):
        shutil.rmtree(workdir)
    os.makedirs(workdir)
    with open(C.NGSPICE_INIT) as f, open(os.path.join(workdir, ".spiceinit"), "w") as g:
        g.write(f.read().rstrip("\n") + "\n" + THREADS_LINE + "\n")
    first = max(0, lo - RS.WARMUP)
    vecs = vectors[first:hi]
    write_deck(os.path.join(workdir, "deck.sp"), form, corner, vecs)
    t0 = time.time()
    log = os.path.join(workdir, "ngspice.log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=C.spice_env(), stdout=f,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    sec = time.time() - t0
    text = open(log, errors="replace").read()
    bad = re.search(r"^.*(?:aborted|Timestep too small|[Ee]rror).*$", text, re.M)
    why = (f"ngspice exit {rc}" if rc else f"ngspice: {bad.group(0).strip()[-160:]}" if bad else
           None if re.search(r"^m_end\s*=\s*[-+0-9.eE]+\s*$", text, re.M) else "the last sample was not reached")
    wave = os.path.join(workdir, "wave.txt")
    meas = {}
    if why is None:
        names = list(probes(form))
        try:
            cols = read_samples(wave, names, sample_times(len(vecs)))
        except (OSError, ValueError) as e:
            return meas, f"wave.txt: {e}", sec
        for k in range(lo, hi):
            got = {n: cols[n][k - first] for n in names if cols[n][k - first] is not None}
            if got:
                meas[k] = got
        os.remove(wave)            # megabytes per run; the deck and the log stay
    return meas, why, sec


def judge(form, corner, vectors, meas, lo=0):
    """Levels of one form-corner over vectors[lo:] from meas {walk index: {probe: V}}: per node worst high (lowest
    level read where its function is 1) and worst low (highest where 0); output failures (wrong side of VDD/2,
    or the right side but not at LEVEL_HIGH/LEVEL_LOW); missing samples."""
    vdd = RS.CORNERS[corner]["vdd"]
    funcs = node_functions(form)
    pins = {f"pin_{i.lower()}": i for i in INPUTS}
    res = dict(form=form, corner=corner, vdd=vdd, vectors=len(vectors) - lo, nodes={}, wrong=set(), weak=set(),
               missing=[], worst=None)
    for k in range(lo, len(vectors)):
        vals = {p: (vectors[k] >> (len(INPUTS) - 1 - i)) & 1 for i, p in enumerate(INPUTS)}
        for name in probes(form):
            node = pins.get(name) or (name.upper() if name.upper() in OUTPUTS else name)
            want = vals[node] if node in INPUTS else RS.evaluate(funcs[node], vals)
            v = meas.get(k, {}).get(name)
            if v is None:
                res["missing"].append(f"{name} at walk vector {k}")
                continue
            d = res["nodes"].setdefault(name, dict(high=None, low=None))
            key = "high" if want else "low"
            if d[key] is None or (v < d[key] if want else v > d[key]):
                d[key] = v
            if node in OUTPUTS and not RS.level_ok(v, want, vdd):
                res["wrong" if (v > vdd / 2) != bool(want) else "weak"].add(k)
                miss = abs(v - want * vdd)
                if res["worst"] is None or miss > res["worst"]["miss"]:
                    res["worst"] = dict(miss=miss, output=node, v=v, want=want, k=k, vec=VEC(vectors[k]),
                                        prev=VEC(vectors[k - 1]) if k else "DC")
    res["weak"] -= res["wrong"]
    res["failing"] = len(res["wrong"] | res["weak"])
    res["ok"] = not res["missing"] and res["failing"] == 0
    return res


def simulate(form, corner, vectors, workroot, executor, progress=print):
    """Every run of one form-corner submitted to the executor: (segments, futures of run())."""
    segs = RS.segments(len(vectors))

    def one(j):
        lo, hi = segs[j]
        m, why, sec = run(os.path.join(workroot, form, corner, f"run{j}"), form, corner, vectors, lo, hi)
        progress(f"x2published {form} {corner}: run {j + 1}/{len(segs)} (walk vectors {lo}-{hi - 1}) "
                 f"{'done' if why is None else 'NOT COMPLETE: ' + why} in {sec:.1f} s")
        return m, why, sec
    return segs, [executor.submit(one, j) for j in range(len(segs))]


def collect(form, corner, vectors, segs, futures):
    runs = [f.result() for f in futures]
    meas = {k: v for m, _, _ in runs for k, v in m.items()}
    res = judge(form, corner, vectors, meas)
    res.update(meas=meas, seconds=sum(s for _, _, s in runs), runs=len(segs))
    res["crashed"] = [f"run {j + 1}: {why}" for j, (_, why, _) in enumerate(runs) if why is not None]
    res["ok"] = res["ok"] and not res["crashed"]
    return res


def rerun(corner, workdir, n=RERUN_VECTORS, form="published"):
    """The walk's first n vectors from the DC point in one run (the start of the study's first run): judged."""
    vectors = RS.all_transitions(len(INPUTS))
    m, why, _ = run(workdir, form, corner, vectors, 0, n)
    res = judge(form, corner, vectors[:n], m)
    res.update(why=why, meas=m)
    return res


# ---- the report ------------------------------------------------------------------------------------------
def mv(v):
    return "-" if v is None else f"{v:.3f}"


def verdict_line(r):
    w = r["worst"]
    why = "" if w is None else (f"; worst {w['output']} = {w['v']:.3f} V for a {w['want']} at {w['vec']} "
                                f"(from {w['prev']})")
    bad = (f", runs not complete: {'; '.join(r['crashed'])}" if r["crashed"] else "") + \
          (f", {len(r['missing'])} samples not measured" if r["missing"] else "")
    return (f"x2published {r['form']} {r['corner']}: {'pass' if r['ok'] else 'FAIL'}: {r['failing']} of "
            f"{r['vectors']} vectors fail ({len(r['wrong'])} with an output on the wrong side of VDD/2, "
            f"{len(r['weak'])} more with an output past the 0.8/0.2 VDD levels){bad}{why}")


def node_role(form, name):
    if name.startswith("pin_"):
        return f"pin {name[4:].upper()} (after {DRIVER})"
    if name.upper() in OUTPUTS:
        return "output"
    return "internal"


def write_report(path, results, made_by, seconds):
    vecs = RS.all_transitions(len(INPUTS))
    wn, wp, ll = widths()
    segs = RS.segments(len(vecs))
    L = ["# The review's 2-XOR-level 4-2 compressor with its published gates: schematic study", "",
         "Generated by `make x2published` (compressors/x2_published.py; its docstring holds the method). The review "
         "(\"Analysis and Design of High Speed 4-2 Compressor in CMOS Technology for High Speed Multipliers\", section 3) "
         "builds its compressor from equations (2)-(4) with the non-full-swing XOR/XNOR gates of its reference [22] and "
         "pass multiplexers, with no inverter at the outputs; its figures are missing. The library's nt_c42x2_1 keeps "
         "that logic (compressors/logic.two_xor_level) but restores the gates (62 T). This study measures the "
         "published gates as a schematic.", "",
         "## What was run", "",
         f"* Forms: **published** (the study) and **first54** (reference: the library cell's first version). Each "
         "netlist is first evaluated at switch level on all 32 vectors: every logic node gets its function and S, C, CO "
         "those of logic.two_xor_level (the equation X1+X2+X3+X4+CI = S + 2(C + CO), CO independent of CI): "
         + ", ".join(f"{f} {'proven' if not prove(f) else 'NOT proven'}" for f in FORMS) + ".",
         f"* Devices: sg13_lv_nmos w={wn}, sg13_lv_pmos w={wp} (the cell table's widths of {CELL}, the row maximum), "
         f"l={ll}; junctions from the models' pre-layout defaults (as = ad = 0), no wiring capacitance.",
         "* Models: the kit's cornerMOSlv.lib, " + ", ".join(f"{k} = {v['lib']} {v['vdd']} V {v['temp']} C"
                                                          for k, v in RS.CORNERS.items())
         + f" (tech/signoff.py); ngspice with the kit's .spiceinit plus `{THREADS_LINE}` (one thread).",
         f"* Drive and load: each input a PWL source ({RS.EDGE * 1e12:.0f} ps edges) through our {DRIVER} (its hand "
         f"CDL) to the pin; each output loads {RS.CLOAD.rstrip('f')} fF.",
         f"* Vectors: verification/sim/run_sim.py's walk, {len(vecs)} vectors in which every vector follows every "
         f"vector (all_transitions: a fixed Euler circuit from 00000; bits X1 X2 X3 X4 CI), {RS.HOLD * 1e9:g} ns each, "
         f"sampled {RS.SAMPLE * 1e12:.0f} ps before the end of each vector, in {len(segs)} runs each replaying "
         f"{RS.WARMUP} vectors first (run_sim.segments). Levels: run_sim.level_ok, a 1 at >= {S.LEVEL_HIGH} VDD, "
         f"a 0 at <= {S.LEVEL_LOW} VDD (tech/signoff.py).",
         "* Verdict of a form and corner: pass when every output of every vector is at its level (as `make sim` "
         "judges a cell); the internal nodes are reported. A crashed run or an unmeasured sample fails.", ""]
    for f, spec in FORMS.items():
        devs, _ = spec["build"]()
        L += [f"## Schematic: {f} ({len(devs)} T)", "", f"{spec['title']}.", "", "```", subckt(f).rstrip("\n"), "```",
              "", "Stack nodes (between series devices; no logic value, not sampled): "
              + ", ".join(stack_nodes(f)) + ".", ""]
    L += ["## Results", "",
          "| form | corner | VDD V | vectors | failing | wrong (other side of VDD/2) | level missed (0.8/0.2 VDD) "
          "| worst case: output, level, wanted, vector (from) | ngspice runs | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        w = r["worst"]
        wc = "-" if w is None else f"{w['output']} {w['v']:.3f} V, {w['want']}, {w['vec']} (from {w['prev']})"
        L.append(f"| {r['form']} | {r['corner']} | {r['vdd']} | {r['vectors']} | {r['failing']} | {len(r['wrong'])} | "
                 f"{len(r['weak'])} | {wc} | {r['runs']} ({'all complete' if not r['crashed'] else 'NOT COMPLETE'}) | "
                 f"{'pass' if r['ok'] else 'FAIL'} |")
    L += ["", "## Levels of every node", "",
          "Worst high = the lowest level read where the node's function is 1; worst low = the highest where it is 0; "
          "over every vector of the walk. Full swing: at LEVEL_HIGH / LEVEL_LOW on both.", ""]
    for f in FORMS:
        rs = [r for r in results if r["form"] == f]
        L += [f"### {f}", "", "| node | role | " + " | ".join(f"{r['corner']} worst high V | {r['corner']} worst low V"
                                                              for r in rs) + " | full swing |",
              "|---|---|" + "---|---|" * len(rs) + "---|"]
        for name in probes(f):
            cells, swing = [], []
            for r in rs:
                d = r["nodes"].get(name, {})
                cells += [mv(d.get("high")), mv(d.get("low"))]
                ok = (d.get("high") is None or RS.level_ok(d["high"], 1, r["vdd"])) and \
                     (d.get("low") is None or RS.level_ok(d["low"], 0, r["vdd"]))
                swing.append(f"{r['corner']} {'yes' if ok else 'NO'}")
            L.append(f"| {name} | {node_role(f, name)} | " + " | ".join(cells) + f" | {', '.join(swing)} |")
        L.append("")
    L += ["## Re-run check", "",
          f"The published form's first {RERUN_VECTORS} vectors of the walk as its first run read them (from the DC "
          "point): every output's level, V. tests/test_x2_published.py re-runs these vectors alone and compares within "
          f"tech/signoff.py DOC_LEVEL_TOL ({S.DOC_LEVEL_TOL} VDD).", "",
          "| corner | walk vector | vector | S | C | CO |", "|---|---|---|---|---|---|"]
    for r in results:
        if r["form"] != "published":
            continue
        for k in range(RERUN_VECTORS):
            m = r["meas"].get(k, {})
            L.append(f"| {r['corner']} | {k} | {VEC(vecs[k])} | " + " | ".join(mv(m.get(o.lower())) for o in OUTPUTS) + " |")
    L += ["", "## Verdict", ""]
    for f in FORMS:
        rs = [r for r in results if r["form"] == f]
        L.append(f"* {f} ({len(FORMS[f]['build']()[0])} T): " + "; ".join(
            f"{r['corner']} {'pass' if r['ok'] else 'FAIL'} ({r['failing']} of {r['vectors']} vectors fail)" for r in rs))
    pub = {r["corner"]: r for r in results if r["form"] == "published"}
    if set(pub) == set(RS.CORNERS) and not all(r["ok"] for r in pub.values()):
        def lv(node, key):
            return " / ".join(f"{mv(pub[k]['nodes'].get(node, {}).get(key))} V {k}" for k in RS.CORNERS)
        limits = " / ".join(f"{S.LEVEL_LOW * RS.CORNERS[k]['vdd']:.3f} V {k}" for k in RS.CORNERS)
        highs = " / ".join(f"{S.LEVEL_HIGH * RS.CORNERS[k]['vdd']:.3f} V {k}" for k in RS.CORNERS)
        L += ["", f"Where the published gates miss (levels above): a low of the 4 T XORs is passed by a pMOS, so h, k "
              f"and the muxes' select x read lows of {lv('h', 'low')}, {lv('k', 'low')} and {lv('x', 'low')} "
              f"(a 0 is at most {limits}); the 2 T muxes pass a high through an nMOS and a low through a pMOS: CO "
              f"worst high {lv('co', 'high')} (a 1 is at least {highs}), worst low {lv('co', 'low')}."]
    L += ["", "Verdict lines of the run:", ""]
    for r in results:
        L.append(f"* {verdict_line(r)}")
    L += ["", f"Made by: {made_by}; {seconds:.0f} s wall.", ""]
    with open(path, "w") as f:
        f.write("\n".join(L))


def made_by_line():
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = " (with uncommitted changes)" if git("status", "--porcelain", "--untracked-files=no") else ""
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"`make x2published` (NT_JOBS={C.jobs()}) at commit {head}{dirty}, {date}"


# ---- reading the report back (tests/test_x2_published.py) ---------------------------------------------------
SECTIONS = ["## What was run", "## Schematic: published", "## Schematic: first54", "## Results",
            "## Levels of every node", "## Re-run check", "## Verdict"]


def table_rows(text):
    """The data rows of the Markdown tables in text (each table's header line and rule left out)."""
    lines = text.splitlines()
    return [ln for i, ln in enumerate(lines)
            if ln.startswith("| ") and not (i + 1 < len(lines) and lines[i + 1].startswith("|---"))]


def matched_rows(text, pattern, what, problems):
    """re matches of pattern on every table row of text; a row it does not match is a problem."""
    out = []
    for ln in table_rows(text):
        m = re.match(pattern, ln)
        if m:
            out.append(m)
        else:
            problems.append(f"unparsed {what} row: {ln}")
    return out


def read_report(path):
    """dict(rows={(form, corner): results row}, rerun={(corner, k): {vec, S, C, CO}}, nets={form: (T stated,
    device lines, listing)}, nodes={(form, node): [worst high, worst low per corner]}, made=the 'Made by' match or
    None, problems, text). Every unparsed table row is a problem."""
    text = open(path).read()
    problems = [f"missing section {s!r}" for s in SECTIONS if s not in text]
    rows, rerun_rows, nets, nodes = {}, {}, {}, {}
    for m in re.finditer(r"^## Schematic: (\w+) \((\d+) T\)\n\n.*?\n\n```\n(.*?)\n```", text, re.M | re.S):
        devs = [ln for ln in m.group(3).splitlines() if ln[:1] == "M"]
        nets[m.group(1)] = (int(m.group(2)), devs, m.group(3))
    sec = lambda name: text.split(name, 1)[1].split("\n## ", 1)[0] if name in text else ""  # noqa: E731
    for m in matched_rows(sec("## Results"), r"^\| (\w+) \| (typ|slow) \| ([0-9.]+) \| (\d+) \| (\d+) \| (\d+) \| "
                          r"(\d+) \| (.*?) \| (\d+) \((all complete|NOT COMPLETE)\) \| (pass|FAIL) \|$", "results",
                          problems):
        rows[(m.group(1), m.group(2))] = dict(vdd=float(m.group(3)), vectors=int(m.group(4)), failing=int(m.group(5)),
                                              wrong=int(m.group(6)), weak=int(m.group(7)), worst=m.group(8),
                                              runs=int(m.group(9)), crashed=m.group(10) != "all complete",
                                              verdict=m.group(11))
    for m in matched_rows(sec("## Re-run check"), r"^\| (typ|slow) \| (\d+) \| ([01]{5}) \| ([-0-9.]+) \| "
                          r"([-0-9.]+) \| ([-0-9.]+) \|$", "re-run", problems):
        rerun_rows[(m.group(1), int(m.group(2)))] = dict(vec=m.group(3), **{o: float(m.group(4 + i))
                                                                             for i, o in enumerate(OUTPUTS)})
    for part in sec("## Levels of every node").split("\n### ")[1:]:
        f = part.split("\n", 1)[0].strip()
        for m in matched_rows(part, r"^\| (\w+) \| [^|]+ \|((?: [-0-9.]+ \|)+) [^|]+ \|$", "level", problems):
            nodes[(f, m.group(1))] = [None if c.strip() == "-" else float(c) for c in m.group(2).strip(" |").split("|")]
    made = re.search(r"^Made by: `make x2published` \(NT_JOBS=\d+\) at commit ([0-9a-f]{7,40})[^,]*, "
                     r"(\d{4}-\d\d-\d\d \d\d:\d\d UTC); (\d+) s wall\.$", text, re.M)
    if not made:
        problems.append("no 'Made by' line naming the command, commit and date")
    return dict(rows=rows, rerun=rerun_rows, nets=nets, nodes=nodes, made=made, problems=problems, text=text)


def check_report(path, reruns):
    """Problems of the committed report (an empty list when it holds): its structure, its netlists against this
    module's, the verdicts against the counts, and the re-run levels {corner: rerun()} against its check table
    and its node table (a subset's worst levels cannot be worse than the whole walk's). Tolerance
    tech/signoff.py DOC_LEVEL_TOL x VDD."""
    rep = read_report(path)
    p = list(rep["problems"])
    n = len(RS.all_transitions(len(INPUTS)))
    wn, wp, ll = widths()
    if f"sg13_lv_nmos w={wn}, sg13_lv_pmos w={wp} " not in rep["text"] or f"l={ll};" not in rep["text"]:
        p.append(f"the devices line does not state the cell table's widths nmos {wn}, pmos {wp}, l {ll}")
    for f in FORMS:
        devs, _ = FORMS[f]["build"]()
        if f not in rep["nets"]:
            p.append(f"no netlist listing of {f}")
            continue
        t, lines, body = rep["nets"][f]
        if t != len(devs) or len(lines) != len(devs) or body + "\n" != subckt(f):
            p.append(f"the {f} listing ({t} T stated, {len(lines)} device lines) is not this module's netlist "
                     f"({len(devs)} T)")
        for k in RS.CORNERS:
            r = rep["rows"].get((f, k))
            if r is None:
                p.append(f"no results row for {f} {k}")
                continue
            if r["vectors"] != n:
                p.append(f"{f} {k}: {r['vectors']} vectors, the walk has {n}")
            if r["failing"] != r["wrong"] + r["weak"] or r["failing"] > r["vectors"]:
                p.append(f"{f} {k}: failing {r['failing']} != wrong {r['wrong']} + level missed {r['weak']}")
            want = "pass" if r["failing"] == 0 and not r["crashed"] else "FAIL"
            if r["verdict"] != want:
                p.append(f"{f} {k}: verdict {r['verdict']} with {r['failing']} failing vectors")
            if abs(r["vdd"] - RS.CORNERS[k]["vdd"]) > 1e-9:
                p.append(f"{f} {k}: VDD {r['vdd']} is not tech/signoff.py's {RS.CORNERS[k]['vdd']}")
            if (r["worst"] == "-") != (r["failing"] == 0):
                p.append(f"{f} {k}: worst case {r['worst']!r} with {r['failing']} failing vectors")
            said = f"{k} {r['verdict']} ({r['failing']} of {r['vectors']} vectors fail)"
            if not re.search(rf"^\* {f} \(\d+ T\): .*{re.escape(said)}", rep["text"], re.M):
                p.append(f"{f} {k}: the verdict section does not say {said!r}")
    vecs = RS.all_transitions(len(INPUTS))
    order = list(RS.CORNERS)
    for k, rr in reruns.items():
        vdd = RS.CORNERS[k]["vdd"]
        tol = S.DOC_LEVEL_TOL * vdd
        if rr["why"] is not None or rr["missing"]:
            p.append(f"re-run {k}: {rr['why'] or 'complete'}, {len(rr['missing'])} samples not measured")
            continue
        for j in range(RERUN_VECTORS):
            row = rep["rerun"].get((k, j))
            if row is None:
                p.append(f"re-run table has no row {k} {j}")
                continue
            if row["vec"] != VEC(vecs[j]):
                p.append(f"re-run row {k} {j}: vector {row['vec']}, the walk's is {VEC(vecs[j])}")
            for o in OUTPUTS:
                got = rr["meas"][j][o.lower()]
                if abs(got - row[o]) > tol:
                    p.append(f"re-run {k} walk vector {j} {o}: report {row[o]:.3f} V, re-run {got:.3f} V")
        r = rep["rows"].get(("published", k))
        if r is not None and r["failing"] < rr["failing"]:
            p.append(f"re-run {k}: {rr['failing']} of its {RERUN_VECTORS} vectors fail, the report counts "
                     f"{r['failing']} over the whole walk")
        ci = order.index(k)
        for name, d in rr["nodes"].items():
            vals = rep["nodes"].get(("published", name))
            if vals is None or len(vals) != 2 * len(order):
                p.append(f"node table has no full row for published {name}")
                continue
            hi, lo = vals[2 * ci], vals[2 * ci + 1]
            if d["high"] is not None and (hi is None or d["high"] < hi - tol):
                p.append(f"{name} {k}: worst high {mv(hi)} V in the report, the re-run reads {d['high']:.3f} V")
            if d["low"] is not None and (lo is None or d["low"] > lo + tol):
                p.append(f"{name} {k}: worst low {mv(lo)} V in the report, the re-run reads {d['low']:.3f} V")
    return p


# ---------------------------------------------------------------------------------------------------------
def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=REPORT)
    a = ap.parse_args(argv[1:])
    need_inputs()
    for f in FORMS:
        bad = prove(f)
        if bad:
            print(f"x2published {f}: the netlist is not the logic at switch level: {bad[0]} ({len(bad)} problems)")
            return 1
        print(f"x2published {f}: {len(FORMS[f]['build']()[0])} T, switch level proven on 32/32 vectors")
    t0 = time.time()
    vecs = RS.all_transitions(len(INPUTS))
    root = os.path.join(C.BUILD, "x2published")
    jobs = [(f, k) for f in FORMS for k in RS.CORNERS]
    print(f"x2published: {len(jobs)} form-corners x {len(RS.segments(len(vecs)))} runs of about "
          f"{RS.SEGMENT} vectors, {C.jobs()} at once (NT_JOBS), run folders in {root}", flush=True)
    with ThreadPoolExecutor(max_workers=C.jobs()) as ex:
        pend = {j: simulate(*j, vecs, root, ex, progress=lambda s: print(s, flush=True)) for j in jobs}
        results = [collect(*j, vecs, *pend[j]) for j in jobs]
    for r in results:
        print(verdict_line(r), flush=True)
    broken = [r for r in results if r["crashed"] or r["missing"]]
    if broken:
        print(f"x2published: not written: {', '.join(r['form'] + ' ' + r['corner'] for r in broken)} not measured "
              f"(ngspice logs under {root})")
        return 1
    write_report(a.out, results, made_by_line(), time.time() - t0)
    print(f"x2published: wrote {os.path.relpath(a.out, ROOT)} in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
