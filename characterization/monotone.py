"""Load monotonicity of a cell's timing on its extracted netlist: for every arc of the chosen outputs,
at a few input slews, delay and output transition of both edges must grow with the output load.

usage: python3 characterization/monotone.py [--corners typ,slow] [--slews 0.03,0.18,0.8]
                                            [--loads 0.5,2,5,10,20,40,80] [--outputs S] [--jobs N]
                                            [--netlist PATH] cell
  loads in fF (x drive label, as char.py), slews in ns (20-80 %); default netlist
  build/pex/<cell>/<cell>_pex.spice (make pex). Prints one table per arc and corner, marks each
  non-increasing step with '!', exits 1 if any quantity is not strictly increasing in the load (the
  judge of the Liberty check, views/lib/libchecks.non_increasing_steps).
Uses the characterization decks (spice.measure), so the numbers are those char.py would record.
"""
import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "flow"), os.path.join(HERE, "..", "views", "lib")]
import common as C  # noqa: E402   (also sys.path for celltable)
import boolexpr  # noqa: E402
import spice  # noqa: E402
import char  # noqa: E402
import libchecks  # noqa: E402   (the judge of tests/test_liberty_table.py)

QUANT = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def job(netlist, cell, corner, arc, slew, loads, workdir):
    import celltable
    row = celltable.get(cell)
    return spice.measure(netlist, corner, row, arc["input"], arc["output"], arc["side"],
                         arc["sense"] == "positive_unate", [(slew, ld) for ld in loads], char.SETTLE, workdir)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--slews", default="0.03,0.18,0.8")
    ap.add_argument("--loads", default="0.5,2,5,10,20,40,80", help="fF at drive 1")
    ap.add_argument("--outputs", default="")
    ap.add_argument("--netlist", default="")
    ap.add_argument("--jobs", type=int, default=C.jobs(), help="default flow/common.jobs() (NT_JOBS)")
    ap.add_argument("cell")
    a = ap.parse_args(argv)
    import celltable
    row = celltable.get(a.cell)
    net = os.path.abspath(a.netlist or char.netlist(a.cell))
    d = max(1, int(row.get("drive") or 1))
    loads = [float(x) * d * 1e-3 for x in a.loads.split(",")]
    slews = [float(x) for x in a.slews.split(",")]
    outs = a.outputs.split(",") if a.outputs else row["outputs"]
    arcs = [x for x in boolexpr.arcs(row) if x["output"] in outs]
    jobs = []
    with ProcessPoolExecutor(a.jobs) as ex:
        for corner in a.corners.split(","):
            for arc in arcs:
                for slew in slews:
                    wd = os.path.join(C.BUILD, "monotone", a.cell, corner,
                                      char.arc_key(arc).replace(">", "_").replace("@", "_").replace("&", "_")
                                      .replace("!", "n") + f"_s{slew}")
                    jobs.append((corner, arc, slew, ex.submit(job, net, a.cell, corner, arc, slew, loads, wd)))
        bad = 0
        print(f"{a.cell}: {net}\nloads (fF): " + " ".join(f"{x * 1e3:g}" for x in loads))
        for corner, arc, slew, f in jobs:
            res = f.result()
            print(f"{corner:4s} {char.arc_key(arc):18s} slew {slew:g} ns")
            for q in QUANT:
                v = [r[q] for r in res]
                steps = libchecks.non_increasing_steps(v)
                marks = ["!" if k in steps else " " for k in range(len(v))]
                bad += marks.count("!")
                print(f"    {q:16s}" + "".join(f"{x:7.3f}{m}" for x, m in zip(v, marks)))
    print(f"monotone {a.cell}: {'pass' if not bad else 'FAIL'} ({bad} non-increasing steps)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
