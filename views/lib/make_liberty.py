"""Liberty writer: build/char/<corner>/<cell>.json (characterization/char.py) -> one .lib per corner.

usage: python3 views/lib/make_liberty.py [--char DIR] [--out DIR] [corner ...]
  -> views/lib/nibbletree_<typ_1p20V_25C|slow_1p08V_125C|fast_1p32V_m40C>.lib
       python3 views/lib/make_liberty.py --cells "CELL ..." [--preflight] [--committed DIR] [--char DIR] [--out DIR]
  (`make lib CELLS=...`): the named cells' groups from --char, every other cell's group as the committed file
  holds it (with its fingerprint comment), in cell-table order; header and templates computed from the cells
  the file then holds, as a full run computes them. Stops, naming the cell, on a name the table does not hold,
  a committed file without an unnamed cell's group or with one not characterized from the current layout
  (area, netlist fingerprint), and a record of a named cell that char.py did not finish; no corner is written
  unless every corner can be.

Units, thresholds and table variables as the kit's sg13g2_stdcell Liberty (1ns, 1pf, 1uA, 1pW,
1V; delay at 50 %, slew 20-80 %, slew_derate 1), so both libraries load side by side. Output is
deterministic: cells in cell-table order, numbers with 5 significant digits, no dates. Compact as a
committed view must be (tech/signoff.py LIB_BYTES_PER_GROUP: no more bytes per timing or internal_power group
than the kit's file of the same corner): number lists joined by "," alone and table rows at column 0; Liberty
reads no whitespace between tokens, and the kit's row indentation and ", " are 17 % of our file.
"""
import argparse
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path[:0] = [os.path.join(ROOT, "characterization"), os.path.join(ROOT, "flow")]
import common as C  # noqa: E402
import boolexpr  # noqa: E402
import spice  # noqa: E402
import char  # noqa: E402

LIBNAME = "nibbletree"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")
MERGE_TOL = char.VAL_TOL     # `when` states whose tables agree this closely share one group (the derivation's tolerance)


def num(x):
    s = f"{x:.5g}"
    return "0" if s in ("-0", "0", "-0.0") else s


def nums(v):
    return ",".join(num(x) for x in v)


def lib_path(outdir, corner):
    return os.path.join(outdir, f"{LIBNAME}_{spice.CORNERS[corner]['libname']}.lib")


def footprint(cell):
    parts = cell.split("_")
    return "_".join(parts[:-1]) if len(parts) > 2 and parts[-1].isdigit() else cell


class W:
    def __init__(self):
        self.lines = []
        self.ind = 0

    def __call__(self, s):
        self.lines.append("  " * self.ind + s)

    def open(self, s):
        self(s + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self("}")

    def row(self, s):
        """A table row: at column 0, whatever the group's depth."""
        self.lines.append(s)

    def table(self, kind, template, rows):
        """A 2-D table on its template's grid: index_1/index_2 are the template's (not repeated per table)."""
        self.open(f"{kind} ({template})")
        self("values ( \\")
        for k, r in enumerate(rows):
            self.row(f'"{nums(r)}"' + (", \\" if k < len(rows) - 1 else " \\"))
        self(");")
        self.close()


def templates_of(cells):
    """{loads tuple: (slews, suffix)}: one template per load range, named after the drive (x1, x2 ..)
    so a cell's text does not depend on the other cells."""
    seen = {}
    for d in cells:
        if d["arcs"]:
            key = tuple(d["loads"])
            sfx = f"x{max(1, int(d.get('drive') or 1))}"
            if key in seen and seen[key][0] != d["slews"]:
                raise ValueError(f"{d['cell']}: slews differ from other cells with loads {key}")
            if any(v[1] == sfx and k != key for k, v in seen.items()):
                raise ValueError(f"{d['cell']}: drive {sfx} with other loads than another cell of that drive")
            seen[key] = (d["slews"], sfx)
    return dict(sorted(seen.items(), key=lambda kv: int(kv[1][1][1:])))


def emax(tabs):
    return [[max(t[i][j] for t in tabs) for j in range(len(tabs[0][0]))] for i in range(len(tabs[0]))]


def emean(tabs):
    return [[sum(t[i][j] for t in tabs) / len(tabs) for j in range(len(tabs[0][0]))] for i in range(len(tabs[0]))]


def split_power(d, a):
    """The internal energy tables of arc `a` as its output's share. Characterization gives, per input slew
    and load of this output (the other outputs at their minimum load), the cell's energy per input edge
    (VDD energy, leakage and every rising output's load charge taken off). Shared part: the energy at the
    smallest load, split equally among the outputs that toggle with that edge; own part: what this
    output's load adds over the smallest load (E(slew, load) - E(slew, smallest load)). A timer that adds
    the internal power of every toggling output, each at its own load (OpenSTA does), so counts the
    event once, and a load on one output is counted once even where it changes the cell's own energy
    (a pass-gate output: its load is charged through the input, not from VDD)."""
    n = len(spice.toggling_outputs(d, a["input"], a["side"]))
    return {k: [[r[0] / n + (x - r[0]) for x in r] for r in a["tables"][k]] for k in POWER}


def tables_agree(a, b, keys, tol=None):
    """Every number of the tables `keys` of two arcs within tol of the larger (same_number)."""
    tol = MERGE_TOL if tol is None else tol
    return all(same_number(x, y, tol) for k in keys for ra, rb in zip(a["tables"][k], b["tables"][k])
               for x, y in zip(ra, rb))


def merge_states(arcs, keys, same_sense=True):
    """The `when` states of one input/output pair in groups whose tables `keys` agree pairwise within
    MERGE_TOL (complete linkage, greedy in state order: deterministic); states of other senses never
    share a timing group. A group is written once, its `when` the OR of its states."""
    groups = []
    for a in arcs:
        for g in groups:
            if (not same_sense or g[0]["sense"] == a["sense"]) and all(tables_agree(m, a, keys) for m in g):
                g.append(a)
                break
        else:
            groups.append([a])
    return groups


def write_cell(w, d, tmpl):
    name, kind = d["cell"], d["kind"]
    if d.get("netlist"):
        nd = sum(1 for a in d["arcs"] if a.get("derived"))
        n = d["netlist"]
        w(f"/* {name}: extracted netlist structure sha1 {n['structure']}, sum C {n['c_fF']:g} fF, "
          f"sum R {n['r_ohm']:g} ohm; {len(d['arcs'])} arcs"
          + (f", {nd} derived from a reference arc (sub-grid + validation)" if nd else "") + " */")
    w.open(f"cell ({name})")
    w(f"area : {num(d['area'])};")
    w(f'cell_footprint : "{footprint(name)}";')
    leak = d["leakage"]
    if kind in ("tap", "fill"):
        w("cell_leakage_power : 0;")
        w("dont_touch : true;")
        w("dont_use : true;")
        if kind == "fill":
            w("is_filler_cell : true;")
        w.close()
        return
    w(f"cell_leakage_power : {num(sum(x['power'] for x in leak) / len(leak))};")
    if d["inputs"]:
        for x in leak:
            st = dict(x["state"])
            full = dict(st)
            for o in d["outputs"]:
                full[o] = boolexpr.evaluate(d["function"][o], st)
            w.open("leakage_power ()")
            w(f"value : {num(x['power'])};")
            w(f'when : "{boolexpr.when_expr(full)}";')
            w.close()
    sfx = tmpl[tuple(d["loads"])][1] if d["arcs"] else None
    dt, pt = f"nt_delay_{sfx}", f"nt_power_{sfx}"
    for o in d["outputs"]:
        w.open(f"pin ({o})")
        w('direction : "output";')
        w(f'function : "{boolexpr.to_liberty(boolexpr.parse(d["function"][o]))}";')
        if kind == "tie":
            w.close()
            continue
        w(f"max_capacitance : {num(d['loads'][-1])};")
        w(f"max_transition : {num(d['slews'][-1])};")
        for i in d["inputs"]:
            arcs = [a for a in d["arcs"] if a["input"] == i and a["output"] == o]
            if not arcs:
                continue
            groups = []
            if len(arcs) == 1:
                groups.append((arcs[0]["sense"], None, arcs[0]["tables"]))
            else:
                for cl in merge_states(arcs, TABLES):
                    groups.append((cl[0]["sense"], [a["side"] for a in cl],
                                   {k: emax([a["tables"][k] for a in cl]) for k in TABLES}))
                senses = {a["sense"] for a in arcs}
                groups.append((senses.pop() if len(senses) == 1 else "non_unate", None,
                               {k: emax([a["tables"][k] for a in arcs]) for k in TABLES}))
            for sense, side, tabs in groups:
                w.open("timing ()")
                w(f'related_pin : "{i}";')
                if side:
                    w(f'sdf_cond : "{boolexpr.sdf_of(side)}";')
                w(f"timing_sense : {sense};")
                w("timing_type : combinational;")
                if side:
                    w(f'when : "{boolexpr.when_of(side)}";')
                for k in TABLES:
                    w.table(k, dt, tabs[k])
                w.close()
            parcs = [dict(a, tables=split_power(d, a)) for a in arcs]
            if len(arcs) == 1:
                pgroups = [(None, parcs[0]["tables"])]
            else:
                pgroups = [([a["side"] for a in cl], {k: emean([a["tables"][k] for a in cl]) for k in POWER})
                           for cl in merge_states(parcs, POWER, same_sense=False)]
                pgroups.append((None, {k: emean([a["tables"][k] for a in parcs]) for k in POWER}))
            for side, tabs in pgroups:
                w.open("internal_power ()")
                w(f'related_pin : "{i}";')
                if side:
                    w(f'when : "{boolexpr.when_of(side)}";')
                for k in POWER:
                    w.table(k, pt, tabs[k])
                w.close()
        w.close()
    for i in d["inputs"]:
        arcs_i = [a for a in d["arcs"] if a["input"] == i]
        cr = [c for a in arcs_i for c in a["in_rise_cap"]]
        cf = [c for a in arcs_i for c in a["in_fall_cap"]]
        w.open(f"pin ({i})")
        w('direction : "input";')
        if cr and cf:
            # mean over the states (arcs) of each state's mean over its slews: a reference state holds 7
            # slews, a derived one its sub-grid's 3, and every state weighs the same
            r, f = (sum(sum(a[k]) / len(a[k]) for a in arcs_i) / len(arcs_i) for k in ("in_rise_cap", "in_fall_cap"))
            w(f"capacitance : {num((r + f) / 2)};")
            w(f"rise_capacitance : {num(r)};")
            w(f"rise_capacitance_range ({num(min(cr))}, {num(max(cr))});")
            w(f"fall_capacitance : {num(f)};")
            w(f"fall_capacitance_range ({num(min(cf))}, {num(max(cf))});")
        w(f"max_transition : {num(d['slews'][-1])};")
        w.close()
    w.close()


def cell_text(d):
    """The Liberty text of one cell group as write_lib writes it (independent of the other cells)."""
    w = W()
    w.ind = 1
    write_cell(w, d, templates_of([d]))
    return "\n".join(w.lines) + "\n"


def header_lines(corner, tmpl, method, max_transition):
    """The file's lines up to its first cell group: comment, library attributes, operating conditions and
    the table templates `tmpl` (templates_of); `method` the characterization sha1, `max_transition` the
    largest last slew of a cell with arcs."""
    cv = spice.CORNERS[corner]
    name = f"{LIBNAME}_{cv['libname']}"
    w = W()
    w("/*")
    w(f" {name}: nibbletree standard cells (IHP SG13G2, 5.04 um row), corner {corner}.")
    w(" Characterized by characterization/char.py with our own ngspice runs on the Magic R+C extracted")
    w(" netlists (ALONE_<cell>: the cell between two taps), kit models cornerMOSlv.lib "
      f"{cv['lib']}, {cv['vdd']:.2f} V, {cv['temp']} C.")
    w(" Input ramps linear (20-80 % slew = index_1); delays 50 %/50 %; transitions 20-80 %.")
    w(" Internal energy of an input edge: the cell's energy from VDD over the edge, leakage taken off and")
    w(" the load charge C_load*V_end*VDD of every rising output. Split among the outputs that toggle with that")
    w(" edge: the energy with every output at its smallest load EQUALLY, plus to each output what its own load")
    w(" adds (E(slew, load) - E(slew, smallest load)); summed over the toggling outputs, each at its own load")
    w(" (as OpenSTA adds them), it is the cell's energy once.")
    w(" Input capacitance: charge into the pin over the full input edge / VDD (Miller charge of the switching")
    w(" output included), smallest table load, mean over every sensitizing state and grid slew (rise and fall")
    w(" apart, *_range = min/max). sg13g2_stdcell's values are reproduced (0.87-1.06x) by the charge from the")
    w(" input's 20 % to 50 % crossing / 0.3 VDD at 1 fF; on the kit's own cells our method reads 1.00-1.31x its")
    w(" values (per cell: docs/conventions.md, make conventions).")
    w(" Leakage: VDD supply power per input state (mean over 0.9-1 ms of a 1 ms transient from 0); gate leakage")
    w(" drawn through the input pins is not counted. The kit counts every source: on its cells ours reads")
    w(" 0.65-0.91x (typ), 0.98-0.99x (slow) of its values.")
    w(" Input edge: a linear ramp; the kit's tables use a predriver-shaped edge of the same 20-80 % slew (on its")
    w(" inv_1 our ramp reads its delays within 1.3 % at the fastest slew, up to 12 % off at slower ones).")
    w(" Every sensitizing state of an input gets a `when` arc (plus a default arc: timing the worst of them,")
    w(f" power their mean); states whose tables agree within {MERGE_TOL:.0%} (every number) share one `when` group,")
    w(" the OR of the states (timing: the max of their tables, power: the mean).")
    w(" Pairs with more than 2 such states: per sense one full-grid reference state; the other states")
    w(" are simulated on a 3x2 sub-grid + 2 validation points, tables = reference + interpolated")
    w(" difference (full grid when the validation misses by more than 5 %).")
    w(f" Characterization method sha1 {method} (characterization/char.py, spice.py, boolexpr.py).")
    w(" Generated by views/lib/make_liberty.py - do not edit.")
    w("*/")
    w.open(f"library ({name})")
    for line in [
            'comment : "nibbletree, ngspice on Magic R+C extracted netlists";',
            "delay_model : table_lookup;",
            "capacitive_load_unit (1,pf);", 'current_unit : "1uA";', 'leakage_power_unit : "1pW";',
            'pulling_resistance_unit : "1kohm";', 'time_unit : "1ns";', 'voltage_unit : "1V";',
            "default_cell_leakage_power : 0;", "default_fanout_load : 1;",
            "default_inout_pin_cap : 0.006;", "default_input_pin_cap : 0.006;",
            "default_leakage_power_density : 0;", "default_output_pin_cap : 0;",
            f"default_max_transition : {num(max_transition)};",
            "in_place_swap_mode : match_footprint;",
            "input_threshold_pct_fall : 50;", "input_threshold_pct_rise : 50;",
            "nom_process : 1;", f"nom_temperature : {cv['temp']};", f"nom_voltage : {cv['vdd']};",
            "output_threshold_pct_fall : 50;", "output_threshold_pct_rise : 50;",
            "slew_derate_from_library : 1;",
            "slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_rise : 20;",
            "slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_rise : 80;"]:
        w(line)
    w.open(f"operating_conditions ({name})")
    w("process : 1;")
    w(f"temperature : {cv['temp']};")
    w(f"voltage : {cv['vdd']};")
    w.close()
    w(f"default_operating_conditions : {name};")
    for loads, (slews, sfx) in tmpl.items():
        w.open(f"lu_table_template (nt_delay_{sfx})")
        w("variable_1 : input_net_transition;")
        w("variable_2 : total_output_net_capacitance;")
        w(f'index_1 ("{nums(slews)}");')
        w(f'index_2 ("{nums(loads)}");')
        w.close()
        w.open(f"power_lut_template (nt_power_{sfx})")
        w("variable_1 : input_transition_time;")
        w("variable_2 : total_output_net_capacitance;")
        w(f'index_1 ("{nums(slews)}");')
        w(f'index_2 ("{nums(loads)}");')
        w.close()
    return w


def max_transition(cells):
    """default_max_transition: the largest last slew of a cell with arcs."""
    return max(d["slews"][-1] for d in cells if d["arcs"])


def write_lib(corner, cells, path):
    tmpl = templates_of(cells)
    w = header_lines(corner, tmpl, cells[0]["method"], max_transition(cells))
    for d in cells:
        write_cell(w, d, tmpl)
    w.close()
    text = "\n".join(w.lines) + "\n"
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    return text


def load_cells(chardir, corner, names=None):
    import celltable
    out = []
    for r in ([celltable.get(n) for n in names] if names else celltable.CELLS):
        p = os.path.join(chardir, corner, r["name"] + ".json")
        if not os.path.exists(p):
            raise FileNotFoundError(f"no characterization of {r['name']} at {corner}: {p} (run characterization/char.py)")
        with open(p) as f:
            out.append(json.load(f))
    return out


# --- comparison with the committed files ------------------------------------------------------------
REGEN_TOL = 2e-3     # relative; Magic's extracted values vary in the 5th digit from run to run
REGEN_ABS = 1e-6     # absolute floor, for values near 0
_NUM = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?:e[-+]?\d+)?(?![\w.])")   # standalone numbers (not in a sha)


def same_number(x, y, rel=REGEN_TOL, absolute=REGEN_ABS):
    """The one judge of a regenerated number: |x - y| within rel of the larger magnitude, or within
    absolute (values near 0); compared to 9 digits (12 for the floor) so that a difference exactly at
    the limit is not decided by float rounding."""
    d = abs(x - y)
    return round(d, 12) <= absolute or round(d / max(abs(x), abs(y)), 9) <= rel


def same_numbers(a, b, rel=REGEN_TOL, absolute=REGEN_ABS):
    """None when a and b are equal but for standalone numbers within rel (or absolute, for values near
    0: same_number); else the first difference."""
    ta, tb = _NUM.split(a), _NUM.split(b)
    na, nb = _NUM.findall(a), _NUM.findall(b)
    if ta != tb or len(na) != len(nb):
        k = next((k for k, (x, y) in enumerate(zip(ta, tb)) if x != y), min(len(ta), len(tb)))
        return f"text differs: {ta[k][:60]!r} / {tb[k][:60]!r}" if k < min(len(ta), len(tb)) else "text differs"
    for x, y in zip(na, nb):
        if not same_number(float(x), float(y), rel, absolute):
            return f"{x} != {y}"
    return None


def cell_group(text, cell):
    """The text of one cell group (with its fingerprint comment) of a Liberty file, or None."""
    m = re.search(rf"^  /\* {cell}: .*?^  }}\n|^  cell \({cell}\) {{\n.*?^  }}\n", text, re.M | re.S)
    return m.group(0) if m else None


def check(corner, new_path, old_path, names):
    """[(cell or 'header', reason)]: where the regenerated file differs from the committed one."""
    with open(new_path) as f:
        new = f.read()
    with open(old_path) as f:
        old = f.read()
    bad = []
    for c in names:
        a, b = cell_group(new, c), cell_group(old, c)
        why = "missing" if a is None or b is None else same_numbers(a, b)
        print(f"lib-check {corner:5s} {c:16s} {'equal' if why is None else 'DIFFERS: ' + why}", flush=True)
        if why:
            bad.append((c, why))
    head_new, head_old = new.split("\n  /* ")[0].split("\n  cell (")[0], old.split("\n  /* ")[0].split("\n  cell (")[0]
    why = same_numbers(head_new, head_old)
    if why:
        bad.append(("header", why))
    return bad


# --- some cells re-characterized: their groups spliced into the committed file -----------------------
class SpliceError(Exception):
    """A partial regeneration that cannot be done without a full one (or without naming more cells)."""


_CELL_OPEN = re.compile(r"^  cell \((\S+)\) \{\n", re.M)
_TMPL_DEF = re.compile(r"^  (?:lu_table_template|power_lut_template) \((\w+)\) \{\n((?:    .*\n)*?)  \}\n", re.M)
_TMPL_USE = re.compile(r"^\s*(?:" + "|".join(TABLES + POWER) + r") \((\w+)\) \{$", re.M)
_INDEX = re.compile(r'^\s*index_([12]) \("([^"]*)"\);$', re.M)
_METHOD = re.compile(r"^ Characterization method sha1 ([0-9a-f]+) ", re.M)
_AREA = re.compile(r"^    area : (\S+);$", re.M)


def parse_names(spec):
    """Cell names from a CELLS string (blanks or commas between names); each a cell of the table, once."""
    import celltable
    names = [n for n in re.split(r"[\s,]+", spec or "") if n]
    if not names:
        raise SpliceError("no cell named (CELLS is empty)")
    _table_cells_once(names, "not in the cell table: {} (cells: " + ", ".join(celltable.BY_NAME) + ")",
                      "named more than once: {}")
    return names


def _table_cells_once(names, unknown, twice):
    """SpliceError (message `unknown` or `twice` with the names in its {}) when a name is not a cell of the
    table or stands more than once."""
    import celltable
    for bad, msg in (([n for n in names if n not in celltable.BY_NAME], unknown),
                     (sorted({n for n in names if names.count(n) > 1}), twice)):
        if bad:
            raise SpliceError(msg.replace("{}", ", ".join(bad), 1))


def committed_parts(text, path):
    """(groups {cell: text with its fingerprint comment}, templates {name: (slews, loads)}, method sha1)
    of a committed Liberty text. Every cell group must be a cell of the table, once, and the text outside
    the groups the header and the closing brace alone."""
    found = _CELL_OPEN.findall(text)
    _table_cells_once(found, f"{path}: holds cells the table does not: {{}} (a full `make lib`)",
                      f"{path}: more than one group of {{}}")
    groups = {c: cell_group(text, c) for c in found}
    first = min((text.index(g) for g in groups.values()), default=len(text))
    rest = text
    for g in groups.values():
        rest = rest.replace(g, "", 1)
    if rest != text[:first] + "}\n":
        raise SpliceError(f"{path}: text outside the header and the cell groups (not as make_liberty.py writes it)")
    head = text[:first]
    m = _METHOD.search(head)
    if not m:
        raise SpliceError(f"{path}: no characterization method sha1 in the header")
    tmpl = {}
    for name, body in _TMPL_DEF.findall(head):
        idx = dict(_INDEX.findall(body))
        if set(idx) != {"1", "2"}:
            raise SpliceError(f"{path}: template {name} without index_1 and index_2")
        tmpl[name] = tuple([float(x) for x in idx[k].split(",")] for k in ("1", "2"))
    return groups, tmpl, m.group(1)


def kept_record(name, group, tmpl, method, path):
    """What the header needs of a kept group (templates_of, max_transition): its template's slews and
    loads from the committed file, its drive from the template's name."""
    used = sorted(set(_TMPL_USE.findall(group)))
    if not used:
        return dict(cell=name, arcs=[], method=method)
    sfx = {u.rsplit("_", 1)[1] for u in used}
    if len(sfx) != 1 or not set(used) <= {f"nt_delay_{x}" for x in sfx} | {f"nt_power_{x}" for x in sfx} \
            or not re.fullmatch(r"x\d+", next(iter(sfx))):
        raise SpliceError(f"{path}: {name} uses templates {', '.join(used)} (not one nt_delay_xN / nt_power_xN)")
    sfx = sfx.pop()
    missing = [u for u in used if u not in tmpl]
    if missing:
        raise SpliceError(f"{path}: {name} uses {', '.join(missing)}, which the file does not define")
    if len({tuple(map(tuple, tmpl[u])) for u in used}) != 1:
        raise SpliceError(f"{path}: nt_delay_{sfx} and nt_power_{sfx} have other indices ({name})")
    slews, lds = tmpl[used[0]]
    return dict(cell=name, arcs=[None], slews=slews, loads=lds, drive=int(sfx[1:]), method=method)


def _netlist_differs(cell, recorded, build):
    """None when a recorded netlist fingerprint matches the current extraction's (structure exactly, R and C
    sums within spice.FINGERPRINT_TOL: libchecks.fingerprint_mismatch); else why not."""
    import libchecks
    net = os.path.join(build, "pex", cell, cell + "_pex.spice")
    C.need_file(net, f"extracted netlist of {cell} (make pex)")
    why = libchecks.fingerprint_mismatch(recorded, spice.netlist_fingerprint(net))
    return f"netlist {why}" if why else None


def stale_group(name, group, kind, build, area):
    """None when a kept group was characterized from the current layout: its area equals the GDS's
    (`area`, printed as the file prints it) and its fingerprint (core and tie cells) the current
    extraction's; else why not."""
    import libchecks
    m = _AREA.search(group)
    if not m or m.group(1) != num(area):
        return f"area {m.group(1) if m else 'missing'} in the file, {num(area)} in the GDS"
    if kind in ("core", "tie"):
        return _netlist_differs(name, libchecks.recorded_fingerprints(group).get(name), build)
    return None


def unfinished(d, row, build, area):
    """None when a characterization record of `row` is whole and of the current code, layout and netlist;
    else why not."""
    if d.get("method") != char.method_sha():
        return f"method sha1 {d.get('method')}, the code's is {char.method_sha()}"
    if num(d.get("area", -1)) != num(area):
        return f"area {num(d.get('area', -1))}, the GDS's is {num(area)}"
    if row["kind"] in ("tap", "fill"):
        return None
    want = [a["key"] for a in char.plan_arcs(row)]
    got = [a.get("key") for a in d.get("arcs", [])]
    if got != want:
        return f"arcs {got} instead of {want}"
    for a in d["arcs"]:
        if set(a.get("tables", {})) != set(char.QUANT) or not a.get("in_rise_cap") or not a.get("in_fall_cap"):
            return f"arc {a['key']} without its tables"
    if not d.get("leakage"):
        return "no leakage"
    return _netlist_differs(d["cell"], d.get("netlist"), build)


def gds_areas(build, names):
    """{cell: area} of the library GDS (what char.py records)."""
    gds = os.path.join(build, "gds", "nibbletree.gds")
    C.need_file(gds, "library GDS (make gds)")
    try:
        return {n: char.cell_area(gds, n)[0] for n in names}
    except ValueError as e:
        raise SpliceError(str(e)) from None


def splice_plan(corner, names, committed_path, build):
    """(kept groups {cell: text}, kept records, committed templates, method): the committed file of a
    corner checked for a splice of `names` before any simulation. Stops (SpliceError) when a cell the
    names leave out has no group, or a group not characterized from the current layout and netlist, or
    the file's method sha1 is not the current code's."""
    import celltable
    C.need_file(committed_path, f"committed {corner} Liberty")
    with open(committed_path) as f:
        text = f.read()
    groups, tmpl, method = committed_parts(text, os.path.relpath(committed_path, ROOT))
    if method != char.method_sha():
        raise SpliceError(f"{committed_path}: characterization method sha1 {method}, the code's is "
                          f"{char.method_sha()}: every cell must be re-characterized (a full `make lib`)")
    rows = [r for r in celltable.CELLS if r["name"] not in names]
    missing = [r["name"] for r in rows if r["name"] not in groups]
    if missing:
        raise SpliceError(f"{committed_path}: no group of {', '.join(missing)} (name it, or a full `make lib`)")
    areas = gds_areas(build, [r["name"] for r in rows])
    stale = [(r["name"], stale_group(r["name"], groups[r["name"]], r["kind"], build, areas[r["name"]])) for r in rows]
    stale = [f"{n}: {why}" for n, why in stale if why]
    if stale:
        raise SpliceError(f"{committed_path}: groups not characterized from the current layout (name them, or a "
                          "full `make lib`):\n  " + "\n  ".join(stale))
    kept = {r["name"]: groups[r["name"]] for r in rows}
    recs = {n: kept_record(n, g, tmpl, method, committed_path) for n, g in kept.items()}
    return kept, recs, tmpl, method


def splice_lib(corner, names, chardir, committed_path, build=None):
    """(text, note): the corner's Liberty with the groups of `names` from their characterization records in
    chardir and every other cell's group as the committed file holds it, in cell-table order; header and
    templates computed from the cells the file then holds, as write_lib computes them."""
    import celltable
    build = build or C.BUILD
    kept, recs, old_tmpl, method = splice_plan(corner, names, committed_path, build)
    areas = gds_areas(build, names)
    texts = {}
    for n in names:
        p = os.path.join(chardir, corner, n + ".json")
        if not os.path.exists(p):
            raise SpliceError(f"{n}: no characterization at {corner} ({p}): char.py did not finish")
        with open(p) as f:
            d = json.load(f)
        why = unfinished(d, celltable.get(n), build, areas[n])
        if why:
            raise SpliceError(f"{n}: the characterization at {corner} ({p}) is not of the current cell: {why}")
        texts[n] = cell_text(d)
        recs[n] = dict(cell=n, arcs=d["arcs"], method=d["method"], drive=d.get("drive"),
                       slews=[float(num(x)) for x in d["slews"]], loads=[float(num(x)) for x in d["loads"]])
    cells = [recs[r["name"]] for r in celltable.CELLS]
    try:
        tmpl = templates_of(cells)
    except ValueError as e:
        raise SpliceError(f"{corner}: templates: {e}") from None
    w = header_lines(corner, tmpl, method, max_transition(cells))
    body = "".join(texts.get(r["name"]) or kept[r["name"]] for r in celltable.CELLS)
    new_names = {f"nt_{k}_{sfx}" for _, sfx in tmpl.values() for k in ("delay", "power")}
    added, left = sorted(new_names - set(old_tmpl)), sorted(set(old_tmpl) - new_names)
    note = (f"{len(names)} re-characterized, {len(kept)} kept" + (f"; templates added {', '.join(added)}" if added else "")
            + (f"; templates left {', '.join(left)}" if left else ""))
    return "\n".join(w.lines) + "\n" + body + "}\n", note


def splice_main(a):
    """--cells: the named cells' groups from their new characterization, every other group from the committed
    file (--committed); all corners checked before any is written. --preflight: the committed files only."""
    import celltable
    try:
        names = parse_names(a.cells)
        if a.preflight:
            for corner in a.corners:
                kept = splice_plan(corner, names, lib_path(a.committed, corner), C.BUILD)[0]
                print(f"lib   {corner:5s} {len(kept)} groups kept from {os.path.relpath(lib_path(a.committed, corner), ROOT)}"
                      f", {len(names)} to re-characterize: {' '.join(names)}")
            return 0
        out = {c: splice_lib(c, names, a.char, lib_path(a.committed, c)) for c in a.corners}
    except (SpliceError, C.ToolMissing) as e:
        print(f"lib: STOP {e}", file=sys.stderr)
        return 1
    for corner, (text, note) in out.items():
        p = lib_path(a.out, corner)
        os.makedirs(os.path.dirname(os.path.abspath(p)), exist_ok=True)
        with open(p, "w") as f:
            f.write(text)
        print(f"lib   {corner:5s} {len(celltable.CELLS)} cells ({note}) -> {os.path.relpath(p, ROOT)}")
    return 0


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--char", default=os.path.join(C.BUILD, "char"))
    ap.add_argument("--out", default=HERE)
    ap.add_argument("--check", action="store_true",
                    help=f"compare each --out file with the committed one (numbers within {REGEN_TOL:g})")
    ap.add_argument("--cells", help="only these cells (blanks or commas between names) from --char; every other "
                    "cell's group as the --committed file holds it")
    ap.add_argument("--committed", default=HERE, help="folder of the committed Liberty files (with --cells)")
    ap.add_argument("--preflight", action="store_true",
                    help="with --cells: check the names and the committed files only (before characterizing)")
    ap.add_argument("corners", nargs="*", default=list(spice.CORNERS))
    a = ap.parse_args(argv[1:])
    unknown = [c for c in a.corners if c not in spice.CORNERS]
    if unknown:
        sys.exit(f"unknown corner {', '.join(unknown)}; known: {', '.join(spice.CORNERS)}")
    if a.cells is not None:
        if a.check:
            sys.exit("--cells and --check do not go together (lib-check is the full re-characterization)")
        return splice_main(a)
    if a.preflight:
        sys.exit("--preflight needs --cells")
    if a.check and os.path.abspath(a.out) == HERE:
        sys.exit("--check needs an --out folder other than views/lib")
    bad = []
    for corner in a.corners:
        cells = load_cells(a.char, corner)
        p = lib_path(a.out, corner)
        write_lib(corner, cells, p)
        print(f"lib   {corner:5s} {len(cells)} cells -> {os.path.relpath(p, ROOT)}")
        if a.check:
            bad += [(corner,) + b for b in check(corner, p, lib_path(HERE, corner), [d["cell"] for d in cells])]
    if a.check:
        for b in bad:
            print(f"lib-check: {b[0]} {b[1]}: {b[2]}")
        print(f"lib-check: committed Liberty {'equals' if not bad else 'DIFFERS from'} the re-characterization")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
