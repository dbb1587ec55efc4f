"""Re-simulate one timing arc per cell at a random off-grid point and compare with the Liberty.

usage: python3 characterization/resim.py [--seed N] [--corner typ] [--lib FILE] [cell ...]
For every core cell of the cell table (cells/celltable.py, kind "core"; or the cells named): a cell
missing from the Liberty, present without timing groups, or without an arc whose side inputs are
definite is a FAIL (structure(), decided without ngspice); otherwise pick (with the printed seed:
--seed, else NT_RESIM_SEED, else DEFAULT_SEED) one conditional arc of the Liberty (its `when` gives the side inputs; an arc without
`when` uses its only sensitizing state), one input slew and one output load strictly between grid
points, simulate the extracted netlist there (characterization/spice.py, the same deck as the
characterization) and compare cell_rise, cell_fall, rise_transition and fall_transition with the
bilinear table interpolation: each within TOL (tech/signoff.py RESIM_TOL, 10 %) of the simulation,
the independent side (judge()). Exit 1 when any cell is off. Pool: flow/common.jobs() (NT_JOBS).
"""
import argparse
import os
import random
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "flow")]
import common as C  # noqa: E402
import libparse  # noqa: E402
import boolexpr  # noqa: E402
import spice  # noqa: E402
import signoff  # noqa: E402   (tech/, on sys.path through common)

TOL = signoff.RESIM_TOL
DEFAULT_SEED = 1       # fixed: every run and every xdist worker picks the same arcs unless told otherwise
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ROOT = os.path.abspath(os.path.join(HERE, ".."))


def seed_from(arg=None):
    """The resim seed: `arg` (--seed), else NT_RESIM_SEED, else DEFAULT_SEED."""
    if arg is not None:
        return int(arg)
    return int(os.environ.get("NT_RESIM_SEED") or DEFAULT_SEED)


def rel_err(lib, sim):
    """|lib - sim| / |sim|: the Liberty's error relative to the re-simulation (the independent side)."""
    return abs(lib - sim) / abs(sim)


def judge(sim, lib, tol=None):
    """(ok, {quantity: relative error}) of Liberty values `lib` against re-simulated `sim` (dicts over
    QUANTITIES): each error within tol (default TOL), compared to 9 digits so that an error exactly at
    the limit is not decided by float rounding."""
    tol = TOL if tol is None else tol
    errs = {q: rel_err(lib[q], sim[q]) for q in QUANTITIES}
    return all(round(e, 9) <= tol for e in errs.values()), errs


def default_lib(corner):
    return os.path.join(ROOT, "views", "lib", f"nibbletree_{spice.CORNERS[corner]['libname']}.lib")


def candidate_arcs(cell_group, row):
    """[(input, output, [side states], sense, timing group)]: arcs with definite side-input states."""
    out = []
    for pin in cell_group.sub("pin"):
        for t in pin.sub("timing"):
            i = libparse.unquote(t.attrs["related_pin"])
            o = pin.args[0]
            sense = t.attrs["timing_sense"]
            if "when" in t.attrs:
                sides = boolexpr.parse_when(libparse.unquote(t.attrs["when"]))
            else:
                states = [a for a in boolexpr.arcs(row) if a["input"] == i and a["output"] == o]
                if len(states) != 1:
                    continue      # the default (worst-of) arc of a multi-state input
                sides = [states[0]["side"]]
            out.append((i, o, sides, sense, t))
    return out


def off_grid(rng, idx):
    k = rng.randrange(len(idx) - 1)
    f = rng.uniform(0.2, 0.8)
    return round(idx[k] + f * (idx[k + 1] - idx[k]), 6)


def structure(lib, cell):
    """None when `cell` has an arc to re-simulate in `lib`, else why not (a FAIL, decided without ngspice):
    no cell group of that name, more than one, no timing group on any pin, or no timing group whose side
    inputs are definite (candidate_arcs)."""
    import celltable
    groups = lib.sub("cell", cell)
    if len(groups) != 1:
        return ("not in the Liberty (a core cell of the cell table)" if not groups
                else f"{len(groups)} cell groups of this name in the Liberty")
    if not any(p.sub("timing") for p in groups[0].sub("pin")):
        return "in the Liberty without timing groups (a core cell of the cell table): nothing to re-simulate"
    if not candidate_arcs(groups[0], celltable.get(cell)):
        return "no timing group with definite side inputs (every one a default arc): nothing to re-simulate"
    return None


def pick(lib, cell, seed):
    """Deterministic choice for (seed, cell): ((input, output, side, sense, group), slew, load) or
    None; side is one state of the arc's `when` (any member of a grouped arc)."""
    import celltable
    row = celltable.get(cell)
    cg = lib.one("cell", cell)
    arcs = candidate_arcs(cg, row)
    if not arcs:
        return None
    rng = random.Random(f"{seed}:{cell}")
    i, o, sides, sense, tg = arcs[rng.randrange(len(arcs))]
    side = sides[rng.randrange(len(sides))]
    tmpl = libparse.templates(lib)
    tb = libparse.Table(tg.one("cell_rise"), tmpl)
    return (i, o, side, sense, tg), off_grid(rng, tb.index_1), off_grid(rng, tb.index_2)


def simulate(cell, corner, arc, slew, load, netlist, workdir):
    """The re-simulation of one picked arc at (slew, load): {quantity: ns}."""
    import celltable
    import char
    i, o, side, sense, _ = arc
    r = spice.measure(netlist, corner, celltable.get(cell), i, o, side, sense == "positive_unate", [(slew, load)],
                      char.SETTLE, workdir)[0]
    return {q: r[q] for q in QUANTITIES}


def compare(lib, cell, seed, sim):
    """The comparison of check_cell for a re-simulation `sim` already made (the arc and point that
    pick(lib, cell, seed) chooses): the table interpolation of `lib` judged against it."""
    (i, o, side, sense, tg), slew, load = pick(lib, cell, seed)
    tmpl = libparse.templates(lib)
    want = {q: libparse.Table(tg.one(q), tmpl)(slew, load) for q in QUANTITIES}
    ok, errs = judge(sim, want)
    when = boolexpr.when_expr(side) or "-"
    summary = (f"{i}->{o} when {when} ({sense}) at slew {slew} ns, load {load} pF: " +   # signed: lib above/below sim
               ", ".join(f"{q} sim {sim[q]:.4f} lib {want[q]:.4f} ({100 * (want[q] - sim[q]) / sim[q]:+.1f}%)"
                         for q in QUANTITIES))
    return dict(cell=cell, ok=ok, arc=(i, o, when), slew=slew, load=load, sim=sim, lib=want, err=errs,
                summary=summary)


def check_cell(lib, cell, corner, seed, netlist=None, workdir=None, build=None):
    """Pick, re-simulate and compare one arc of `cell`. build: the folder with pex/ (default
    common.BUILD); workdir: where ngspice runs (default a new folder under <common.BUILD>/resim)."""
    why = structure(lib, cell)
    if why:
        return dict(cell=cell, ok=False, summary=why)
    arc, slew, load = pick(lib, cell, seed)
    netlist = netlist or os.path.join(build or C.BUILD, "pex", cell, cell + "_pex.spice")
    workdir = workdir or tempfile.mkdtemp(prefix=f"resim_{cell}_", dir=_tmpdir())
    return compare(lib, cell, seed, simulate(cell, corner, arc, slew, load, netlist, workdir))


def _tmpdir():
    d = os.path.join(C.BUILD, "resim")
    os.makedirs(d, exist_ok=True)
    return d


def run(lib_path, corner, seed, cells=None, jobs=None, build=None, workroot=None):
    """check_cell for every core cell of the cell table (or `cells`), whether the Liberty holds it or not, in
    a pool of jobs (default common.jobs()); workroot: a folder for the ngspice runs (one subfolder per cell)."""
    import celltable
    core = [r["name"] for r in celltable.CELLS if r["kind"] == "core"]
    unknown = [c for c in cells or [] if c not in core]
    if unknown:
        raise ValueError(f"cells {', '.join(unknown)}: not core cells of the cell table (cells/celltable.py); "
                         f"core cells: {', '.join(core)}")
    lib = libparse.read(lib_path)
    cells = cells or core
    wd = (lambda c: os.path.join(workroot, c)) if workroot else (lambda c: None)  # noqa: E731
    with ThreadPoolExecutor(max_workers=jobs or C.jobs()) as ex:
        futs = [ex.submit(check_cell, lib, c, corner, seed, workdir=wd(c), build=build) for c in cells]
        return [f.result() for f in futs]


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--seed", type=int, default=None)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--lib", default=None)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv[1:])
    seed_ = seed_from(a.seed)
    lib = a.lib or default_lib(a.corner)
    print(f"resim seed {seed_} corner {a.corner} lib {lib} (--seed / NT_RESIM_SEED repeats or changes it)", flush=True)
    try:
        res = run(lib, a.corner, seed_, a.cells or None)
    except ValueError as e:
        sys.exit(f"resim: {e}")
    bad = 0
    for r in res:
        print(f"resim {r['cell']:14s} {'pass' if r['ok'] else 'FAIL'}  {r['summary']}")
        bad += not r["ok"]
    print(f"resim: {len(res) - bad}/{len(res)} cells within {TOL:.0%} (seed {seed_})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
