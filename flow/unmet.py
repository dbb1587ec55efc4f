"""docs/unmet.md, the one list of figures not yet met: read it, print it.

usage: python3 flow/unmet.py [--file docs/unmet.md]   prints the list (CI prints it after the tests)
"""
import argparse
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
UNMET = os.path.join(ROOT, "docs", "unmet.md")
COLUMNS = ["figure", "goal", "measured", "where measured", "why"]


SEPARATOR = re.compile(r":?-{3,}:?")


class UnmetError(ValueError):
    """The list cannot be read: it is missing, empty, holds no table, or its header, separator or a row is
    garbled. Never read as "nothing unmet"."""


def _cells(line):
    return [c.strip() for c in line.strip()[1:-1].split("|")]


def rows(path=UNMET):
    """[dict(figure, goal, measured, where measured, why)] of the list's ONE table: its header with exactly
    COLUMNS, the separator line (a run of three or more dashes per column), then one line per row, each
    between pipes with a non-empty cell per column. [] only for that header and separator with no row. A
    missing or empty file, no table, a garbled header, separator or row, or a line with a pipe outside
    the table (a row that lost its leading pipe) is an UnmetError naming the file and what is wrong."""
    try:
        with open(path) as f:
            text = f.read()
    except FileNotFoundError:
        raise UnmetError(f"{path}: missing (the list of figures not yet met must exist, its table may be empty)")
    if not text.strip():
        raise UnmetError(f"{path}: empty (want the table header | {' | '.join(COLUMNS)} | and its separator)")
    lines = text.splitlines()
    table = [k for k, ln in enumerate(lines) if ln.strip().startswith("|")]
    if not table:
        raise UnmetError(f"{path}: no table (want the header | {' | '.join(COLUMNS)} | and its separator)")
    first = table[0]
    last = next((k for k in range(first, len(lines)) if not lines[k].strip().startswith("|")), len(lines))
    stray = [k + 1 for k, ln in enumerate(lines) if "|" in ln and not first <= k < last]
    if stray:
        raise UnmetError(f"{path}: line {stray[0]} holds '|' outside the table, which ends at line {last} (a row "
                         f"without its leading '|', or a second table; {len(stray)} such line(s))")
    tab = [lines[k].strip() for k in range(first, last)]
    bad_end = [first + k + 1 for k, ln in enumerate(tab) if len(ln) < 2 or not ln.endswith("|")]
    if bad_end:
        raise UnmetError(f"{path}: table line(s) {bad_end} do not stand between pipes (| ... |)")
    head = _cells(tab[0])
    if head != COLUMNS:
        raise UnmetError(f"{path}: line {first + 1}: table columns {head}, want {COLUMNS}")
    sep = _cells(tab[1]) if len(tab) > 1 else None
    if sep is None or len(sep) != len(COLUMNS) or not all(SEPARATOR.fullmatch(c) for c in sep):
        raise UnmetError(f"{path}: line {first + 2}: want the separator line of {len(COLUMNS)} columns "
                         f"(|---|---|...), got {tab[1] if len(tab) > 1 else 'no line'!r}")
    out = []
    for k, ln in enumerate(tab[2:], start=first + 3):
        cells = _cells(ln)
        if len(cells) != len(COLUMNS) or not all(cells):
            raise UnmetError(f"{path}: line {k}: a row needs {len(COLUMNS)} non-empty cells, got {len(cells)} "
                             f"({sum(not c for c in cells)} empty): {ln[:80]}")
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
    try:
        rs = rows(a.file)
    except UnmetError as e:
        print(f"unmet: the list cannot be read: {e}", file=sys.stderr)
        return 1
    print(render(rs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
