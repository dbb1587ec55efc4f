"""docs/unmet.md, the one list of figures not yet met: read it, print it.

usage: python3 flow/unmet.py [--file docs/unmet.md]   prints the list (CI prints it after the tests)
"""
import argparse
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
UNMET = os.path.join(ROOT, "docs", "unmet.md")
COLUMNS = ["figure", "goal", "measured", "where measured", "why"]


def rows(path=UNMET):
    """[dict(figure, goal, measured, where measured, why)] of the list's table; a malformed table is an error."""
    with open(path) as f:
        lines = [ln.strip() for ln in f if ln.strip().startswith("|")]
    if not lines:
        return []
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if head != COLUMNS:
        raise ValueError(f"{path}: table columns {head}, want {COLUMNS}")
    out = []
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(COLUMNS) or not all(cells):
            raise ValueError(f"{path}: row needs {len(COLUMNS)} non-empty cells: {ln}")
        out.append(dict(zip(COLUMNS, cells)))
    return out


def render(rs):
    if not rs:
        return "unmet: none (docs/unmet.md holds no row)"
    return "\n".join([f"unmet: {len(rs)} figure(s) not yet met (docs/unmet.md):"] +
                     [f"  - {r['figure']}: goal {r['goal']}; measured {r['measured']} ({r['where measured']})"
                      for r in rs])


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--file", default=UNMET)
    a = ap.parse_args(argv)
    print(render(rows(a.file)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
