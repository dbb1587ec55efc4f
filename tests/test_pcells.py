"""NibbleTree PCell library: every PCell through the Library API with string parameters, and the
bad-input messages (they must name the parameter and the allowed range).

Run: python3 -m pytest -q tests/test_pcells.py      (plain python3 with the klayout module)
"""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "pcells"))
sys.path.insert(0, os.path.join(HERE, "..", "tech"))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import klayout.db as db  # noqa: E402  (the klayout module: scripts/setup.sh installs it; missing = ImportError naming it)
import common as C  # noqa: E402
import library as L  # noqa: E402
import primitives as P  # noqa: E402
import template as T  # noqa: E402


@pytest.fixture(scope="module")
def lib():
    return L.register()


@pytest.fixture
def layout(lib):
    ly = db.Layout()
    ly.dbu = T.DBU
    return ly


def count(layout, cell, key):
    return cell.shapes(layout.layer(*T.LAYERS[key])).size()


GOOD = [
    ("MosStack", {"dev": "n", "mode": "series", "gates": "A,B", "w": "0.74u", "drain": "Y", "source": "VSS"}),
    ("MosStack", {"dev": "p", "mode": "parallel", "gates": "A,B", "w": "1.12", "drain": "Y", "source": "VDD"}),
    ("MosStack", {"dev": "n", "mode": "parallel", "gates": "A A A", "w": "0.96um", "drain": "Y", "source": "VSS"}),
    ("TGate", {"a": "A", "b": "B", "en": "EN", "enb": "ENB", "wn": "0.74u", "wp": "1.12u"}),
    ("StaticXor2", {"a": "A", "b": "B", "y": "X", "wn": "0.74u", "wp": "1.34u", "xnor": "false"}),
    ("StaticXor2", {"a": "A", "b": "B", "y": "X", "wn": "0.5", "wp": "0.9", "xnor": "true"}),
    ("Inverter", {"a": "A", "y": "Y", "wn": "0.74u", "wp": "1.12u", "fingers": "1"}),
    ("Inverter", {"a": "A", "y": "Y", "wn": "0.3u", "wp": "1.34u", "fingers": "4"}),
]


@pytest.mark.parametrize("name,params", GOOD, ids=[f"{n}-{i}" for i, (n, _) in enumerate(GOOD)])
def test_pcell_produces_devices(layout, name, params):
    cell = layout.create_cell(name, L.LIB_NAME, params)
    assert cell is not None
    assert L.pcell_error(layout, cell) is None
    assert count(layout, cell, "Activ") > 0
    assert count(layout, cell, "GatPoly") > 0
    assert count(layout, cell, "Cont") > 0
    bb = cell.dbbox_per_layer(layout.layer(*T.LAYERS["prBoundary"]))
    assert abs(bb.height() - T.ROW_HEIGHT) < 1e-6
    assert abs(bb.width() / T.SITE_W - round(bb.width() / T.SITE_W)) < 1e-6


def test_pcell_matches_primitive_devices(layout):
    """The PCell draws exactly the gate-matrix of the primitive (10 T for the XOR2)."""
    cols, _ = L.check("StaticXor2", {"xnor": "false"})
    assert len(L.GM.devices(cols)) == 10
    cell = layout.create_cell("StaticXor2", L.LIB_NAME, {})
    assert count(layout, cell, "GatPoly") >= 10


@pytest.mark.parametrize("name,wells", [("Tap", (True, True)), ("WellTap", (False, True)), ("SubTap", (True, False))])
def test_taps(layout, name, wells):
    cell = layout.create_cell(name, L.LIB_NAME, {})
    assert L.pcell_error(layout, cell) is None
    act = [s.dbbox() for s in cell.shapes(layout.layer(*T.LAYERS["Activ"])).each()]
    sub = any(b.bottom < 0 < b.top for b in act)
    well = any(b.bottom < T.ROW_HEIGHT < b.top for b in act)
    assert (sub, well) == wells
    assert count(layout, cell, "Cont") == len(act)
    assert count(layout, cell, "GatPoly") == 0


def test_tap_pcell_equals_nt_tap(layout):
    """Tap is cells/build.draw_tap, shape for shape."""
    ref = layout.create_cell("ref_tap")
    L._load_cellbuild().draw_tap(layout, ref)
    cell = layout.create_cell("Tap", L.LIB_NAME, {})
    for key in ("Activ", "Cont", "pSD", "NWell", "Metal1"):
        li = layout.layer(*T.LAYERS[key])
        a = db.Region(ref.begin_shapes_rec(li))
        b = db.Region(cell.begin_shapes_rec(li))
        assert (a ^ b).is_empty(), key


# --- bad input -----------------------------------------------------------------------------------
BAD = [
    # (pcell, params, error class, words the message must contain)
    ("MosStack", {"w": "0.2u"}, P.ParamError, ["w", "0.3", str(T.WN_MAX)]),
    ("MosStack", {"dev": "p", "w": "0.25", "source": "VDD"}, P.ParamError, ["w", "0.3", str(T.WP_MAX)]),
    ("MosStack", {"w": "1.2u"}, P.ParamError, ["w", "0.3", str(T.WN_MAX)]),
    ("MosStack", {"dev": "x"}, P.ParamError, ["dev", "n, p"]),
    ("MosStack", {"w": "1.2x"}, P.ParamError, ["w", "1.2x"]),
    ("MosStack", {"w": "0.7432u"}, P.ParamError, ["w", "grid", str(T.GRID)]),
    ("MosStack", {"mode": "diagonal"}, P.ParamError, ["mode", "series, parallel"]),
    ("MosStack", {"gates": ""}, P.ParamError, ["gates"]),
    ("Inverter", {"wn": "0.1u"}, P.ParamError, ["wn", "0.3", str(T.WN_MAX)]),
    ("Inverter", {"wp": "1.5u"}, P.ParamError, ["wp", "0.3", str(T.WP_MAX)]),
    ("Inverter", {"fingers": "9"}, P.ParamError, ["fingers", "1 .. 8"]),
    ("Inverter", {"fingers": "two"}, P.ParamError, ["fingers", "1 .. 8"]),
    ("TGate", {"wn": "0.7432"}, P.ParamError, ["wn", "grid"]),
    ("TGate", {"en": "1bad"}, P.ParamError, ["en", "net name"]),
    ("StaticXor2", {"xnor": "maybe"}, P.ParamError, ["xnor", "false, true"]),
    ("StaticXor2", {"wp": "1.2x"}, P.ParamError, ["wp", "1.2x"]),
    ("Inverter", {"a": "VDD"}, P.GeometryError, ["VDD"]),
]


@pytest.mark.parametrize("name,params,err,words", BAD, ids=[f"{b[0]}-{i}" for i, b in enumerate(BAD)])
def test_bad_parameter_raises(name, params, err, words):
    with pytest.raises(err) as ei:
        L.check(name, params)
    msg = str(ei.value)
    for w in words:
        assert w in msg, f"{w!r} not in {msg!r}"
    first = words[0]
    assert f"{first}=" in msg or first in ("VDD",), f"message does not name the parameter: {msg!r}"


@pytest.mark.parametrize("name,params,err,words", BAD, ids=[f"{b[0]}-{i}" for i, b in enumerate(BAD)])
def test_bad_parameter_shown_by_klayout(layout, name, params, err, words):
    """Through the Library API KLayout catches the exception and records its message as a text on
    the error layer of the cell (what the GUI shows); the cell gets no device shapes."""
    cell = layout.create_cell(name, L.LIB_NAME, params)
    msg = L.pcell_error(layout, cell)
    assert msg is not None
    assert err.__name__ in msg
    for w in words:
        assert w in msg
    assert count(layout, cell, "Activ") == 0


# --- every width parameter and the finger count just past each end (issue 11) ---------------------
# The ends come from tech/template.py only. The step is one manufacturing grid step (GRID, 0.005 um):
# a width between grid points is refused for being off the grid (the BAD list above), so the first
# width past an end that tests the range itself is the end -/+ GRID.
W_LO = round(T.W_MIN, 3)        # template.W_MIN is the float 0.30000000000000004
WIDTHS = [   # (pcell, width parameter, fixed parameters, upper end)
    ("MosStack", "w", {"dev": "n", "source": "VSS"}, T.WN_MAX),
    ("MosStack", "w", {"dev": "p", "source": "VDD"}, T.WP_MAX),
    ("Inverter", "wn", {}, T.WN_MAX),
    ("Inverter", "wp", {}, T.WP_MAX),
    ("TGate", "wn", {}, T.WN_MAX),
    ("TGate", "wp", {}, T.WP_MAX),
    ("StaticXor2", "wn", {}, T.WN_MAX),
    ("StaticXor2", "wp", {}, T.WP_MAX),
]
WIDTH_IDS = [f"{n}-{w}{'-' + f['dev'] if 'dev' in f else ''}" for n, w, f, _ in WIDTHS]


def _width_cases(side):
    """side 'out': one GRID step past each end; 'in': the ends themselves."""
    out = []
    for (name, par, fixed, hi), ident in zip(WIDTHS, WIDTH_IDS):
        step = T.GRID if side == "out" else 0.0
        for end, v in (("min", W_LO - step), ("max", hi + step)):
            out.append(pytest.param(name, par, fixed, hi, round(v, 3), id=f"{ident}-{end}"))
    return out


def assert_refused(layout, name, params, par, value, lo, hi, drawn="Activ"):
    """check() raises a ParamError naming par=value and the range lo .. hi; through the Library API the same
    error text sits on the cell and nothing of layer `drawn` is drawn."""
    with pytest.raises(P.ParamError) as ei:
        L.check(name, params)
    msg = str(ei.value)
    assert f"{par}={value} um" in msg, f"message does not name {par}={value}: {msg!r}"
    assert f"{lo} .. {hi} um" in msg, f"message does not give the range {lo} .. {hi}: {msg!r}"
    cell = layout.create_cell(name, L.LIB_NAME, params)
    shown = L.pcell_error(layout, cell)
    assert shown is not None and "ParamError" in shown and f"{par}={value} um" in shown, shown
    assert count(layout, cell, drawn) == 0


@pytest.mark.parametrize("name,par,fixed,hi,value", _width_cases("out"))
def test_width_one_grid_step_past_each_end_raises(layout, name, par, fixed, hi, value):
    assert_refused(layout, name, dict(fixed, **{par: f"{value}u"}), par, value, W_LO, hi)


@pytest.mark.parametrize("name,par,fixed,hi,value", _width_cases("in"))
def test_width_at_each_end_passes(layout, name, par, fixed, hi, value):
    params = dict(fixed, **{par: f"{value}u"})
    L.check(name, params)                                  # draws into a scratch layout too
    cell = layout.create_cell(name, L.LIB_NAME, params)
    assert L.pcell_error(layout, cell) is None
    assert count(layout, cell, "GatPoly") > 0


# fingers: 1 .. 8 is primitives.inverter's own range (no template number); 0 and 9 are one past it
@pytest.mark.parametrize("fingers,ok", [(0, False), (1, True), (8, True), (9, False)])
def test_inverter_fingers_ends(layout, fingers, ok):
    params = {"fingers": str(fingers)}
    cell = layout.create_cell("Inverter", L.LIB_NAME, params)
    if ok:
        L.check("Inverter", params)
        assert L.pcell_error(layout, cell) is None
        assert count(layout, cell, "GatPoly") >= fingers          # at least one gate line per finger
        return
    with pytest.raises(P.ParamError) as ei:
        L.check("Inverter", params)
    msg = str(ei.value)
    assert f"fingers={fingers}" in msg and "1 .. 8" in msg, msg
    assert "fingers=" in (L.pcell_error(layout, cell) or ""), "KLayout did not record the error"
    assert count(layout, cell, "Activ") == 0


def test_declaration_coerce_raises(lib, layout):
    """The GUI calls coerce_parameters when the dialog changes: it raises with the message."""
    decl = lib.layout().pcell_declaration("MosStack")
    names = [p.name for p in decl.get_parameters()]
    vals = [p.default for p in decl.get_parameters()]
    vals[names.index("w")] = "0.2u"
    with pytest.raises(Exception) as ei:
        decl.coerce_parameters(layout, vals)
    assert "w=0.2" in str(ei.value) and "0.3 .. 0.96" in str(ei.value)


def test_all_parameters_are_strings(lib):
    for name in lib.layout().pcell_names():
        for p in lib.layout().pcell_declaration(name).get_parameters():
            assert p.type == db.PCellParameterDeclaration.TypeString, (name, p.name)


# --- registration outside plain python ---------------------------------------------------------
ROOT = os.path.abspath(os.path.join(HERE, ".."))
PROBE = """
import pya
lib = pya.Library.library_by_name("NibbleTree")
ly = pya.Layout()
c = ly.create_cell("Inverter", "NibbleTree", {"wn": "0.74u"})
print("PROBE", sorted(lib.layout().pcell_names()), c.shapes(ly.layer(1, 0)).size())
"""


def _run_klayout(args, script, env_extra, tmp_path):
    """The klayout binary (a missing one fails the test naming it: common.need_tool); no time limit."""
    import subprocess
    klayout = C.need_tool("klayout")
    f = tmp_path / "probe.py"
    f.write_text(script)
    env = dict(os.environ, QT_QPA_PLATFORM="offscreen", **env_extra)
    r = subprocess.run([klayout, *args, "-r", str(f)], capture_output=True, text=True, env=env)
    return r.stdout + r.stderr


def test_batch_klayout_import(tmp_path):
    out = _run_klayout(["-b"], f"import sys\nsys.path.insert(0, {os.path.join(ROOT, 'pcells')!r})\n"
                       "import library\nlibrary.register()\n" + PROBE, {}, tmp_path)
    assert "PROBE ['Inverter', 'MosStack', 'StaticXor2', 'SubTap', 'TGate', 'Tap', 'WellTap'] 2" in out, out


def test_autorun_macro(tmp_path):
    """KLAYOUT_PATH=pcells/klayout: the autorun macro registers the library (-zz runs autorun)."""
    out = _run_klayout(["-zz"], PROBE, {"KLAYOUT_PATH": os.path.join(ROOT, "pcells", "klayout")}, tmp_path)
    assert "PROBE ['Inverter'" in out, out


# --- the rail width parameter of every PCell (rail_w): template default, range ends ----------------
# The range is tech/template.py RAIL_W_MIN .. RAIL_W_MAX in steps of RAIL_STEP (two grid steps: a rail centred on
# the cell edge keeps both edges on the grid), so the first width past an end is the end -/+ RAIL_STEP.
RAIL_STEP = round(2 * T.GRID, 3)
ALL_PCELLS = list(L.SPECS) + list(L.TAPS)


def rail_heights(layout, cell):
    """Heights of the two rails (Metal1 boxes spanning the cell, centred on y = 0 and on the row height)."""
    m1 = db.Region(cell.begin_shapes_rec(layout.layer(*T.LAYERS["Metal1"]))).merged()
    w = cell.dbbox_per_layer(layout.layer(*T.LAYERS["prBoundary"])).width()
    out = []
    for yc in (0.0, T.ROW_HEIGHT):
        band = db.Region(db.DBox(0, yc - 0.01, w, yc + 0.01).to_itype(layout.dbu))
        rail = [p.bbox() for p in (m1 & db.Region(db.DBox(0, yc - 1, w, yc + 1).to_itype(layout.dbu)))
                .interacting(band).each()]
        assert len(rail) == 1, rail
        b = rail[0]
        # the outer edge (away from the cell) lies w/2 from the centre line; straps joined to the rail reach inward
        half = (yc - b.bottom * layout.dbu) if yc == 0.0 else (b.top * layout.dbu - yc)
        out.append(round(2 * half, 3))
    return out


@pytest.mark.parametrize("name", ALL_PCELLS)
@pytest.mark.parametrize("end", ["min", "max"])
def test_rail_width_one_step_past_each_end_raises(layout, name, end):
    value = round(T.RAIL_W_MIN - RAIL_STEP if end == "min" else T.RAIL_W_MAX + RAIL_STEP, 3)
    assert_refused(layout, name, {"rail_w": f"{value}u"}, "rail_w", value, T.RAIL_W_MIN, T.RAIL_W_MAX, "Metal1")


@pytest.mark.parametrize("name", ALL_PCELLS)
@pytest.mark.parametrize("value", [T.RAIL_W_MIN, T.RAIL_W_MAX])
def test_rail_width_at_each_end_passes(layout, name, value):
    params = {"rail_w": f"{value}u"}
    L.check(name, params)
    cell = layout.create_cell(name, L.LIB_NAME, params)
    assert L.pcell_error(layout, cell) is None
    assert rail_heights(layout, cell) == [value, value]


def test_rail_width_between_steps_raises():
    value = round(T.RAIL_W + T.GRID, 3)            # on the grid, but the rail's edges would fall between grid points
    with pytest.raises(P.ParamError) as ei:
        L.check("Inverter", {"rail_w": f"{value}u"})
    assert f"rail_w={value} um" in str(ei.value) and f"steps of {RAIL_STEP} um" in str(ei.value), str(ei.value)


def test_rail_default_is_the_template(lib, layout):
    """Every PCell's rail_w defaults to tech/template.py RAIL_W and draws rails of that width; at the default the
    Inverter PCell draws nt_inv_1 exactly as cells/build.py does."""
    for name in ALL_PCELLS:
        decl = lib.layout().pcell_declaration(name)
        default = {p.name: p.default for p in decl.get_parameters()}["rail_w"]
        assert L.parse_rail("rail_w", default) == T.RAIL_W, (name, default)
        assert rail_heights(layout, layout.create_cell(name, L.LIB_NAME, {})) == [T.RAIL_W, T.RAIL_W], name
    build = L._load_cellbuild()
    ref = build.build_cell(layout, build.celltable.get("nt_inv_1"))["cell"]
    cell = layout.create_cell("Inverter", L.LIB_NAME, {"a": "A", "y": "Y", "wn": "0.74u", "wp": "1.12u"})
    for key in T.LAYERS:
        li = layout.layer(*T.LAYERS[key])
        assert (db.Region(ref.begin_shapes_rec(li)) ^ db.Region(cell.begin_shapes_rec(li))).is_empty(), key


def test_rail_width_maximum_keeps_rail_space_in_every_cell():
    """RAIL_W_MAX leaves RAIL_SPACE between the rail and the nearest Metal1 not joined to a rail, derived from the
    template's strap ends (SIGNAL_M1_BOT/TOP): those ends hold in every cell of the table as drawn."""
    build = L._load_cellbuild()
    ly, infos = build.build_all()
    um = ly.dbu
    H, r = T.ROW_HEIGHT, T.RAIL_W / 2
    lo, hi = [], []
    for name in infos:
        c = ly.cell(name)
        m1 = db.Region(c.begin_shapes_rec(ly.layer(*T.LAYERS["Metal1"]))).merged()
        w = c.dbbox().width()
        rails = db.Region(db.DBox(-1, -r, w + 1, r).to_itype(um))
        rails += db.Region(db.DBox(-1, H - r, w + 1, H + r).to_itype(um))
        for p in m1.not_interacting(rails).each():
            lo.append(p.bbox().bottom * um)
            hi.append(p.bbox().top * um)
    assert round(min(lo), 3) >= T.SIGNAL_M1_BOT and round(max(hi), 3) <= T.SIGNAL_M1_TOP, (min(lo), max(hi))
    assert T.RAIL_W_MAX / 2 + T.RAIL_SPACE <= min(T.SIGNAL_M1_BOT, H - T.SIGNAL_M1_TOP) + 1e-9
    assert T.RAIL_W_MIN <= T.RAIL_W <= T.RAIL_W_MAX
