"""Independent Liberty check: the committed Liberty read as a library user reads it, against ngspice runs of
the extracted netlists built here, sharing no code with characterization/ (issue 12).

usage: python3 verification/libcheck/libcheck.py [--lib FILE | --corner typ|slow|fast] [--seed N]
                                                  [--build DIR] [--workroot DIR] [cell ...]

Method. Everything the decks need comes from the Liberty header (thresholds, slew derate, units, nominal
voltage and temperature, the kit model section named in the header comment) and from the extracted
netlist's .subckt line (lcread.py reads the Liberty, lcsim.py simulates). The cells and their pins come
from the cell table (lctable.py: every row of kind "core" in cells/celltable.py, or the cells named):
  structure every core cell of the table is in the Liberty with timing groups, its pins are the table's,
            every input has capacitance, rise_capacitance and fall_capacitance (numbers > 0), every output
            its function (equal to the table's on every input vector) and a timing and an internal_power
            group for every input its function depends on (lcjudge.judge_structure, no simulation); a cell
            that fails it is a FAIL line and is not simulated. Every other cell: a fixed seed (printed;
            --seed, else NT_LIBCHECK_SEED, else 1) picks one (input, output) pair and one (slew, load)
            point strictly between grid points; then
  timing    every side state of the pair (its sensitizing states from `function`, and every state of
            every `when`) is simulated with the input rising and falling, the same load on every output:
            cell_rise/fall and rise/fall_transition of each `when` group vs its states, bilinear table
            interpolation against the simulation;
  default   the unconditional group vs the worst (max) over the simulated states;
  sense     timing_sense of every group vs the direction the output really moved in each state;
  when      the `when` groups of every pair cover exactly the sensitizing states (logic only);
  power     per state and input edge, the VDD energy minus C_load*VDD^2 per rising output minus leakage
            vs the SUM over the toggling outputs of their internal_power table (its `when` group, else
            the unconditional one) at (slew, load);
  capacitance  rise/fall_capacitance (and capacitance, their mean) of the pair's input vs the charge into
            the pin over a full edge / VDD at the smallest table load, mean over every sensitizing
            state of every arc of the input and every grid slew; the ranges vs min/max of those;
  leakage   every leakage_power group vs the DC supply power of its state(s); cell_leakage_power vs
            the mean over all input states.
Simulation returns plain dicts (simulate()), judging is a pure function of the parsed Liberty and those
dicts (lcjudge.judge): tests judge damaged copies against one real simulation. Tolerances:
tech/signoff.py LIBCHECK_*, relative to the simulation, compared to 9 digits.
Prints one line per check and `libcheck <corner>: <n> checks, <p> pass, <f> FAIL (seed S)`; exit 1 on
any FAIL. Pool: flow/common.jobs() (NT_JOBS) ngspice processes, one run folder per worker.
"""
import argparse
import json
import os
import random
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "..", "flow")]
import common as C  # noqa: E402
import signoff as S  # noqa: E402   (tech/, on sys.path through common)
import lcread  # noqa: E402
import lcsim  # noqa: E402
import lcjudge  # noqa: E402
import lctable  # noqa: E402

DEFAULT_SEED = 1
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
SETTLE_MIN = 0.3e-9   # s: shortest quiet time after a ramp (lcsim doubles it while outputs have not settled)
# transitions after the delay before the window ends: timing runs settle within 0.2 % VDD (4: 80 % -> 99.8 %
# takes ~3.3 transitions of an RC tail), capacitance runs within 2 % (2.5)
TIMING_TAILS, CAP_TAILS = 4, 2.5


def settle_time(lib, cell, inp, slews, load, ramp, tails):
    """A first guess of the quiet time the outputs need after a ramp, from the Liberty's own tables (it
    only sizes the window: lcsim checks the outputs settled and doubles it when not): delay plus
    `tails` transitions, less half the ramp, worst over the outputs and `slews`."""
    c, worst = lib.cells[cell], SETTLE_MIN
    for s in slews:
        for o, g in c.timing(inp):
            d = max(c.table(g, q)(s, load(o)) for q in ("cell_rise", "cell_fall") if c.table(g, q))
            tr = max(c.table(g, q)(s, load(o)) for q in ("rise_transition", "fall_transition") if c.table(g, q))
            worst = max(worst, 0.2e-9 + (d + tails * tr) * lib.time - ramp(s * lib.time) / 2)
    return worst


def seed_from(arg=None):
    if arg is not None:
        return int(arg)
    return int(os.environ.get("NT_LIBCHECK_SEED") or DEFAULT_SEED)


def lib_path(corner):
    return os.path.join(ROOT, "views", "lib", f"nibbletree_{S.corner(corner)['libname']}.lib")


def corner_of(lib):
    """The sign-off corner whose Liberty name this library carries (for the printed lines)."""
    for k, v in S.CORNERS.items():
        if lib.name.endswith(v["libname"]):
            return k
    return lib.name


def _between(rng, idx):
    """A value strictly between two neighbouring grid points (20-80 % into the interval)."""
    k = rng.randrange(len(idx) - 1)
    return idx[k] + rng.uniform(0.2, 0.8) * (idx[k + 1] - idx[k])


def pick(lib, cell, seed, pair=None):
    """The seed's choice for `cell` (independent of the other cells): dict(input, output, slew, load) in
    Liberty units, or None for a cell without timing groups. pair: (input, output) instead of the seed's."""
    c = lib.cells[cell]
    pairs = c.pairs()
    if not pairs:
        return None
    rng = random.Random(f"libcheck:{seed}:{cell}")
    i, o = pairs[rng.randrange(len(pairs))]
    if pair:
        i, o = pair
    g = c.timing(i, o)[0][1]
    tb = c.table(g, "cell_rise") or c.table(g, "cell_fall")
    return dict(input=i, output=o, slew=_between(rng, tb.i1), load=_between(rng, tb.i2))


def _key(state):
    return tuple(sorted(state.items()))


def plan(lib, cell, seed, netlist, pair=None):
    """What to simulate for `cell` (plain dicts, SI units): timing, capacitance and leakage runs."""
    c, p = lib.cells[cell], pick(lib, cell, seed, pair)
    i, o = p["input"], p["output"]
    cond = dict(section=lib.model_section, temp=lib.temp, vdd=lib.vdd)
    t = lib.th
    th = dict(in_rise=t["input_threshold_pct_rise"], in_fall=t["input_threshold_pct_fall"],
              out_rise=t["output_threshold_pct_rise"], out_fall=t["output_threshold_pct_fall"],
              slew_lo_rise=t["slew_lower_threshold_pct_rise"], slew_hi_rise=t["slew_upper_threshold_pct_rise"],
              slew_lo_fall=t["slew_lower_threshold_pct_fall"], slew_hi_fall=t["slew_upper_threshold_pct_fall"],
              derate=lib.slew_derate)
    base = dict(cell=cell, netlist=netlist, cond=cond, th=th, inputs=c.inputs, outputs=c.outputs)
    ramp = lambda x: lcsim.ramp_time(x, th["slew_lo_rise"], th["slew_hi_rise"], th["derate"])  # noqa: E731
    states = {_key(s): s for s in c.sensitizing(i, o)}
    for _, g in c.timing(i, o):
        if g.get("when"):
            states.update({_key(s): s for s in c.when_states(g.get("when"), i)})
    timing = dict(base, input=i, output=o, states=[states[k] for k in sorted(states)],
                  slew=p["slew"] * lib.time, load=p["load"] * lib.cap,
                  settle=settle_time(lib, cell, i, [p["slew"]], lambda _: p["load"], ramp, TIMING_TAILS))
    # capacitance: every side state of the input that toggles some output, at every grid slew, each output
    # at the smallest load of its table
    cs = [s for s in c.side_states(i) if c.toggles(i, s)]
    g = c.timing(i, o)[0][1]
    slews = (c.table(g, "cell_rise") or c.table(g, "cell_fall")).i1
    loads = {}
    for oo in c.outputs:
        gs = c.timing(i, oo) or c.timing(None, oo)
        tb = c.table(gs[0][1], "cell_rise") or c.table(gs[0][1], "cell_fall")
        loads[oo] = tb.i2[0] * lib.cap
    cap = dict(base, input=i, states=cs, slews=[s * lib.time for s in slews], loads=loads,
               settle=settle_time(lib, cell, i, slews, lambda oo: loads[oo] / lib.cap, ramp, CAP_TAILS))
    leak = dict(base, states=list(c.all_states()), load=min(loads.values()))
    return dict(cell=cell, pick=p, timing=timing, cap=cap, leak=leak)


def simulate(pl, workdir):
    """All three runs of one cell's plan, one after the other in `workdir`."""
    C.need_file(pl["timing"]["netlist"], f"extracted netlist of {pl['cell']} (make pex)")
    return dict(cell=pl["cell"], pick=pl["pick"], timing=lcsim.timing(pl["timing"], workdir),
                cap=lcsim.capacitance(pl["cap"], workdir), leak=lcsim.leakage(pl["leak"], workdir))


class _Folders:
    """One run folder per pool worker (w0, w1, ...) under root: a worker reuses its folder run after run."""

    def __init__(self, root):
        self.root, self.local, self.lock, self.n = root, threading.local(), threading.Lock(), 0

    def get(self):
        if not hasattr(self.local, "dir"):
            with self.lock:
                self.local.dir = os.path.join(self.root, f"w{self.n}")
                self.n += 1
        return self.local.dir


def structure(lib, cells=None):
    """{cell: structure result} of every core cell of the cell table (or of `cells`, core cells of the
    table), in table order: lcjudge.judge_structure, no simulation."""
    return {r["name"]: lcjudge.judge_structure(lib, r) for r in lctable.core_rows(cells)}


def run(lib, cells=None, seed=None, build=None, workroot=None, jobs=None):
    """Simulate the plans of `cells` (default every core cell of the cell table whose structure passes) in
    a pool of jobs (default common.jobs()): {cell: sim dict}. Each run kind of each cell is one task
    (longest first)."""
    seed = seed_from(seed)
    build = build or C.BUILD
    cells = cells or [c for c, r in structure(lib).items() if r["ok"]]
    root = workroot or os.path.join(build, "libcheck", corner_of(lib))
    C.need_tool("ngspice")
    C.need_file(C.NGSPICE_INIT, "kit ngspice .spiceinit")
    plans = {}
    for c in cells:
        net = os.path.join(build, "pex", c, c + "_pex.spice")
        C.need_file(net, f"extracted netlist of {c} (make pex)")
        plans[c] = plan(lib, c, seed, net)
    folders = _Folders(root)
    kinds = (("timing", lcsim.timing), ("cap", lcsim.capacitance), ("leak", lcsim.leakage))
    # biggest cells first: the pool ends together
    tasks = sorted(((c, k, fn) for c in cells for k, fn in kinds),
                   key=lambda x: -len(lib.cells[x[0]].inputs) * 10 - (x[1] == "cap"))
    with ThreadPoolExecutor(max_workers=jobs or C.jobs()) as ex:
        futs = {(c, k): ex.submit(_task, fn, plans[c][k], folders) for c, k, fn in tasks}
        return {c: dict(cell=c, pick=plans[c]["pick"], **{k: futs[(c, k)].result() for k, _ in kinds}) for c in cells}


def _task(fn, pl, folders):
    """One run kind of one cell in this worker's folder; its dict records the ngspice CPU seconds."""
    lcsim.CPU.take()
    r = fn(pl, folders.get())
    r["cpu"] = lcsim.CPU.take()
    return r


def report(lib, sims, seed, corner=None, struct=None):
    """(lines, n_fail): one line per check and the summary line. struct: {cell: structure result}
    (structure()); each cell's structure line comes first, then the checks of its simulation; a cell
    whose structure passed but that has no simulation is a FAIL."""
    corner = corner or corner_of(lib)
    lines, n, bad = [], 0, 0
    struct = struct if struct is not None else {}
    for cell in list(struct) + [c for c in sims if c not in struct]:
        res = [struct[cell]] if cell in struct else []
        if cell in sims:
            res += lcjudge.judge(lib, sims[cell])
        elif struct[cell]["ok"]:
            res.append(dict(check="simulation", ok=False, text="structure passed but the cell was not simulated"))
        for r in res:
            n += 1
            bad += not r["ok"]
            lines.append(f"libcheck {corner} {cell} {r['check']} {'pass' if r['ok'] else 'FAIL'} {r['text']}")
    lines.append(f"libcheck {corner}: {n} checks, {n - bad} pass, {bad} FAIL (seed {seed})")
    return lines, bad


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--lib", default=None, help="a Liberty file (default: the committed one of --corner)")
    g.add_argument("--corner", default=None, choices=list(S.CORNERS))
    ap.add_argument("--seed", type=int, default=None)
    ap.add_argument("--build", default=None, help="folder with pex/ (default: common.BUILD)")
    ap.add_argument("--workroot", default=None, help="folder for the ngspice runs (default <build>/libcheck/<corner>)")
    ap.add_argument("--json", default=None, help="also write the simulation dicts to this file")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv[1:])
    seed = seed_from(a.seed)
    path = a.lib or lib_path(a.corner or "typ")
    lib = lcread.read(path)
    try:
        struct = structure(lib, a.cells or None)
    except ValueError as e:
        sys.exit(f"libcheck: {e}")
    corner = corner_of(lib)
    good = [c for c, r in struct.items() if r["ok"]]
    print(f"libcheck-run {corner} lib {path} seed {seed} (--seed / NT_LIBCHECK_SEED repeats or changes it), "
          f"{C.jobs()} jobs; {len(good)} of {len(struct)} core cells of the cell table complete in the Liberty",
          flush=True)
    t0, c0 = time.time(), _child_cpu()
    sims = run(lib, good, seed, a.build, a.workroot) if good else {}
    if a.json:
        with open(a.json, "w") as f:
            json.dump(dict(lib=path, seed=seed, sims=sims), f)
    lines, bad = report(lib, sims, seed, corner, struct)
    for x in lines[:-1]:
        print(x)
    for c, sm in sims.items():
        print(f"libcheck-cost {corner} {c}: ngspice " + ", ".join(f"{k} {sm[k]['cpu']:.1f}" for k in ("timing", "cap", "leak"))
              + " CPU-s")
    print(f"libcheck-cost {corner}: ngspice {_child_cpu() - c0:.1f} CPU-s, {time.time() - t0:.1f} s wall on {C.jobs()} jobs")
    print(lines[-1])
    return 1 if bad else 0


def _child_cpu():
    t = os.times()
    return t.children_user + t.children_system


if __name__ == "__main__":
    sys.exit(main(sys.argv))
