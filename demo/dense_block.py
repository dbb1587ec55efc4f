"""Pin access at density (issue 13): a block of the library's row cells placed at tech/signoff.py DENSE_UTILIZATION
(CORE_UTILIZATION 65) and routed by ORFS on our platform, judged by the detailed route's own DRC report.

The block: every row cell of the cell table with signal pins (kind core or tie, not a 4-2 compressor), COPIES of
each, wired by a generator with a fixed seed (SEED) in COPIES layers of one instance of every kind (generate): each
input pin on a net of an earlier layer, at most FANOUT_MAX loads per net, never one net on two pins of an instance;
every net no instance loads is a primary output. So every pin is on a net, the graph has no loop, the logic depth is
at most COPIES, and the cells the table holds (today's or the next engine's) are what the block uses. The instances
are named x<k>: the demo's keep_every_cell.tcl marks them dont_touch, so the resizer keeps their masters (it may still
add buffers).

The platform, the ORFS run and the block's figures are the demonstrator's (demo/run_demo.py: views, make_platform.sh,
write_config, block_metrics, cell_usage), in OUT (default build/dense/). The verdict (judge) passes only when the
flow finished, the detailed route completed (its log's last violation count), its report 5_route_drc.rpt parses and
holds at most DENSE_ROUTE_DRC_MAX violations, the same count as the log, every row cell kind was routed, at least
DENSE_CELLS_MIN row cells cover at least DENSE_UTILIZATION % of the core, and global placement used
DENSE_PLACE_DENSITY; never from an exit code alone. On violations the verdict names the cells and pins at each.

usage: python3 demo/dense_block.py [--threads 2] [--out build/dense] [--stages views,platform,orfs,judge]
       python3 demo/dense_block.py --netlist FILE     (writes the block's Verilog only)
"""
import argparse
import json
import os
import random
import re
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path[:0] = [os.path.join(ROOT, "demo"), os.path.join(ROOT, "cells"), os.path.join(ROOT, "compressors"),
                os.path.join(ROOT, "tech"), os.path.join(ROOT, "flow")]
import common as C  # noqa: E402
import libviews  # noqa: E402
import run_demo as R  # noqa: E402
import signoff as S  # noqa: E402

TOP = "dense_block"
SEED = 13          # the generator's seed (fixed)
COPIES = 10        # instances of each row cell kind
N_INPUTS = 24      # primary inputs
FANOUT_MAX = 4     # loads per net at most
STAGES = ["views", "platform", "orfs", "judge"]


def row_kinds():
    """The row cells with signal pins, in the cell table's order: kind core or tie, not a 4-2 compressor."""
    import celltable
    import rows
    c42 = {r["name"] for r in rows.ROWS}
    return [r for r in celltable.CELLS if r["kind"] in ("core", "tie") and r["name"] not in c42
            and (r["inputs"] or r["outputs"])]


def generate(kinds, copies=COPIES, seed=SEED, n_inputs=N_INPUTS, fanout_max=FANOUT_MAX):
    """(instances, outputs): instances [(cell, name, {pin: net})] in creation order, outputs the nets no
    instance loads. COPIES layers, each one instance of every kind in a shuffled order; an input pin takes the
    oldest net still without a load that an earlier layer made (the primary inputs before layer 1), else one of
    the previous layer's nets (the primary inputs for layer 1) with fewer than FANOUT_MAX loads, never a net already
    on the instance. The logic depth is at most COPIES. Deterministic for a given seed."""
    rng = random.Random(seed)
    prev = [f"pi[{i}]" for i in range(n_inputs)]
    made = list(prev)                       # every net, in creation order
    loads = {n: 0 for n in prev}
    insts = []
    for layer in range(copies):
        order = list(kinds)
        rng.shuffle(order)
        new = []
        for row in order:
            k = len(insts)
            pins, taken = {}, set()
            for pin in row["inputs"]:
                free = [n for n in made if loads[n] == 0 and n not in taken]
                near = [n for n in prev if loads[n] < fanout_max and n not in taken]
                if not (free or near):
                    raise RuntimeError(f"layer {layer}: no net left for {row['name']} pin {pin} (fanout {fanout_max})")
                net = free[0] if free else rng.choice(near)
                loads[net] += 1
                taken.add(net)
                pins[pin] = net
            for pin in row["outputs"]:
                net = f"n{k}_{pin.lower()}"
                new.append(net)
                pins[pin] = net
            insts.append((row["name"], f"x{k}", pins))
        for n in new:                       # this layer's nets become candidates for the next layer only
            loads[n] = 0
        made += new
        prev = new
    outputs = [n for n in made if loads[n] == 0 and not n.startswith("pi[")]
    unused = [n for n in made if loads[n] == 0 and n.startswith("pi[")]
    if unused:
        raise RuntimeError(f"primary inputs without a load: {unused}")
    return insts, outputs


def verilog(insts, outputs, n_inputs=N_INPUTS, name=TOP):
    """Structural Verilog of the block: primary inputs pi[], the unloaded nets as primary outputs po[]."""
    counts = cell_counts(insts)
    index = {n: i for i, n in enumerate(outputs)}
    lines = [f"// {name}: {len(insts)} row cells ({', '.join(f'{c} {n}' for c, n in counts.items())});",
             f"// seed {SEED}, {COPIES} layers, fanout <= {FANOUT_MAX}; "
             "generated by demo/dense_block.py -- do not edit",
             f"module {name} (input [{n_inputs - 1}:0] pi, output [{len(outputs) - 1}:0] po);"]
    made = [n for _, _, pins in insts for p, n in pins.items() if not n.startswith("pi[")]
    lines += [f"  wire {n};" for n in dict.fromkeys(made) if n not in index]
    for cell, inst, pins in insts:
        conns = ", ".join(f".{p}({f'po[{index[n]}]' if n in index else n})" for p, n in pins.items())
        lines.append(f"  {cell} {inst} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def cell_counts(insts):
    """{cell: instances}, in first-use order."""
    out = {}
    for cell, _, _ in insts:
        out[cell] = out.get(cell, 0) + 1
    return out


# ---------------------------------------------------------------- readers of the ORFS run (each on one file)
VIOLATION_RE = re.compile(r"^violation type: (?P<type>\S.*)$")
SRCS_RE = re.compile(r"^\s+srcs:(?P<srcs>(?: \S+)*)\s*$")
BBOX_RE = re.compile(r"^\s+bbox = \((?P<x1>-?[\d.]+), (?P<y1>-?[\d.]+)\) - \((?P<x2>-?[\d.]+), (?P<y2>-?[\d.]+)\) "
                     r"on Layer (?P<layer>\S+)$")
COMMENT_RE = re.compile(r"^\s+comment: .*$")


def read_route_drc(path):
    """The detailed route's DRC report (detailed_route -output_drc, ORFS 5_route_drc.rpt): dict(count, violations
    [dict(type, srcs, bbox [x1, y1, x2, y2] um, layer)]) or dict(error). Every violation is three lines (type, srcs,
    bbox; a comment line may follow its srcs); an empty file is a route without violations. A missing file, a line
    of another form or a violation without its srcs or bbox is an error, never a count."""
    if not os.path.exists(path):
        return dict(error=f"no detailed-route DRC report {path}")
    with open(path, errors="replace") as f:
        lines = f.read().splitlines()
    out, cur = [], None
    for n, ln in enumerate(lines, 1):
        if not ln.strip():
            continue
        m = VIOLATION_RE.match(ln)
        if m:
            if cur is not None and "bbox" not in cur:
                return dict(error=f"{path}:{n}: violation {len(out)} has no bbox line")
            cur = dict(type=m.group("type").strip())
            out.append(cur)
            continue
        if cur is None:
            return dict(error=f"{path}:{n}: unparsed line before the first violation: {ln.strip()[:80]!r}")
        m = SRCS_RE.match(ln)
        if m and "srcs" not in cur:
            cur["srcs"] = m.group("srcs").split()
            continue
        m = BBOX_RE.match(ln)
        if m and "srcs" in cur and "bbox" not in cur:
            cur["bbox"] = [float(m.group(k)) for k in ("x1", "y1", "x2", "y2")]
            cur["layer"] = m.group("layer")
            continue
        if COMMENT_RE.match(ln) and "srcs" in cur and "bbox" not in cur:
            continue
        return dict(error=f"{path}:{n}: unparsed line: {ln.strip()[:80]!r}")
    if cur is not None and "bbox" not in cur:
        return dict(error=f"{path}: its last violation has no bbox line")
    return dict(count=len(out), violations=out)


def read_route_log(path):
    """The detailed route's log (ORFS 5_2_route.log): dict(finished: 'Complete detail routing' (DRT-0198) after the
    last iteration, counts: the violation count after each iteration (DRT-0199), last: the final one or None,
    seconds: the step's elapsed time) or dict(error)."""
    if not os.path.exists(path):
        return dict(error=f"no detailed-route log {path}")
    with open(path, errors="replace") as f:
        text = f.read()
    counts = [int(c) for c in re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)]
    done = [m.start() for m in re.finditer(r"\[INFO DRT-0198\] Complete detail routing\.", text)]
    last_iter = max((m.start() for m in re.finditer(r"\[INFO DRT-0199\]", text)), default=-1)
    m = re.search(r"^Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec", text, re.M)
    secs = (int(m.group(1) or 0) * 3600 + int(m.group(2)) * 60 + float(m.group(3))) if m else None
    return dict(finished=bool(done) and done[-1] > last_iter >= 0, counts=counts, last=counts[-1] if counts else None,
                seconds=secs)


def read_place_density(path):
    """The target density global placement used (ORFS 3_3_place_gp.log, GPL-0023; gpl raises a target it finds too
    low, GPL-0302), or None."""
    if not os.path.exists(path):
        return None
    with open(path, errors="replace") as f:
        m = re.findall(r"\[INFO GPL-0023\] Placement target density:\s+([\d.]+)", f.read())
    return float(m[-1]) if m else None


def step_seconds(path):
    """Elapsed time of one ORFS step from its log's 'Elapsed time' line, or None."""
    r = read_route_log(path)
    return r.get("seconds")


def def_placement(def_path, lef_path):
    """{instance: (master, [x1, y1, x2, y2] um)} of a DEF's placed components (sizes and orientation from the LEF)
    and {net: [(instance, pin)]} of its nets."""
    with open(lef_path) as f:
        size = {m: (float(w), float(h)) for m, w, h in re.findall(r"^MACRO (\S+).*?^\s*SIZE (\S+) BY (\S+)", f.read(),
                                                                     re.S | re.M)}
    with open(def_path) as f:
        text = f.read()
    dbu = int(re.search(r"^UNITS DISTANCE MICRONS (\d+)", text, re.M).group(1))
    comp = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S).group(1)
    insts = {}
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)[^;]*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)",
                         comp, re.M):
        name, master, x, y, orient = m.group(1), m.group(2), int(m.group(3)) / dbu, int(m.group(4)) / dbu, m.group(5)
        w, h = size.get(master, (0.0, 0.0))
        if orient in ("E", "W", "FE", "FW"):
            w, h = h, w
        insts[name] = (master, [x, y, x + w, y + h])
    nets = {}
    body = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.M | re.S)
    for m in re.finditer(r"^\s*-\s+(\S+)((?:\s+\(\s*\S+\s+\S+\s*\))*)", body.group(1) if body else "", re.M):
        nets[m.group(1)] = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", m.group(2))
    return insts, nets


def locate(violations, def_path, lef_path, margin=0.5):
    """Where each violation is: the placed instances within MARGIN um of its bbox, each with the pins it has on the
    violation's nets (when none has, the instances under its centre): [dict(type, layer, bbox, nets, cells
    ['instance master pins', ...])]."""
    insts, nets = def_placement(def_path, lef_path)
    out = []
    for v in violations:
        x1, y1, x2, y2 = v["bbox"]
        vnets = [s.split(":", 1)[1] for s in v.get("srcs", []) if s.startswith("net:")]
        near = [i for i, (_, b) in insts.items() if b[0] - margin <= x2 and x1 <= b[2] + margin
                and b[1] - margin <= y2 and y1 <= b[3] + margin]
        cells = []
        for i in sorted(near):
            pins = [p for n in vnets for inst, p in nets.get(n, []) if inst == i]
            if pins or any(s == f"inst:{i}" or s.startswith(f"iterm:{i}/") for s in v.get("srcs", [])):
                cells.append(f"{i} {insts[i][0]} {'/'.join(pins) or '-'}")
        if not cells:                       # no pin of its nets near: the cells under its centre, no pin named
            cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
            cells = [f"{i} {insts[i][0]} (over it)" for i in sorted(near) if insts[i][1][0] <= cx <= insts[i][1][2]
                     and insts[i][1][1] <= cy <= insts[i][1][3]]
        out.append(dict(type=v["type"], layer=v["layer"], bbox=v["bbox"], nets=vnets, cells=cells))
    return out


def spec():
    """The judge's limits, from tech/signoff.py."""
    return dict(cells_min=S.DENSE_CELLS_MIN, utilization=S.DENSE_UTILIZATION, density=S.DENSE_PLACE_DENSITY,
                drc_max=S.DENSE_ROUTE_DRC_MAX)


def evidence(run):
    """Everything the judge reads, from the runner's result and the ORFS run's own files (a Dense)."""
    import celltable
    rpt = os.path.join(run.reports, "5_route_drc.rpt")
    ev = dict(orfs=run.result.get("orfs_run"), netlist=run.result.get("netlist"), drc_report=rpt,
              drc=read_route_drc(rpt), route_log=read_route_log(os.path.join(run.orfs_logs, "5_2_route.log")),
              grt_seconds=step_seconds(os.path.join(run.orfs_logs, "5_1_grt.log")),
              place_density=read_place_density(os.path.join(run.orfs_logs, "3_3_place_gp.log")),
              spec=spec(), kinds=[k["name"] for k in row_kinds()])
    try:
        m = R.block_metrics(run.work, TOP)
        with open(os.path.join(run.orfs_logs, "6_report.json")) as f:
            m["orfs_utilization"] = round(100 * json.load(f)["finish__design__instance__utilization"], 2)
        m["utilization"] = round(100 * m["logic_area"] / m["core_area"], 2)
        used, _, foreign = R.cell_usage(run.final("def"), run.final("gds"), [r["name"] for r in celltable.CELLS])
        m.update(used=used, foreign=foreign, row_cells=sum(used.get(k, 0) for k in ev["kinds"]))
        ev["block"] = m
    except (OSError, KeyError, ValueError, AttributeError) as e:
        ev["block"] = dict(error=f"no figures of the finished block: {e}")
    if ev["drc"].get("violations") and os.path.exists(run.final("def")):
        ev["where"] = locate(ev["drc"]["violations"], run.final("def"),
                             os.path.join(run.platform, "lef", "nibbletree.lef"))
    return ev


def judge(ev):
    """(ok, [why it fails]) of the evidence: the flow finished, the detailed route completed and its report and log
    agree on a count of at most DENSE_ROUTE_DRC_MAX; the block holds every row cell kind, at least DENSE_CELLS_MIN
    row cells and at least DENSE_UTILIZATION % of the core in row cells; global placement used
    DENSE_PLACE_DENSITY. Anything missing fails."""
    sp, why = ev["spec"], []
    orfs = ev.get("orfs") or {}
    if orfs.get("rc") != 0:
        why.append(f"ORFS did not finish (rc={orfs.get('rc')})")
    drc, log = ev["drc"], ev["route_log"]
    if "error" in drc:
        why.append(drc["error"])
    if "error" in log:
        why.append(log["error"])
    elif not log["finished"] or log["last"] is None:
        why.append("the detailed route did not complete (no 'Complete detail routing' after its last iteration)")
    if "count" in drc and log.get("last") is not None and drc["count"] != log["last"]:
        why.append(f"the report holds {drc['count']} violations, the route log's last iteration {log['last']}")
    if "count" in drc and drc["count"] > sp["drc_max"]:
        why.append(f"{drc['count']} routing DRC violations (limit {sp['drc_max']})")
    if ev.get("place_density") != sp["density"]:
        why.append(f"global placement target density {ev.get('place_density')}, the spec's {sp['density']}")
    b = ev.get("block") or dict(error="no block figures")
    if "error" in b:
        why.append(b["error"])
    else:
        if b["row_cells"] < sp["cells_min"]:
            why.append(f"refused: {b['row_cells']} row cells routed, fewer than {sp['cells_min']}")
        if b["utilization"] < sp["utilization"]:
            why.append(f"refused: row cells fill {b['utilization']} % of the core, under {sp['utilization']} %")
        missing = [k for k in ev["kinds"] if not b["used"].get(k)]
        if missing:
            why.append(f"row cell kinds not routed: {', '.join(missing)}")
        if b["foreign"]:
            why.append(f"cells that are not ours: {', '.join(b['foreign'])}")
    return not why, why


def summary(ev, ok, why):
    """The verdict line's text."""
    b, drc, log = ev.get("block") or {}, ev["drc"], ev["route_log"]
    head = (f"{drc.get('count', '?')} routing DRC violations (5_route_drc.rpt; route log per iteration "
            f"{log.get('counts')})")
    if b and "error" not in b:
        head += (f"; {b['row_cells']} row cells of {len(ev['kinds'])} kinds routed, row cells {b['utilization']} % of "
                 f"the core ({b['orfs_utilization']} % with {b['taps']} taps), placement density "
                 f"{ev.get('place_density')}")
    t = ev.get("orfs") or {}
    head += (f"; detailed route {log.get('seconds')} s, global route {ev.get('grt_seconds')} s, "
             f"ORFS {t.get('seconds')} s with {t.get('threads')} threads")
    if ev.get("where"):
        head += "; at " + "; ".join(f"{w['type']} {w['layer']} {w['bbox']} {', '.join(w['cells']) or 'no cell'}"
                                    for w in ev["where"][:6])
    return head if ok else "; ".join(why) + " | " + head


class Dense(R.Demo):
    """The demonstrator's runner (platform, ORFS run, block figures) on the dense block: OUT/views, OUT/platform, OUT/design,
    OUT/run (ORFS WORK_HOME), OUT/logs, OUT/result.json."""
    STOPPING = ("views", "platform")   # no route without views and platform; a failed route is still judged

    def __init__(self, threads, out=None):  # noqa: D107 - no compressor: the library's own rows only
        self.topo, self.cell, self.threads = "dense", "", threads
        self.base = os.path.abspath(out or os.path.join(C.BUILD, "dense"))
        self.folders(self.base, os.path.join(self.base, "views"), TOP)
        self.reports = os.path.join(self.work, "reports", "ihp-sg13g2", TOP, "base")
        self.orfs_logs = os.path.join(self.work, "logs", "ihp-sg13g2", TOP, "base")

    def verdict(self, stage, ok, summary, secs):
        self.result[stage] = dict(ok=bool(ok), summary=summary, seconds=round(secs, 1))
        self.save()
        print(f"dense {stage:8s} {'pass' if ok else 'FAIL'}  {summary} ({secs:.0f} s)", flush=True)
        return ok

    def views_stage(self):
        libviews.build(self.views, [], jobs=self.threads)
        return True, f"views of the library in {self.views}"

    def orfs_stage(self):
        kinds = row_kinds()
        insts, outputs = generate(kinds)
        os.makedirs(self.design, exist_ok=True)
        v = os.path.join(self.design, TOP + ".v")
        with open(v, "w") as f:
            f.write(verilog(insts, outputs))
        self.result["netlist"] = dict(cells=len(insts), counts=cell_counts(insts), kinds=[k["name"] for k in kinds],
                                      inputs=N_INPUTS, outputs=len(outputs), seed=SEED, copies=COPIES)
        cfg = self.write_config(self.design, TOP, TOP, v, self.our_platform(), utilization=S.DENSE_UTILIZATION,
                                density=S.DENSE_PLACE_DENSITY)
        t = time.time()
        rc, log = self.orfs(cfg, self.work, "orfs")
        self.result["orfs_run"] = dict(rc=rc, log=log, seconds=round(time.time() - t, 1), threads=self.threads)
        self.save()
        return rc == 0, (f"ORFS finished: {len(insts)} row cells of {len(kinds)} kinds, CORE_UTILIZATION "
                         f"{S.DENSE_UTILIZATION}, PLACE_DENSITY {S.DENSE_PLACE_DENSITY}, {self.threads} threads"
                         if rc == 0 else f"ORFS rc={rc}, see {log}")

    def judge_stage(self):
        ev = evidence(self)
        self.result["evidence"] = ev
        ok, why = judge(ev)
        self.result["why"] = why
        return ok, summary(ev, ok, why)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--stages", default=",".join(STAGES))
    ap.add_argument("--threads", type=int, default=2, help="threads of ORFS and of the views' pools (default 2)")
    ap.add_argument("--out", help="run folder (default build/dense)")
    ap.add_argument("--netlist", help="write the block's Verilog to this file and stop")
    a = ap.parse_args(argv)
    if a.netlist:
        insts, outputs = generate(row_kinds())
        with open(a.netlist, "w") as f:
            f.write(verilog(insts, outputs))
        print(f"dense netlist: {len(insts)} row cells {cell_counts(insts)} -> {a.netlist}")
        return 0
    stages = a.stages.split(",")
    bad = [s for s in stages if s not in STAGES]
    if bad:
        ap.error(f"unknown stage(s) {bad}; known: {STAGES}")
    for tool in ("openroad", "yosys", "klayout"):
        C.need_tool(tool)
    C.need_file(os.path.join(R.FLOW_HOME, "Makefile"), "ORFS Makefile (FLOW_HOME)")
    run = Dense(a.threads, a.out)
    ok = run.run(stages) and "judge" in stages      # no judgement, no pass
    print(f"dense verdict {'PASS' if ok else 'FAIL'}: " + ((run.result.get("judge") or {}).get("summary")
                                                          if "judge" in stages else "the judge stage did not run"),
          flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
