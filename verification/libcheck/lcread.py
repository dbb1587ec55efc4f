"""libcheck's own reading of a Liberty file, written for this check alone (nothing from characterization/).

read(path) -> Lib: the groups and attributes as a library user sees them, the header quantities the decks
are built from (thresholds, units, nominal voltage and temperature, the model section named in the
header comment), table interpolation, and a Boolean-expression evaluator for `function` and `when`
strings (! ' & * space | + ^ parentheses, constants 0 1; precedence: inversion, ^, &, | as Liberty).
"""
import itertools
import re

# ---- tokens and groups ----------------------------------------------------------------------------------
_LEX = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\[ \t]*\r?\n|[{}();:,]|[^\s{}();:,"\\]+|\s+', re.S)


def _lex(text):
    out, pos = [], 0
    while pos < len(text):
        m = _LEX.match(text, pos)
        if not m:
            raise ValueError(f"Liberty: unreadable text at {text[pos:pos + 40]!r}")
        s = m.group(0)
        pos = m.end()
        if s.startswith("/*") or s.startswith("\\") or s.isspace():
            continue
        out.append(s)
    return out


class Node:
    """A Liberty group: kind (cell, pin, timing ...), args (its names), simple attributes (name -> text,
    quotes removed), complex attributes (name -> list of argument strings), children."""

    def __init__(self, kind, args):
        self.kind, self.args, self.simple, self.complex, self.children = kind, args, {}, {}, []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def kids(self, kind):
        return [c for c in self.children if c.kind == kind]

    def kid(self, kind):
        k = self.kids(kind)
        return k[0] if k else None

    def get(self, attr, default=None):
        return self.simple.get(attr, default)

    def __repr__(self):
        return f"<{self.kind} {' '.join(self.args)}>"


def _unq(s):
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def parse(text):
    """The top group of a Liberty text (comments and line continuations dropped)."""
    toks, i = _lex(text), 0

    def statement(parent):
        nonlocal i
        name = toks[i]
        i += 1
        if toks[i] == ":":                       # simple attribute  name : value ;
            j = i + 1
            while toks[j] != ";" and toks[j] != "}" and toks[j] not in ("\n",):
                j += 1
            parent.simple[name] = " ".join(_unq(t) for t in toks[i + 1:j])
            i = j + 1 if toks[j] == ";" else j
            return
        if toks[i] != "(":
            raise ValueError(f"Liberty: expected ':' or '(' after {name!r}, got {toks[i]!r}")
        j, args = i + 1, []
        while toks[j] != ")":
            if toks[j] != ",":
                args.append(_unq(toks[j]))
            j += 1
        i = j + 1
        if i < len(toks) and toks[i] == "{":      # group
            g = Node(name, args)
            parent.children.append(g)
            i += 1
            while toks[i] != "}":
                statement(g)
            i += 1
        else:                                    # complex attribute  name (a, b) ;
            parent.complex.setdefault(name, []).append(args)
            if i < len(toks) and toks[i] == ";":
                i += 1

    top = Node("", [])
    while i < len(toks):
        statement(top)
    if len(top.children) != 1 or top.children[0].kind != "library":
        raise ValueError("Liberty: the file must hold exactly one library group")
    return top.children[0]


def numbers(s):
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


# ---- Boolean expressions --------------------------------------------------------------------------------
_ETOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\].]*)|([01])|(.))")


def _etokens(s):
    out, pos = [], 0
    s = s.strip()
    while pos < len(s):
        m = _ETOK.match(s, pos)
        pos = m.end()
        name, const, op = m.groups()
        if name:
            out.append(("v", name))
        elif const:
            out.append(("c", int(const)))
        elif op:
            if op not in "!'&*|+^()":
                raise ValueError(f"expression {s!r}: unknown operator {op!r}")
            out.append(("o", op))
    return out


class Expr:
    """A parsed Liberty Boolean expression; e(values) -> 0/1, .names the pins it reads."""

    def __init__(self, text):
        self.text = text
        self.toks, self.i = _etokens(text), 0
        self.tree = self._or()
        if self.i != len(self.toks):
            raise ValueError(f"expression {text!r}: unexpected {self.toks[self.i][1]!r}")
        del self.toks
        self.names = sorted(set(_names(self.tree)))

    def _peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def _or(self):
        t = [self._and()]
        while self._peek() in (("o", "|"), ("o", "+")):
            self.i += 1
            t.append(self._and())
        return t[0] if len(t) == 1 else ("|", t)

    def _and(self):
        t = [self._xor()]
        while True:
            k, v = self._peek()
            if (k, v) in (("o", "&"), ("o", "*")):
                self.i += 1
            elif not (k in ("v", "c") or (k, v) in (("o", "!"), ("o", "("))):   # juxtaposition is AND
                break
            t.append(self._xor())
        return t[0] if len(t) == 1 else ("&", t)

    def _xor(self):
        t = [self._unary()]
        while self._peek() == ("o", "^"):
            self.i += 1
            t.append(self._unary())
        return t[0] if len(t) == 1 else ("^", t)

    def _unary(self):
        if self._peek() == ("o", "!"):
            self.i += 1
            return ("!", [self._unary()])
        k, v = self._peek()
        if k is None:
            raise ValueError(f"expression {self.text!r}: ends early")
        self.i += 1
        if k == "v":
            a = ("v", v)
        elif k == "c":
            a = ("c", v)
        elif v == "(":
            a = self._or()
            if self._peek() != ("o", ")"):
                raise ValueError(f"expression {self.text!r}: missing ')'")
            self.i += 1
        else:
            raise ValueError(f"expression {self.text!r}: unexpected {v!r}")
        while self._peek() == ("o", "'"):
            self.i += 1
            a = ("!", [a])
        return a

    def __call__(self, values):
        return _ev(self.tree, values)


def _names(t):
    if t[0] == "v":
        yield t[1]
    elif t[0] != "c":
        for s in t[1]:
            yield from _names(s)


def _ev(t, val):
    op, a = t
    if op == "v":
        if a not in val:
            raise KeyError(f"pin {a!r} has no value")
        return 1 if val[a] else 0
    if op == "c":
        return a
    if op == "!":
        return 1 - _ev(a[0], val)
    r = [_ev(s, val) for s in a]
    if op == "&":
        return int(all(r))
    if op == "|":
        return int(any(r))
    return sum(r) % 2                            # ^


# ---- the library as a user reads it ---------------------------------------------------------------------
def _unit(text, units):
    """'1ns' -> 1e-9 (units: suffix -> scale of the base unit)."""
    m = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", text)
    if not m or m.group(2).lower() not in units:
        raise ValueError(f"unit {text!r} not understood")
    return float(m.group(1)) * units[m.group(2).lower()]


_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _units_of(base):
    return {p + base: s for p, s in _PREFIX.items()}


class Table:
    """One lookup table: index_1 (input slew), index_2 (load), values[i][j]; bilinear interpolation
    (linear extrapolation outside the grid, as a timer does)."""

    def __init__(self, node, templates):
        tmpl = templates.get(node.name, None)
        i1 = node.complex.get("index_1") or (tmpl.complex.get("index_1") if tmpl else None)
        i2 = node.complex.get("index_2") or (tmpl.complex.get("index_2") if tmpl else None)
        if tmpl is not None and tmpl.get("variable_1") not in ("input_net_transition", "input_transition_time"):
            raise ValueError(f"template {node.name}: variable_1 {tmpl.get('variable_1')} is not the input slew")
        self.i1 = numbers(i1[0][0])
        self.i2 = numbers(i2[0][0]) if i2 else [0.0]
        rows = node.complex["values"][0]
        self.v = [numbers(r) for r in rows]
        if len(self.v) != len(self.i1) or any(len(r) != len(self.i2) for r in self.v):
            raise ValueError(f"table {node.kind}: {len(self.v)} rows for {len(self.i1)} x {len(self.i2)} indices")

    @staticmethod
    def _seg(idx, x):
        k = 0
        while k < len(idx) - 2 and x > idx[k + 1]:
            k += 1
        return k, (x - idx[k]) / (idx[k + 1] - idx[k])

    def __call__(self, slew, load):
        i, fi = self._seg(self.i1, slew)
        if len(self.i2) == 1:
            return self.v[i][0] + fi * (self.v[i + 1][0] - self.v[i][0])
        j, fj = self._seg(self.i2, load)
        v = self.v
        return ((1 - fi) * (1 - fj) * v[i][j] + fi * (1 - fj) * v[i + 1][j] +
                (1 - fi) * fj * v[i][j + 1] + fi * fj * v[i + 1][j + 1])


class Lib:
    """The parsed library: header quantities (SI units), cells, pins, functions, timing and power groups."""

    def __init__(self, text, path="<text>"):
        self.path, self.text = path, text
        self.root = parse(text)
        r = self.root
        self.name = r.name
        start = re.search(r"^\s*library\s*\(", text, re.M)
        m = re.search(r"cornerMOSlv\.lib (\w+)", text[:start.start()] if start else "")
        if not m:
            raise ValueError(f"{path}: the header comment names no model section (no 'cornerMOSlv.lib <section>'); "
                             "libcheck builds its decks from the header alone")
        self.model_section = m.group(1)
        self.time = _unit(r.get("time_unit", ""), _units_of("s"))
        self.volt = _unit(r.get("voltage_unit", ""), _units_of("v"))
        self.leak_unit = _unit(r.get("leakage_power_unit", ""), _units_of("w"))
        cu = r.complex.get("capacitive_load_unit")
        if not cu:
            raise ValueError(f"{path}: no capacitive_load_unit")
        self.cap = float(cu[0][0]) * _units_of("f")[cu[0][1].lower()]
        self.energy = self.cap * self.volt ** 2       # internal power tables: capacitance unit x voltage unit^2
        self.vdd = float(r.get("nom_voltage")) * self.volt
        self.temp = float(r.get("nom_temperature"))
        pct = {k: float(r.get(k)) / 100 for k in (
            "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
        self.th = pct
        self.slew_derate = float(r.get("slew_derate_from_library", "1"))
        self.templates = {g.name: g for g in r.children if g.kind in ("lu_table_template", "power_lut_template")}
        self.cells = {c.name: Cell(c, self) for c in r.kids("cell")}   # which cells it must hold: lctable


class Cell:
    def __init__(self, node, lib):
        self.node, self.lib, self.name = node, lib, node.name
        pins = node.kids("pin")
        self.inputs = [p.name for p in pins if p.get("direction") == "input"]
        self.outputs = [p.name for p in pins if p.get("direction") == "output"]
        self.pin = {p.name: p for p in pins}
        self.func = {o: Expr(self.pin[o].get("function")) for o in self.outputs if self.pin[o].get("function")}

    # -- logic
    def values(self, state):
        """The input state completed with every output's value from its function."""
        v = dict(state)
        for o, f in self.func.items():
            v[o] = f(state)
        return v

    def all_states(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def side_states(self, inp):
        side = [p for p in self.inputs if p != inp]
        for bits in itertools.product((0, 1), repeat=len(side)):
            yield dict(zip(side, bits))

    def toggles(self, inp, side):
        """{output: +1 rises / -1 falls when `inp` rises} for the outputs whose function toggles."""
        out = {}
        for o, f in self.func.items():
            a, b = f(dict(side, **{inp: 0})), f(dict(side, **{inp: 1}))
            if a != b:
                out[o] = 1 if b else -1
        return out

    def sensitizing(self, inp, out):
        """Side states in which toggling `inp` toggles `out` (from the functions)."""
        return [s for s in self.side_states(inp) if out in self.toggles(inp, s)]

    def when_states(self, when, inp):
        """Side states of `inp` that a timing/power `when` holds in (for both values of `inp`)."""
        e = Expr(when)
        return [s for s in self.side_states(inp)
                if all(e(self.values(dict(s, **{inp: v}))) for v in (0, 1))]

    def leak_states(self, when):
        """Full input states in which a leakage `when` holds (outputs from the functions)."""
        e = Expr(when)
        return [s for s in self.all_states() if e(self.values(s))]

    # -- groups
    def timing(self, inp=None, out=None):
        """[(output, timing group)] related to `inp` (all when None), of `out` (all when None)."""
        r = []
        for o in self.outputs:
            if out is not None and o != out:
                continue
            for t in self.pin[o].kids("timing"):
                if inp is None or t.get("related_pin") == inp:
                    r.append((o, t))
        return r

    def pairs(self):
        """[(input, output)] with timing groups, in file order."""
        seen = []
        for o, t in self.timing():
            p = (t.get("related_pin"), o)
            if p not in seen:
                seen.append(p)
        return seen

    def power(self, inp, out):
        return [g for g in self.pin[out].kids("internal_power") if g.get("related_pin") == inp]

    def table(self, group, quantity):
        node = group.kid(quantity)
        return Table(node, self.lib.templates) if node is not None else None

    def leakage(self):
        """[(when, value in W)] of every leakage_power group, and cell_leakage_power in W (None if absent)."""
        groups = [(g.get("when"), float(g.get("value")) * self.lib.leak_unit) for g in self.node.kids("leakage_power")]
        c = self.node.get("cell_leakage_power")
        return groups, (float(c) * self.lib.leak_unit if c is not None else None)


def read(path):
    with open(path) as f:
        return Lib(f.read(), path)
