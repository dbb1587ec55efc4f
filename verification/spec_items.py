"""Detectors of the spec's items (tech/spec.py), and the comparison of what is not built with docs/unmet.md.

Each detector decides from the committed tree alone (the cell table, cdl/, the committed views, docs/, the Makefile
targets, the KLayout PCell library as pcells/library.py registers it, verification/gates.py) whether its item is
built, and returns Finding(built, seen): `seen` says what it found. It runs no check itself: where it reads a
verdict (docs/report.md, docs/multiplier.md, docs/compressors.md) the verdict is the one the last run of that
target committed, and where it can only see a file, a target or a gate row, its docstring says so. A detector that
cannot read its input raises, and then the whole comparison fails (SpecError): an item is never counted built, or
not built, on a guess.

usage: python3 verification/spec_items.py [--root DIR] [--unmet FILE] [--items]
  prints the rows docs/unmet.md must hold for the items not built, and every difference; exit 1 on any.
  --items also prints every item with its verdict.
"""
import argparse
import glob
import importlib.util
import itertools
import json
import os
import re
import runpy
import subprocess
import sys
import tempfile
from collections import namedtuple

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))


def _load(name, path):
    """A module of the tree by file (no change to the import path)."""
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


spec = _load("nt_spec", os.path.join(ROOT, "tech", "spec.py"))
_evaluate = None


def evaluate(expr, values):
    """The functional check's own evaluator (verification/sim/run_sim.py): one grammar for every cell function."""
    global _evaluate
    if _evaluate is None:
        _evaluate = _load("nt_spec_run_sim", os.path.join(ROOT, "verification", "sim", "run_sim.py")).evaluate
    return _evaluate(expr, values)


class SpecError(Exception):
    """The comparison could not be made (a detector could not read its input, a malformed item)."""


Finding = namedtuple("Finding", "built seen nothing")


def found(built, seen, nothing=False):
    return Finding(bool(built), seen, bool(nothing and not built))


# =============================================================================================
# the tree
_TABLE = r"""
import json
import celltable, rows
def slim(r):
    return dict(name=r["name"], kind=r["kind"], inputs=r["inputs"], outputs=r["outputs"], function=r["function"],
                drive=r["drive"], recipe=r["recipe"][0] if r.get("recipe") else None, sites=r.get("sites"),
                why=r.get("why", ""), kit=r.get("kit"))
print(json.dumps(dict(library=[slim(r) for r in celltable.CELLS],
                      pending=[slim(r) for r in rows.ROWS if r["name"] not in rows.READY_NAMES])))
"""

_PCELLS = r"""
import json
import klayout.db as db
import library, template as T
lib = library.register()
out = {}
for name in lib.layout().pcell_names():
    decl = lib.layout().pcell_declaration(name)
    ly = db.Layout()
    ly.dbu = T.DBU
    cell = ly.create_cell(name, library.LIB_NAME, {})
    gate = db.Region(cell.begin_shapes_rec(ly.layer(*T.LAYERS["GatPoly"])))
    act = db.Region(cell.begin_shapes_rec(ly.layer(*T.LAYERS["Activ"])))
    out[name] = dict(params=[p.name for p in decl.get_parameters()], error=library.pcell_error(ly, cell),
                     transistors=(gate & act).merged().count(),
                     shapes=sum(cell.shapes(li).size() for li in ly.layer_indexes()))
print(json.dumps(out))
"""


def _json_of(script, root, what, folders):
    """Run a reading script in a child python whose module path is the tree's folders (the library as committed:
    no NT_C42_PENDING)."""
    env = {k: v for k, v in os.environ.items() if k != "NT_C42_PENDING"}
    env["PYTHONPATH"] = os.pathsep.join(os.path.join(root, d) for d in folders)
    r = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, env=env, cwd=root)
    if r.returncode:
        raise SpecError(f"{what} could not be read: {r.stderr.strip()[-1500:]}")
    try:
        return json.loads(r.stdout.strip().splitlines()[-1])
    except (ValueError, IndexError) as e:
        raise SpecError(f"{what}: unreadable output {r.stdout[-500:]!r}") from e


class Tree:
    """The committed tree under `root`, read once per item kind."""

    def __init__(self, root=ROOT):
        self.root = os.path.abspath(root)
        self._c = {}

    def _once(self, key, fn):
        if key not in self._c:
            self._c[key] = fn()
        return self._c[key]

    def path(self, rel):
        return os.path.join(self.root, rel)

    def exists(self, rel):
        return os.path.exists(self.path(rel))

    def text(self, rel):
        """A file that must be there (a missing one raises)."""
        def read():
            with open(self.path(rel), errors="replace") as f:
                return f.read()
        return self._once(("text", rel), read)

    def text_or_none(self, rel):
        return self.text(rel) if self.exists(rel) else None

    # ---- cell table, PCells, modules ------------------------------------------------------------
    def table(self):
        return self._once("table", lambda: _json_of(_TABLE, self.root, "the cell table (cells/celltable.py, "
                                                                     "compressors/rows.py)", ["cells", "compressors"]))

    def library(self):
        rows = self.table()["library"]
        if not rows:
            raise SpecError("the cell table holds no row")
        return rows

    def pending(self):
        return self.table()["pending"]

    def pcells(self):
        return self._once("pcells", lambda: _json_of(_PCELLS, self.root, "the KLayout PCell library "
                                                                       "(pcells/library.py)", ["pcells", "tech"]))

    def module(self, rel):
        return self._once(("module", rel), lambda: runpy.run_path(self.path(rel)))

    def template(self):
        return self.module("tech/template.py")

    def signoff(self):
        return self.module("tech/signoff.py")

    def gates(self):
        g = self.module("verification/gates.py").get("GATES")
        if not g:
            raise SpecError("verification/gates.py holds no GATES")
        return g

    def git_files(self):
        def ls():
            r = subprocess.run(["git", "ls-files"], cwd=self.root, capture_output=True, text=True)
            if r.returncode:
                raise SpecError(f"git ls-files in {self.root}: {r.stderr.strip()}")
            return r.stdout.split()
        return self._once("git", ls)

    # ---- views --------------------------------------------------------------------------------------
    def cdl(self, name):
        return self.text_or_none(f"cdl/{name}.cdl")

    def lef(self):
        def parse():
            t = self.text("views/lef/nibbletree.lef")
            out = {}
            for m in re.finditer(r"(?ms)^MACRO (\S+)\n(.*?)^END \1\b", t):
                body = m.group(2)
                cls = re.search(r"^\s*CLASS ([^;]+);", body, re.M)
                size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+)", body, re.M)
                out[m.group(1)] = dict(cls=cls.group(1).strip() if cls else None, body=body,
                                       w=float(size.group(1)) if size else None)
            if not out:
                raise SpecError("views/lef/nibbletree.lef: no MACRO read")
            return out
        return self._once("lef", parse)

    def corners(self):
        c = self.signoff().get("CORNERS")
        if not c:
            raise SpecError("tech/signoff.py: no CORNERS")
        return {k: v["libname"] for k, v in c.items()}

    def lib_file(self, corner):
        return f"views/lib/nibbletree_{self.corners()[corner]}.lib"

    def lib_cells(self, corner):
        def parse():
            rel = self.lib_file(corner)
            if not self.exists(rel):
                return set()
            return set(re.findall(r"(?m)^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", self.text(rel)))
        return self._once(("libcells", corner), parse)

    def verilog(self):
        def parse():
            t = self.text("views/verilog/nibbletree.v")
            return {m.group(1): m.group(2) for m in re.finditer(r"(?ms)^module (\w+)\b(.*?)^endmodule", t)}
        return self._once("verilog", parse)

    def report_cells(self):
        """docs/report.md's per-cell table: {cell: {column: text}} (the verdicts of the last `make report`)."""
        def parse():
            rows = _md_table(self.text("docs/report.md"), "cell")
            if not rows:
                raise SpecError("docs/report.md: no per-cell table")
            return {r["cell"]: r for r in rows}
        return self._once("report", parse)

    def make_targets(self):
        """{target: recipe text} of the Makefile and the files it includes."""
        def parse():
            out = {}

            def read(rel):
                t = self.text(rel)
                cur = None
                for line in t.splitlines():
                    inc = re.match(r"^-?include\s+(.+)$", line)
                    if inc:
                        for f in inc.group(1).split():
                            read(f)
                        cur = None
                        continue
                    m = re.match(r"^([A-Za-z0-9_.%/-]+)\s*:(?!=)(.*)$", line)
                    if m and not line.startswith("\t"):
                        cur = m.group(1)
                        out.setdefault(cur, "")
                        out[cur] += m.group(2) + "\n"
                    elif line.startswith("\t") and cur:
                        out[cur] += line + "\n"
                    elif line.strip() and not line.startswith("#"):
                        cur = None
            read("Makefile")
            return out
        return self._once("make", parse)

    def target_text(self, target):
        """The recipe of a make target and the text of every project file it names (the scripts it runs)."""
        t = self.make_targets().get(target)
        if t is None:
            return None
        texts = [t]
        for tok in re.findall(r"[\w./-]+\.(?:py|sh|tcl|mk|drc|lydrc|json)\b", t):
            if self.exists(tok):
                texts.append(self.text(tok))
        return "\n".join(texts)


def _md_table(text, first):
    """Rows of the first Markdown table whose header begins with `first`, as dicts."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if ln.startswith("|") and cells and cells[0] == first:
            out = []
            for row in lines[i + 2:]:
                if not row.startswith("|"):
                    break
                vals = [c.strip() for c in row.strip().strip("|").split("|")]
                out.append(dict(zip(cells, vals)))
            return out
    return []


# =============================================================================================
# cells by what they are
def _tables(exprs, order, inputs):
    """Truth table (tuple over every vector of `order`) of each expression; `inputs` maps order -> pin names."""
    out = []
    for e in exprs:
        out.append(tuple(evaluate(e, dict(zip(inputs, v))) for v in itertools.product((0, 1), repeat=len(order))))
    return out


def same_function(spec_inputs, spec_fn, row):
    """True when the row computes spec_fn for some assignment of its input pins to the spec's inputs."""
    if len(row["inputs"]) != len(spec_inputs) or len(row["outputs"]) != len(spec_fn):
        return False
    want = sorted(_tables(list(spec_fn.values()), spec_inputs, spec_inputs))
    for perm in itertools.permutations(row["inputs"]):
        got = sorted(_tables([row["function"][o] for o in row["outputs"]], spec_inputs, list(perm)))
        if got == want:
            return True
    return False


def _vectors(row):
    ins = row["inputs"]
    for v in itertools.product((0, 1), repeat=len(ins)):
        vals = dict(zip(ins, v))
        yield v, {o: evaluate(row["function"][o], vals) for o in row["outputs"]}


def _identity_hits(row, s):
    """(vectors where sum(inputs) = S + 2 * (the other outputs), all vectors), with S the output `s`."""
    hit = n = 0
    for v, out in _vectors(row):
        n += 1
        hit += sum(v) == out[s] + 2 * sum(x for o, x in out.items() if o != s)
    return hit, n


def _is_c52(row):
    if len(row["inputs"]) != 7 or len(row["outputs"]) != 4:
        return False
    return any(h == n for h, n in (_identity_hits(row, s) for s in row["outputs"]))


def _is_booth(row):
    """Radix-4 Booth encoder: from bits (hi, mid, lo) the digit d = -2 hi + mid + lo; outputs x1 = |d| = 1,
    x2 = |d| = 2 and the sign (d < 0, or hi)."""
    if len(row["inputs"]) != 3 or len(row["outputs"]) < 3:
        return False
    outs = {o: tuple(out[o] for _, out in _vectors(row)) for o in row["outputs"]}
    for hi, mid, lo in itertools.permutations(range(3)):
        vs = list(itertools.product((0, 1), repeat=3))
        d = [-2 * v[hi] + v[mid] + v[lo] for v in vs]
        one = tuple(int(abs(x) == 1) for x in d)
        two = tuple(int(abs(x) == 2) for x in d)
        signs = (tuple(int(x < 0) for x in d), tuple(v[hi] for v in vs))
        got = set(outs.values())
        if one in got and two in got and any(s in got for s in signs):
            return True
    return False


def _is_approx(row):
    """A 4-2 (or 4-input) compressor by design inexact: no output makes the sum identity hold on every vector, one
    makes it hold on at least half of them."""
    if len(row["inputs"]) not in (4, 5) or not 2 <= len(row["outputs"]) <= 3:
        return False
    hits = [_identity_hits(row, s) for s in row["outputs"]]
    return all(h < n for h, n in hits) and any(h >= n / 2 for h, n in hits)


ARITH = {"c52": _is_c52, "booth": _is_booth, "approx": _is_approx}
_DEVICE = re.compile(r"^[MXDmxd]\S*\s")


def _cdl_devices(text):
    return [ln for ln in text.splitlines() if _DEVICE.match(ln)]


def cdl_transistors(text):
    return sum(1 for ln in _cdl_devices(text) if re.match(r"^[Mm]", ln))


def find_cells(tree, key, pending=False):
    """Names of the cell-table rows that are the spec cell `key` (library rows; with pending, also the compressor
    rows kept out of the library)."""
    return tree._once(("find", key, pending), lambda: _find(tree, key, pending))


def _find(tree, key, pending):
    m = spec.SPEC_CELL[key]["match"]
    rows = tree.library() + (tree.pending() if pending else [])
    if "name" in m:
        return [r["name"] for r in rows if r["name"] == m["name"]]
    out = []
    for r in rows:
        if "cdl_device" in m:
            t = tree.cdl(r["name"])
            ok = bool(t) and any(re.search(rf"\b{m['cdl_device']}\b", ln) for ln in _cdl_devices(t))
        elif "arith" in m:
            ok = ARITH[m["arith"]](r)
        else:
            ok = (r["kind"] == m.get("kind", "core")
                  and ("sites" not in m or r.get("sites") == m["sites"])
                  and ("drive" not in m or r["drive"] == m["drive"])
                  and ("function" not in m or same_function(m["inputs"], m["function"], r)))
            if ok and "cdl_header" in m:
                t = tree.cdl(r["name"]) or ""
                head = "\n".join(ln for ln in t.splitlines() if ln.startswith("*"))
                ok = bool(re.search(m["cdl_header"], head))
        if ok:
            out.append(r["name"])
    return out


def green(tree, name):
    """'' when docs/report.md shows the cell green in every check, else what is not."""
    r = tree.report_cells().get(name)
    if r is None:
        return "no row in docs/report.md"
    kind = r.get("kind", "")
    bad = []
    if r.get("DRC errors") != "0":
        bad.append(f"DRC {r.get('DRC errors')}")
    for col in ("LVS", "template", "not a kit cell"):
        if r.get(col) != "pass":
            bad.append(f"{col} {r.get(col)}")
    for col in ("sim typ", "sim slow"):
        v = r.get(col, "")
        if not (v.startswith("pass") or (kind in ("tap", "fill") and v.startswith("n/a"))):
            bad.append(f"{col} {v}")
    return ", ".join(bad)


# =============================================================================================
# detectors: name -> f(tree, **args) -> Finding
DETECTORS = {}


def detector(fn):
    DETECTORS[fn.__name__.removeprefix("d_")] = fn
    return fn


@detector
def d_cell(tree, cell):
    """In the library: a row of the cell table (found by name, or by kind/function/drive/CDL as tech/spec.py
    states), its hand CDL, and docs/report.md's row green in every check (the verdicts `make report` committed)."""
    need = spec.SPEC_CELL[cell]["match"].get("need", 1)
    names = find_cells(tree, cell)
    if len(names) < need:
        held = [n for n in find_cells(tree, cell, pending=True) if n not in names]
        if held:
            return found(False, f"{', '.join(held)} in compressors/rows.py, kept out of the library table")
        return found(False, f"{len(names)} of {need} cells in the cell table" if names else
                     "no row of the cell table", nothing=not names)
    bad = []
    for n in names:
        t = tree.cdl(n)
        if not t or not re.search(rf"(?im)^\.subckt\s+{n}\b", t):
            bad.append(f"{n}: no hand CDL")
        g = green(tree, n)
        if g:
            bad.append(f"{n}: {g}")
    return found(not bad, "; ".join(bad) or ", ".join(names))


def has_view(tree, name, view):
    if view == "cdl":
        t = tree.cdl(name)
        return bool(t) and bool(re.search(rf"(?im)^\.subckt\s+{name}\b", t))
    if view.startswith("lib_"):
        return name in tree.lib_cells(view[4:])
    if view == "lef":
        return name in tree.lef()
    if view == "verilog":
        return name in tree.verilog()
    if view == "datasheet":
        return tree.exists(f"docs/datasheets/{name}.md")
    raise SpecError(f"unknown view {view!r}")


@detector
def d_view(tree, cell, view):
    """The committed view of the cell: its group in views/lib/<corner>.lib, its MACRO in views/lef, its module in
    views/verilog, docs/datasheets/<cell>.md, cdl/<cell>.cdl (presence; the view tests judge the content)."""
    need = spec.SPEC_CELL[cell]["match"].get("need", 1)
    names = find_cells(tree, cell, pending=True)
    if len(names) < need:
        return found(False, "no such cell", nothing=True)
    missing = [n for n in names if not has_view(tree, n, view)]
    return found(not missing, ", ".join(missing) or ", ".join(names), nothing=len(missing) == len(names))


def _antenna_cell(tree):
    names = find_cells(tree, "antenna", pending=True)
    return names[0] if names else None


@detector
def d_antenna_lef(tree):
    """The antenna cell's LEF MACRO has CLASS CORE ANTENNACELL and ANTENNADIFFAREA."""
    n = _antenna_cell(tree)
    if not n:
        return found(False, "no antenna cell", nothing=True)
    m = tree.lef().get(n)
    ok = bool(m) and m["cls"] == "CORE ANTENNACELL" and "ANTENNADIFFAREA" in m["body"]
    return found(ok, f"{n}: {m['cls'] if m else 'no MACRO'}")


@detector
def d_antenna_platform(tree):
    """The antenna cell named in the ORFS platform's committed sources (demo/platform/, demo/make_platform.sh, the
    `platform` target): sees the name, not the flow's repair run."""
    n = _antenna_cell(tree)
    if not n:
        return found(False, "no antenna cell", nothing=True)
    texts = [tree.text(os.path.relpath(p, tree.root)) for p in glob.glob(tree.path("demo/platform/*"))]
    texts += [tree.text_or_none("demo/make_platform.sh") or "", tree.target_text("platform") or ""]
    return found(any(n in t for t in texts), n)


def _compressors(tree, rows):
    return [r for r in rows if len(r["inputs"]) == 5 and set(r["outputs"]) >= {"S", "C", "CO"}]


def _identity_ok(row):
    ci = row["inputs"][-1]
    ok = True
    for v, out in _vectors(row):
        ok &= sum(v) == out["S"] + 2 * (out["C"] + out["CO"])
        flip = dict(zip(row["inputs"], v))
        flip[ci] ^= 1
        ok &= evaluate(row["function"]["CO"], flip) == out["CO"]
    return ok


@detector
def d_compressor_identity(tree):
    """Every compressor row (library and pending): X1+X2+X3+X4+CI = S + 2(C+CO) and CO independent of CI, on the
    functions the Verilog model is written from (all 32 vectors)."""
    rows = _compressors(tree, tree.library() + tree.pending())
    if not rows:
        return found(False, "no compressor row", nothing=True)
    bad = [r["name"] for r in rows if not _identity_ok(r)]
    return found(not bad, ", ".join(bad) or f"{len(rows)} rows")


def _node_levels(tree, name):
    """docs/compressors.md's 'Every node' line of the cell: {node: text}."""
    m = re.search(rf"(?m)^- {re.escape(name)}: (.+)$", tree.text("docs/compressors.md"))
    if not m:
        return None
    return dict(re.match(r"\s*(\S+) (.*)", p).groups() for p in m.group(1).split(";"))


@detector
def d_compressor_form(tree, recipe=None, transistors=None, non_full_swing_inside=False):
    """A library compressor of the form (by its recipe, or by the transistor count of its hand CDL) with the sum
    identity and green in docs/report.md; with non_full_swing_inside, docs/compressors.md's node levels show an
    internal node that is not full swing (the paper's gates) while the cell is green."""
    seen = []
    for r in _compressors(tree, tree.library()):
        if recipe and r["recipe"] != recipe:
            continue
        t = tree.cdl(r["name"]) or ""
        if transistors and cdl_transistors(t) != transistors:
            continue
        why = []
        if not _identity_ok(r):
            why.append("sum identity fails")
        g = green(tree, r["name"])
        if g:
            why.append(g)
        if non_full_swing_inside:
            lv = _node_levels(tree, r["name"])
            if lv is None:
                raise SpecError(f"docs/compressors.md: no node levels of {r['name']}")
            if not any("not full swing" in v for k, v in lv.items() if k not in r["outputs"]):
                why.append("every internal node full swing (restored gates)")
        if not why:
            return found(True, r["name"])
        seen.append(f"{r['name']}: {', '.join(why)}")
    return found(False, "; ".join(seen) or "no library compressor of this form", nothing=not seen)


@detector
def d_compressor_bench(tree):
    """docs/compressors.md's summary has the spec's columns and a kit reference row, the doc a chain-of-8 section,
    and `make compressors` exists (what the last run committed; the bench is not re-run)."""
    rows = _md_table(tree.text("docs/compressors.md"), "cell")
    cols = " | ".join(rows[0]) if rows else ""
    miss = [c for c in ("topology", "T (CDL)", "area um^2", "delay typ ps", "delay slow ps", "power 1 MHz uW",
                        "worst internal high", "full swing") if c not in cols]
    if not _kit_rows(rows):
        miss.append("kit reference row")
    if not re.search(r"(?m)^## Chain of 8", tree.text("docs/compressors.md")):
        miss.append("chain of 8")
    if "compressors" not in tree.make_targets():
        miss.append("make compressors")
    return found(not miss, ", ".join(miss))


@detector
def d_table_why(tree):
    """Every row of the cell table states its sizing reasoning (`why`)."""
    bad = [r["name"] for r in tree.library() if not r.get("why", "").strip()]
    return found(not bad, ", ".join(bad))


@detector
def d_report_text(tree, pattern):
    """docs/report.md (as `make report` committed it) holds the pattern."""
    return found(re.search(pattern, tree.text("docs/report.md")), "")


@detector
def d_doc_names(tree, doc, names):
    """Each name stands in the committed doc."""
    t = tree.text(doc)
    miss = [n for n in names if not re.search(rf"\b{re.escape(n)}\b", t)]
    return found(not miss, ", ".join(miss))


# ---- PCells ----------------------------------------------------------------------------------------
PCELL_KINDS = {   # kind: (name pattern, transistor count of the default instance)
    "mos_stack": (r"(?i)mos_?stack", lambda n: n >= 1),
    "tgate": (r"(?i)tgate|transmission", lambda n: n == 2),
    "pass_pair": (r"(?i)pass.*(xor|pair)|xor.*pair|6t", lambda n: n == 6),
    "static_xor2": (r"(?i)static.*xor", lambda n: n == 10),
    "mux2": (r"(?i)mux", lambda n: n >= 2),
    "well_tap": (r"(?i)well_?tap|ntap", lambda n: n == 0),
    "sub_tap": (r"(?i)sub(strate)?_?tap|ptap", lambda n: n == 0),
}


@detector
def d_pcell_kind(tree, kind):
    """A PCell of the registered NibbleTree library named for the kind (PCELL_KINDS) whose default instance draws
    without error with the kind's transistor count (gate crossings of Activ)."""
    pat, count = PCELL_KINDS[kind]
    pc = tree.pcells()
    for name, p in pc.items():
        if re.search(pat, name) and not p["error"] and p["shapes"] and count(p["transistors"]):
            return found(True, name)
    return found(False, "registered: " + ", ".join(sorted(pc)), nothing=True)


@detector
def d_pcell_param(tree, pattern):
    """A registered PCell declares a parameter matching the pattern."""
    hits = [f"{n}.{p}" for n, v in tree.pcells().items() for p in v["params"] if re.search(pattern, p)]
    return found(hits, ", ".join(hits) or "no such parameter", nothing=not hits)


def _family(name):
    return re.sub(r"_\d+$", "", name)


def _norm(s):
    return re.sub(r"[^a-z0-9]", "", s.lower()).removeprefix("nt")


@detector
def d_pcell_families(tree):
    """For every cell family of the library (name without its drive), a registered PCell of that name (case and '_'
    aside), with a drive parameter where the family has several drives. Sees the registration, not the geometry."""
    fams = {}
    for r in tree.library():
        fams.setdefault(_family(r["name"]), set()).add(r["drive"])
    pc = {_norm(n): v for n, v in tree.pcells().items()}
    miss = []
    for f, drives in fams.items():
        p = pc.get(_norm(f))
        if not p or (len(drives) > 1 and not any(re.search(r"(?i)drive", x) for x in p["params"])):
            miss.append(f)
    return found(not miss, f"{len(fams) - len(miss)} of {len(fams)} families", nothing=len(miss) == len(fams))


@detector
def d_gui_test(tree):
    """A test under tests/ that runs KLayout under Xvfb and XORs the placed geometry, and scripts/setup.sh installing
    xvfb. Sees the text of those files, not the run."""
    tests = [tree.text(os.path.relpath(p, tree.root)) for p in glob.glob(tree.path("tests/*.py"))]
    ok = any(re.search(r"(?i)xvfb", t) and re.search(r"(?i)\bxor\b", t) for t in tests)
    return found(ok and re.search(r"(?i)xvfb", tree.text("scripts/setup.sh")), "", nothing=not ok)


@detector
def d_files(tree, glob_, all_=False):
    """The files are committed (presence only)."""
    hits = [bool(glob.glob(tree.path(g))) for g in glob_]
    ok = all(hits) if all_ else any(hits)
    return found(ok, ", ".join(g for g, h in zip(glob_, hits) if not h), nothing=not any(hits))


# ---- views ---------------------------------------------------------------------------------------
def _lib_header(text):
    return text[:text.index("library (")] if "library (" in text else ""


@detector
def d_lib_header(tree, pattern):
    """Every corner's Liberty header comment holds the pattern."""
    bad = [c for c in tree.corners() if not re.search(pattern, _lib_header(tree.text(tree.lib_file(c))))]
    return found(not bad, ", ".join(bad))


@detector
def d_lib_7x7(tree):
    """Every two-index table template of every corner file has at least 7 x 7 points."""
    bad = []
    for c in tree.corners():
        t = tree.text(tree.lib_file(c))
        tpl = re.findall(r"(?s)(?:lu_table_template|power_lut_template)\s*\((\w+)\)\s*\{(.*?)\}", t)
        if not tpl:
            raise SpecError(f"{tree.lib_file(c)}: no table template")
        for name, body in tpl:
            idx = [len(x.split(",")) for x in re.findall(r'index_\d\s*\("([^"]*)"\)', body)]
            if len(idx) == 2 and min(idx) < 7:
                bad.append(f"{c} {name} {idx[0]}x{idx[1]}")
    return found(not bad, ", ".join(bad))


UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
             "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
             "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")


def _lib_attr(text, key):
    m = re.search(rf"(?m)^\s*{key}\s*(?::\s*([^;]+);|\(([^)]*)\))", text)
    if not m:
        return None
    v = (m.group(1) or m.group(2)).replace('"', "").replace(" ", "").lower()
    return re.sub(r"^(\d+(?:\.\d+)?)(?:\.0+)?", lambda x: str(float(x.group(1))), v)


def kit_lib(corner_libname):
    p = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                     f"sg13g2_stdcell_{corner_libname}.lib")
    if not os.path.exists(p):
        raise SpecError(f"the kit's Liberty {p} is not there (PDK_ROOT)")
    return p


@detector
def d_lib_kit_units(tree):
    """Units and thresholds of every corner file equal the kit's Liberty of the same corner (read from both)."""
    bad = []
    for c, libname in tree.corners().items():
        ours = tree.text(tree.lib_file(c))
        with open(kit_lib(libname)) as f:
            kit = f.read(200000)
        for k in UNIT_KEYS:
            a, b = _lib_attr(ours, k), _lib_attr(kit, k)
            if b is None:
                raise SpecError(f"the kit's {libname} Liberty has no {k}")
            if a != b:
                bad.append(f"{c} {k} {a} (kit {b})")
    return found(not bad, ", ".join(bad))


_GROUP = re.compile(r"(?m)^\s*(?:timing|internal_power)\s*\(")


def bytes_per_group(text):
    n = len(_GROUP.findall(text))
    if not n:
        raise SpecError("a Liberty file without timing or internal_power groups")
    return len(text.encode()) / n


@detector
def d_lib_bytes_per_group(tree):
    """Each corner file's bytes per timing or internal_power group against the kit's file of the same corner."""
    parts, ok = [], True
    for c, libname in tree.corners().items():
        ours = bytes_per_group(tree.text(tree.lib_file(c)))
        with open(kit_lib(libname), errors="replace") as f:
            kit = bytes_per_group(f.read())
        ok &= ours <= kit
        parts.append(f"{c} {ours:,.0f} B (kit {kit:,.0f} B, {ours / kit:.2f} x)")
    return found(ok, "; ".join(parts))


@detector
def d_lef_site(tree):
    """The LEF defines the template's SITE, and views/lef/tracks.info holds the tracks."""
    site = tree.template()["SITE_NAME"]
    ok = re.search(rf"(?m)^SITE {site}\b", tree.text("views/lef/nibbletree.lef")) and tree.exists("views/lef/tracks.info")
    return found(ok, site)


LEF_CLASS = {"core": {"CORE"}, "tie": {"CORE", "CORE TIEHIGH", "CORE TIELOW"}, "tap": {"CORE WELLTAP"},
             "fill": {"CORE SPACER"}, "antenna": {"CORE ANTENNACELL"}}


@detector
def d_lef_classes(tree):
    """Each library cell's LEF MACRO has its kind's class (core CORE, tie CORE as the kit's ties, tap CORE WELLTAP,
    fill CORE SPACER)."""
    lef = tree.lef()
    bad = [f"{r['name']} {lef[r['name']]['cls'] if r['name'] in lef else 'missing'}" for r in tree.library()
           if r["name"] not in lef or lef[r["name"]]["cls"] not in LEF_CLASS.get(r["kind"], {"CORE"})]
    return found(not bad, ", ".join(bad))


@detector
def d_lef_antenna(tree):
    """Every core cell's MACRO carries ANTENNAGATEAREA and ANTENNADIFFAREA."""
    lef = tree.lef()
    bad = [r["name"] for r in tree.library() if r["kind"] == "core" and not (
        r["name"] in lef and "ANTENNAGATEAREA" in lef[r["name"]]["body"] and "ANTENNADIFFAREA" in lef[r["name"]]["body"])]
    return found(not bad, ", ".join(bad))


@detector
def d_verilog_specify(tree):
    """Every core cell's Verilog module has a specify block."""
    v = tree.verilog()
    bad = [r["name"] for r in tree.library() if r["kind"] == "core" and "specify" not in v.get(r["name"], "")]
    return found(not bad, ", ".join(bad))


@detector
def d_datasheet_kit(tree):
    """Each datasheet of a cell with a nearest kit cell (the table's `kit`) names that kit cell."""
    bad = [r["name"] for r in tree.library() if r.get("kit") and
           r["kit"] not in (tree.text_or_none(f"docs/datasheets/{r['name']}.md") or "")]
    return found(not bad, ", ".join(bad))


def _functions(tree, path):
    import ast
    return {n.name for n in ast.walk(ast.parse(tree.text(path))) if isinstance(n, ast.FunctionDef)}


def test_exists(tree, ref):
    path, name = ref.split("::")
    return tree.exists(path) and name in _functions(tree, path)


@detector
def d_tests(tree, names):
    """The named test functions exist (the suite runs them; their verdict is the suite's)."""
    miss = [n for n in names if not test_exists(tree, n)]
    return found(not miss, ", ".join(miss), nothing=len(miss) == len(names))


@detector
def d_make_target(tree, target, tests=()):
    """The make target exists (and the named tests). Sees the target, not a run of it."""
    ok = target in tree.make_targets()
    miss = [n for n in tests if not test_exists(tree, n)]
    return found(ok and not miss, "" if ok else f"no `make {target}`", nothing=not ok)


# ---- platform and package ------------------------------------------------------------------------------
@detector
def d_demo_uses_platform(tree):
    """`make demo` depends on, or calls, the `make platform` target."""
    if "platform" not in tree.make_targets():
        return found(False, "no `make platform`", nothing=True)
    t = tree.make_targets().get("demo", "")
    return found(re.search(r"(?m)^[^\n]*\bplatform\b", t.split("\n")[0]) or re.search(r"MAKE\)\s.*\bplatform\b", t), "")


@detector
def d_readme_section(tree, pattern):
    """README.md holds the section."""
    return found(re.search(pattern, tree.text("README.md")), "", nothing=True)


@detector
def d_package(tree):
    """A top-level folder with __init__.py holding the project's parts, and scripts/setup.sh installing it editable
    (pip install -e)."""
    pkgs = [os.path.dirname(p) for p in glob.glob(tree.path("*/__init__.py"))]
    inner = [p for p in pkgs if all(os.path.isdir(os.path.join(p, d)) for d in ("tech", "pcells", "cells"))]
    editable = re.search(r"pip install[^\n]*\s-e\s", tree.text("scripts/setup.sh"))
    return found(inner and editable, ", ".join(os.path.basename(p) for p in inner), nothing=not inner)


_SYS_PATH = re.compile(r"\bsys\.path\b")


@detector
def d_no_sys_path(tree):
    """No tracked Python file of the project edits or reads the import path (what `git grep` would find)."""
    hits = [f for f in tree.git_files() if f.endswith(".py") and _SYS_PATH.search(tree.text(f))]
    return found(not hits, f"{len(hits)} files")


@detector
def d_release_contents(tree):
    """flow/release.py's VIEWS take the platform and the KLayout library into the release folder."""
    views = tree.module("flow/release.py").get("VIEWS")
    if not views:
        raise SpecError("flow/release.py: no VIEWS")
    text = json.dumps(views)
    return found("platform" in text and re.search(r"pcells|klayout", text), ", ".join(views))


# ---- demonstrator -----------------------------------------------------------------------------------
def _signoff_rows(tree):
    rows = _md_table(tree.text("docs/multiplier.md"), "check")
    if not rows:
        raise SpecError("docs/multiplier.md: no sign-off table")
    return {r["check"]: r for r in rows}


@detector
def d_signoff_row(tree, check, pattern, detail):
    """docs/multiplier.md's sign-off row of the check (as `make demo` committed it): verdict and detail."""
    r = _signoff_rows(tree).get(check)
    if r is None:
        return found(False, f"no {check} row", nothing=True)
    return found(re.search(pattern, r["verdict"]) and re.search(detail, r["detail"]), r["verdict"])


@detector
def d_demo_inputs_swap(tree):
    """docs/multiplier.md's mutations row shows two inputs of a compressor instance swapped and caught by the 65536
    check."""
    r = _signoff_rows(tree).get("mutations")
    if r is None:
        return found(False, "no mutations row", nothing=True)
    m = re.search(r"\b((?:X[1-4]|CI)/(?:X[1-4]|CI)) swapped: ([^;]*)", r["detail"])
    return found(m and m.group(2).startswith("caught"), m.group(0) if m else "no inputs swapped")


@detector
def d_demo_every_cell(tree):
    """The routed block places every cell of the library (the orfs row's count = the cell table's), no kit cell."""
    r = _signoff_rows(tree).get("orfs")
    m = re.search(r"every one of the (\d+) library cells placed", r["detail"]) if r else None
    n = len(tree.library())
    ok = m and int(m.group(1)) == n and "No kit standard cell" in tree.text("docs/multiplier.md")
    return found(ok, f"{m.group(1) if m else 'no'} of {n} cells")


@detector
def d_demo_path_spice(tree, limit):
    """The spice row's SPICE-vs-OpenSTA differences at typ and slow (and any other corner) within the limit."""
    r = _signoff_rows(tree).get("spice")
    if r is None:
        return found(False, "no spice row", nothing=True)
    d = {c: float(x) for c, x in re.findall(r"(\w+): SPICE [0-9.]+ ns vs OpenSTA [0-9.]+ ns \(([-+0-9.]+) %\)", r["detail"])}
    ok = {"typ", "slow"} <= set(d) and all(abs(x) <= limit for x in d.values()) and r["verdict"] == "pass"
    return found(ok, ", ".join(f"{c} {x:+.1f} %" for c, x in d.items()))


@detector
def d_demo_comparison(tree):
    """docs/multiplier.md's comparison: a column per library compressor and the kit's, rows for cells, area,
    critical path typ and slow, power."""
    t = tree.text("docs/multiplier.md")
    rows = _md_table(t, "metric")
    if not rows:
        return found(False, "no comparison table", nothing=True)
    cols = " ".join(rows[0])
    metrics = " | ".join(r["metric"] for r in rows)
    comps = [r["name"] for r in _compressors(tree, tree.library())]
    miss = [c for c in comps if c not in cols] + ([] if "kit" in cols else ["kit column"])
    miss += [m for m in ("cells", "area", "critical path typ", "critical path slow", "power typ") if m not in metrics]
    return found(not miss, ", ".join(miss))


@detector
def d_demo_picture(tree):
    """docs/multiplier.md shows a committed picture of the routed block."""
    pics = re.findall(r"!\[[^\]]*\]\(([^)]+\.png)\)", tree.text("docs/multiplier.md"))
    ok = [p for p in pics if tree.exists(os.path.join("docs", p))]
    return found(ok, ", ".join(ok))


_GENERATED = re.compile(r"\.(gds|gds2|oas|def|odb|spef|raw|vcd|lvsdb|lyrdb|ext|sim|fst)$", re.I)


@detector
def d_nothing_generated(tree):
    """git ls-files holds no layout, routed, extraction or waveform file."""
    hits = [f for f in tree.git_files() if _GENERATED.search(f)]
    return found(not hits, ", ".join(hits[:5]))


# ---- shuttle -------------------------------------------------------------------------------------------
def _shuttle_text(tree):
    texts = [tree.target_text(t) for t in ("shuttle", "signoff")]
    return "\n".join(t for t in texts if t) or None


@detector
def d_shuttle_text(tree, pattern):
    """The `make shuttle` (or `make signoff`) recipe and the scripts it names hold the step (sees the text, not a
    run)."""
    t = _shuttle_text(tree)
    if t is None:
        return found(False, "no `make shuttle`", nothing=True)
    return found(re.search(pattern, t), "")


@detector
def d_density_drc_target(tree):
    """A `make shuttle`/`make signoff` text runs the kit's run_drc.py with --antenna and the density rules (no
    --no_density in it)."""
    t = _shuttle_text(tree)
    if t is None:
        return found(False, "no `make shuttle` or `make signoff`", nothing=True)
    return found("run_drc" in t and "--antenna" in t and "--no_density" not in t, "")


@detector
def d_shuttle_doc(tree):
    """docs/shuttle.md with per-layer densities and a picture."""
    t = tree.text_or_none("docs/shuttle.md")
    return found(t and re.search(r"(?i)density", t) and re.search(r"\.png\)", t), "", nothing=t is None)


@detector
def d_signoff_shuttle(tree):
    """tech/signoff.py holds the name prefix (a value FMD_QNC_), a chip size (a name with CHIP) and density limits
    (a name with DENSITY)."""
    s = {k: v for k, v in tree.signoff().items() if k.isupper()}
    ok = (any(v == "FMD_QNC_" for v in s.values() if isinstance(v, str)) and any("CHIP" in k for k in s)
          and any("DENSITY" in k for k in s))
    return found(ok, "")


@detector
def d_shuttle_in_ci(tree):
    """`make test` (what .ci/run calls) runs the shuttle or the sign-off target."""
    t = tree.make_targets().get("test", "")
    return found(re.search(r"\b(shuttle|signoff)\b", t), "")


@detector
def d_prboundary(tree):
    """The template's layer table draws the cell boundary on 189/4 and nothing on 189/0."""
    layers = tree.template()["LAYERS"]
    ok = tuple(layers.get("prBoundary", ())) == (189, 4) and (189, 0) not in [tuple(v) for v in layers.values()]
    return found(ok, str(layers.get("prBoundary")))


@detector
def d_gate_row(tree, pattern):
    """A row of the gate table (verification/gates.py: gate, limit, check, side, tests) matches the pattern (with a
    list, a row for each): the gate's tests exist by the registry's own rule (tests/test_gates_registry.py). Sees the
    rows' words."""
    rows = [" ".join([g["gate"], g["limit"], g["check"], g["side"]] + g["tests"]) for g in tree.gates()]
    pats = pattern if isinstance(pattern, list) else [pattern]
    miss = [p for p in pats if not any(re.search(p, t) for t in rows)]
    if not miss:
        return found(True, f"{len(pats)} row(s)")
    return found(False, f"no gate row for {len(miss)} of {len(pats)}" if len(pats) > 1 else "no gate row",
                 nothing=len(miss) == len(pats))


# ---- checks --------------------------------------------------------------------------------------------
_SKIPS = re.compile(r"skip[i]f|importorski[p]|pytest\.ski[p]\b|xfai[l]|SystemRando[m]")


def _code_files(tree):
    return [f for f in tree.git_files() if re.search(r"\.(py|sh|tcl|mk)$|(^|/)Makefile$", f)]


@detector
def d_no_skip(tree):
    """No tracked code or test file holds a skip or expected-failure marker or the OS random source."""
    hits = [f for f in _code_files(tree) if _SKIPS.search(tree.text(f))]
    return found(not hits, ", ".join(hits))


@detector
def d_gates_tests_exist(tree):
    """Every gate row names tests, and every named test function exists."""
    miss = [t for g in tree.gates() for t in g["tests"] if not test_exists(tree, t)]
    empty = [g["gate"] for g in tree.gates() if not g["tests"]]
    return found(not miss and not empty, ", ".join(miss + empty))


@detector
def d_signoff_attrs(tree, names):
    """tech/signoff.py defines the names."""
    miss = [n for n in names if n not in tree.signoff()]
    return found(not miss, ", ".join(miss))


@detector
def d_unmet_reader_refuses(tree):
    """flow/unmet.py's reader (what `make release` reads) raises on an empty list and on a table without its
    separator line, instead of reading them as nothing unmet: run on two written files."""
    unmet = _load("nt_spec_unmet", tree.path("flow/unmet.py"))
    head = "| " + " | ".join(unmet.COLUMNS) + " |\n"
    cases = {"empty": "", "no separator line": head + "| a | b | c | d | e |\n"}
    passed = []
    with tempfile.TemporaryDirectory() as d:
        for k, text in cases.items():
            p = os.path.join(d, "unmet.md")
            with open(p, "w") as f:
                f.write(text)
            try:
                unmet.rows(p)
                passed.append(k)
            except Exception:    # noqa: BLE001  (any refusal is what is asked)
                pass
    return found(not passed, "read as a list: " + ", ".join(passed) if passed else "")


@detector
def d_test_name(tree, pattern):
    """A test function under tests/ whose name matches (sees the name only)."""
    for p in glob.glob(tree.path("tests/*.py")):
        for f in _functions(tree, os.path.relpath(p, tree.root)):
            if f.startswith("test_") and re.search(pattern, f):
                return found(True, f)
    return found(False, "no such test", nothing=True)


@detector
def d_ngspice_threads(tree):
    """The code sets `num_threads=1` for ngspice, and a test reads a run's thread count from /proc (sees the
    text)."""
    code = [f for f in _code_files(tree) if not f.startswith("tests/")] + \
        [f for f in tree.git_files() if f.endswith(".spiceinit")]
    sets = any(re.search(r"num_threads\s*=\s*1\b", tree.text(f)) for f in code)
    test = any(re.search(r"/proc", t) and re.search(r"Threads", t)
               for t in (tree.text(os.path.relpath(p, tree.root)) for p in glob.glob(tree.path("tests/*.py"))))
    return found(sets and test, f"setting {'found' if sets else 'missing'}, test {'found' if test else 'missing'}")


@detector
def d_mutation_first_lines(tree):
    """Every file in verification/mutations/ says in its first 5 lines that it is a deliberate test bug."""
    files = sorted(glob.glob(tree.path("verification/mutations/*")))
    files = [f for f in files if os.path.isfile(f)]
    if not files:
        raise SpecError("verification/mutations/ holds no file")
    bad = [os.path.basename(f) for f in files
           if not re.search(r"(?i)deliberate test bug", "\n".join(tree.text(os.path.relpath(f, tree.root))
                                                                 .splitlines()[:5]))]
    return found(not bad, ", ".join(bad))


GENERATED_DOCS = ("docs/report.md", "docs/compressors.md", "docs/multiplier.md", "docs/conventions.md",
                  "docs/cells_vs_kit.md", "docs/datasheets/*.md")


@detector
def d_doc_provenance(tree):
    """Each generated page names a commit (7-40 hex digits after 'commit') and a date (YYYY-MM-DD)."""
    pages = [os.path.relpath(p, tree.root) for g in GENERATED_DOCS for p in sorted(glob.glob(tree.path(g)))
             if not p.endswith("README.md")]
    if not pages:
        raise SpecError("no generated doc page")
    bad = [p for p in pages if not (re.search(r"(?i)commit\W+[0-9a-f]{7,40}\b", tree.text(p))
                                    and re.search(r"\b20\d\d-\d\d-\d\d\b", tree.text(p)))]
    return found(not bad, f"{len(bad)} of {len(pages)} pages without")


_PERIOD = re.compile(r"(?i)\bse[s]sion\s+[0-9]|0\.18 ?um")


@detector
def d_no_period_words(tree):
    """No tracked text file names a numbered work period or the papers' process node."""
    hits = [f for f in tree.git_files() if not re.search(r"\.(png|jpg|gds|pdf)$", f) and tree.exists(f)
            and _PERIOD.search(tree.text(f))]
    return found(not hits, ", ".join(hits))


@detector
def d_no_text(tree, path, pattern):
    """The file does not hold the words."""
    return found(not re.search(pattern, tree.text(path)), pattern)


@detector
def d_has_text(tree, path, pattern):
    """The file (or a .py file of the folder) holds the words (sees the text)."""
    files = [path] if not os.path.isdir(tree.path(path)) else \
        [os.path.relpath(p, tree.root) for p in sorted(glob.glob(tree.path(os.path.join(path, "*.py"))))]
    return found(any(re.search(pattern, tree.text(f)) for f in files), "", nothing=True)


# ---- figures -------------------------------------------------------------------------------------------
@detector
def d_template_pitch(tree, limit):
    """tech/template.py: the device column pitch and the first column's x at most the limit."""
    t = tree.template()
    pitch, first = t["COL_PITCH"], t["FIRST_COL_X"]
    return found(pitch <= limit + 1e-9 and first <= limit + 1e-9, f"COL_PITCH {pitch}, FIRST_COL_X {first}")


def _sites(tree, width):
    return round(width / tree.template()["SITE_W"])


@detector
def d_lef_sites(tree, cell, max):  # noqa: A002
    """The cell's width in sites from its committed LEF MACRO SIZE (the LEF is generated from the GDS)."""
    m = tree.lef().get(cell)
    if not m or m["w"] is None:
        raise SpecError(f"views/lef/nibbletree.lef: no SIZE of {cell}")
    n = _sites(tree, m["w"])
    return found(n <= max, f"{cell} {n} sites")


@detector
def d_lef_sites_total(tree, max):  # noqa: A002
    """The 27 row cells of issue 3 (found as tech/spec.py states them), summed from their LEF MACRO SIZE."""
    total, miss = 0, []
    for k in spec.ROW_CELLS:
        names = find_cells(tree, k)
        if not names or names[0] not in tree.lef():
            miss.append(k)
            continue
        total += _sites(tree, tree.lef()[names[0]]["w"])
    if miss:
        return found(False, f"row cells missing: {', '.join(miss)}")
    return found(total <= max, f"the 27 row cells {total} sites")


def _compressor_sizes(tree):
    rows = _md_table(tree.text("docs/compressors.md"), "cell")
    if not rows or "area um^2" not in rows[0]:
        raise SpecError("docs/compressors.md: no table with the area")
    return rows


@detector
def d_compressor_sites(tree, cell, max):  # noqa: A002
    """The compressor's width in sites from docs/compressors.md's area (area / row height / site), as the last
    `make compressors` committed it."""
    row = [r for r in _compressor_sizes(tree) if r["cell"] == cell]
    if not row:
        raise SpecError(f"docs/compressors.md: no row of {cell}")
    n = _sites(tree, float(row[0]["area um^2"]) / tree.template()["ROW_HEIGHT"])
    return found(n <= max, f"{cell} {n} sites")


def _kit_rows(rows):
    return [r for r in rows if r["cell"].startswith("kit")]


@detector
def d_compressor_vs_kit(tree, column, max):  # noqa: A002
    """docs/compressors.md's summary: the best library compressor over the best kit wiring, judged only when the kit
    reference is extracted (as the spec's bench asks)."""
    rows = _compressor_sizes(tree)
    if column not in rows[0]:
        raise SpecError(f"docs/compressors.md: no column {column!r}")
    lib = {r["name"] for r in _compressors(tree, tree.library())}
    ours = [(float(r[column]), r["cell"]) for r in rows if r["cell"] in lib]
    kits = [(float(r[column]), r["cell"], r["topology"]) for r in _kit_rows(rows)]
    if not ours or not kits:
        raise SpecError("docs/compressors.md: no library compressor or no kit row")
    (o, oc), (k, kc, topo) = min(ours), min(kits)
    extracted = "not extracted" not in topo and "extracted" in topo
    seen = f"{oc} {o:g} / {kc} {k:g} = {o / k:.2f} x" + ("" if extracted else " (kit reference not extracted)")
    return found(extracted and o / k <= max, seen)


@detector
def d_kit_reference(tree):
    """docs/compressors.md holds two kit wirings, both extracted."""
    kits = _kit_rows(_compressor_sizes(tree))
    ok = len(kits) >= 2 and all("not extracted" not in r["topology"] and "extracted" in r["topology"] for r in kits)
    return found(ok, f"{len(kits)} kit row(s): " + "; ".join(r["topology"] for r in kits))


# =============================================================================================
# the comparison
def findings(items=None, tree=None):
    """{item id: Finding}; a detector that cannot decide raises SpecError naming the item."""
    items = spec.ITEMS if items is None else items
    tree = tree or Tree()
    out = {}
    for it in items:
        name, args = it["detect"]
        fn = DETECTORS.get(name)
        if fn is None:
            raise SpecError(f"{it['id']}: no detector {name!r}")
        args = {("glob_" if k == "glob" else "all_" if k == "all" else k): v for k, v in args.items()}
        try:
            f = fn(tree, **args)
        except Exception as e:   # noqa: BLE001  (every failure to decide fails the check, named)
            raise SpecError(f"{it['id']}: detector {name} could not decide: {type(e).__name__}: {e}") from e
        if not isinstance(f, Finding):
            raise SpecError(f"{it['id']}: detector {name} returned {f!r}, not a Finding")
        out[it["id"]] = f
    return out


def expected_rows(items, found_, fixed=None, groups=None):
    """The rows docs/unmet.md must hold: [dict(figure, section, items, problems)] in section order."""
    fixed = spec.FIXED_ROWS if fixed is None else fixed
    groups = spec.GROUPS if groups is None else groups
    rows, problems = [], []
    for key, (section, text) in fixed.items():
        members = [i for i in items if i.get("row") == key]
        built = [i["id"] for i in members if found_[i["id"]].built]
        todo = [i for i in members if not found_[i["id"]].built]
        if todo and built:
            problems.append(f"row {text!r} stands for items of which some are built ({', '.join(built)}) and some not "
                            f"({', '.join(i['id'] for i in todo)}): give the rest their own row in tech/spec.py")
        if todo:
            rows.append(dict(figure=text, section=section, items=todo))
    for key, label in groups.items():
        todo = [i for i in items if i.get("group") == key and not found_[i["id"]].built]
        if todo:
            rows.append(dict(figure=f"{label}: {', '.join(i['part'] for i in todo)}", section=todo[0]["section"],
                             items=todo))
    order = {s: k for k, s in enumerate(spec.SECTIONS)}
    rows.sort(key=lambda r: order[r["section"]])
    return rows, problems


def compare(unmet_rows, items=None, found_=None, fixed=None, groups=None):
    """Every difference between docs/unmet.md's rows and the items not built (empty: they agree)."""
    items = spec.ITEMS if items is None else items
    want, problems = expected_rows(items, found_, fixed, groups)
    by_fig = {r["figure"]: r for r in want}
    have = [r["figure"] for r in unmet_rows]
    for f in sorted({f for f in have if have.count(f) > 1}):
        problems.append(f"row {f!r} stands twice")
    for r in want:
        if r["figure"] not in have:
            problems.append(f"not built and no row in docs/unmet.md: {r['figure']!r} "
                            f"({', '.join(i['id'] for i in r['items'])})")
    fixed_texts = {t for _, t in (spec.FIXED_ROWS if fixed is None else fixed).values()}
    labels = tuple(f"{lab}: " for lab in (spec.GROUPS if groups is None else groups).values())
    for u in unmet_rows:
        f = u["figure"]
        if f in by_fig:
            continue
        if f in fixed_texts or f.startswith(labels):
            problems.append(f"stale row {f!r}: it names items that are built (or its parts changed)")
        else:
            problems.append(f"row {f!r} names no item of the spec (tech/spec.py)")
    order = {s: k for k, s in enumerate(spec.SECTIONS)}
    secs = [order[by_fig[u["figure"]]["section"]] for u in unmet_rows if u["figure"] in by_fig]
    if secs != sorted(secs):
        problems.append("rows not grouped in section order " + ", ".join(spec.SECTIONS))
    for u in unmet_rows:
        r = by_fig.get(u["figure"])
        if not r:
            continue
        for i in r["items"]:
            seen = found_[i["id"]].seen
            if i.get("quote") and seen not in u["measured"]:
                problems.append(f"row {u['figure']!r}: measured must say {seen!r} ({i['id']}), it says "
                                f"{u['measured']!r}")
        if all(found_[i["id"]].nothing for i in r["items"]) and not u["measured"].startswith("not built"):
            problems.append(f"row {u['figure']!r}: nothing of it exists, so measured must begin 'not built'")
    return problems


def check(unmet_path=None, tree=None):
    """(problems, expected rows, findings) for the tree and its docs/unmet.md."""
    tree = tree or Tree()
    unmet = _load("nt_spec_unmet_reader", tree.path("flow/unmet.py"))
    rows = unmet.rows(unmet_path or tree.path("docs/unmet.md"))
    f = findings(tree=tree)
    want, _ = expected_rows(spec.ITEMS, f)
    return compare(rows, found_=f), want, f


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--root", default=ROOT)
    ap.add_argument("--unmet", default=None)
    ap.add_argument("--items", action="store_true")
    a = ap.parse_args(argv)
    problems, want, f = check(a.unmet, Tree(a.root))
    if a.items:
        for it in spec.ITEMS:
            x = f[it["id"]]
            print(f"{'built' if x.built else 'NOT  '}  {it['id']:<40} {x.seen}")
    built = sum(x.built for x in f.values())
    print(f"spec: {len(f)} items, {built} built, {len(f) - built} not built, in {len(want)} rows of docs/unmet.md")
    for r in want:
        seen = "; ".join(f[i["id"]].seen for i in r["items"] if i.get("quote"))
        print(f"  [{r['section']}] {r['figure']}" + (f"  ({seen})" if seen else ""))
    for p in problems:
        print(f"spec: {p}")
    print(f"spec: {'agrees with docs/unmet.md' if not problems else f'{len(problems)} difference(s)'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
