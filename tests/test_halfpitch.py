"""The half-pitch engine (pcells/gatematrix.py build_half): column placement, and each of its own rule checks
failing just past its rule and passing at it (check_rules, check_pin_access raise GeometryError naming the rule).

Run: python3 -m pytest -q tests/test_halfpitch.py      (plain python3 with the klayout module)
"""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(HERE, "..", "pcells"), os.path.join(HERE, "..", "tech"), os.path.join(HERE, "..", "cells")]
import klayout.db as db  # noqa: E402
import gatematrix as GM  # noqa: E402
import primitives as P  # noqa: E402
import template as T  # noqa: E402
import celltable  # noqa: E402

WIDTH = 4.80          # a scratch cell wide enough that no test shape comes near its edges


def cell_with(shapes):
    """A scratch cell holding (layer, x0, y0, x1, y1) boxes."""
    ly = db.Layout()
    ly.dbu = T.DBU
    c = ly.create_cell("t")
    for key, *b in shapes:
        c.shapes(ly.layer(*T.LAYERS[key])).insert(db.DBox(*b))
    return ly, c


def check(shapes, width=WIDTH):
    ly, c = cell_with(shapes)
    GM.check_rules(ly, c, [1.0, 2.0, 3.0], width)


# ---- placement ------------------------------------------------------------------------------------------------
def test_template_pitches_come_from_the_rules():
    assert T.COL_PITCH == pytest.approx(T.GAT_L / 2 + T.CNT_ACT_GAT_S + T.CNT / 2) == pytest.approx(0.255)
    assert 2 * T.COL_PITCH == pytest.approx(T.GAT_L + 2 * T.CNT_ACT_GAT_S + T.CNT)           # 0.51
    assert T.FIRST_COL_X == pytest.approx(T.ACT_S / 2 + T.CNT_ACT_ENC + T.CNT / 2)           # 0.255
    assert T.SERIES_PITCH == pytest.approx(T.GAT_L + T.GAT_S) == pytest.approx(0.31)
    assert T.BREAK_PITCH == pytest.approx(T.ACT_S + 2 * T.CNT_ACT_ENC + T.CNT) == pytest.approx(0.51)


def test_inverter_columns_at_half_pitch():
    xs, w = GM.half_x(P.inverter("A", "Y", "0.74u", "1.12u"))
    assert xs == pytest.approx([0.255, 0.51, 0.765])
    assert w == pytest.approx(3 * T.SITE_W)          # 1.02 rounded up to whole sites


def test_series_gates_at_series_pitch_with_heads_moved_apart():
    cols = P.nand2("A", "B", "Y", "0.96u", "1.12u")   # SD G SD(~ n-row, contacted p-row) G SD: contacted
    assert GM.half_x(cols)[0] == pytest.approx([0.255, 0.51, 0.765, 1.02, 1.275])
    n2 = P.mos_stack("n", ["A", "B"], "series", "0.96u", "Y", "VSS")   # SD G G SD: no contact between the gates
    xs, _ = GM.half_x(n2)
    assert GM.head_shifts(n2) == {1: -1, 2: 1}
    assert xs[2] - xs[1] == pytest.approx(T.SERIES_PITCH)


def test_three_high_stack_opens_around_the_middle_head():
    cols = P.mos_stack("n", ["A", "B", "C"], "series", "0.96u", "Y", "VSS")
    xs, _ = GM.half_x(cols)
    assert GM.head_shifts(cols) == {1: -1, 2: 0, 3: 1}
    gap = T.HEAD / 2 + T.GAT_L / 2 + T.GAT_S              # centred head to the neighbour's gate: Gat.b
    assert xs[2] - xs[1] == pytest.approx(gap) and xs[3] - xs[2] == pytest.approx(gap)


# ---- check_rules: each rule just past (fails) and at (passes) ------------------------------------------------
def poly_pair(dx, dy):
    return [("GatPoly", 1.0, 2.0, 1.13, 2.3), ("GatPoly", 1.13 + dx, 2.3 + dy, 1.26 + dx, 2.6 + dy)]


def test_gat_b_diagonal_just_past_fails():
    with pytest.raises(GM.GeometryError, match=r"Gat\.b"):
        check(poly_pair(0.105, 0.140))                   # corner to corner 0.175


def test_gat_b_diagonal_at_rule_passes():
    check(poly_pair(0.108, 0.144))                       # corner to corner 0.180 (3-4-5)


def nmos_contacts(top_of_last, three=False):
    """A 0.96 nMOS Activ (0.50..1.46) with a contact at 0.57 (and 0.91 when three) and one whose top is
    top_of_last."""
    ys = [0.57] + ([0.91] if three else []) + [round(top_of_last - T.CNT, 3)]
    out = [("Activ", 0.895, T.N_ACT_BOT, 1.205, T.N_ACT_BOT + T.WN_MAX),
           ("Metal1", 0.93, 0.52, 1.17, top_of_last + T.M1_ENDCAP)]
    return out + [("Cont", 0.97, y, 1.13, y + T.CNT) for y in ys]


def test_cnt_c_third_contact_in_a_096_nmos_fails():
    with pytest.raises(GM.GeometryError, match=r"Cnt\.c"):
        check(nmos_contacts(1.395))                      # Activ enclosure 0.065


def test_cnt_c_at_rule_passes():
    check(nmos_contacts(1.39))                           # Activ enclosure 0.07


def test_cnt_c_three_contacts_at_pitch_fail():
    """Three contacts at the Cnt.b pitch (0.57, 0.91, 1.25) do not fit a 0.96 nMOS: the engine's stack holds two."""
    with pytest.raises(GM.GeometryError, match=r"Cnt\.c"):
        check(nmos_contacts(1.41, three=True))
    assert GM.sd_contact_ys(0, "n", T.WN_MAX, False) == pytest.approx([0.57, 0.91])


def landing_and_strap(gap):
    """A channel wire with a Via1 landing (V1_LAND_L x V1_LAND_W) and a strap gap away from the landing's side."""
    y = 1.68
    x = 2.0
    land = ("Metal1", x - T.V1_LAND_L / 2, y - T.V1_LAND_W / 2, x + T.V1_LAND_L / 2, y + T.V1_LAND_W / 2)
    wire = ("Metal1", x - 1.0, y - T.WIRE_W / 2, x + T.V1_LAND_L / 2, y + T.WIRE_W / 2)
    sx = x + T.V1_LAND_L / 2 + gap
    strap = ("Metal1", sx, y - 0.6, sx + T.STRAP_W, y + 0.6)
    return [land, wire, strap]


def test_m1_b_at_via1_landing_just_past_fails():
    with pytest.raises(GM.GeometryError, match=r"M1\.b"):
        check(landing_and_strap(0.175))


def test_m1_b_at_via1_landing_at_rule_passes():
    check(landing_and_strap(0.18))


def via_with_endcap(end):
    """A Via1 whose Metal1 runs 'end' past it on both ends along x (V1.c 0.01 across), Metal2 around it."""
    x, y = 2.0, 2.0
    h = T.V1 / 2
    return [("Via1", x - h, y - h, x + h, y + h),
            ("Metal1", x - h - end, y - h - T.V1_ENC, x + 1.0, y + h + T.V1_ENC),   # long to the right: M1.d
            ("Metal1", x - h - end, y - h - T.V1_ENC, x + h + end, y + h + T.V1_ENC),
            ("Metal2", x - T.M2_W / 2, y - T.M2_MIN_L / 2, x + T.M2_W / 2, y + T.M2_MIN_L / 2)]


def test_v1_c1_endcap_just_past_fails():
    with pytest.raises(GM.GeometryError, match=r"V1\.c/V1\.c1"):
        check(via_with_endcap(0.045))


def test_v1_c1_endcap_at_rule_passes():
    check(via_with_endcap(0.05))


def activ_at(x0):
    return [("Activ", x0, 0.5, x0 + 0.6, 1.46)]


def test_act_b_half_space_at_the_cell_edge_just_past_fails():
    with pytest.raises(GM.GeometryError, match=r"Act\.b"):
        check(activ_at(0.10))


def test_act_b_half_space_at_the_cell_edge_passes():
    check(activ_at(T.ACT_S / 2))


# ---- pin access -----------------------------------------------------------------------------------------------
def pin_case(dx):
    """Pin A: one wire on level 1 with its landing on the track x = 1.44; another net's Metal2 dx from the track,
    running the whole channel height (it blocks the track above and below the landing when too close)."""
    segs = {"A": dict(net="A", ps=[], levels=[1], extent=(1.0, 1.6), pin=True)}
    shapes = [("Metal2", (1.44 + dx - 0.1, 0.6, 1.44 + dx + 0.1, 4.4), "N", 3)]
    return shapes, {"A": 1.44}, {"A": 1}, segs


def test_pin_access_metal2_just_past_fails():
    with pytest.raises(GM.GeometryError, match=r"pin A.*pin access"):
        GM.check_pin_access(*pin_case(0.405))


def test_pin_access_metal2_at_rule_passes():
    GM.check_pin_access(*pin_case(T.M2_COL_S))


def test_pin_landing_off_track_fails():
    shapes, pin_x, assign, segs = pin_case(1.0)
    with pytest.raises(GM.GeometryError, match=r"not on a Metal2 track"):
        GM.check_pin_access(shapes, {"A": 1.445}, assign, segs)


# ---- whole cells ----------------------------------------------------------------------------------------------
HALF = [r["name"] for r in celltable.CELLS if r.get("pitch") == "half"]


@pytest.mark.parametrize("name", HALF)
def test_half_pitch_cell_builds_with_pins_on_tracks(name):
    r = celltable.get(name)
    ly = db.Layout()
    ly.dbu = T.DBU
    fn, kw = r["recipe"]
    info = GM.build(ly, ly.create_cell(name), P.PRIMITIVES[fn](**kw), pins=r["inputs"] + r["outputs"], pitch="half")
    assert abs(info["width"] / T.SITE_W - round(info["width"] / T.SITE_W)) < 1e-9
    assert sorted(info["pin_x"]) == sorted(r["inputs"] + r["outputs"])
    for x in info["pin_x"].values():
        assert abs(x / T.M2_PITCH - round(x / T.M2_PITCH)) < 1e-9


def test_unknown_pitch_raises():
    ly = db.Layout()
    with pytest.raises(GM.GeometryError, match="pitch"):
        GM.build(ly, ly.create_cell("x"), P.inverter("A", "Y", "0.74u", "1.12u"), pins=("A", "Y"), pitch="quarter")
