"""The row-template deck (verification/template/template.drc) passes the real cells and the
abutment array, and catches damaged copies, naming the rule that caught each.

The library and the arrays come from the shared test build (conftest.library_build); damaged copies
are made in tmp_path with klayout.db. Nothing is written to build/ and no verdict is touched.

Past-limit cases (issue 11): each gate of R1, R3, R4 is damaged by the smallest step a layout can
take, one manufacturing grid step (template.GRID, 0.005 um): every drawn shape lies on that grid (the
kit's off-grid rules refuse anything between), so the nearest wrong layout a generator can draw is one
GRID away. The deck itself compares integer database units exactly. Each damaged copy must fail with
exactly the categories listed, and the same edit with a zero step (the gate's own value: these gates
are equalities) must pass. R5 is proven on small arrays one site (the placement step) either side of
LU_MAX, with the real distances computed here from the shapes. R2 (a signal pin holds a Via1 landing
centred on a Metal2 track) is a range, not an equality: each pin's slack (the largest shift on the grid
that still holds a landing) is computed here from its shapes and the deck's numbers; shifted by it the
pin passes, one grid step further it fails, both ways in x.
"""
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path[:0] = [os.path.join(ROOT, "verification", "template"), os.path.join(ROOT, "tech"),
                os.path.join(ROOT, "cells")]
import klayout.db as db  # noqa: E402  (the klayout module: scripts/setup.sh installs it)
import run_template as RT  # noqa: E402
import template as T  # noqa: E402
import celltable  # noqa: E402

CELLS = [r["name"] for r in celltable.CELLS]


@pytest.fixture(scope="module")
def lib(library_build):
    return {"dir": library_build["build"], "gds": library_build["gds"], "arrays": library_build["arrays"]}


def run(gds, cell, mode, tmp):
    ok, n, per, rc = RT.run_deck(gds, cell, mode, str(tmp / f"{cell}_{mode}.lyrdb"))
    assert n is not None, f"deck did not run on {cell} (exit {rc}); log: " + open(str(tmp / f"{cell}_{mode}.lyrdb.log")).read()
    return ok, per


def L(layout, key):
    return layout.layer(*T.LAYERS[key])


def copy_one(src_gds, cell, out_gds):
    """Read the library, keep only 'cell' (flat), return (layout, cell) to damage."""
    ly = db.Layout()
    ly.read(src_gds)
    one = db.Layout()
    one.dbu = ly.dbu
    c = one.create_cell(cell)
    c.copy_tree(ly.cell(cell))
    return one, c


# --------------------------------------------------------------------------------------------
def test_real_cells_pass(lib, tmp_path):
    with ThreadPoolExecutor(max_workers=RT.C.jobs()) as ex:
        res = dict(zip(CELLS, ex.map(lambda c: run(lib["gds"], c, "cell", tmp_path), CELLS)))
    bad = {c: per for c, (ok, per) in res.items() if not ok}
    assert not bad, f"template rules fail on real cells: {bad}"


def test_real_array_passes(lib, tmp_path):
    ok, per = run(lib["arrays"], "ARRAY", "array", tmp_path)
    assert ok, f"R5 fails on the real array: {per}"


def test_deck_has_no_defaults(lib, tmp_path):
    params = RT.deck_params()
    del params["rail_w"]
    ok, n, per, rc = RT.run_deck(lib["gds"], "nt_inv_1", "cell", str(tmp_path / "x.lyrdb"), params=params)
    assert n is None and rc != 0, "deck ran without rail_w: it must take every number from the runner"


# --------------------------------------------------------------------------------------------
def test_pin_off_track_caught_by_R2(lib, tmp_path):
    cell = "nt_inv_1"
    ly, c = copy_one(lib["gds"], cell, None)
    dx = round(T.M2_PITCH / 4 / ly.dbu)            # a quarter track: 0.12 um
    txt = [s for s in c.shapes(L(ly, "Metal1.text")).each() if s.is_text() and s.text.string == "A"]
    assert txt, "pin A label not found"
    pos = txt[0].text.trans.disp
    pin = db.Region(c.shapes(L(ly, "Metal1.pin"))).merged()
    pin = db.Region([p for p in pin.each() if p.inside(db.Point(pos.x, pos.y))])
    assert not pin.is_empty()
    for key in ("Metal1", "Metal1.pin"):
        for s in list(c.shapes(L(ly, key)).each()):
            if not db.Region(s.polygon).inside(pin).is_empty():
                s.transform(db.Trans(dx, 0))
    txt[0].transform(db.Trans(dx, 0))
    gds = str(tmp_path / "offtrack.gds")
    ly.write(gds)
    ok, per = run(gds, cell, "cell", tmp_path)
    print("pin A moved 0.12 um off its track caught by:", per)
    assert not ok, "a pin off the Metal2 track passed the deck"
    assert "R2_m1_pin_off_track" in per, f"R2 did not catch the pin off track: {per}"


def test_m2_pin_off_track_caught_by_R2(lib, tmp_path):
    cell = "nt_inv_1"
    ly, c = copy_one(lib["gds"], cell, None)
    dx = round(T.M2_PITCH / 4 / ly.dbu)
    for key in ("Metal2", "Metal2.pin"):
        for s in list(c.shapes(L(ly, key)).each()):
            s.transform(db.Trans(dx, 0))
    gds = str(tmp_path / "m2off.gds")
    ly.write(gds)
    ok, per = run(gds, cell, "cell", tmp_path)
    print("Metal2 pin moved off track caught by:", per)
    assert not ok and "R2_m2_pin_off_track" in per, per


@pytest.mark.parametrize("dw_um", [T.SITE_W / 2, T.GRID, -T.GRID, 0.0],
                         ids=["half-site-wider", "one-grid-step-wider", "one-grid-step-narrower", "site-multiple"])
def test_width_not_site_multiple_caught_by_R4(lib, tmp_path, dw_um):
    """nt_fill_1 stretched by half a site and by one grid step either way: rails, wells and boundary all
    follow, so only R4 may fire; unstretched (a site multiple) it passes."""
    cell = "nt_fill_1"
    ly, c = copy_one(lib["gds"], cell, None)
    W = round(c.dbbox_per_layer(L(ly, "prBoundary")).width() / ly.dbu)
    dw = round(dw_um / ly.dbu)
    n = 0
    for li in ly.layer_indexes():
        for s in list(c.shapes(li).each()):
            if s.is_box() and s.box.right == W:
                b = s.box
                s.box = db.Box(b.left, b.bottom, b.right + dw, b.top)
                n += 1
    assert n >= 4
    gds = str(tmp_path / "width.gds")
    ly.write(gds)
    ok, per = run(gds, cell, "cell", tmp_path)
    print(f"width {(W + dw) * ly.dbu:.3f} um caught by:", per)
    if dw == 0:
        assert ok, f"nt_fill_1 fails unstretched: {per}"
        return
    assert not ok, "a width that is not a site multiple passed the deck"
    assert set(per) == {"R4_boundary_width"}, f"expected R4 width only: {per}"


def test_shape_on_189_0_caught_by_R4(lib, tmp_path):
    cell = "nt_inv_1"
    ly, c = copy_one(lib["gds"], cell, None)
    c.shapes(ly.layer(189, 0)).insert(c.bbox_per_layer(L(ly, "prBoundary")))
    gds = str(tmp_path / "b0.gds")
    ly.write(gds)
    ok, per = run(gds, cell, "cell", tmp_path)
    assert not ok and set(per) == {"R4_boundary_189_0"}, per


def test_array_without_taps_caught_by_R5(lib, tmp_path):
    ly = db.Layout()
    ly.read(lib["arrays"])
    tap = ly.cell("nt_tap").cell_index()
    gone = 0
    # ARRAY is built of parts ARRAY_k (checked in parallel by the kit DRC): take the taps out of each
    parts = [ly.cell(i.cell_index) for i in ly.cell("ARRAY").each_inst()]
    for part in parts:
        for inst in list(part.each_inst()):
            if inst.cell_index == tap:
                inst.delete()
                gone += 1
    assert gone > 0
    gds = str(tmp_path / "notaps.gds")
    ly.write(gds)
    ok, per = run(gds, "ARRAY", "array", tmp_path)
    print(f"array with {gone} taps removed caught by:", per)
    assert not ok, "an array without taps passed R5"
    assert "R5_nMOS_tap_distance" in per and "R5_pMOS_tap_distance" in per, per


def test_wide_cell_without_its_inner_tie_caught_by_R5(tmp_path):
    """nt_c42xm3_1 (43 um) is wider than a tap stretch: the tie of the tap primitive inside it
    (cells/build.inner_tie_x) keeps its middle within LU_MAX. Between two taps it passes R5; with the
    inner tie's Activ taken out, R5 must fail. (Built here: the compressor rows may still be pending.)"""
    cell = "nt_c42xm3_1"
    env = dict(os.environ, NT_BUILD=str(tmp_path), NT_C42_PENDING=cell)
    for args in (["cells/build.py", str(tmp_path / "gds"), cell, "nt_inv_1", "nt_tap"],
                 ["verification/drc/arrays.py", str(tmp_path / "gds" / "nibbletree.gds"), str(tmp_path / "a.gds"), cell]):
        r = subprocess.run([sys.executable] + args, cwd=ROOT, env=env, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
    arrays = str(tmp_path / "a.gds")
    ly = db.Layout()
    ly.read(arrays)
    top = "ALONE_" + cell
    ok, per = run(arrays, top, "array", tmp_path)
    assert ok, per
    act = ly.cell(cell).shapes(L(ly, "Activ"))
    ties = [s for s in act.each() if any(abs(s.dbbox().center().y - y) < 1e-3 for y in (0.0, T.ROW_HEIGHT))]
    assert len(ties) == 2, "one substrate tie and one NWell tie inside the cell"
    for s in ties:
        act.erase(s)
    gds = str(tmp_path / "notie.gds")
    ly.write(gds)
    ok, per = run(gds, top, "array", tmp_path)
    print("inner tie removed, caught by:", per)
    assert not ok and "R5_nMOS_tap_distance" in per and "R5_pMOS_tap_distance" in per, per


# ================================================================================================
# R1 / R3 / R4 one grid step past each gate (issue 11)
# ================================================================================================
STEP = round(T.GRID / T.DBU)          # one manufacturing grid step in dbu (5): see the module docstring
RAIL_H = round(T.RAIL_W / 2 / T.DBU)  # half rail width, dbu
ROW_H = round(T.ROW_HEIGHT / T.DBU)
WELL_Y = round(T.WELL_EDGE / T.DBU)
CELL = "nt_inv_1"                     # rails with straps joining them, NWell, pSD, signal pins


def _box_edit(key, select, edit):
    """A damage: the one box on layer 'key' that select(box) picks becomes edit(box, d) (d in dbu)."""
    def damage(ly, c, d):
        hit = [s for s in c.shapes(L(ly, key)).each() if s.is_box() and select(s.box)]
        assert len(hit) == 1, f"{len(hit)} {key} boxes picked in {c.name}, want one"
        hit[0].box = edit(hit[0].box, d)
    return damage


def _erase(key, select):
    """A damage: erase the one shape (box or text) on layer 'key' that select(shape) picks."""
    def damage(ly, c, d):
        hit = [s for s in c.shapes(L(ly, key)).each() if select(s)]
        assert len(hit) == 1, f"{len(hit)} {key} shapes picked in {c.name}, want one"
        c.shapes(L(ly, key)).erase(hit[0])
    return damage


def _rail_cases():
    """(id, damage, expected categories) for both rails; d > 0 = one step outward/up/wider."""
    B = db.Box
    out = []
    for net, yc, up in (("VSS", 0, -1), ("VDD", ROW_H, +1)):     # up: +1 if 'away from the cell' is +y
        rail = lambda b, yc=yc: b.bottom == yc - RAIL_H and b.top == yc + RAIL_H  # noqa: E731
        # the rail's outer edge (away from the cell) / inner edge (facing the cell) moved outward by d
        outer = (lambda b, d: B(b.left, b.bottom - d, b.right, b.top)) if up < 0 else \
            (lambda b, d: B(b.left, b.bottom, b.right, b.top + d))
        inner = (lambda b, d: B(b.left, b.bottom, b.right, b.top + d)) if up < 0 else \
            (lambda b, d: B(b.left, b.bottom - d, b.right, b.top))
        cover, e_in, e_out, outside = f"R1_{net}_cover", f"R1_{net}_inner_edge", f"R1_{net}_outer_edge", "R1_metal1_outside"
        m1 = lambda e: _box_edit("Metal1", rail, e)  # noqa: E731
        out += [
            # width one step off, at either edge (a centred +-1 step would put both edges off the grid)
            (f"{net}-wider-outer", m1(outer), +1, {e_out, outside}),
            (f"{net}-narrower-outer", m1(outer), -1, {cover, e_out}),
            (f"{net}-wider-inner", m1(inner), +1, {e_in}),
            (f"{net}-narrower-inner", m1(inner), -1, {cover, e_in}),
            # off-centre by one step, away from the cell (its outer edge then leaves the outline) and towards it
            (f"{net}-offcentre-out", m1(lambda b, d, up=up: b.moved(0, up * d)), +1, {cover, e_in, e_out, outside}),
            (f"{net}-offcentre-in", m1(lambda b, d, up=up: b.moved(0, -up * d)), +1, {cover, e_in, e_out}),
        ]
    # Metal1 one step past the outline in x (the rails run edge to edge: extend one end by a step)
    out += [
        ("VSS-right-end-outside", _box_edit("Metal1", lambda b: b.bottom == -RAIL_H,
                                            lambda b, d: B(b.left, b.bottom, b.right + d, b.top)), +1, {"R1_metal1_outside"}),
        ("VDD-left-end-outside", _box_edit("Metal1", lambda b: b.top == ROW_H + RAIL_H,
                                           lambda b, d: B(b.left - d, b.bottom, b.right, b.top)), +1, {"R1_metal1_outside"}),
    ]
    return out


def _well_cases():
    B = db.Box
    out = []
    for key in ("NWell", "pSD"):
        edge = _box_edit(key, lambda b: b.bottom == WELL_Y, lambda b, d: B(b.left, b.bottom + d, b.right, b.top))
        out += [(f"{key}-lower-edge-down", edge, -1, {f"R3_{key}_lower_edge"}),
                (f"{key}-lower-edge-up", edge, +1, {f"R3_{key}_lower_edge"})]
    return out


def _boundary_cases():
    B = db.Box
    bnd = lambda e: _box_edit("prBoundary", lambda b: True, e)  # noqa: E731
    height = bnd(lambda b, d: B(b.left, b.bottom, b.right, b.top + d))
    moved_y = bnd(lambda b, d: b.moved(0, d))
    moved_x = bnd(lambda b, d: b.moved(d, 0))
    # the boundary alone moved in x: rails, NWell and pSD (all drawn from x=0) no longer span it, so R1
    # (rail cover and pin, Metal1 outside) and R3 (well strip) fire with R4 - each because of the move
    x_all = {"R4_boundary_origin", "R1_VSS_cover", "R1_VSS_pin", "R1_VDD_cover", "R1_VDD_pin", "R1_metal1_outside",
             "R3_NWell_lower_edge", "R3_pSD_lower_edge"}
    return [("height-taller", height, +1, {"R4_boundary_height"}),
            ("height-shorter", height, -1, {"R4_boundary_height"}),
            ("origin-up", moved_y, +1, {"R4_boundary_origin"}),
            ("origin-down", moved_y, -1, {"R4_boundary_origin"}),
            ("origin-right", moved_x, +1, x_all),
            ("origin-left", moved_x, -1, x_all)]


STEP_CASES = _rail_cases() + _well_cases() + _boundary_cases()


def _damaged_run(lib, tmp_path, tag, damage, d):
    ly, c = copy_one(lib["gds"], CELL, None)
    damage(ly, c, d)
    gds = str(tmp_path / f"{tag}.gds")
    ly.write(gds)
    return run(gds, CELL, "cell", tmp_path)


@pytest.mark.parametrize("tag,damage,sign,want", STEP_CASES, ids=[c[0] for c in STEP_CASES])
def test_one_grid_step_past_the_gate_fails(lib, tmp_path, tag, damage, sign, want):
    ok, per = _damaged_run(lib, tmp_path, tag, damage, sign * STEP)
    print(f"{CELL} {tag} ({sign * T.GRID:+g} um): {per}")
    assert not ok, f"{tag}: one grid step ({T.GRID} um) past the gate passed the deck"
    assert set(per) == want, f"{tag}: categories {sorted(per)}, expected exactly {sorted(want)}"


@pytest.mark.parametrize("tag,damage,sign,want", STEP_CASES, ids=[c[0] for c in STEP_CASES])
def test_same_edit_at_the_gate_value_passes(lib, tmp_path, tag, damage, sign, want):
    """The edit of each past-limit case with a zero step (the template value itself) passes: what
    fails above is the one step, not the way the copy is made."""
    ok, per = _damaged_run(lib, tmp_path, tag, damage, 0)
    assert ok, f"{tag} with a zero step fails: {per}"


POWER_CASES = []
for _net, _y in (("VSS", 0), ("VDD", ROW_H)):
    POWER_CASES += [
        (f"{_net}-pin-missing", _erase("Metal1.pin", lambda s, y=_y: s.is_box() and s.box.bottom == y - RAIL_H
                                       and s.box.top == y + RAIL_H), {f"R1_{_net}_pin"}),
        (f"{_net}-label-missing", _erase("Metal1.text", lambda s, n=_net: s.is_text() and s.text.string == n),
         {f"R1_{_net}_label"}),
    ]


@pytest.mark.parametrize("tag,damage,want", POWER_CASES, ids=[c[0] for c in POWER_CASES])
def test_rail_pin_or_label_missing_fails_R1(lib, tmp_path, tag, damage, want):
    ok, per = _damaged_run(lib, tmp_path, tag, damage, 0)
    print(f"{CELL} {tag}: {per}")
    assert not ok and set(per) == want, f"{tag}: categories {sorted(per)}, expected exactly {sorted(want)}"


# ================================================================================================
# R2 pin landing: a pin shifted by its slack passes, one grid step further fails (issue 11)
# ================================================================================================
DECK_P = RT.deck_params()                      # the numbers the deck is run with
_dbu = lambda k: round(DECK_P[k] / T.DBU)                    # noqa: E731
LAND_W, LAND_L, M2_LAND_W = _dbu("land_w"), _dbu("land_l"), _dbu("m2_land_w")
TRACK, TRACK0 = _dbu("m2_pitch"), _dbu("m2_off")            # Metal2 tracks x = TRACK0 + k*TRACK (dbu)
# (tag, metal, label or None for the cell's only pin on that metal, landing sizes (w, h), category)
R2_PINS = [("A-Metal1", "Metal1", "A", [(LAND_W, LAND_L), (LAND_L, LAND_W)], "R2_m1_pin_off_track"),
           ("Y-Metal2", "Metal2", None, [(M2_LAND_W, LAND_L)], "R2_m2_pin_off_track")]
R2_CASES = [(tag, metal, label, sizes, want, sign) for tag, metal, label, sizes, want in R2_PINS
            for sign in (+1, -1)]
R2_IDS = [f"{c[0]}-{'plus' if c[5] > 0 else 'minus'}-x" for c in R2_CASES]


def _pin_parts(ly, c, metal, label):
    """One signal pin of cell c: (pin polygon region, shapes to move, metal drawn outside the pin). The
    shapes are the metal and metal.pin shapes inside the pin polygon and the labels on it."""
    pins = db.Region(c.shapes(L(ly, metal + ".pin"))).merged()
    if label is None:
        polys = list(pins.each())
    else:
        txt = [s.text.trans.disp for s in c.shapes(L(ly, metal + ".text")).each()
               if s.is_text() and s.text.string == label]
        assert len(txt) == 1, f"{len(txt)} labels {label} on {metal}.text in {c.name}"
        polys = [p for p in pins.each() if p.inside(db.Point(txt[0].x, txt[0].y))]
    assert len(polys) == 1, f"{len(polys)} {metal} pin polygons picked in {c.name}, want one"
    pin = db.Region(polys[0])
    shapes, rest = [], db.Region()
    for key in (metal, metal + ".pin"):
        for s in c.shapes(L(ly, key)).each():
            if not db.Region(s.polygon).inside(pin).is_empty():
                shapes.append(s)
            elif key == metal:
                rest.insert(s.polygon)
    shapes += [s for s in c.shapes(L(ly, metal + ".text")).each()
               if s.is_text() and polys[0].inside(db.Point(s.text.trans.disp.x, s.text.trans.disp.y))]
    return pin, shapes, rest


def _shift_pin(metal, label):
    """A damage: the pin (its metal, metal.pin shapes and labels) moved by d in x."""
    def damage(ly, c, d):
        _, shapes, _ = _pin_parts(ly, c, metal, label)
        for s in shapes:
            s.transform(db.Trans(d, 0))
    return damage


def _holds_landing(p, sizes):
    """Does region p hold a w x h box centred on a Metal2 track x = TRACK0 + k*TRACK? Checked directly:
    every track whose box lies within p's bounding box in x, every box bottom y on the dbu grid (the
    shapes are on it, so a box that fits anywhere also fits at an integer y)."""
    bb = p.bbox()
    for w, h in sizes:
        assert w % 2 == 0, f"landing width {w} dbu is odd"
        for k in range(-((TRACK0 - bb.left - w // 2) // TRACK), (bb.right - w // 2 - TRACK0) // TRACK + 1):
            x = TRACK0 + k * TRACK
            for y in range(bb.bottom, bb.top - h + 1):
                if (db.Region(db.Box(x - w // 2, y, x + w // 2, y + h)) - p).is_empty():
                    return True
    return False


def r2_slack(lib, metal, label, sizes, sign):
    """The largest shift s (dbu, a multiple of STEP) of the pin in direction sign at which the pin
    (shifted metal.pin & all metal, as the deck sees it) still holds a landing centred on a track."""
    ly = db.Layout()
    ly.read(lib["gds"])
    pin, shapes, rest = _pin_parts(ly, ly.cell(CELL), metal, label)
    moved = db.Region([s.polygon for s in shapes if not s.is_text() and s.layer == L(ly, metal)])

    def holds(d):
        return _holds_landing(pin.moved(d, 0) & (rest + moved.moved(d, 0)).merged(), sizes)
    assert holds(0), f"{CELL} pin {label or metal} holds no landing as drawn"
    s = 0
    while holds(sign * (s + STEP)):
        s += STEP
        assert s < TRACK, "a landing at every shift up to a whole track"
    return s


@pytest.mark.parametrize("tag,metal,label,sizes,want,sign", R2_CASES, ids=R2_IDS)
def test_R2_pin_shifted_by_its_slack_passes(lib, tmp_path, tag, metal, label, sizes, want, sign):
    """The pin shifted by its slack s (computed above from its shapes) still holds a track-centred
    landing: the deck passes. (Zero for a Metal2 pin: it is one M2_W line, exactly the landing wide.)"""
    s = r2_slack(lib, metal, label, sizes, sign)
    ok, per = _damaged_run(lib, tmp_path, f"{tag}-{sign * s}", _shift_pin(metal, label), sign * s)
    print(f"{CELL} {tag} shifted {sign * s * T.DBU:+.3f} um (its slack): {per or 'clean'}")
    assert ok, f"{tag} shifted by its slack {sign * s * T.DBU:+.3f} um fails: {per}"


@pytest.mark.parametrize("tag,metal,label,sizes,want,sign", R2_CASES, ids=R2_IDS)
def test_R2_pin_one_grid_step_past_its_slack_fails(lib, tmp_path, tag, metal, label, sizes, want, sign):
    """One grid step past the slack no track-centred landing fits in the pin: R2 alone must fail (the
    template checks nothing else about signal metal, and the label moves with its pin)."""
    d = sign * (r2_slack(lib, metal, label, sizes, sign) + STEP)
    ok, per = _damaged_run(lib, tmp_path, f"{tag}-{d}", _shift_pin(metal, label), d)
    print(f"{CELL} {tag} shifted {d * T.DBU:+.3f} um (one grid step past its slack): {per}")
    assert not ok, f"{tag} shifted {d * T.DBU:+.3f} um, one grid step past its slack, passed the deck"
    assert set(per) == {want}, f"{tag}: categories {sorted(per)}, expected exactly {[want]}"


# ================================================================================================
# R5 tap distance: one site either side of LU_MAX, and the tap pitch (issue 11)
# ================================================================================================
SITE = round(T.SITE_W / T.DBU)
FILLS = ("nt_fill_4", "nt_fill_2", "nt_fill_1")


def _row(lib, tmp_path, tag, parts):
    """One row (N orientation) of library cells placed side by side from x=0: parts is a list of cell
    names, or an int n = n sites of fill. Returns (gds path, layout, top cell)."""
    ly = db.Layout()
    ly.read(lib["gds"])
    top = ly.create_cell("ROW")
    x = 0
    for p in parts:
        names = [p] if isinstance(p, str) else []
        if isinstance(p, int):
            n = p
            for f in FILLS:
                k = round(ly.cell(f).bbox_per_layer(L(ly, "prBoundary")).width() / SITE)
                names += [f] * (n // k)
                n %= k
        for name in names:
            c = ly.cell(name)
            top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
            x += c.bbox_per_layer(L(ly, "prBoundary")).width()
    gds = str(tmp_path / f"{tag}.gds")
    ly.write(gds)
    return gds, ly, top


def _sites(ly, name):
    return round(ly.cell(name).bbox_per_layer(L(ly, "prBoundary")).width() / SITE)


def tap_distances(ly, top):
    """{'nMOS': d, 'pMOS': d}: the largest Euclidean distance (um) from any point of a transistor Activ
    to the nearest tie of its type, from the flattened shapes. Classified as LU.a/LU.b read (and as the
    deck does): transistor Activ = Activ touching GatPoly, pMOS inside NWell; NWell tie = other Activ in
    NWell without pSD, substrate tie = other Activ outside NWell in pSD. The largest distance to the
    nearest of several convex ties lies on the Activ boundary; it is sampled every dbu (exact to 1 dbu)."""
    reg = lambda k: db.Region(top.begin_shapes_rec(L(ly, k))).merged()  # noqa: E731
    act, gat, nw, psd = reg("Activ"), reg("GatPoly"), reg("NWell"), reg("pSD")
    dev, ties = act.interacting(gat), act.not_interacting(gat)
    groups = {"pMOS": (dev.inside(nw), ties.inside(nw).not_interacting(psd)),
              "nMOS": (dev.outside(nw), ties.outside(nw).inside(psd))}
    out = {}
    for typ, (d, t) in groups.items():
        boxes = []
        for poly in t.each():
            assert poly.is_box(), f"tie {poly} is not a box"
            boxes.append(poly.bbox())
        assert boxes and not d.is_empty(), f"{typ}: no tie or no device"
        worst = 0
        for poly in d.each():
            for e in poly.each_edge():
                n = max(abs(e.dx()), abs(e.dy()))
                for k in range(n + 1):
                    x, y = e.p1.x + e.dx() * k // n, e.p1.y + e.dy() * k // n
                    near = min(math.hypot(max(b.left - x, 0, x - b.right), max(b.bottom - y, 0, y - b.top))
                               for b in boxes)
                    worst = max(worst, near)
        out[typ] = worst * ly.dbu
    return out


def _inverter_after_tap(lib, tmp_path, gap_sites):
    """nt_tap at x=0, gap_sites of fill, then nt_inv_1: the inverter's ties are all in the one tap."""
    return _row(lib, tmp_path, f"inv_after_{gap_sites}", ["nt_tap", gap_sites, "nt_inv_1"])


def test_R5_one_site_either_side_of_LU_MAX(lib, tmp_path):
    """For each device type: the inverter at the last site where its farthest Activ of that type is within
    LU_MAX of the tap's tie, and one site further. The real distances straddle LU_MAX; the deck must flag
    exactly the types whose distance exceeds it (the other type's verdict is predicted the same way)."""
    d_at = {}

    def dist(g):
        if g not in d_at:
            _, ly, top = _inverter_after_tap(lib, tmp_path, g)
            d_at[g] = tap_distances(ly, top)
        return d_at[g]
    cases = set()
    for typ in ("nMOS", "pMOS"):
        g = 0
        while dist(g)[typ] <= T.LU_MAX:
            g += 1
            assert g < 200, "no site past LU_MAX found"
        assert g > 0, f"{typ} is past LU_MAX next to the tap"
        inside, past = dist(g - 1)[typ], dist(g)[typ]
        print(f"{typ}: last site inside: fill {g - 1} sites, {inside:.3f} um; one site further: {past:.3f} um "
              f"(LU_MAX {T.LU_MAX} um)")
        assert inside <= T.LU_MAX < past
        assert past - inside <= T.SITE_W + T.DBU, "the two positions are more than one site apart"
        cases |= {g - 1, g}
    for g in sorted(cases):
        gds, ly, top = _inverter_after_tap(lib, tmp_path, g)
        want = {f"R5_{typ}_tap_distance" for typ, d in dist(g).items() if d > T.LU_MAX}
        ok, per = run(gds, "ROW", "array", tmp_path)
        print(f"fill {g} sites: nMOS {dist(g)['nMOS']:.3f} um, pMOS {dist(g)['pMOS']:.3f} um -> deck {per or 'clean'}")
        assert set(per) == want, f"fill {g} sites ({dist(g)}): deck says {sorted(per)}, expected {sorted(want)}"
        assert ok == (not want)


def _taps_at_pitch(lib, tmp_path, pitch_sites):
    """Two nt_tap whose origins are pitch_sites apart, filled between with nt_inv_1 (fill for the rest,
    placed in the middle, where an Activ is farthest from both taps would otherwise be)."""
    ly = db.Layout()
    ly.read(lib["gds"])
    gap = pitch_sites - _sites(ly, "nt_tap")
    n_inv, rest = divmod(gap, _sites(ly, "nt_inv_1"))
    parts = ["nt_tap"] + ["nt_inv_1"] * (n_inv // 2) + ([rest] if rest else []) + \
        ["nt_inv_1"] * (n_inv - n_inv // 2) + ["nt_tap"]
    return _row(lib, tmp_path, f"pitch_{pitch_sites}", parts)


@pytest.mark.parametrize("extra", [0, 1], ids=["TAP_PITCH_MAX_SITES", "one-site-more"])
def test_R5_at_the_tap_pitch_limit(lib, tmp_path, extra):
    """Taps at TAP_PITCH_MAX_SITES pass. One site further apart is past the placement limit, but the limit
    is derived conservatively (P/2 + a whole row height <= LU_MAX): the real distance stays well inside
    LU_MAX, and the deck must say what the distances say (pass). The R5 gate itself is proven above."""
    pitch = T.TAP_PITCH_MAX_SITES + extra
    gds, ly, top = _taps_at_pitch(lib, tmp_path, pitch)
    d = tap_distances(ly, top)
    ok, per = run(gds, "ROW", "array", tmp_path)
    print(f"taps {pitch} sites ({pitch * T.SITE_W:.2f} um) apart: nMOS {d['nMOS']:.3f} um, pMOS {d['pMOS']:.3f} um "
          f"(LU_MAX {T.LU_MAX}) -> deck {per or 'clean'}")
    want = {f"R5_{typ}_tap_distance" for typ, v in d.items() if v > T.LU_MAX}
    assert set(per) == want, f"deck {sorted(per)}, distances {d}"
    if extra == 0:
        assert ok, f"taps at TAP_PITCH_MAX_SITES={T.TAP_PITCH_MAX_SITES} fail R5: {per}"
