"""The critical path of a routed block re-derived by vectors on the WHOLE block in ngspice (issue 12, deliverable 3).

usage: python3 verification/libcheck/block_path.py --res <ORFS results dir> --lib <Liberty of the corner>
           --models <Verilog models> --pex <build>/pex --out DIR [--corner typ] [--candidates K]

demo/pathsim.py (the doc's "Critical path, extracted SPICE" number) rebuilds the path OpenSTA reports as a
chain: the path's cells only, each side input tied to the state of the slowest Liberty arc of its stage,
the path nets from the SPEF, every other sink a Liberty pin capacitance. This re-derives the same figure by
another route that shares no code and no modelling choice with it:
  * OpenSTA's worst path is read only for its start port, end port, their edges and its arrival
    (our own reading of report_checks);
  * the side inputs are not chosen per stage from the Liberty but as a real input vector of the block: every
    assignment of the other inputs in the end port's fan-in cone (exhaustive up to 2^16, else a fixed-seed
    sample of 65536) is simulated in Icarus on 6_final.v with the cells' Verilog models and their path delays
    (-gspecify), the start port toggled with OpenSTA's edge; among the assignments under which the end port
    makes OpenSTA's edge, the K whose end port settles last among those under which the most pins of OpenSTA's
    path make their reported edges, and the K slowest of all, are the candidates;
  * each candidate runs in ngspice on the whole routed block (block_power.block_deck: every cell extracted,
    every net its SPEF RC with the couplings as capacitors, every real fan-out, the SDC's input transition
    and output load), supplies ramped from 0 (uic), the vector settled, then the start port's edge; delay =
    50 % of the start port to the LAST 50 % crossing of the end port (glitches included);
  * the figure is the largest candidate delay: a delay the block really shows for a vector, which a timing
    bound (OpenSTA) must not undercut and which the chain simulation should come close to.
"""
import argparse
import json
import os
import random
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import block_power as B  # noqa: E402   (our own Verilog/SPEF readers and block deck)
from block_power import C, S  # noqa: E402

CANDIDATES = 2          # vectors simulated in ngspice: this many following OpenSTA's path furthest + as many of
                        # all, the slowest in Icarus of each
EXHAUSTIVE = 16         # side inputs up to this many: every assignment; more: SAMPLE of them
SAMPLE = 65536
SEED = 12
SETTLE_PS = 20000       # Icarus: time each vector is given to settle (ps)


def read_path(report):
    """OpenSTA report_checks (first path): dict(start, start_rise, end, end_rise, arrival ns, pins=[(pin, time
    ns, rise)])."""
    pins, arrival = [], None
    for line in report.splitlines():
        m = re.match(r"^\s*(?:-?[\d.]+\s+)*?(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$", line)
        if m:
            pins.append((m.group(4), float(m.group(2)), m.group(3) == "^", m.group(5)))
        a = re.match(r"^\s*(-?[\d.]+)\s+data arrival time", line)
        if a and pins:
            arrival = float(a.group(1))
            break
    if not pins or arrival is None or pins[0][3] != "in" or pins[-1][3] != "out":
        raise ValueError("no port-to-port path in the OpenSTA report")
    return dict(start=pins[0][0], start_rise=pins[0][2], end=pins[-1][0], end_rise=pins[-1][2], arrival=arrival,
                pins=[(p, t, r) for p, t, r, _ in pins])


def sta_path(res, lib, d, top):
    """OpenSTA's worst max path of the block at the corner of LIB (6_final.sdc, SPEF) -> read_path dict."""
    C.need_tool("sta")
    os.makedirs(d, exist_ok=True)
    tcl = os.path.join(d, "path.tcl")
    with open(tcl, "w") as f:
        f.write("\n".join([f"read_liberty {lib}", f"read_verilog {os.path.join(res, '6_final.v')}",
                           f"link_design {top}", f"read_sdc {os.path.join(res, '6_final.sdc')}",
                           f"read_spef {os.path.join(res, '6_final.spef')}",
                           f"report_checks -path_delay max -digits 4 > {d}/path.rpt"]) + "\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True)
    if r.returncode or not os.path.exists(os.path.join(d, "path.rpt")):
        raise RuntimeError(f"sta rc={r.returncode}: {r.stdout[-1000:]}{r.stderr[-1000:]}")
    with open(os.path.join(d, "path.rpt")) as f:
        return read_path(f.read())


def model_directions(models):
    """{cell: {pin: 'input'|'output'}} from the Verilog models."""
    with open(models) as f:
        text = f.read()
    out = {}
    for m in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S):
        d = {}
        for dm in re.finditer(r"^\s*(input|output)\s+(?:wire\s+)?([^;]+);", m.group(3), re.M):
            for p in dm.group(2).split(","):
                d[p.strip()] = dm.group(1)
        out[m.group(1)] = d
    return out


def fanin_inputs(netlist, dirs, port):
    """The block inputs in the transitive fan-in cone of output PORT."""
    union = {}
    for a, b in netlist["assigns"]:
        union[a] = b

    def find(n):
        while n in union:
            n = union[n]
        return n

    driver = {}
    for cell, inst, pins in netlist["insts"]:
        ins = [find(n) for p, n in pins.items() if dirs[cell].get(p) == "input"]
        for p, n in pins.items():
            if dirs[cell].get(p) == "output":
                driver[find(n)] = ins
    inputs = {find(p): p for p in netlist["inputs"]}
    seen, todo, cone = set(), [find(port)], set()
    while todo:
        n = todo.pop()
        if n in seen:
            continue
        seen.add(n)
        if n in inputs:
            cone.add(inputs[n])
        todo += driver.get(n, [])
    return sorted(cone)


def search_bench(netlist, path, side, assignments, hexfile):
    """Icarus bench: for each assignment (int, bit k -> side[k]) the start port at its pre-edge value, settle,
    edge, settle; prints 'i delay_ps' when the end port ended with OpenSTA's edge."""
    ins = netlist["inputs"]
    idx = {p: k for k, p in enumerate(ins)}
    s = idx[path["start"]]
    groups = B._port_groups(netlist)
    conn = ", ".join(f".{n}({{{', '.join(_bit(netlist, b) for b in bits)}}})" for n, bits in groups)
    lines = ["`timescale 1ps/1ps", "module tb;", f"  reg [{len(ins) - 1}:0] v;",
             f"  wire [{len(netlist['outputs']) - 1}:0] o;", "  integer k, t0, t_last;", "  reg [63:0] i;",
             f"  reg [63:0] asg [0:{len(assignments) - 1}];", "  reg was;",
             f"  {netlist['top']} dut ({conn});", f"  always @({_bit(netlist, path['end'])}) t_last = $time;",
             "  initial begin", "    v = 0;"]
    lines.append(f'    $readmemh("{hexfile}", asg);')
    lines.append("    for (k = 0; k < %d; k = k + 1) begin" % len(assignments))
    lines += ["      i = asg[k];", "      v = 0;"]
    for b, p in enumerate(side):
        lines.append(f"      v[{idx[p]}] = i[{b}];")
    end = _bit(netlist, path["end"])
    # the nets of OpenSTA's path pins (cell outputs), each must make its reported edge for a PATH hit
    nets = {f"{inst}/{q}": n for _, inst, pins in netlist["insts"] for q, n in pins.items()}
    on_path = [(f"dut.{_esc(nets[p])}", r) for p, _, r in path["pins"][1:-1] if p in nets]
    lines[lines.index("  reg was;")] = f"  reg was; reg [{max(len(on_path), 1) - 1}:0] pw;"
    lines += [f"      v[{s}] = {0 if path['start_rise'] else 1};", f"      #{SETTLE_PS};",
              f"      was = {end}; t0 = $time; t_last = t0;"]
    lines += [f"      pw[{j}] = {n};" for j, (n, _) in enumerate(on_path)]
    lines += [f"      v[{s}] = {1 if path['start_rise'] else 0};", f"      #{SETTLE_PS};"]
    # how many of the path's pins make their reported edge (OpenSTA's path as far as the vector follows it)
    count = " + ".join(f"((pw[{j}] === 1'b{0 if r else 1} && {n} === 1'b{1 if r else 0}) ? 32'd1 : 32'd0)"
                       for j, (n, r) in enumerate(on_path))
    lines += [f"      if (was === {0 if path['end_rise'] else 1} && {end} === {1 if path['end_rise'] else 0})",
              f"        $display(\"HIT %0d %0d %0d\", i, t_last - t0, {count or '0'});", "    end",
              "    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def _esc(name):
    """A net name as a Verilog identifier (escaped when it is not a simple one)."""
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?", name) else "\\" + name + " "


def _bit(netlist, port):
    """Bench expression of a port bit: v[k] for an input, o[k] for an output."""
    if port in netlist["inputs"]:
        return f"v[{netlist['inputs'].index(port)}]"
    return f"o[{netlist['outputs'].index(port)}]"


def candidates(res, models, netlist, path, d, k=CANDIDATES, seed=SEED):
    """The K side-input assignments whose end port settles last in Icarus (model path delays) ->
    (side inputs, [(assignment int, Icarus delay ps)], hits, tried)."""
    C.need_tool("iverilog")
    dirs = model_directions(models)
    side = [p for p in fanin_inputs(netlist, dirs, path["end"]) if p != path["start"]]
    if len(side) <= EXHAUSTIVE:
        assignments = list(range(2 ** len(side)))
    else:
        rng = random.Random(seed)
        assignments = sorted(rng.sample(range(2 ** len(side)), SAMPLE))
    os.makedirs(d, exist_ok=True)
    tb, exe, hexfile = (os.path.join(d, n) for n in ("search.v", "search.vvp", "assignments.hex"))
    with open(hexfile, "w") as f:
        f.write("".join(f"{a:x}\n" for a in assignments))
    with open(tb, "w") as f:
        f.write(search_bench(netlist, path, side, assignments, hexfile))
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", exe, tb, os.path.join(res, "6_final.v"), models],
                       capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"iverilog failed: {r.stderr[-2000:]}")
    r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True, cwd=d)
    hits = [(int(a), int(b), int(c)) for a, b, c in re.findall(r"^HIT (\d+) (\d+) (\d+)", r.stdout, re.M)]
    if r.returncode or not hits:
        raise RuntimeError(f"no vector moves {path['end']} with OpenSTA's edge ({r.returncode}): {r.stdout[-500:]}")
    most = max(h[2] for h in hits)
    # the K slowest of the vectors that follow OpenSTA's path furthest, and the K slowest of all
    best = sorted((h for h in hits if h[2] == most), key=lambda h: (-h[1], h[0]))[:k]
    best += [h for h in sorted(hits, key=lambda h: (-h[1], h[0])) if h not in best][:k]
    return side, [(a, b) for a, b, _ in best], dict(end_edge=len(hits), path_pins=len(path["pins"]) - 2,
                                                    path_pins_followed=most, tried=len(assignments),
                                                    following_most=sum(1 for h in hits if h[2] == most))


def spice_delay(res, netlist, spef, delim, pex, lib, path, side, assignment, corner, d):
    """ngspice of the whole block for one vector: (delay ns from 50 % of the start port to the last 50 %
    crossing of the end port, end port's final voltage / VDD, wall s, cpu s)."""
    vdd = S.corner(corner)["vdd"]
    edge = B.RAMP + 2 * path["arrival"] + 1.0
    t_stop = edge + 2 * path["arrival"] + 1.0
    init = {p: 0 for p in netlist["inputs"]}
    for b, p in enumerate(side):
        init[p] = (assignment >> b) & 1
    init[path["start"]] = 0 if path["start_rise"] else 1
    waves = {p: (v, [edge] if p == path["start"] else []) for p, v in init.items()}
    rf = lambda r: "RISE" if r else "FALL"  # noqa: E731
    meas = [lambda n: (f".measure tran delay TRIG v({n(path['start'])}) VAL={vdd / 2} {rf(path['start_rise'])}=1 "
                       f"TD={edge - 0.5:.6g}n TARG v({n(path['end'])}) VAL={vdd / 2} {rf(path['end_rise'])}=LAST"),
            lambda n: f".measure tran vend FIND v({n(path['end'])}) AT={t_stop:.6g}n"]
    text, facts, _ = B.block_deck(netlist, spef, delim, pex, waves, corner, t_stop, meas,
                                  B.liberty_slew_fraction(lib), f"Path {path['start']} -> {path['end']}, vector {assignment}.")
    rc, log, wall, cpu = B.run_ngspice(text, d)
    got = {k: float(v) for k, v in re.findall(r"^(delay|vend)\s*=\s*(\S+)", log, re.M)}
    if rc or "delay" not in got:
        raise RuntimeError(f"ngspice rc={rc}, no delay; see {d}/ngspice.log")
    return got["delay"] * 1e9, got["vend"] / vdd, wall, cpu


def measure(res, lib, models, pex, out, corner="typ", k=CANDIDATES, top=None):
    """Critical path by vectors on the whole block -> dict (see the module doc)."""
    out = os.path.abspath(out)
    netlist = B.read_verilog(os.path.join(res, "6_final.v"), top)
    path = sta_path(res, lib, os.path.join(out, "sta"), netlist["top"])
    t = time.monotonic()
    side, best, counts = candidates(res, models, netlist, path, os.path.join(out, "search"), k)
    search_s = time.monotonic() - t
    spef, delim = B.read_spef(os.path.join(res, "6_final.spef"))
    runs = []
    for n, (a, icarus_ps) in enumerate(best):
        dly, vend, wall, cpu = spice_delay(res, netlist, spef, delim, pex, lib, path, side, a, corner,
                                           os.path.join(out, f"spice{n}"))
        runs.append(dict(assignment=a, vector={p: (a >> b) & 1 for b, p in enumerate(side)}, icarus_ns=icarus_ps / 1e3,
                         spice_ns=round(dly, 4), end_level=round(vend, 3), wall_s=round(wall, 1), cpu_s=round(cpu, 1)))
    worst = max(runs, key=lambda r: r["spice_ns"])
    r = dict(corner=corner, top=netlist["top"], path={k: v for k, v in path.items() if k != "pins"},
             side_inputs=side, search=counts, search_s=round(search_s, 1),
             candidates=runs, spice_ns=worst["spice_ns"], over_sta=worst["spice_ns"] / path["arrival"])
    with open(os.path.join(out, "block_path.json"), "w") as f:
        json.dump(r, f, indent=1, sort_keys=True)
    return r


# ----------------------------------------------------------------------------------------- judges, the doc
def path_verdict(doc_ns, vectors_ns, tol=None):
    """The doc's path SPICE number against the whole-block vector delay: (ok, error) with error = (doc - vectors)
    / vectors, ok when |error| <= signoff.BLOCK_PATH_TOL (rounded to 1e-9: exactly at it passes)."""
    tol = S.BLOCK_PATH_TOL if tol is None else tol
    err = (doc_ns - vectors_ns) / vectors_ns
    return round(abs(err), 9) <= tol, err


def _doc_path_row(text, corner):
    lines = text.splitlines()
    head = next((i for i, ln in enumerate(lines) if ln.startswith("| corner | OpenSTA (ns) | ngspice (ns) |")), None)
    if head is None:
        raise ValueError("docs/multiplier.md: no critical-path SPICE table (| corner | OpenSTA (ns) | ngspice (ns) |)")
    for i in range(head + 2, len(lines)):
        if not lines[i].startswith("|"):
            break
        cells = [c.strip() for c in lines[i].strip().strip("|").split("|")]
        if cells[0] == corner:
            return i, cells
    raise ValueError(f"docs/multiplier.md: no {corner} row in the critical-path SPICE table")


def doc_path_spice_ns(text, corner):
    """The doc's critical-path ngspice number (ns) at CORNER."""
    return float(_doc_path_row(text, corner)[1][2])


def damage_doc_path(text, corner, factor):
    i, cells = _doc_path_row(text, corner)
    cells[2] = f"{float(cells[2]) * factor:.6g}"
    lines = text.splitlines()
    lines[i] = "| " + " | ".join(cells) + " |"
    return "\n".join(lines) + "\n"




def summary(r):
    p = r["path"]
    return (f"{r['top']} {r['corner']}: OpenSTA {p['start']} {'^' if p['start_rise'] else 'v'} -> {p['end']} "
            f"{'^' if p['end_rise'] else 'v'} {p['arrival']:.3f} ns; {r['search']['end_edge']} of "
            f"{r['search']['tried']} vectors of {len(r['side_inputs'])} side inputs give that edge, "
            f"{r['search']['following_most']} of them follow {r['search']['path_pins_followed']} of the "
            f"{r['search']['path_pins']} path pins with OpenSTA's edges (Icarus "
            f"{r['search_s']} s); ngspice of the whole block, slowest {len(r['candidates'])}: " +
            ", ".join(f"{c['spice_ns']:.3f} ns (Icarus {c['icarus_ns']:.3f}, {c['cpu_s']} s CPU)" for c in r["candidates"]) +
            f"; worst {r['spice_ns']:.3f} ns = {r['over_sta']:.3f} x OpenSTA")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--res", required=True)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--models", required=True)
    ap.add_argument("--pex", default=os.path.join(C.BUILD, "pex"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--corner", default="typ", choices=list(S.CORNERS))
    ap.add_argument("--candidates", type=int, default=CANDIDATES)
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    print(summary(measure(a.res, a.lib, a.models, a.pex, a.out, a.corner, a.candidates, a.top)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
