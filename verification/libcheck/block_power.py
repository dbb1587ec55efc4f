"""Block power of a routed block measured in ngspice, against OpenSTA's report_power (issue 12, deliverable 3).

usage: python3 verification/libcheck/block_power.py --res <ORFS results dir> --lib <typ Liberty>
           --models <Verilog models> --pex <build>/pex --out DIR [--periods N] [--seed S] [--top mul8]

The SPICE side shares no code with characterization/ or demo/pathsim.py: its own Verilog, SPEF and deck
writers, written from the files ORFS leaves (6_final.v, 6_final.spef, 6_final.sdc):
  * every instance is its cell's Magic R+C extracted netlist (<pex>/<cell>/<cell>_pex.spice, ALONE_<cell>);
    tap and fill cells are not in 6_final.v (physical only) and are left out, as OpenSTA leaves them out;
  * every net is its SPEF RC network: resistors, grounded capacitors, and the coupling capacitors kept
    as capacitors between the two nets (not grounded: two nets that switch together draw what they draw);
  * the supplies ramp from 0 (uic: pass-transistor cells with every input held have no DC operating point);
  * each input port is an ideal PWL source with the SDC's input transition (20-80 % as the Liberty's
    slew thresholds say, so the full ramp is input_transition / (0.8 - 0.2)), each output port carries the
    SDC's set_load;
  * the stimulus: a fixed-seed random sequence of PERIODS periods of the SDC clock (10 ns), in which every
    input toggles in exactly round(activity x PERIODS) periods chosen at random (activity = the doc's
    set_power_activity -input -activity, 0.2), the toggles 1 ns into their period; WARMUP periods of the
    same kind come first and are not measured;
  * power = VDD x the charge VDD delivers over the measured periods / their duration (leakage included),
    also for each half and each tenth of the window (convergence).
OpenSTA on the same block, typ Liberty, 6_final.sdc, SPEF:
  (a) `set_power_activity -input -activity A` propagated (the doc's method, docs/multiplier.md);
  (b) the same vectors: Icarus on 6_final.v with the cells' Verilog models -> VCD of the measured window ->
      read_vcd -> report_power, once with zero delays (functional toggles only) and once with the models'
      specify delays (-gspecify: glitches as the timing model makes them).
SPICE vs (b, delays) judges the Liberty's power model; (b, delays) vs (b, zero) is the glitch share;
(b) vs (a) is OpenSTA's activity estimate.
"""
import argparse
import json
import os
import random
import re
import resource
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path[:0] = [os.path.join(ROOT, "flow"), os.path.join(ROOT, "tech")]
import common as C  # noqa: E402   (paths, spice_env: one OpenMP thread per ngspice run)
import signoff as S  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "verification", "pex"))
from run_pex import subckt_ports  # noqa: E402   (name and port order of an extracted netlist's .subckt)

PERIODS = 40        # measured periods (count): CI cost and convergence in verification/libcheck/README-less doc below
WARMUP = 3          # unmeasured periods first (the supply ramp and the power-up state settle)
SEED = 12           # fixed seed of the stimulus
OFFSET = 1.0        # ns into each period at which the inputs toggle
RAMP = 1.0          # ns, supply ramp from 0
T0 = 2.0            # ns, start of the first (warm-up) period
CHUNKS = 10         # the window in this many equal chunks for the convergence readout
TMAX = 0.1          # ns, largest time step of the transient


# ----------------------------------------------------------------------------------------- Verilog
def _ident(tok):
    """A Verilog identifier as a plain name: escapes removed (`\\mul.u0 ` -> mul.u0)."""
    tok = tok.strip()
    return tok[1:].strip() if tok.startswith("\\") else tok


def _bits(decl):
    """'[7:0] a' or 'a' -> ['a[7]', ..., 'a[0]'] / ['a']."""
    m = re.match(r"\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.+)$", decl, re.S)
    if not m:
        return [_ident(n) for n in decl.split(",") if n.strip()]
    hi, lo = int(m.group(1)), int(m.group(2))
    out = []
    for n in m.group(3).split(","):
        n = _ident(n)
        if n:
            step = -1 if hi >= lo else 1
            out += [f"{n}[{i}]" for i in range(hi, lo + step, step)]
    return out


def read_verilog(path, top=None):
    """A flat structural netlist (ORFS write_verilog) -> dict(top, inputs, outputs, insts=[(cell, name,
    {pin: net})], assigns=[(lhs, rhs)]). Net names without escapes; constants stay '1'b0'/'1'b1'."""
    with open(path) as f:
        text = f.read()
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    mods = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    name, _, body = next(m for m in mods if top in (None, m[0])) if top else mods[-1]
    ins, outs, insts, assigns = [], [], [], []
    # statements end with ';' outside escaped names (an escaped name ends at white space)
    for st in _statements(body):
        w = st.split(None, 1)
        if not w:
            continue
        if w[0] in ("input", "output", "inout"):
            (ins if w[0] == "input" else outs).extend(_bits(w[1].replace("wire", "")))
        elif w[0] in ("wire", "supply0", "supply1", "tri"):
            continue
        elif w[0] == "assign":
            lhs, rhs = w[1].split("=", 1)
            assigns.append((_ident(lhs), _ident(rhs)))
        else:
            m = re.match(r"(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)\s*$", st, re.S)
            if not m:
                raise ValueError(f"{path}: cannot read statement {st[:80]!r}")
            pins = {}
            for pm in re.finditer(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()]*?)\s*\)", m.group(3)):
                if pm.group(2).strip():
                    pins[pm.group(1)] = _ident(pm.group(2))
            insts.append((m.group(1), _ident(m.group(2)), pins))
    return dict(top=name, inputs=ins, outputs=outs, insts=insts, assigns=assigns)


def _statements(body):
    out, cur, i, n = [], [], 0, len(body)
    while i < n:
        c = body[i]
        if c == "\\":                       # escaped identifier: up to the next white space
            j = i
            while j < n and not body[j].isspace():
                j += 1
            cur.append(body[i:j] + " ")
            i = j
            continue
        if c == ";":
            out.append("".join(cur).strip())
            cur = []
        else:
            cur.append(c)
        i += 1
    return [s for s in out if s]


# ----------------------------------------------------------------------------------------- SPEF
def read_spef(path):
    """SPEF -> {net: dict(total fF, conn=[(node, 'I'|'O'|'B')], gnd=[(node, fF)], cpl=[(n1, n2, fF)],
    res=[(n1, n2, ohm)])}; names with the name map resolved, escapes removed."""
    with open(path) as f:
        text = f.read()
    cu = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    ru = re.search(r"^\*R_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    csc = float(cu.group(1)) * {"FF": 1.0, "PF": 1e3, "NF": 1e6}[cu.group(2).upper()]
    rsc = float(ru.group(1)) * {"OHM": 1.0, "KOHM": 1e3}[ru.group(2).upper()]
    delim = (re.search(r"^\*DELIMITER\s+(\S)", text, re.M) or [None, ":"])[1]
    names = {}
    m = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)", text, re.M | re.S)
    if m:
        for line in m.group(1).splitlines():
            w = line.split(None, 1)
            if len(w) == 2:
                names[w[0]] = w[1].strip()

    def name(tok):
        tok = tok.replace("\\", "")
        if tok.startswith("*") and delim in tok:
            a, b = tok.split(delim, 1)
            return names.get(a, a).replace("\\", "") + delim + b
        return names.get(tok, tok).replace("\\", "")

    nets = {}
    for dm in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)(.*?)^\*END", text, re.M | re.S):
        d = dict(total=float(dm.group(2)) * csc, conn=[], gnd=[], cpl=[], res=[])
        sect = None
        for line in dm.group(3).splitlines():
            w = line.split()
            if not w:
                continue
            if w[0] in ("*CONN", "*CAP", "*RES"):
                sect = w[0]
            elif sect == "*CONN" and w[0] in ("*P", "*I"):
                d["conn"].append((name(w[1]), w[2]))
            elif sect == "*CAP" and len(w) == 3:
                d["gnd"].append((name(w[1]), float(w[2]) * csc))
            elif sect == "*CAP" and len(w) >= 4:
                d["cpl"].append((name(w[1]), name(w[2]), float(w[3]) * csc))
            elif sect == "*RES" and len(w) >= 4:
                d["res"].append((name(w[1]), name(w[2]), float(w[3]) * rsc))
        nets[name(dm.group(1))] = d
    return nets, delim


# ----------------------------------------------------------------------------------------- stimulus
def stimulus(inputs, periods, warmup, activity, seed):
    """{input: (initial 0/1, [period index of each toggle])}: every input toggles in exactly
    round(activity x n) of the n periods of the warm-up and of the measured window each, at random."""
    rng = random.Random(seed)
    out = {}
    for p in sorted(inputs):
        init = rng.randint(0, 1)
        tog = sorted(rng.sample(range(warmup), round(activity * warmup))) if warmup else []
        tog += sorted(warmup + k for k in rng.sample(range(periods), round(activity * periods)))
        out[p] = (init, tog)
    return out


def window(periods, warmup, period=None):
    """(t_start, t_stop) in ns of the measured periods."""
    period = period or S.SDC["period"]
    return T0 + warmup * period, T0 + (warmup + periods) * period


def liberty_slew_fraction(lib):
    """(upper - lower) slew threshold of the Liberty (fraction of VDD): the input transition the SDC gives is
    measured between them; rise and fall must agree."""
    with open(lib) as f:
        head = f.read(20000)
    v = {k: float(re.search(k + r"\s*:\s*([\d.]+)", head).group(1)) for k in
         ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
          "slew_upper_threshold_pct_fall")}
    r = v["slew_upper_threshold_pct_rise"] - v["slew_lower_threshold_pct_rise"]
    f_ = v["slew_upper_threshold_pct_fall"] - v["slew_lower_threshold_pct_fall"]
    if abs(r - f_) > 1e-9:
        raise ValueError(f"{lib}: rise and fall slew thresholds differ ({r} vs {f_} %)")
    return r / 100.0


# ----------------------------------------------------------------------------------------- deck
class Nodes:
    """SPICE node names for netlist/SPEF names: n<k>, with a legend."""

    def __init__(self):
        self.ids = {}

    def __call__(self, key):
        if key not in self.ids:
            self.ids[key] = f"n{len(self.ids) + 1}"
        return self.ids[key]


def block_deck(netlist, spef, delim, pex_dir, waves, corner, t_stop, measures, slew_frac, title=""):
    """ngspice deck text and facts (dict) of the routed block (see the module doc): WAVES {input: (initial
    0/1, [edge times ns])} drive the inputs (held inputs: no edges), MEASURES are .measure lines; the node
    of a port or pin is asked for with the returned Nodes (node('p[15]'), node('u1:X'))."""
    cv = S.corner(corner)
    vdd = cv["vdd"]
    node = Nodes()
    union = {}

    def find(n):
        while union.get(n, n) != n:
            n = union[n]
        return n

    for a, b in netlist["assigns"]:
        ra, rb = find(a), find(b)
        if ra != rb:
            union[ra] = rb
    # SPEF nets by their netlist net (an assign joins two names into one routed net)
    by_net = {}
    for n in spef:
        by_net[find(n)] = n
    lines = [f"* {netlist['top']}: routed block, every cell its extracted netlist, every net its SPEF RC. {title}",
             f".lib cornerMOSlv.lib {cv['lib']}", f".temp {cv['temp']}"]
    cells = sorted({c for c, _, _ in netlist["insts"]})
    ports = {}
    for c in cells:
        p = os.path.join(pex_dir, c, f"{c}_pex.spice")
        if not os.path.exists(p):
            raise FileNotFoundError(f"no extracted netlist of {c}: {p}")
        lines.append(f".include {os.path.abspath(p)}")
        ports[c] = subckt_ports(p)
    lines += [f"VDD vdd 0 PWL(0 0 {RAMP}n {vdd})", "VSS vss 0 0"]

    def pin_node(inst, pin, net):
        """The node of an instance pin: its SPEF node on a routed net, else the net's one node."""
        if net is None:
            return node(f"open:{inst}:{pin}")
        if by_net.get(find(net)) is not None:
            return node(f"{inst}{delim}{pin}")
        return node(f"net:{find(net)}")

    k = 0
    facts = dict(instances=0, cells={}, res=0, gnd_caps=0, cpl_caps=0, cap_total_fF=0.0, unrouted_nets=[])
    used_nets = set()
    for cell, inst, pins in netlist["insts"]:
        name, order = ports[cell]
        conn = []
        for q in order:
            if q in ("VDD", "VSS"):
                conn.append(q.lower())
                continue
            net = pins.get(q)
            if net in ("1'b0", "1'b1"):
                conn.append("vss" if net == "1'b0" else "vdd")
                continue
            if net is not None:
                used_nets.add(find(net))
            conn.append(pin_node(inst, q, net))
        lines.append(f"X{facts['instances']}_{re.sub(r'[^A-Za-z0-9_]', '_', inst)} {' '.join(conn)} {name}")
        facts["instances"] += 1
        facts["cells"][cell] = facts["cells"].get(cell, 0) + 1
    # nets: RC from the SPEF
    seen = set()
    for n in sorted(spef):
        d = spef[n]
        for a, b, r in d["res"]:
            k += 1
            lines.append(f"R{k} {node(a)} {node(b)} {max(r, 1e-3):.6g}")
        for a, c in d["gnd"]:
            if c != 0:
                k += 1
                lines.append(f"C{k} {node(a)} 0 {c:.6g}f")
                facts["cap_total_fF"] += c
        for a, b, c in d["cpl"]:     # OpenRCX lists each coupling in both nets' sections: keep it once
            if c != 0 and frozenset((a, b)) not in seen:
                seen.add(frozenset((a, b)))
                k += 1
                lines.append(f"C{k} {node(a)} {node(b)} {c:.6g}f")
                facts["cap_total_fF"] += c
                facts["cpl_caps"] += 1
        facts["res"] += len(d["res"])
        facts["gnd_caps"] += len(d["gnd"])
    facts["unrouted_nets"] = sorted(n for n in used_nets if n not in by_net)

    def port_node(p):
        return node(p) if by_net.get(find(p)) is not None else node(f"net:{find(p)}")

    # inputs: ideal sources, full ramp = SDC input transition / slew fraction; outputs: the SDC load
    tr = S.SDC["input_transition"] / slew_frac
    for p in netlist["inputs"]:
        init, edges = waves[p]
        v = init
        pts = [(0.0, 0.0), (RAMP, v * vdd)]
        for t in edges:
            pts += [(t - tr / 2, v * vdd), (t + tr / 2, (1 - v) * vdd)]     # 50 % at t
            v = 1 - v
        k += 1
        lines.append(f"VIN{k} {port_node(p)} 0 PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")")
    for p in netlist["outputs"]:
        k += 1
        lines.append(f"C{k} {port_node(p)} 0 {S.SDC['output_load'] * 1e3:.6g}f")
    # KLU: the same result as the default sparse solver on this deck, in half the CPU time; steps of at most
    # TMAX (a larger one stalls the supply ramp with KLU)
    lines += [".option method=gear klu", f".tran {TMAX}n {t_stop:.6g}n 0 {TMAX}n uic"]
    lines += [m(port_node) if callable(m) else m for m in measures]
    lines.append(".end")
    facts["nodes"] = len(node.ids)
    return "\n".join(lines) + "\n", facts, port_node


def power_deck(netlist, spef, delim, pex_dir, stim, corner, periods, warmup, slew_frac):
    """The block power deck: STIM (stimulus()) as input edges OFFSET ns into their period, the charge VDD
    delivers over the measured window, its halves and its CHUNKS tenths."""
    period = S.SDC["period"]
    waves = {p: (init, [T0 + j * period + OFFSET for j in tog]) for p, (init, tog) in stim.items()}
    t_a, t_b = window(periods, warmup)
    half = (t_a + t_b) / 2
    meas = [f".measure tran q_all integ i(VDD) from={t_a:.6g}n to={t_b:.6g}n",
            f".measure tran q_h1 integ i(VDD) from={t_a:.6g}n to={half:.6g}n",
            f".measure tran q_h2 integ i(VDD) from={half:.6g}n to={t_b:.6g}n"]
    step = (t_b - t_a) / CHUNKS
    meas += [f".measure tran q_c{i} integ i(VDD) from={t_a + i * step:.6g}n to={t_a + (i + 1) * step:.6g}n"
             for i in range(CHUNKS)]
    text, facts, _ = block_deck(netlist, spef, delim, pex_dir, waves, corner, t_b, meas, slew_frac,
                                f"Power over {periods} periods after {warmup}.")
    return text, facts


def run_ngspice(text, d):
    """ngspice -b in D (the kit's .spiceinit, one OpenMP thread): (rc, log text, wall s, cpu s)."""
    os.makedirs(d, exist_ok=True)
    C.need_file(C.NGSPICE_INIT, "the kit's ngspice init file")
    shutil.copyfile(C.NGSPICE_INIT, os.path.join(d, ".spiceinit"))
    with open(os.path.join(d, "block.sp"), "w") as f:
        f.write(text)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    p = subprocess.run(["ngspice", "-b", "block.sp"], cwd=d, env=C.spice_env(), capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    wall = time.monotonic() - t0
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = p.stdout + p.stderr
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(out)
    return p.returncode, out, wall, (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)


def spice_power(res, lib, pex_dir, out, periods=PERIODS, warmup=WARMUP, seed=SEED, corner="typ",
                activity=S.POWER_ACTIVITY, top=None):
    """The ngspice measurement -> dict(power_w, halves_w, chunks_w, wall_s, cpu_s, facts, stim)."""
    C.need_tool("ngspice")
    net = read_verilog(os.path.join(res, "6_final.v"), top)
    spef, delim = read_spef(os.path.join(res, "6_final.spef"))
    stim = stimulus(net["inputs"], periods, warmup, activity, seed)
    text, facts = power_deck(net, spef, delim, pex_dir, stim, corner, periods, warmup, liberty_slew_fraction(lib))
    rc, log, wall, cpu = run_ngspice(text, os.path.join(out, "spice"))
    got = {k: float(v) for k, v in re.findall(r"^(q_\w+)\s*=\s*(\S+)", log, re.M)}
    if rc or "q_all" not in got:
        raise RuntimeError(f"ngspice rc={rc}, no measurement; see {out}/spice/ngspice.log")
    vdd, period = S.corner(corner)["vdd"], S.SDC["period"] * 1e-9
    pw = lambda q, n: -q * vdd / (n * period)  # noqa: E731   (i(VDD) flows into the source's + terminal)
    return dict(power_w=pw(got["q_all"], periods), halves_w=[pw(got["q_h1"], periods / 2), pw(got["q_h2"], periods / 2)],
                chunks_w=[pw(got[f"q_c{i}"], periods / CHUNKS) for i in range(CHUNKS)], wall_s=round(wall, 1),
                cpu_s=round(cpu, 1), facts=facts, periods=periods, warmup=warmup, seed=seed, corner=corner,
                activity=activity, top=net["top"],
                toggles={p: len([j for j in t if j >= warmup]) for p, (_, t) in stim.items()})


# ----------------------------------------------------------------------------------------- Icarus -> VCD
def testbench(netlist, stim, periods, warmup, vcd):
    """Verilog bench (1 ps units): the block's inputs follow STIM (toggles OFFSET ns into their period),
    the VCD holds exactly the measured window (dump from its start, a time stamp at its end)."""
    period_ps = round(S.SDC["period"] * 1000)
    t_a, t_b = (round(t * 1000) for t in window(periods, warmup))
    ev = {}
    for p in netlist["inputs"]:
        for j in stim[p][1]:
            ev.setdefault(round((T0 + OFFSET) * 1000) + j * period_ps, []).append(p)
    decl = "\n".join(f"  reg {_vname(p)};" for p in netlist["inputs"])
    port_names = _port_groups(netlist)
    conn = ", ".join(f".{n}({{{', '.join(_vname(b) for b in bits)}}})" if bits != [n] else f".{n}({_vname(n)})"
                     for n, bits in port_names)
    outs = "\n".join(f"  wire {_vname(p)};" for p in netlist["outputs"])
    init = "\n".join(f"    {_vname(p)} = 1'b{stim[p][0]};" for p in netlist["inputs"])
    body, now = [], 0
    events = sorted(ev.items()) + [(t_a, None), (t_b, "END")]
    events.sort(key=lambda e: (e[0], 0 if e[1] is None else 1 if e[1] != "END" else 2))
    for t, what in events:
        if t > now:
            body.append(f"    #{t - now};")
            now = t
        if what is None:
            body.append(f"    $dumpfile(\"{vcd}\"); $dumpvars(0, tb.dut);")
        elif what == "END":
            body.append("    mark = ~mark;\n    #0 $finish;")
        else:
            body += [f"    {_vname(p)} = ~{_vname(p)};" for p in what]
    return (f"`timescale 1ps/1ps\nmodule tb;\n{decl}\n{outs}\n  reg mark;\n"
            f"  {netlist['top']} dut ({conn});\n  initial begin\n    mark = 0;\n{init}\n" + "\n".join(body) +
            "\n  end\nendmodule\n")


def _vname(bit):
    """a[3] -> a_3 (a bench signal per bit)."""
    return "s_" + re.sub(r"[^A-Za-z0-9_]", "_", bit)


def _port_groups(netlist):
    """[(port name, [bits, MSB first])] in netlist order of first appearance."""
    groups = {}
    for b in netlist["inputs"] + netlist["outputs"]:
        groups.setdefault(b.split("[")[0], []).append(b)
    return list(groups.items())


def icarus_vcd(res, models, stim, periods, warmup, d, delays, top=None):
    """Icarus on 6_final.v + MODELS with the bench of STIM -> VCD path; delays: -gspecify (the models'
    path delays), else zero delay."""
    C.need_tool("iverilog")
    net = read_verilog(os.path.join(res, "6_final.v"), top)
    os.makedirs(d, exist_ok=True)
    vcd = os.path.join(d, "block.vcd")
    tb = os.path.join(d, "tb.v")
    with open(tb, "w") as f:
        f.write(testbench(net, stim, periods, warmup, vcd))
    exe = os.path.join(d, "tb.vvp")
    cmd = ["iverilog", "-g2012"] + (["-gspecify"] if delays else []) + ["-o", exe, tb, os.path.join(res, "6_final.v"),
                                                                        models]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"iverilog failed: {r.stderr[-2000:]}")
    r = subprocess.run(["vvp", "-n", exe], cwd=d, capture_output=True, text=True)
    if r.returncode or not os.path.exists(vcd):
        raise RuntimeError(f"vvp failed: {r.stdout[-2000:]}{r.stderr[-2000:]}")
    return vcd


# ----------------------------------------------------------------------------------------- OpenSTA
def sta_power(res, lib, d, activity=None, vcd=None, top=None):
    """report_power of the block (typ Liberty, 6_final.sdc, SPEF): activity propagated from the inputs
    (set_power_activity -input -activity) or read from a VCD of scope tb/dut. -> dict(internal, switching,
    leakage, total (W), annotated (pins read from the VCD))."""
    C.need_tool("sta")
    os.makedirs(d, exist_ok=True)
    top = top or read_verilog(os.path.join(res, "6_final.v"))["top"]
    lines = [f"read_liberty {lib}", f"read_verilog {os.path.join(res, '6_final.v')}", f"link_design {top}",
             f"read_sdc {os.path.join(res, '6_final.sdc')}", f"read_spef {os.path.join(res, '6_final.spef')}"]
    if vcd:
        lines.append(f"read_vcd -scope tb/dut {vcd}")
    else:
        lines.append(f"set_power_activity -input -activity {activity}")
    lines.append(f"report_power -digits 6 > {d}/power.rpt")
    tcl = os.path.join(d, "power.tcl")
    with open(tcl, "w") as f:
        f.write("\n".join(lines) + "\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True, cwd=d)
    log = r.stdout + r.stderr
    with open(os.path.join(d, "sta.log"), "w") as f:
        f.write(log)
    rpt = os.path.join(d, "power.rpt")
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", open(rpt).read() if os.path.exists(rpt) else "", re.M)
    if r.returncode or not m:
        raise RuntimeError(f"sta rc={r.returncode}, no power report; see {d}/sta.log")
    ann = re.search(r"Annotated (\d+) pin activities", log)
    return dict(internal=float(m.group(1)), switching=float(m.group(2)), leakage=float(m.group(3)),
                total=float(m.group(4)), annotated=int(ann.group(1)) if ann else None)


# ----------------------------------------------------------------------------------------- all
def measure(res, lib, models, pex_dir, out, periods=PERIODS, warmup=WARMUP, seed=SEED, top=None):
    """SPICE power and OpenSTA (a) propagated, (b) VCD zero delay and with the models' delays -> dict."""
    out = os.path.abspath(out)
    sp = spice_power(res, lib, pex_dir, out, periods, warmup, seed, top=top)
    net = read_verilog(os.path.join(res, "6_final.v"), top)
    stim = stimulus(net["inputs"], periods, warmup, S.POWER_ACTIVITY, seed)
    r = dict(spice=sp, sta_propagated=sta_power(res, lib, os.path.join(out, "sta_prop"), activity=S.POWER_ACTIVITY,
                                                top=net["top"]))
    for tag, delays in (("sta_vcd_zero", False), ("sta_vcd_delays", True)):
        t = time.monotonic()
        vcd = icarus_vcd(res, models, stim, periods, warmup, os.path.join(out, tag), delays, top)
        r[tag] = sta_power(res, lib, os.path.join(out, tag), vcd=vcd, top=net["top"])
        r[tag]["seconds"] = round(time.monotonic() - t, 1)
    for k in ("sta_propagated", "sta_vcd_zero", "sta_vcd_delays"):
        r[k]["over_spice"] = r[k]["total"] / sp["power_w"]
    with open(os.path.join(out, "block_power.json"), "w") as f:
        json.dump(r, f, indent=1, sort_keys=True)
    return r


# ----------------------------------------------------------------------------------------- judges, the doc
def power_verdict(power_w, spice_w, tol):
    """A power figure against the ngspice measurement: (ok, error) with error = (figure - SPICE) / SPICE, ok when
    |error| <= tol (rounded to 1e-9 so that a figure exactly at the tolerance passes)."""
    err = (power_w - spice_w) / spice_w
    return round(abs(err), 9) <= tol, err


def halves_verdict(halves_w, power_w, tol=None):
    """Convergence of the SPICE average: (ok, (second half - first half) / whole), ok when within
    signoff.POWER_HALVES_TOL."""
    tol = S.POWER_HALVES_TOL if tol is None else tol
    err = (halves_w[1] - halves_w[0]) / power_w
    return round(abs(err), 9) <= tol, err


def _doc_power_cell(text, topo):
    """(line index, cell index, cells) of the "power typ (mW)" row's cell in the column of TOPO ("ours, <topo> (...)")
    of docs/multiplier.md's comparison table."""
    lines = text.splitlines()
    head = next((i for i, ln in enumerate(lines) if ln.startswith("| metric |")), None)
    if head is None:
        raise ValueError("docs/multiplier.md: no comparison table (| metric | ...)")
    cols = [c.strip() for c in lines[head].strip().strip("|").split("|")]
    col = next((k for k, c in enumerate(cols) if c.startswith(f"ours, {topo} (")), None)
    if col is None:
        raise ValueError(f"docs/multiplier.md: no column 'ours, {topo} (...)' in {cols}")
    for i in range(head + 2, len(lines)):
        if not lines[i].startswith("|"):
            break
        cells = [c.strip() for c in lines[i].strip().strip("|").split("|")]
        if cells[0] == "power typ (mW)":
            return i, col, cells
    raise ValueError("docs/multiplier.md: no row 'power typ (mW)'")


def doc_power_mw(text, topo):
    """The doc's "power typ (mW)" of the multiplier with compressor TOPO."""
    _, col, cells = _doc_power_cell(text, topo)
    return float(cells[col])


def damage_doc_power(text, topo, factor):
    """A copy of the doc text with that figure multiplied by FACTOR (the damaged-figure tests)."""
    i, col, cells = _doc_power_cell(text, topo)
    cells[col] = f"{float(cells[col]) * factor:.6g}"
    lines = text.splitlines()
    lines[i] = "| " + " | ".join(cells) + " |"
    return "\n".join(lines) + "\n"


def summary(r):
    sp = r["spice"]
    h = sp["halves_w"]
    s = [f"ngspice {sp['top']}: {sp['power_w'] * 1e3:.4f} mW over {sp['periods']} periods (seed {sp['seed']}; halves "
         f"{h[0] * 1e3:.4f} / {h[1] * 1e3:.4f} mW, {100 * (h[1] - h[0]) / sp['power_w']:+.1f} %), "
         f"{sp['wall_s']} s wall, {sp['cpu_s']} s CPU, {sp['facts']['instances']} instances"]
    for k, what in (("sta_propagated", "activity propagated"), ("sta_vcd_zero", "VCD, zero delay"),
                    ("sta_vcd_delays", "VCD, model delays")):
        v = r[k]
        s.append(f"OpenSTA {what}: {v['total'] * 1e3:.4f} mW (internal {v['internal'] * 1e3:.4f}, switching "
                 f"{v['switching'] * 1e3:.4f}, leakage {v['leakage'] * 1e6:.3f} uW) = {v['over_spice']:.3f} x SPICE"
                 + (f", {v['annotated']} pins annotated" if v.get("annotated") is not None else ""))
    return "\n".join(s)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--res", required=True, help="ORFS results folder (6_final.v, .spef, .sdc)")
    ap.add_argument("--lib", required=True, help="typ Liberty")
    ap.add_argument("--models", required=True, help="Verilog models of the cells")
    ap.add_argument("--pex", default=os.path.join(C.BUILD, "pex"), help="folder of <cell>/<cell>_pex.spice")
    ap.add_argument("--out", required=True)
    ap.add_argument("--periods", type=int, default=PERIODS)
    ap.add_argument("--warmup", type=int, default=WARMUP)
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    r = measure(a.res, a.lib, a.models, a.pex, a.out, a.periods, a.warmup, a.seed, a.top)
    print(summary(r))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
