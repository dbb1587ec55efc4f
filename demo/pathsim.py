"""Extracted-SPICE simulation of the critical path that OpenSTA reports for the routed block.

The path (OpenSTA `report_checks -path_delay max -fields {slew cap input_pins nets}`: pins, edges, slews,
arrivals) is rebuilt in ngspice:
  * every cell on the path is its Magic R+C extracted netlist (ALONE_<cell>, verification/pex);
  * every net on the path is its RC network from the SPEF OpenROAD wrote (coupling capacitors to
    ground, as OpenSTA treats them), every sink of that net that is not on the path loaded by its
    Liberty pin capacitance;
  * the other outputs of a path cell carry their net's total SPEF capacitance plus their sinks' pin
    capacitances (lumped);
  * the side inputs of each path cell are held at the sensitizing state whose Liberty arc is the
    slowest for the edges OpenSTA reports, at the slew and load of the path (OpenSTA takes the worst
    of the conditional arcs);
  * the start port is driven by a linear ramp with the input transition OpenSTA used;
  * every output port of the design on these nets carries the SDC's set_load (out_load).
Delay = 50 % at the start port to 50 % at the end port, compared with the OpenSTA arrival time.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path[:0] = [os.path.join(ROOT, "characterization"), os.path.join(ROOT, "cells"), os.path.join(ROOT, "flow")]
import boolexpr  # noqa: E402
import libparse  # noqa: E402
import spice  # noqa: E402

RAMP = 1.0       # ns, supply ramp from 0 at the start of the transient
T_EDGE = 3.0     # ns, earliest start of the input edge; later for slow paths (t_edge): the start value
                 # itself travels the whole path after the supply ramp (at slow, 6 ns through 13 cells)
_LINE = re.compile(r"^\s*(?:(?P<cap>[-\d.]+)\s+)?(?P<slew>[-\d.]+)\s+(?P<delay>[-\d.]+)\s+(?P<time>[-\d.]+)\s+"
                   r"(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")


# ------------------------------------------------------------------------------------------ OpenSTA
def parse_path(report):
    """The first path of a report_checks text: list of dict(pin, inst, port, cell, rise, slew, cap, time),
    and the data arrival time (ns)."""
    pts = []
    arrival = None
    for line in report.splitlines():
        m = _LINE.match(line)
        if m:
            pin, cell = m.group("pin"), m.group("cell")
            port = cell in ("in", "out")
            inst, p = (None, pin) if port else pin.rsplit("/", 1)
            pts.append(dict(pin=pin, inst=inst, port=p, cell=None if port else cell, rise=m.group("edge") == "^",
                            slew=float(m.group("slew")), time=float(m.group("time")),
                            cap=float(m.group("cap")) if m.group("cap") else None, dir=cell))
        elif "data arrival time" in line and pts:
            arrival = float(line.split()[0])
            break
    if not pts or arrival is None:
        raise ValueError("no path in the OpenSTA report")
    return pts, arrival


def stages(pts):
    """Cell stages of a path: dict(inst, cell, in_pin, out_pin, in_rise, out_rise, slew, load)."""
    out = []
    for a, b in zip(pts, pts[1:]):
        if a["inst"] is not None and a["inst"] == b["inst"]:
            out.append(dict(inst=a["inst"], cell=a["cell"], in_pin=a["port"], out_pin=b["port"], in_rise=a["rise"],
                            out_rise=b["rise"], slew=a["slew"], load=b["cap"]))
    return out


# ------------------------------------------------------------------------------------------ SPEF
def read_spef(path):
    """{net: dict(conn=[(node, dir, cell)], caps=[(node, fF)] (couplings to ground at this net's node),
    res=[(n1, n2, ohm)], total=fF)}, names with the name map resolved and escapes removed."""
    with open(path) as f:
        text = f.read()
    cu = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    ru = re.search(r"^\*R_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    cscale = float(cu.group(1)) * {"FF": 1.0, "PF": 1e3}[cu.group(2).upper()]
    rscale = float(ru.group(1)) * {"OHM": 1.0, "KOHM": 1e3}[ru.group(2).upper()]
    names = {}
    nm = re.search(r"^\*NAME_MAP\s*\n(.*?)\n\s*\n", text, re.M | re.S)
    if nm:
        for line in nm.group(1).splitlines():
            w = line.split(None, 1)
            if len(w) == 2:
                names[w[0]] = w[1].strip().replace("\\", "")

    def unmap(tok):
        tok = tok.replace("\\", "")
        if ":" in tok:
            a, b = tok.rsplit(":", 1)
            return names.get(a, a) + ":" + b
        return names.get(tok, tok)

    out = {}
    for m in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)(.*?)^\*END", text, re.M | re.S):
        net = unmap(m.group(1))
        d = dict(conn=[], caps=[], res=[], total=float(m.group(2)) * cscale)
        own = set()
        sect = None
        raw_caps = []
        for line in m.group(3).splitlines():
            w = line.split()
            if not w:
                continue
            if w[0] in ("*CONN", "*CAP", "*RES"):
                sect = w[0]
                continue
            if sect == "*CONN" and w[0] in ("*P", "*I"):
                cell = w[w.index("*D") + 1] if "*D" in w else None
                d["conn"].append((unmap(w[1]), w[2], cell))
                own.add(unmap(w[1]))
            elif sect == "*CAP" and len(w) == 3:
                raw_caps.append((unmap(w[1]), None, float(w[2]) * cscale))
            elif sect == "*CAP" and len(w) >= 4:
                raw_caps.append((unmap(w[1]), unmap(w[2]), float(w[3]) * cscale))
            elif sect == "*RES" and len(w) >= 4:
                a, b = unmap(w[1]), unmap(w[2])
                d["res"].append((a, b, float(w[3]) * rscale))
                own.update((a, b))
        for a, b, c in raw_caps:
            d["caps"].append((a if b is None or a in own or a.startswith(net + ":") else b, c))
        out[net] = d
    return out


# ------------------------------------------------------------------------------------------ Liberty
class Lib:
    def __init__(self, path):
        self.lib = libparse.read(path)
        self.tmpl = libparse.templates(self.lib)
        self.cells = {g.args[0]: g for g in self.lib.sub("cell")}

    def pin(self, cell, pin):
        pins = self.cells[cell].sub("pin", pin) if cell in self.cells else []
        return pins[0] if pins else None

    def input_cap(self, cell, pin):
        p = self.pin(cell, pin)
        if p is None or libparse.unquote(p.attrs.get("direction")) != "input":
            return 0.0
        return float(p.attrs.get("capacitance", 0.0))

    def arc_delay(self, cell, inp, out, when, out_rise, slew, load):
        """cell_rise/cell_fall of the timing group (related_pin inp, when: a state {pin: 0/1}, or None for the
        unconditional arc) at (slew, load), None if absent. A group whose `when` is an OR of states
        (states with equal tables share one) holds each of them."""
        for t in self.pin(cell, out).sub("timing"):
            if libparse.unquote(t.attrs.get("related_pin")) != inp:
                continue
            w = libparse.unquote(t.attrs.get("when", ""))
            if (when is None) != (not w) or (w and when not in boolexpr.parse_when(w)):
                continue
            g = t.sub("cell_rise" if out_rise else "cell_fall")
            if g:
                return libparse.Table(g[0], self.tmpl)(slew, load)
        return None


def sensitize(row, lib, st):
    """The side-input state {pin: 0/1} of the slowest conditional arc of stage st with its edges."""
    best = None
    for a in boolexpr.arcs(row):
        if a["input"] != st["in_pin"] or a["output"] != st["out_pin"]:
            continue
        if (a["sense"] == "positive_unate") != (st["in_rise"] == st["out_rise"]):
            continue
        d = lib.arc_delay(st["cell"], st["in_pin"], st["out_pin"], a["side"], st["out_rise"], st["slew"], st["load"])
        if d is None:   # a pair with one sensitizing state has only the default (unconditional) arc
            d = lib.arc_delay(st["cell"], st["in_pin"], st["out_pin"], None, st["out_rise"], st["slew"], st["load"])
        if d is not None and (best is None or d > best[0]):
            best = (d, a["side"])
    if best is None:
        raise ValueError(f"{st['inst']} ({st['cell']}) {st['in_pin']}->{st['out_pin']}: no arc with these edges")
    return best[1]


# ------------------------------------------------------------------------------------------ deck
def node(n):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", n)


def t_edge(arrival):
    """Start of the input edge (ns): after the ramp, twice the path's STA arrival for the start value to settle."""
    return max(T_EDGE, RAMP + 2 * arrival)


def deck(pts, spef, lib, rows, pex, corner, tstop, edge=T_EDGE, out_load=0.0):
    """ngspice deck text of the path pts (parse_path) on the SPEF nets; pex: {cell: extracted netlist};
    out_load: pF on every output port (the SDC's set_load [all_outputs])."""
    cv = spice.CORNERS[corner]
    vdd = cv["vdd"]
    sts = stages(pts)
    lines = [f"* critical path of the routed block, corner {corner}", f".lib cornerMOSlv.lib {cv['lib']}"]
    lines += [f".include {os.path.abspath(pex[c])}" for c in sorted({s['cell'] for s in sts})]
    # supplies ramp up from 0 (transient from zero state, uic): pass-transistor compressors with every
    # input held have no DC operating point ngspice can find; the path edge comes once all has settled
    lines += [f".temp {cv['temp']}", ".option method=gear reltol=1e-5 trtol=1",
              f"VDD vdd 0 PWL(0 0 {RAMP}n {vdd})", "VSS vss 0 0", f"VHI hi 0 PWL(0 0 {RAMP}n {vdd})", "VLO lo 0 0"]
    path_pins = {f"{s['inst']}:{s['in_pin']}" for s in sts} | {f"{s['inst']}:{s['out_pin']}" for s in sts}
    pin_net = {n: net for net, d in spef.items() for n, _, _ in d["conn"]}
    nets = []
    for p in pts:
        key = p["port"] if p["inst"] is None else f"{p['inst']}:{p['port']}"
        if key not in pin_net:
            raise KeyError(f"pin {key} of the path is on no SPEF net")
        if pin_net[key] not in nets:
            nets.append(pin_net[key])
    k = 0
    for net in nets:
        d = spef[net]
        lines.append(f"* net {net}: {d['total']:.5f} fF total")
        for a, b, r in d["res"]:
            k += 1
            lines.append(f"R{k} {node(a)} {node(b)} {max(r, 1e-3):.6g}")
        for a, c in d["caps"]:
            if c > 0:
                k += 1
                lines.append(f"C{k} {node(a)} 0 {c:.6g}f")
        for n, io, cell in d["conn"]:
            if n in path_pins:
                continue
            c = (out_load * 1e3 if io == "O" else 0.0) if ":" not in n else lib.input_cap(cell, n.rsplit(":", 1)[1]) * 1e3
            if c > 0:
                k += 1
                lines.append(f"C{k} {node(n)} 0 {c:.6g}f")
    for i, s in enumerate(sts):
        row = rows[s["cell"]]
        name, ports = spice.subckt_line(pex[s["cell"]])
        side = sensitize(row, lib, s)
        s["side"] = side
        conn = []
        for q in ports:
            if q in ("VDD", "VSS"):
                conn.append(q.lower())
            elif q in (s["in_pin"], s["out_pin"]):
                conn.append(node(f"{s['inst']}:{q}"))
            elif q in row["inputs"]:
                conn.append("hi" if side[q] else "lo")
            else:   # another output of the cell: its net's total capacitance plus its sinks, lumped
                net = pin_net.get(f"{s['inst']}:{q}")
                c = 0.001
                if net:
                    c = spef[net]["total"] + sum(lib.input_cap(cell, n.rsplit(":", 1)[1]) * 1e3 if ":" in n else
                                                 (out_load * 1e3 if io == "O" else 0.0)
                                                 for n, io, cell in spef[net]["conn"])
                conn.append(f"o{i}_{q}")
                k += 1
                lines.append(f"C{k} o{i}_{q} 0 {c:.6g}f")
        lines.append(f"X{i} {' '.join(conn)} {name}")
    start, end = pts[0], pts[-1]
    ramp = start["slew"] / (spice.SLEW_HI - spice.SLEW_LO)
    v0, v1 = (0, vdd) if start["rise"] else (vdd, 0)
    lines.append(f"VIN {node(start['port'])} 0 PWL(0 {v0} {edge:.6g}n {v0} {edge + ramp:.6g}n {v1})")
    trig = f"TRIG v({node(start['port'])}) VAL={vdd / 2} {'RISE' if start['rise'] else 'FALL'}=1 TD={edge:.6g}n"
    lines.append(f".tran {spice.TSTEP}n {edge + tstop:.4g}n uic")
    for i, p in enumerate(pts[1:], 1):     # arrival at every pin of the path (the last is the end port)
        n = node(p["port"] if p["inst"] is None else f"{p['inst']}:{p['port']}")
        lines.append(f".measure tran t{i} {trig} TARG v({n}) VAL={vdd / 2} {'RISE' if p['rise'] else 'FALL'}=1 "
                     f"TD={edge:.6g}n")
    lines.append(".end")
    return "\n".join(lines) + "\n", sts


def simulate(report, spef_path, lib_path, rows, pex, corner, workdir, out_load=0.0):
    """(spice delay ns, sta arrival ns, per-pin list of (pin, sta ns, spice ns)) of the first path in the
    OpenSTA report."""
    pts, arrival = parse_path(report)
    text, _ = deck(pts, read_spef(spef_path), Lib(lib_path), rows, pex, corner, tstop=2 * arrival + 2,
                   edge=t_edge(arrival), out_load=out_load)
    rc, out = spice.run_ngspice(text, workdir)
    got = {int(k): float(v) * 1e9 for k, v in re.findall(r"^t(\d+)\s*=\s*(\S+)", out, re.M)}
    last = len(pts) - 1
    if rc or last not in got:
        raise RuntimeError(f"ngspice rc={rc}, end of the path not reached; see {workdir}/ngspice.log")
    per = [(p["pin"], p["time"], got.get(i)) for i, p in enumerate(pts) if i]
    return got[last], arrival, per
