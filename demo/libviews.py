"""Library views for the demonstrator, generated at run time OUTSIDE the repository (never committed).

usage: python3 demo/libviews.py OUTDIR CELL [CELL ...]     (CELL: pending compressor rows to add)

The committed views (views/) cover the cells of the library table. A pending compressor
(compressors/rows.py, not yet in the table) is added for this process only (NT_C42_PENDING) and gets:
  OUTDIR/gds/nibbletree.gds        every cell rebuilt from source (cells/build.py)
  OUTDIR/lef/nibbletree.lef        LEF from that GDS (views/lef/make_lef.py)
  OUTDIR/pex, OUTDIR/char          Magic R+C extraction and ngspice characterization of the added cells only
  OUTDIR/lib/nibbletree_<corner>.lib   the committed Liberty plus the added cells' groups (make_liberty.cell_text)
  OUTDIR/verilog/nibbletree.v      Verilog models from the merged typ Liberty (views/verilog/make_verilog.py)
The committed cell groups are kept byte for byte; only the added cells are characterized here.
"""
import os
import re
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "tech"))
import signoff as S  # noqa: E402
CORNERS = S.STA_CORNERS       # what sign-off needs: OpenSTA at every sign-off corner (typ, slow, fast)


def lib_name(corner, lib="nibbletree"):
    """File name of LIB's Liberty at CORNER (the kit's corner names: sg13g2_stdcell_typ_1p20V_25C.lib)."""
    return f"{lib}_{S.corner(corner)['libname']}.lib"


def env_for(out, cells, jobs):
    return dict(os.environ, NT_BUILD=out, NT_C42_PENDING=",".join(cells), NT_JOBS=str(jobs),
                OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")


def step(cmd, env, what):
    t = time.time()
    r = subprocess.run(cmd, env=env, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if r.returncode:
        sys.stdout.write(r.stdout)
        raise RuntimeError(f"libviews: {what} failed (rc {r.returncode})")
    print(f"libviews: {what} ({time.time() - t:.0f} s)", flush=True)
    return r.stdout


def merge_liberty(committed, added_text, out):
    with open(committed) as f:
        text = f.read().rstrip()
    if not text.endswith("}"):
        raise ValueError(f"{committed}: does not end with the library group's closing brace")
    with open(out, "w") as f:
        f.write(text[:-1] + added_text + "}\n")


def same_layout(a, b):
    if not (os.path.exists(a) and os.path.exists(b)):
        return False
    import klayout.db as db
    la, lb = db.Layout(), db.Layout()
    la.read(a)
    lb.read(b)
    return db.LayoutDiff().compare(la, lb, 0)


def char_current(out, cell, corner):
    """True when OUT/char/<corner>/<cell>.json was made by the present characterization method from the
    present extracted netlist (structure exact, R/C sums within spice.FINGERPRINT_TOL): no need to run
    char.py again (its per-run cache misses on runs that share a folder)."""
    import json
    sys.path[:0] = [os.path.join(ROOT, "characterization"), os.path.join(ROOT, "flow")]
    import char
    import spice
    p = os.path.join(out, "char", corner, cell + ".json")
    net = os.path.join(out, "pex", cell, cell + "_pex.spice")
    if not (os.path.exists(p) and os.path.exists(net)):
        return False
    with open(p) as f:
        d = json.load(f)
    fp, old = spice.netlist_fingerprint(net), d.get("netlist") or {}
    return (d.get("method") == char.method_sha() and old.get("structure") == fp["structure"] and
            all(abs(old.get(k, 0) - fp[k]) <= spice.FINGERPRINT_TOL * max(abs(fp[k]), 1e-12) for k in ("c_fF", "r_ohm")))


def committed_cells(corner):
    with open(os.path.join(ROOT, "views", "lib", lib_name(corner))) as f:
        return set(re.findall(r"^\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", f.read(), re.M))


def build(out, cells, jobs=3, corners=CORNERS):
    """Views of the library plus CELLS in OUT; only cells the committed Liberty lacks are characterized."""
    out = os.path.abspath(out)
    env = env_for(out, cells, jobs)
    py = sys.executable
    step([py, "cells/build.py", f"{out}/gds"], env, "gds")
    cells = [c for c in cells if any(c not in committed_cells(k) for k in corners)]
    arrays = f"{out}/arrays.gds"
    prev = arrays + ".prev"
    if os.path.exists(arrays):
        os.replace(arrays, prev)
    step([py, "verification/drc/arrays.py", f"{out}/gds/nibbletree.gds", arrays], env, "arrays")
    if cells:
        # Magic's R/C values move in the 5th digit from run to run, which would defeat the characterization's
        # run cache: extract again only when the placed cells changed
        same = same_layout(prev, arrays)
        todo = [c for c in cells if not (same and os.path.exists(f"{out}/pex/{c}/{c}_pex.spice"))]
        if todo:
            step([py, "verification/pex/run_pex.py", arrays, *todo], env, "pex " + " ".join(todo))
        stale = [c for c in cells if not all(char_current(out, c, k) for k in corners)]
        if stale:
            step([py, "characterization/char.py", "--corners", ",".join(corners), "--jobs", str(jobs), *stale], env,
                 "char " + " ".join(stale))
    os.makedirs(f"{out}/lef", exist_ok=True)
    step([py, "views/lef/make_lef.py", f"{out}/gds/nibbletree.gds", f"{out}/lef/nibbletree.lef"], env, "lef")
    # merged Liberty: committed text + the added cells' groups, in a child with the added rows visible
    os.makedirs(f"{out}/lib", exist_ok=True)
    for corner in corners:
        added = ""
        new = [c for c in cells if c not in committed_cells(corner)]
        if new:
            added = step([py, "-c", f"""
import sys; sys.path[:0] = ['views/lib', 'characterization', 'cells', 'flow']
import make_liberty as M
for d in M.load_cells({os.path.join(out, 'char')!r}, {corner!r}, {new!r}):
    sys.stdout.write(M.cell_text(d))
"""], env, f"liberty {corner}")
        merge_liberty(os.path.join(ROOT, "views", "lib", lib_name(corner)), added, f"{out}/lib/{lib_name(corner)}")
    os.makedirs(f"{out}/verilog", exist_ok=True)
    step([py, "views/verilog/make_verilog.py", "--lib", f"{out}/lib/{lib_name('typ')}", f"{out}/verilog/nibbletree.v"],
         env, "verilog models")
    return out


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    build(sys.argv[1], sys.argv[2:])
