"""Characterize every cell of the table from its extracted (Magic R+C) netlist with ngspice.

usage: python3 characterization/char.py [--corners typ,slow,fast] [--jobs N] [cell ...]
  needs build/pex/<cell>/<cell>_pex.spice (make pex) and build/gds/nibbletree.gds (areas)
  -> build/char/<corner>/<cell>.json (tables, capacitances, leakage), build/char/times.json

Arcs: every (input, output, sensitizing state of the side inputs), see boolexpr.arcs. Per arc one
ngspice run per input slew, each holding one copy of the cell per output load (spice.py); runs go
in parallel in a process pool. Leakage: one transient per cell with one copy per input state (spice.leakage).

Pairs with more than MAX_STATES sensitizing states (full adders: 4, 4-2 compressors: 8 or 16) would
cost a full grid per state: per sense, the first state (vector order) gets the full 7x7 grid (the
reference); every other state is simulated on a sub-grid (SUB_SLEWS x SUB_LOADS) plus VALIDATE
points, and its tables are the reference table plus the difference measured on the sub-grid,
interpolated piecewise linearly in slew and load. If the derived tables miss a VALIDATE point by
more than VAL_TOL (delays or transitions), the state gets its own full grid. resim.py checks all
arcs the same way. Tap and fill cells have no signal pins: only their area is recorded.
"""
import argparse
import bisect
import hashlib
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "flow")]
import common as C  # noqa: E402
import boolexpr  # noqa: E402
import spice  # noqa: E402

# Input slews (ns, 20-80 %) are common to the library; loads (pF) scale with the drive label.
SLEWS = [0.01, 0.03, 0.08, 0.18, 0.4, 0.8, 1.5]
LOADS_X1 = [0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08]
SETTLE = 1.5        # ns after the end of the slowest input ramp before the other edge (doubled if short)
MAX_STATES = 2      # pairs with up to this many sensitizing states: full grid for every state
SUB_SLEWS = [0, 3, 6]       # sub-grid (indices) of the derived states of larger pairs
SUB_LOADS = [0, 6]
VALIDATE = [(2, 3), (4, 1)]  # (slew, load) grid indices off the sub-grid, simulated to check the derivation
VAL_TOL = 0.05
QUANT = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def loads(row):
    d = max(1, int(row.get("drive") or 1))
    return [round(x * d, 6) for x in LOADS_X1]


def netlist(cell):
    return os.path.join(C.BUILD, "pex", cell, cell + "_pex.spice")


def char_dir(corner):
    return os.path.join(C.BUILD, "char", corner)


def method_sha():
    """sha1 of the characterization method (this file, spice.py, boolexpr.py)."""
    h = hashlib.sha1()
    for f in ("char.py", "spice.py", "boolexpr.py"):
        with open(os.path.join(HERE, f), "rb") as fh:
            h.update(fh.read())
    return h.hexdigest()[:16]


def cell_area(gds, cell):
    import klayout.db as db
    import template as T
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"no cell {cell} in {gds}")
    b = c.dbbox_per_layer(ly.layer(*T.LAYERS["prBoundary"]))
    return round(b.width() * b.height(), 6), round(b.width(), 4), round(b.height(), 4)


def arc_key(a):
    return f"{a['input']}>{a['output']}" + ("@" + boolexpr.when_expr(a["side"]) if a["side"] else "")


def _wd(corner, cell, name):
    return os.path.join(char_dir(corner), "runs", cell,
                        name.replace(">", "_").replace("@", "_").replace("&", "_").replace("!", "n"))


def job_arc(cell, corner, arc, points):
    """One ngspice process: one arc at the given (slew index, load index) points."""
    import celltable
    row = celltable.get(cell)
    ls = loads(row)
    return spice.measure(netlist(cell), corner, row, arc["input"], arc["output"], arc["side"],
                         arc["sense"] == "positive_unate", [(SLEWS[i], ls[j]) for i, j in points], SETTLE,
                         _wd(corner, cell, arc_key(arc)))


FULL = [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS_X1))]
DERIVED = [(i, j) for i in SUB_SLEWS for j in SUB_LOADS] + VALIDATE


def job_leak(cell, corner):
    import celltable
    row = celltable.get(cell)
    return spice.leakage(netlist(cell), corner, row, os.path.join(char_dir(corner), "runs", cell, "leakage"))


def plan_arcs(row):
    """Arcs with their grid: 'full' or ('sub', reference key)."""
    pairs = {}
    for a in boolexpr.arcs(row):
        pairs.setdefault((a["input"], a["output"]), []).append(a)
    out = []
    for st in pairs.values():
        refs = {}
        for a in st:
            a = dict(a, key=arc_key(a))
            if len(st) > MAX_STATES and a["sense"] in refs:
                a["reference"] = refs[a["sense"]]
            else:
                refs.setdefault(a["sense"], a["key"])
            out.append(a)
    return out


def _interp(xs, ys, x):
    k = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def derived_table(full, pts, slews, lds):
    """Reference 7x7 table + (state - reference) on the sub-grid, interpolated. pts: {(i, j): value}."""
    sx, lx = [slews[i] for i in SUB_SLEWS], [lds[j] for j in SUB_LOADS]
    diff = [[pts[(i, j)] - full[i][j] for j in SUB_LOADS] for i in SUB_SLEWS]
    out = []
    for i, s in enumerate(slews):
        col = [_interp(sx, [diff[a][b] for a in range(len(SUB_SLEWS))], s) for b in range(len(SUB_LOADS))]
        out.append([full[i][j] + _interp(lx, col, l) for j, l in enumerate(lds)])
    return out


def _tables(res):
    """Full-grid results (FULL order) -> {quantity: 7x7}."""
    n = len(LOADS_X1)
    return {q: [[res[i * n + j][q] for j in range(n)] for i in range(len(SLEWS))] for q in QUANT}


def _cost(cell, points):
    """Relative run time of a job (netlist size x points): the pool takes the longest jobs first, so
    the big cells do not start last and leave the other workers idle at the end."""
    return os.path.getsize(netlist(cell)) * points


def characterize(cells, corner, jobs):
    import celltable
    t0 = time.time()
    gds = os.path.join(C.BUILD, "gds", "nibbletree.gds")
    C.need_file(gds, "library GDS (make gds)")
    out = {}
    todo = []       # (cost, cell, arc or None, points)
    for cell in cells:
        row = celltable.get(cell)
        area, w, h = cell_area(gds, cell)
        d = dict(cell=cell, kind=row["kind"], corner=corner, area=area, width=w, height=h,
                 inputs=list(row["inputs"]), outputs=list(row["outputs"]), function=dict(row["function"]),
                 drive=row.get("drive"), slews=SLEWS, loads=loads(row), arcs=[], leakage=[],
                 method=method_sha())
        out[cell] = d
        if row["kind"] in ("tap", "fill"):
            continue
        C.need_file(netlist(cell), f"extracted netlist of {cell} (make pex)")
        d["netlist"] = spice.netlist_fingerprint(netlist(cell))
        d["arcs"] = plan_arcs(row)
        todo.append((_cost(cell, 1), cell, None, None))
        for a in d["arcs"]:
            pts = DERIVED if "reference" in a else FULL
            todo.append((_cost(cell, len(pts)), cell, a, pts))
    todo.sort(key=lambda x: -x[0])
    progress = _Progress(corner, out, todo, t0)
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {(ex.submit(job_leak, cell, corner) if a is None else ex.submit(job_arc, cell, corner, a, pts)):
                (cell, a) for _, cell, a, pts in todo}
        refill = _collect(futs, out, progress)
        nruns = len(futs)
        # derived states that miss their validation points get a full grid of their own
        futs = {ex.submit(job_arc, cell, corner, a, FULL): (cell, a) for cell, a in refill}
        progress.add(futs.values())
        _collect(futs, out, progress)
        nruns += len(futs)
    os.makedirs(char_dir(corner), exist_ok=True)
    for cell, d in out.items():
        with open(os.path.join(char_dir(corner), cell + ".json"), "w") as f:
            json.dump(d, f, indent=1, sort_keys=True)
    return out, time.time() - t0, nruns


class _Progress:
    """One line per cell when its last ngspice run is in: `char <corner> <cell> <arcs> arcs <runs> runs`."""

    def __init__(self, corner, out, todo, t0):
        self.corner, self.t0 = corner, t0
        self.left = {c: 0 for c in out}
        self.runs = {c: 0 for c in out}
        self.add((cell, a) for _, cell, a, _ in todo)
        for c, d in out.items():
            if not self.left[c]:
                print(f"char {corner:5s} {c:16s} no arcs ({d['kind']})", flush=True)

    def add(self, jobs):
        for cell, _ in jobs:
            self.left[cell] += 1
            self.runs[cell] += 1

    def done(self, cell, out):
        self.left[cell] -= 1
        if not self.left[cell]:
            d = out[cell]
            print(f"char {self.corner:5s} {cell:16s} {len(d['arcs']):3d} arcs {self.runs[cell]:3d} ngspice runs, "
                  f"done at {time.time() - self.t0:7.1f} s", flush=True)


def _collect(futs, out, progress):
    """Store results of leakage and arc jobs; derive sub-grid arcs; return arcs needing a full grid."""
    errors, raw = [], {}
    for f in as_completed(futs):
        cell, a = futs[f]
        try:
            r = f.result()
        except Exception as e:  # noqa: BLE001 - report every failing run
            errors.append(f"{cell}: {e}")
            continue
        finally:
            progress.done(cell, out)
        if a is None:
            out[cell]["leakage"] = [dict(state=st, power=p) for st, p in r]
        else:
            raw[(cell, a["key"])] = r
    if errors:
        raise RuntimeError("characterization failed:\n  " + "\n  ".join(errors))
    refill = []
    for cell, d in out.items():
        by_key = {a["key"]: a for a in d["arcs"]}
        for a in d["arcs"]:
            r = raw.get((cell, a["key"]))
            if r is None:
                continue
            if len(r) == len(FULL):
                a["tables"] = _tables(r)
                a.pop("derived", None)
                a.pop("validation", None)
                grid_rows = [r[i * len(LOADS_X1)] for i in range(len(SLEWS))]
            else:
                pts = dict(zip(DERIVED, r))
                ref = by_key[a["reference"]]["tables"]
                a["tables"] = {q: derived_table(ref[q], {k: v[q] for k, v in pts.items()}, SLEWS, d["loads"])
                               for q in QUANT}
                errs = {f"{q}@{i},{j}": abs(a["tables"][q][i][j] - pts[(i, j)][q]) / abs(pts[(i, j)][q])
                        for i, j in VALIDATE for q in QUANT[:4]}
                a["derived"] = True
                a["validation"] = round(max(errs.values()), 4)
                grid_rows = [pts[(i, SUB_LOADS[0])] for i in SUB_SLEWS]
                if a["validation"] > VAL_TOL:
                    refill.append((cell, a))
            # pin capacitance at the smallest load: a pass-gate input would otherwise count the
            # charge it passes on to the output load
            a["in_rise_cap"] = [p["in_rise_cap"] for p in grid_rows]
            a["in_fall_cap"] = [p["in_fall_cap"] for p in grid_rows]
    return refill


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--jobs", type=int, default=C.jobs(),
                    help="ngspice processes at a time (default: common.jobs(): $NT_JOBS, else every core)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv[1:])
    C.need_tool("ngspice")
    C.need_file(C.NGSPICE_INIT, "kit ngspice .spiceinit")
    import celltable
    cells = a.cells or [r["name"] for r in celltable.CELLS]
    tpath = os.path.join(C.BUILD, "char", "times.json")
    times = {}
    if os.path.exists(tpath):
        with open(tpath) as f:
            times = json.load(f)
    for corner in a.corners.split(","):
        if corner not in spice.CORNERS:
            sys.exit(f"unknown corner {corner!r}; known: {', '.join(spice.CORNERS)}")
        _, secs, nruns = characterize(cells, corner, a.jobs)
        times[corner] = dict(seconds=round(secs, 1), ngspice_runs=nruns, cells=len(cells), jobs=a.jobs)
        print(f"char {corner:5s} {len(cells)} cells, {nruns} ngspice runs, {secs:.1f} s on {a.jobs} workers", flush=True)
    os.makedirs(os.path.dirname(tpath), exist_ok=True)
    with open(tpath, "w") as f:
        json.dump(times, f, indent=1, sort_keys=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
