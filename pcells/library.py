"""NibbleTree: the primitives of pcells/primitives.py as a KLayout PCell library.

Every parameter is a string, as typed in the KLayout PCell dialog:
  lengths  '0.74u', '0.74um' or '0.74' (micrometres, on the 0.005 um grid)
  nets     names ('A', 'Y', 'VSS'); MosStack gates: 'A,B' (comma or space separated)
  choices  dev 'n'/'p', mode 'series'/'parallel', xnor 'false'/'true'
Every PCell also takes rail_w, the VDD/VSS Metal1 rail width: default the template's RAIL_W (the only width
the template deck accepts), allowed RAIL_W_MIN .. RAIL_W_MAX in steps of 0.01 um (tech/template.py).

PCells:  MosStack, TGate, StaticXor2, Inverter, Tap (both ties, = nt_tap), WellTap (NWell tie
under VDD only), SubTap (substrate tie under VSS only).

Each produce_impl calls the primitive recipe and gatematrix.build(layout, cell, cols, pins=...).
A bad parameter raises primitives.ParamError / gatematrix.GeometryError whose message names the
parameter and the allowed range. It is raised from coerce_parameters_impl (the GUI PCell dialog
shows it) and again from produce_impl (KLayout then draws the message as a text on the error
layer of the cell, in the GUI and in batch). check(pcell, params) raises it directly.

Register:
  python3:          import library; library.register()      (with pcells/ on sys.path)
  klayout -b -r x:  same (klayout.db inside KLayout is pya)
  GUI:              KLAYOUT_PATH=<repo>/pcells/klayout klayout   (autorun macro pymacros/nibbletree.lym)
"""
import importlib.util
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
for _p in (os.path.join(ROOT, "tech"), HERE):
    if _p not in sys.path:
        sys.path.insert(0, _p)

import klayout.db as db  # noqa: E402  (inside the KLayout application this is the pya module)
import template as T  # noqa: E402
import gatematrix as GM  # noqa: E402
import primitives as P  # noqa: E402
from primitives import ParamError  # noqa: E402,F401
from gatematrix import GeometryError  # noqa: E402,F401

LIB_NAME = "NibbleTree"
POWER = ("VDD", "VSS")


# ---------------------------------------------------------------------------------------------
# string parameter helpers (lengths/choices/ints are checked by primitives.py itself)
_NET = re.compile(r"^[A-Za-z][A-Za-z0-9_\[\]<>.]*$")


def parse_net(name, value):
    v = str(value).strip()
    if not _NET.match(v):
        raise ParamError(f"parameter {name}={value!r}: not a net name; allowed: a letter followed by "
                         f"letters, digits, '_', '[]', '<>', '.' (e.g. 'A', 'Y', 'VSS')")
    return v


def parse_nets(name, value, lo=1, hi=8):
    parts = [p for p in re.split(r"[,\s]+", str(value).strip()) if p]
    if not lo <= len(parts) <= hi:
        raise ParamError(f"parameter {name}={value!r}: {len(parts)} net names, allowed {lo} .. {hi} "
                         f"(comma separated, e.g. 'A,B')")
    return [parse_net(f"{name}[{k}]", p) for k, p in enumerate(parts)]


def parse_bool(name, value):
    v = P.parse_choice(name, value, ("false", "true", "0", "1", "no", "yes"))
    return v in ("true", "1", "yes")


def parse_w(name, value, dev):
    """Device width, checked here with the parameter's own name and a rounded range: primitives.inverter
    reports a bad wn/wp as 'w', and template.W_MIN is the float 0.30000000000000004."""
    hi = T.WN_MAX if dev == "n" else T.WP_MAX
    return P.parse_len(name, value, round(T.W_MIN, 3), hi)


def parse_rail(name, value):
    """Rail width: template.RAIL_W_MIN .. RAIL_W_MAX, in steps of two grid steps (a rail centred on the cell edge
    keeps both its edges on the grid)."""
    v = P.parse_len(name, value, T.RAIL_W_MIN, T.RAIL_W_MAX)
    step = round(2 * T.GRID, 3)
    if abs(round(v / step) * step - v) > 1e-9:
        raise ParamError(f"parameter {name}={v} um: allowed {T.RAIL_W_MIN} .. {T.RAIL_W_MAX} um in steps of {step} um "
                         f"(a rail centred on the cell edge keeps both edges on the {T.GRID} um grid)")
    return v


def _pins(cols):
    """External nets of a column list: every named non-power net (not '~' internal nodes)."""
    out = []
    for c in cols:
        if c.kind == "gap":
            continue
        for n in (c.nnet, c.pnet):
            if n and n not in POWER and not n.startswith("~") and not n.startswith("_") and n not in out:
                out.append(n)
    return out


def _load_cellbuild():
    """cells/build.py under a private module name (a pip package called 'build' may exist)."""
    name = "nibbletree_cells_build"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "cells", "build.py"))
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod
        spec.loader.exec_module(mod)
    return sys.modules[name]


# ---------------------------------------------------------------------------------------------
# recipes: params (dict of strings) -> (columns, pins); each raises ParamError/GeometryError
def _mos_stack(p):
    gates = parse_nets("gates", p["gates"])
    drain, source = parse_net("drain", p["drain"]), parse_net("source", p["source"])
    dev = P.parse_choice("dev", p["dev"], ("n", "p"))
    P.parse_choice("mode", p["mode"], ("series", "parallel"))
    parse_w("w", p["w"], dev)
    cols = P.mos_stack(dev, gates, p["mode"], p["w"], drain, source)
    return cols, _pins(cols)


def _tgate(p):
    nets = [parse_net(k, p[k]) for k in ("a", "b", "en", "enb")]
    parse_w("wn", p["wn"], "n"), parse_w("wp", p["wp"], "p")
    cols = P.tgate(*nets, p["wn"], p["wp"])
    return cols, _pins(cols)


def _xor2(p):
    a, b, y = (parse_net(k, p[k]) for k in ("a", "b", "y"))
    parse_w("wn", p["wn"], "n"), parse_w("wp", p["wp"], "p")
    cols = P.static_xor2(a, b, y, p["wn"], p["wp"], xnor=parse_bool("xnor", p["xnor"]))
    return cols, [a, b, y]


def _inverter(p):
    a, y = parse_net("a", p["a"]), parse_net("y", p["y"])
    parse_w("wn", p["wn"], "n"), parse_w("wp", p["wp"], "p")
    cols = P.inverter(a, y, p["wn"], p["wp"], fingers=p["fingers"])
    return cols, [a, y]


W_HELP = f"{round(T.W_MIN, 3)} .. {{}} um, grid {T.GRID}"
RAIL = ("rail_w", f"VDD/VSS Metal1 rail width ({T.RAIL_W_MIN} .. {T.RAIL_W_MAX} um in steps of {round(2 * T.GRID, 3)}; "
        f"the template's {T.RAIL_W})", f"{T.RAIL_W}u")
SPECS = {
    # name: (recipe, [(param, description, default)], description)
    "MosStack": (_mos_stack, [
        ("dev", "device type n (sg13_lv_nmos) / p (sg13_lv_pmos)", "n"),
        ("mode", "series / parallel", "series"),
        ("gates", "gate nets, drain to source (e.g. A,B)", "A,B"),
        ("w", f"width (n: {W_HELP.format(T.WN_MAX)}; p: {W_HELP.format(T.WP_MAX)})", "0.74u"),
        ("drain", "drain net", "Y"),
        ("source", "source net", "VSS"),
    ], "lv MOS stack, one row (series or parallel)"),
    "TGate": (_tgate, [
        ("a", "terminal a", "A"), ("b", "terminal b", "B"),
        ("en", "nMOS gate", "EN"), ("enb", "pMOS gate", "ENB"),
        ("wn", f"nMOS width ({W_HELP.format(T.WN_MAX)})", "0.74u"),
        ("wp", f"pMOS width ({W_HELP.format(T.WP_MAX)})", "1.12u"),
    ], "transmission gate"),
    "StaticXor2": (_xor2, [
        ("a", "input a", "A"), ("b", "input b", "B"), ("y", "output", "X"),
        ("wn", f"nMOS width ({W_HELP.format(T.WN_MAX)})", "0.74u"),
        ("wp", f"pMOS width ({W_HELP.format(T.WP_MAX)})", "1.34u"),
        ("xnor", "false: XOR2, true: XNOR2", "false"),
    ], "static XOR2 / XNOR2 (10 T)"),
    "Inverter": (_inverter, [
        ("a", "input", "A"), ("y", "output", "Y"),
        ("wn", f"nMOS width ({W_HELP.format(T.WN_MAX)})", "0.74u"),
        ("wp", f"pMOS width ({W_HELP.format(T.WP_MAX)})", "1.12u"),
        ("fingers", "fingers 1 .. 8", "1"),
    ], "inverter"),
}
for _spec in SPECS.values():      # every PCell takes the rail width
    _spec[1].append(RAIL)
# the device column pitch (tech/template.py, docs/template.md section 8): the PCells that draw row cells of the
# table (Inverter: nt_inv_*, StaticXor2: nt_xor2_1, nt_xnor2_1) default to the half pitch those cells use; a
# lone MOS stack or transmission gate defaults to the full pitch (at the half pitch every pin needs a Metal2
# track of its own inside the cell: a TGate's four pins do not fit its three sites)
for _name, _spec in SPECS.items():
    _spec[1].append(("pitch", "device column pitch: half (row cells) / full (compressors)",
                     "half" if _name in ("Inverter", "StaticXor2") else "full"))
TAPS = {   # name: (keep the tie under VSS (substrate), keep the tie under VDD (NWell), description)
    "Tap": (True, True, "NWell + substrate tie (as nt_tap)"),
    "WellTap": (False, True, "NWell tie under VDD"),
    "SubTap": (True, False, "substrate tie under VSS"),
}


def _check_power_rows(pcell, cols):
    """gatematrix.build straps a VSS S/D straight down to y=0 and a VDD S/D up to the row top,
    whatever its row: VSS on the pMOS row (or VDD on the nMOS row) would run a Metal1 strap across
    the channel tracks and can short them (seen: MosStack dev=p source=VSS shorts the drain track).
    Refuse it here until the engine supports it."""
    for i, c in enumerate(cols):
        if c.kind != "sd":
            continue
        for row, net, bad in (("nMOS", c.nnet, "VDD"), ("pMOS", c.pnet, "VSS")):
            if net == bad:
                raise GeometryError(f"{pcell}: net {bad} on the {row} row (column {i}) is not supported: "
                                    f"the {row} row connects only to "
                                    f"{'VSS' if row == 'nMOS' else 'VDD'} or signal nets "
                                    f"(parameters drain/source/a/b)")


def check(pcell, params, dry_run=True):
    """Validate string params for a PCell without drawing; returns (cols, pins) (None for taps).
    Raises ParamError/GeometryError with the message KLayout shows. dry_run: also draw into a
    scratch layout so routing/geometry errors of gatematrix.build surface here."""
    rail_w = rail_width(params)
    if pcell in TAPS:
        return None
    if pcell not in SPECS:
        raise ParamError(f"unknown PCell {pcell!r}; known: {', '.join(list(SPECS) + list(TAPS))}")
    recipe, plist, _ = SPECS[pcell]
    p = {k: params.get(k, d) for k, _, d in plist}
    cols, pins = recipe(p)
    _check_power_rows(pcell, cols)
    pitch = P.parse_choice("pitch", p["pitch"], T.PITCHES)
    if dry_run:                 # every GeometryError of the engine, before the real cell is drawn
        scratch = db.Layout()
        scratch.dbu = T.DBU
        GM.build(scratch, scratch.create_cell(pcell), cols, pins=pins, rail_w=rail_w, pitch=pitch)
    return cols, pins


def rail_width(params):
    """The rail_w parameter of a PCell's params (default the template's RAIL_W), checked."""
    return parse_rail(RAIL[0], params.get(RAIL[0], RAIL[2]))


def draw_tap(layout, cell, keep_sub=True, keep_well=True, rail_w=None):
    """cells/build.draw_tap (rails rail_w wide, default the template's), then drop the tie that is not wanted
    (Activ/Cont at that rail, and the substrate tie's pSD patch)."""
    info = _load_cellbuild().draw_tap(layout, cell, rail_w=rail_w)
    drop = []
    if not keep_sub:
        drop.append(0.0)
    if not keep_well:
        drop.append(T.ROW_HEIGHT)
    if drop:
        keys = ["Activ", "Cont"] + ([] if keep_sub else ["pSD"])
        for key in keys:
            shapes = cell.shapes(layout.layer(*T.LAYERS[key]))
            dead = [s for s in shapes.each()
                    if any(s.dbbox().bottom < y < s.dbbox().top for y in drop)]
            for s in dead:
                shapes.erase(s)
    return info


# ---------------------------------------------------------------------------------------------
class _Primitive(db.PCellDeclarationHelper):
    pcell = None

    def __init__(self):
        super().__init__()
        for name, desc, default in SPECS[self.pcell][1]:
            self.param(name, self.TypeString, desc, default=default)

    def _params(self):
        return {name: getattr(self, name) for name, _, _ in SPECS[self.pcell][1]}

    def display_text_impl(self):
        p = self._params()
        return f"{self.pcell}(" + ",".join(f"{k}={v}" for k, v in p.items()) + ")"

    def coerce_parameters_impl(self):
        check(self.pcell, self._params())      # raises: shown in the GUI PCell dialog

    def produce_impl(self):
        p = self._params()
        cols, pins = check(self.pcell, p, dry_run=False)
        GM.build(self.layout, self.cell, cols, pins=pins, rail_w=rail_width(p), pitch=p["pitch"].strip().lower())


class _TapCell(db.PCellDeclarationHelper):
    pcell = None

    def __init__(self):
        super().__init__()
        self.param(RAIL[0], self.TypeString, RAIL[1], default=RAIL[2])

    def _params(self):
        return {RAIL[0]: getattr(self, RAIL[0])}

    def display_text_impl(self):
        return self.pcell

    def coerce_parameters_impl(self):
        check(self.pcell, self._params())      # raises: shown in the GUI PCell dialog

    def produce_impl(self):
        keep_sub, keep_well, _ = TAPS[self.pcell]
        draw_tap(self.layout, self.cell, keep_sub, keep_well, rail_w=rail_width(self._params()))


def _declaration(name, base):
    return type(name, (base,), {"pcell": name})()


class NibbleTree(db.Library):
    def __init__(self):
        self.description = "NibbleTree gate-matrix primitives (IHP SG13G2, 5.04 um row)"
        for name in SPECS:
            self.layout().register_pcell(name, _declaration(name, _Primitive))
        for name in TAPS:
            self.layout().register_pcell(name, _declaration(name, _TapCell))
        self.layout().dbu = T.DBU
        self.register(LIB_NAME)


_lib = None


def register():
    """Create and register the library (again: replaces the old registration). Returns it."""
    global _lib
    _lib = NibbleTree()
    return _lib


def pcell_error(layout, cell):
    """Text of the error KLayout recorded when produce_impl/coerce raised (None if fine)."""
    texts = [s.text_string for s in cell.shapes(layout.error_layer()).each() if s.is_text()]
    return "\n".join(texts) or None


if __name__ == "__main__":     # klayout -b -r pcells/library.py  or  python3 pcells/library.py
    register()
    print(f"registered {LIB_NAME}: {', '.join(list(SPECS) + list(TAPS))}")
