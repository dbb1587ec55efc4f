"""Characterization benchmark: the whole library from scratch, timed per corner, then one random arc
per cell re-simulated at an off-grid point against the new tables (resim.py).

usage: python3 characterization/bench.py [--jobs N] [--seed N] [--corners typ,slow,fast] [--keep-cache]
  --jobs: default flow/common.jobs() (NT_JOBS); --seed: default NT_RESIM_SEED, else resim.DEFAULT_SEED (1).
  needs make pex; writes build/char (as `make lib`), the Liberty to build/bench/lib and the summary
  to build/bench/bench.json. Without --keep-cache the ngspice run cache of each corner is removed
  first, so the time is that of a full characterization.
Prints per corner: wall time, ngspice runs, workers, and the worst table-vs-re-simulation error
(cell, arc, quantity); at the end the total time and the worst error over all cells and corners.
"""
import argparse
import json
import os
import shutil
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path[:0] = [HERE, os.path.join(ROOT, "flow"), os.path.join(ROOT, "views", "lib")]
import common as C  # noqa: E402
import char  # noqa: E402
import make_liberty  # noqa: E402
import resim  # noqa: E402
import spice  # noqa: E402


def worst(results):
    """(relative error, cell, summary, quantity) of the largest error of resim results."""
    w = (0.0, None, None, None)
    for r in results:
        for q, e in r.get("err", {}).items():
            if e > w[0]:
                w = (e, r["cell"], r["summary"], q)
    return w


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=C.jobs())
    ap.add_argument("--seed", type=int, default=None)
    ap.add_argument("--corners", default=",".join(spice.CORNERS))
    ap.add_argument("--keep-cache", action="store_true", help="reuse finished ngspice runs (not a benchmark)")
    a = ap.parse_args(argv[1:])
    seed = resim.seed_from(a.seed)
    import celltable
    cells = [r["name"] for r in celltable.CELLS]
    libdir = os.path.join(C.BUILD, "bench", "lib")
    print(f"bench: {len(cells)} cells, corners {a.corners}, {a.jobs} workers, resim seed {seed} "
          f"(NT_RESIM_SEED / --seed repeats it)", flush=True)
    summary = dict(seed=seed, jobs=a.jobs, cells=len(cells), corners={})
    t_all = time.time()
    for corner in a.corners.split(","):
        if not a.keep_cache:
            shutil.rmtree(os.path.join(char.char_dir(corner), "runs"), ignore_errors=True)
        out, secs, nruns = char.characterize(cells, corner, a.jobs)
        path = make_liberty.lib_path(libdir, corner)
        make_liberty.write_lib(corner, [out[c] for c in cells], path)
        t1 = time.time()
        res = resim.run(path, corner, seed, jobs=a.jobs)
        rsecs = time.time() - t1
        bad = [r for r in res if not r["ok"]]
        for r in bad:
            print(f"bench {corner:5s} resim FAIL {r['cell']}: {r['summary']}", flush=True)
        e, cell, summ, q = worst(res)
        summary["corners"][corner] = dict(char_seconds=round(secs, 1), ngspice_runs=nruns, resim_seconds=round(rsecs, 1),
                                          resim_cells=len(res), resim_fail=len(bad), worst_error=round(e, 4),
                                          worst_cell=cell, worst_quantity=q, worst=summ)
        print(f"bench {corner:5s} characterization {secs:7.1f} s ({nruns} ngspice runs, {a.jobs} workers); "
              f"resim {len(res) - len(bad)}/{len(res)} cells within {resim.TOL:.0%} ({rsecs:.1f} s), "
              f"worst {100 * e:.2f}% {cell} {q}", flush=True)
    total = time.time() - t_all
    ws = max(summary["corners"].items(), key=lambda kv: kv[1]["worst_error"])
    summary.update(total_seconds=round(total, 1), worst_corner=ws[0], worst_error=ws[1]["worst_error"])
    os.makedirs(os.path.join(C.BUILD, "bench"), exist_ok=True)
    with open(os.path.join(C.BUILD, "bench", "bench.json"), "w") as f:
        json.dump(summary, f, indent=1, sort_keys=True)
    print(f"bench: total {total:.1f} s; worst table-vs-resim error {100 * ws[1]['worst_error']:.2f}% "
          f"({ws[0]}: {ws[1]['worst_cell']} {ws[1]['worst_quantity']}: {ws[1]['worst']}) seed {seed}", flush=True)
    return 1 if any(v["resim_fail"] for v in summary["corners"].values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
