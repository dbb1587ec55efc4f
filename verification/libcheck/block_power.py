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
  (a) `set_power_activity -input -activity A` propagated (docs/multiplier.md's second power row, "OpenSTA
      propagated activity estimate");
  (b) the same vectors: Icarus on 6_final.v with the cells' Verilog models -> VCD of the measured window ->
      read_vcd -> report_power, once with zero delays (functional toggles only) and once with the models'
      specify delays (-gspecify: glitches as the timing model makes them);
  (c) the very toggles of the ngspice run: every net driver's voltage saved (rawfile), its VDD/2 crossings
      written as a VCD of every pin -> read_vcd -> report_power (also for each half of the window).
SPICE vs (c) judges the Liberty's power model alone (same toggles, glitches included: signoff.BLOCK_POWER_TOL);
(c) vs (b) is how well the models' delays reproduce the glitches; (b) vs (a) is OpenSTA's activity estimate
(probabilistic propagation through the XOR-rich compressors). The doc's "power typ (mW)" is (b) with the models'
delays over signoff.POWER_PERIODS periods of the same seed (demo/timing.py vector_power, this module's stimulus,
testbench and OpenSTA reader): the check compares it with this module's ngspice run.
Cost: ~14 s CPU per 10 ns period on the 152-cell multiplier (ngspice-45, KLU, TMAX 0.05 ns, OMP_NUM_THREADS=1);
PERIODS = 20 with WARMUP = 3: 319 s CPU, 261 s wall on the shared machine (load ~20). Measured on the multiplier
with the double-counting Liberty (before issue 12's fix), 40 periods: ngspice 0.2628 mW (halves 0.2424 / 0.2832:
the vectors' own spread); OpenSTA (c) 1.335 x (halves 1.330 / 1.340: the comparison converges long before the
absolute power), its internal 0.247 mW against the 0.159 mW ngspice leaves after OpenSTA's switching (x1.55: the
double count); (b) 1.133 x with the models' delays, 0.917 x with zero delay; (a) 5.39 x: the doc's 1.416 mW.
20 periods (what CI runs): 0.2151 mW; (c) 1.301 x (halves 1.336 / 1.250), (b) 1.102 / 0.894 x, (a) 6.58 x.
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
import common as C  # noqa: E402   (paths, NGSPICE_INIT and spice_env: one thread per ngspice run)
import signoff as S  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "verification", "pex"))
from run_pex import subckt_ports  # noqa: E402   (name and port order of an extracted netlist's .subckt)

PERIODS = 20        # measured periods (count): ~11-13 s CPU each on the multiplier (block_power.json: wall_s, cpu_s)
WARMUP = S.POWER_WARMUP   # unmeasured periods first (the supply ramp and the power-up state settle)
SEED = S.POWER_SEED       # fixed seed of the stimulus (the demo's vector power uses the same, over more periods)
OFFSET = 1.0        # ns into each period at which the inputs toggle
RAMP = 1.0          # ns, supply ramp from 0
T0 = 2.0            # ns, start of the first (warm-up) period
CHUNKS = 10         # the window in this many equal chunks for the convergence readout
TMAX = 0.05         # ns, largest time step: on 5 periods the power reads -3.0 % at 0.1, -2.0 % at 0.05, -0.1 % at
#                     0.025 of 0.0125 (glitches resolved), OpenSTA over ngspice -3.3, -1.5, -0.2 %; cost x1, x1.2, x1.6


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
    used_nets, pin_nodes = set(), {}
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
            pin_nodes[f"{inst}/{q}"] = conn[-1]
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
    def lookup(name):
        """The node of a port ('p[15]') or an instance pin ('u66/S')."""
        if name in pin_nodes:
            return pin_nodes[name]
        return port_node(name)

    lines += [m(lookup) if callable(m) else m for m in measures]
    lines.append(".end")
    facts["nodes"] = len(node.ids)
    return "\n".join(lines) + "\n", facts, lookup


def power_deck(netlist, spef, delim, pex_dir, stim, corner, periods, warmup, slew_frac):
    """The block power deck: STIM (stimulus()) as input edges OFFSET ns into their period; the VDD current and
    every net driver's voltage saved (the rawfile)."""
    period = S.SDC["period"]
    waves = {p: (init, [T0 + j * period + OFFSET for j in tog]) for p, (init, tog) in stim.items()}
    t_a, t_b = window(periods, warmup)
    meas = []       # ngspice measures nothing with -r in batch mode: the charge is integrated from the rawfile
    drivers = driver_pins(netlist, spef, delim)
    meas.append(lambda n: ".save vdd#branch " + " ".join(f"v({n(p)})" for p in sorted(set(drivers.values()))))
    text, facts, lookup = block_deck(netlist, spef, delim, pex_dir, waves, corner, t_b, meas, slew_frac,
                                     f"Power over {periods} periods after {warmup}.")
    facts["saved"] = {p: lookup(p) for p in sorted(set(drivers.values()))}
    return text, facts, drivers


def driver_pins(netlist, spef, delim):
    """{pin: its net's driver} for every instance pin ('inst/pin') and port of the block: the driver is the
    SPEF's output connection of the net (an instance output or an input port); nets without a SPEF entry (a
    dangling output) drive only themselves."""
    union = dict(netlist["assigns"])

    def find(n):
        while n in union:
            n = union[n]
        return n

    drv = {}
    for net, d in spef.items():
        src = [c for c, io in d["conn"] if io == "O" and delim in c] + [c for c, io in d["conn"] if io == "I" and delim not in c]
        if len(src) == 1:
            drv[find(net)] = src[0].replace(delim, "/")
    out = {}
    for _, inst, pins in netlist["insts"]:
        for q, net in pins.items():
            if net not in ("1'b0", "1'b1"):
                out[f"{inst}/{q}"] = drv.get(find(net), f"{inst}/{q}")
    for p in netlist["inputs"] + netlist["outputs"]:
        out[p] = drv.get(find(p), p)
    return out


def run_ngspice(text, d, raw=False):
    """ngspice -b in D (C.NGSPICE_INIT: the kit's .spiceinit and one thread), with RAW the saved vectors in D/block.raw:
    (rc, log text, wall s, cpu s)."""
    os.makedirs(d, exist_ok=True)
    C.need_file(C.NGSPICE_INIT, "the kit's ngspice init file")
    shutil.copyfile(C.NGSPICE_INIT, os.path.join(d, ".spiceinit"))
    with open(os.path.join(d, "block.sp"), "w") as f:
        f.write(text)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    p = subprocess.run(["ngspice", "-b"] + (["-r", "block.raw"] if raw else []) + ["block.sp"], cwd=d, env=C.spice_env(), capture_output=True, text=True,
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
    text, facts, drivers = power_deck(net, spef, delim, pex_dir, stim, corner, periods, warmup,
                                      liberty_slew_fraction(lib))
    rc, log, wall, cpu = run_ngspice(text, os.path.join(out, "spice"), raw=True)
    raw_path = os.path.join(out, "spice", "block.raw")
    if rc or not os.path.exists(raw_path):
        raise RuntimeError(f"ngspice rc={rc}, no rawfile; see {out}/spice/ngspice.log")
    raw = read_raw(raw_path)
    vdd, period = S.corner(corner)["vdd"], S.SDC["period"] * 1e-9
    t_a, t_b = window(periods, warmup)
    if raw["time"][-1] < t_b * 1e-9 * (1 - 1e-9):
        raise RuntimeError(f"ngspice stopped at {raw['time'][-1]:.4g} s before the window's end; see {out}/spice/ngspice.log")
    # power = VDD x the charge VDD delivers / the time (i(VDD) flows into the source's + terminal: negative)
    pw = lambda a, b: -vdd * charge(raw["time"], raw["i(vdd)"], a * 1e-9, b * 1e-9) / ((b - a) * 1e-9)  # noqa: E731
    half, step = (t_a + t_b) / 2, (t_b - t_a) / CHUNKS
    got = dict(all=pw(t_a, t_b), h1=pw(t_a, half), h2=pw(half, t_b),
               chunks=[pw(t_a + i * step, t_a + (i + 1) * step) for i in range(CHUNKS)])
    edges = {p: crossings(raw["time"], raw[f"v({n})"], vdd / 2) for p, n in facts["saved"].items()}
    os.remove(raw_path)       # tens of MB: the charge and the crossings are all we keep
    vcds = {}
    for tag, (a, b) in (("all", (t_a, t_b)), ("h1", (t_a, (t_a + t_b) / 2)), ("h2", ((t_a + t_b) / 2, t_b))):
        vcds[tag] = write_vcd(os.path.join(out, "spice", f"spice_{tag}.vcd"), drivers, edges, a, b)
    return dict(power_w=got["all"], halves_w=[got["h1"], got["h2"]], chunks_w=got["chunks"], wall_s=round(wall, 1),
                cpu_s=round(cpu, 1), facts=facts, periods=periods, warmup=warmup, seed=seed, corner=corner,
                activity=activity, top=net["top"], vcds=vcds,
                driver_pins=sorted(p for p, q in drivers.items() if "/" in p and p == q),
                transitions=sum(len([t for t in e[1] if t_a < t <= t_b]) for p, e in edges.items()
                                if "/" in p and drivers.get(p) == p),
                toggles={p: len([j for j in t if j >= warmup]) for p, (_, t) in stim.items()})


# ----------------------------------------------------------------------------------------- SPICE -> VCD
def read_raw(path):
    """ngspice binary rawfile (one real transient) -> {vector name: numpy array}, 'time' among them."""
    import numpy as np
    with open(path, "rb") as f:
        data = f.read()
    head, _, body = data.partition(b"Binary:\n")
    text = head.decode("latin-1")
    nv = int(re.search(r"No\. Variables:\s*(\d+)", text).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", text.split("Variables:", 2)[-1], re.M)[:nv]
    if "complex" in re.search(r"Flags:\s*(.*)", text).group(1) or len(names) != nv:
        raise ValueError(f"{path}: not a real rawfile of {nv} vectors")
    a = np.frombuffer(body[:8 * nv * npts], dtype="<f8").reshape(npts, nv)
    return {n.lower(): a[:, k] for k, n in enumerate(names)}


def charge(t, i, a, b):
    """Integral of i over [a, b] (s), trapezoids on the solver's own time points, linear at the two ends."""
    import numpy as np
    k = (t > a) & (t < b)
    tt = np.concatenate(([a], t[k], [b]))
    ii = np.concatenate(([np.interp(a, t, i)], i[k], [np.interp(b, t, i)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (ii[1:] + ii[:-1]) / 2))


def crossings(t, v, level):
    """(initial logic value at t[0], [times s of every crossing of LEVEL, linear between the samples])."""
    import numpy as np
    hi = v > level
    k = np.nonzero(hi[1:] != hi[:-1])[0]
    tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return int(hi[0]), [float(x) * 1e9 for x in tc]


def value_at(e, t):
    """Logic value at time t (ns) of a crossings() record."""
    return (e[0] + sum(1 for x in e[1] if x <= t)) % 2


def write_vcd(path, drivers, edges, t_a, t_b):
    """A VCD of scope tb/dut for OpenSTA read_vcd: every pin of DRIVERS (ports at the top, instance pins in a
    scope per instance) carries its net driver's SPICE crossings between t_a and t_b (ns, 1 ps steps); the first
    and last time stamps are t_a and t_b. -> the number of pins written."""
    ids, scopes = {}, {}
    for p in sorted(drivers):
        if drivers[p] in edges:
            inst, _, pin = p.rpartition("/")
            scopes.setdefault(inst, []).append((pin, p))
    code = lambda k: "".join(chr(33 + (k // 94 ** i) % 94) for i in range(3))  # noqa: E731
    out = ["$timescale 1ps $end", "$scope module tb $end", "$scope module dut $end"]
    for inst in sorted(scopes):
        if inst:
            out.append(f"$scope module {inst} $end")
        for pin, p in scopes[inst]:
            ids[p] = code(len(ids))
            out.append(f"$var wire 1 {ids[p]} {pin} $end")
        if inst:
            out.append("$upscope $end")
    out += ["$upscope $end", "$upscope $end", "$enddefinitions $end", f"#{round(t_a * 1000)}", "$dumpvars"]
    out += [f"{value_at(edges[drivers[p]], t_a)}{i}" for p, i in ids.items()]
    out.append("$end")
    ev = {}
    for p, i in ids.items():
        e = edges[drivers[p]]
        v = value_at(e, t_a)
        for x in e[1]:
            if t_a < x <= t_b:
                v = 1 - v
                ev.setdefault(round(x * 1000), []).append(f"{v}{i}")
    for t in sorted(ev):
        out.append(f"#{t}")
        out += ev[t]
    out.append(f"#{round(t_b * 1000)}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return path


# ----------------------------------------------------------------------------------------- Icarus -> VCD
def testbench(netlist, stim, periods, warmup, vcd, win=None):
    """Verilog bench (1 ps units): the block's inputs follow STIM (toggles OFFSET ns into their period),
    the VCD holds exactly the window WIN (ns; default the measured periods): dump from its start, a time stamp
    at its end."""
    period_ps = round(S.SDC["period"] * 1000)
    t_a, t_b = (round(t * 1000) for t in (win or window(periods, warmup)))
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


def icarus_vcd(res, models, stim, periods, warmup, d, delays, top=None, win=None):
    """Icarus on 6_final.v + MODELS (a file or a list of files) with the bench of STIM -> VCD path (window WIN, ns);
    delays: -gspecify (the models' path delays), else zero delay."""
    C.need_tool("iverilog")
    net = read_verilog(os.path.join(res, "6_final.v"), top)
    os.makedirs(d, exist_ok=True)
    vcd = os.path.join(d, "block.vcd")
    tb = os.path.join(d, "tb.v")
    with open(tb, "w") as f:
        f.write(testbench(net, stim, periods, warmup, vcd, win))
    exe = os.path.join(d, "tb.vvp")
    models = [models] if isinstance(models, str) else list(models)
    cmd = ["iverilog", "-g2012"] + (["-gspecify"] if delays else []) + ["-o", exe, tb, os.path.join(res, "6_final.v")] \
        + models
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
    """SPICE power, and OpenSTA report_power with (a) the activity propagated, (b) the VCD of the same vectors
    from Icarus (zero delay; the models' delays), (c) the VCD of the SPICE waveforms themselves (every driver's
    crossings of VDD/2: the very toggles, glitches included, that drew the measured power) -> dict; (b, delays)
    and (c) also for each half of the window."""
    out = os.path.abspath(out)
    sp = spice_power(res, lib, pex_dir, out, periods, warmup, seed, top=top)
    net = read_verilog(os.path.join(res, "6_final.v"), top)
    stim = stimulus(net["inputs"], periods, warmup, S.POWER_ACTIVITY, seed)
    t_a, t_b = window(periods, warmup)
    wins = dict(all=(t_a, t_b), h1=(t_a, (t_a + t_b) / 2), h2=((t_a + t_b) / 2, t_b))
    r = dict(spice=sp, sta_propagated=sta_power(res, lib, os.path.join(out, "sta_prop"), activity=S.POWER_ACTIVITY,
                                                top=net["top"]))
    t = time.monotonic()
    for tag, delays, halves in (("sta_vcd_zero", False, False), ("sta_vcd_delays", True, True)):
        for w in (("all", "h1", "h2") if halves else ("all",)):
            d = os.path.join(out, tag, w)
            vcd = icarus_vcd(res, models, stim, periods, warmup, d, delays, top, wins[w])
            v = sta_power(res, lib, d, vcd=vcd, top=net["top"])
            if w == "all":
                r[tag] = dict(v, transitions=vcd_transitions(vcd, sp["driver_pins"]))
            else:
                r[tag][w] = v
    for w in ("all", "h1", "h2"):
        v = sta_power(res, lib, os.path.join(out, "sta_vcd_spice", w), vcd=sp["vcds"][w], top=net["top"])
        if w == "all":
            r["sta_vcd_spice"] = dict(v, transitions=sp["transitions"])
        else:
            r["sta_vcd_spice"][w] = v
    r["sta_seconds"] = round(time.monotonic() - t, 1)
    for k in ("sta_propagated", "sta_vcd_zero", "sta_vcd_delays", "sta_vcd_spice"):
        r[k]["over_spice"] = r[k]["total"] / sp["power_w"]
    for k in ("sta_vcd_delays", "sta_vcd_spice"):
        r[k]["halves_over_spice"] = [r[k][h]["total"] / sp["halves_w"][n] for n, h in enumerate(("h1", "h2"))]
    with open(os.path.join(out, "block_power.json"), "w") as f:
        json.dump(r, f, indent=1, sort_keys=True)
    return r


def vcd_transitions(path, pins):
    """Value changes after the first time stamp of a VCD on the 1-bit variables that are PINS ('inst/pin' in
    scope tb/dut): the toggles of the cells' outputs, to compare VCDs of the same block."""
    stack, ids, n, started = [], set(), 0, False
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            if w[0] == "$scope":
                stack.append(w[2].lstrip("\\"))
            elif w[0] == "$upscope":
                stack.pop()
            elif w[0] == "$var" and len(stack) == 3 and w[2] == "1" and f"{stack[2]}/{w[4]}" in pins:
                ids.add(w[3])
            elif w[0].startswith("#"):
                started = True
            elif started and w[0][0] in "01xz" and w[0][1:] in ids:
                n += 1
    return n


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


DOC_POWER_ROW = "power typ (mW)"     # the doc's power: vector-based (demo/multiplier_doc.py POWER_ROW)


def _doc_power_cell(text, topo, row=DOC_POWER_ROW):
    """(line index, cell index, cells) of the ROW's cell (default the vector-based "power typ (mW)"; the propagated
    estimate is multiplier_doc.PROPAGATED_ROW) in the column of TOPO ("ours, <topo> (...)") of docs/multiplier.md's
    comparison table."""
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
        if cells[0] == row:
            return i, col, cells
    raise ValueError(f"docs/multiplier.md: no row {row!r}")


def doc_power_mw(text, topo, row=DOC_POWER_ROW):
    """The doc's "power typ (mW)" (vector-based; or another ROW) of the multiplier with compressor TOPO."""
    _, col, cells = _doc_power_cell(text, topo, row)
    return float(cells[col])


def damage_doc_power(text, topo, factor, row=DOC_POWER_ROW):
    """A copy of the doc text with that figure multiplied by FACTOR (the damaged-figure tests)."""
    i, col, cells = _doc_power_cell(text, topo, row)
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
    for k, what in (("sta_propagated", "activity propagated (the doc's method)"),
                    ("sta_vcd_zero", "Icarus VCD, zero delay"), ("sta_vcd_delays", "Icarus VCD, model delays"),
                    ("sta_vcd_spice", "VCD of the SPICE toggles")):
        v = r[k]
        s.append(f"OpenSTA {what}: {v['total'] * 1e3:.4f} mW (internal {v['internal'] * 1e3:.4f}, switching "
                 f"{v['switching'] * 1e3:.4f}, leakage {v['leakage'] * 1e6:.3f} uW) = {v['over_spice']:.3f} x SPICE"
                 + (f"; halves {v['halves_over_spice'][0]:.3f} / {v['halves_over_spice'][1]:.3f}"
                    if v.get("halves_over_spice") else "")
                 + (f"; {v['transitions']} cell-output toggles" if v.get("transitions") is not None else "")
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
