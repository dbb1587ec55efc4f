"""make release: a versioned folder of the library under build/release/, refused while docs/unmet.md holds a row
or cannot be read as the list (missing, empty, no table, a garbled header, separator or row: flow/unmet.py).

usage: python3 flow/release.py [--unmet docs/unmet.md] [--out build/release]
The folder nibbletree-<version>/ holds the GDS rebuilt from source (cells/build.py), the committed views
(LEF, Liberty per corner, Verilog), the hand CDL, the docs (reports, datasheets, pictures) and
MANIFEST.txt (version, sha256 of every file). <version> is `git describe --always --dirty`.
"""
import argparse
import hashlib
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402
import unmet  # noqa: E402

VIEWS = {"lef": ["views/lef/nibbletree.lef", "views/lef/make_tracks.tcl", "views/lef/tracks.info"],
         "lib": "views/lib/*.lib", "verilog": ["views/verilog/nibbletree.v"], "cdl": "cdl/*.cdl",
         "docs": "docs/*.md", "docs/datasheets": "docs/datasheets/*.md", "docs/img": "docs/img/*.png"}


def version():
    r = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=C.ROOT, capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"git describe failed: {r.stderr.strip()}")
    return r.stdout.strip()


def files(spec):
    import glob
    pats = spec if isinstance(spec, list) else [spec]
    out = sorted(p for pat in pats for p in glob.glob(os.path.join(C.ROOT, pat)))
    if not out:
        raise FileNotFoundError(f"release: nothing matches {spec}")
    return out


def pack(out_root):
    d = os.path.join(out_root, f"nibbletree-{version()}")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    print(f"release: GDS rebuilt from source -> {d}/gds", flush=True)
    r = subprocess.run([sys.executable, os.path.join(C.ROOT, "cells", "build.py"), os.path.join(d, "gds")],
                       cwd=C.ROOT, capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"cells/build.py failed:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    for sub, spec in VIEWS.items():
        os.makedirs(os.path.join(d, sub), exist_ok=True)
        for f in files(spec):
            shutil.copy2(f, os.path.join(d, sub))
        print(f"release: {sub}", flush=True)
    lines = [f"nibbletree {version()}"]
    for base, _, names in sorted(os.walk(d)):
        for n in sorted(names):
            p = os.path.join(base, n)
            with open(p, "rb") as f:
                lines.append(f"{hashlib.sha256(f.read()).hexdigest()}  {os.path.relpath(p, d)}")
    with open(os.path.join(d, "MANIFEST.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    return d


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--unmet", default=unmet.UNMET)
    ap.add_argument("--out", default=os.path.join(C.BUILD, "release"))
    a = ap.parse_args(argv)
    try:
        rs = unmet.rows(a.unmet)
    except unmet.UnmetError as e:
        print(f"release refused: the list of figures not yet met cannot be read: {e}", file=sys.stderr)
        print("release: nothing was packed", file=sys.stderr)
        return 1
    if rs:
        print(f"release refused: {os.path.relpath(a.unmet, C.ROOT)} holds {len(rs)} figure(s) not yet met; "
              "no release is cut while the list holds a row.", file=sys.stderr)
        print(unmet.render(rs), file=sys.stderr)
        print("release: nothing was packed", file=sys.stderr)
        return 1
    d = pack(a.out)
    print(f"release: {d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
