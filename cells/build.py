"""Assemble every cell of the table from the primitive recipes and write GDS.

usage: python3 cells/build.py OUTDIR [cell ...]     (klayout.db module, KLayout 0.30)
Writes OUTDIR/<cell>.gds per cell and OUTDIR/nibbletree.gds with all cells.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "pcells"), os.path.join(HERE, "..", "tech")]
import klayout.db as db  # noqa: E402
import template as T  # noqa: E402
import primitives as P  # noqa: E402
import gatematrix as GM  # noqa: E402
import celltable  # noqa: E402


def snap(v):
    return GM.snap(v)


def draw_ties(layout, cell, x0, x1, psd=None):
    """The tap primitive's ties between x0 and x1: substrate tie (p+ Activ in a pSD patch) under VSS,
    NWell tie (n+ Activ) under VDD, contacts to the rails. The template keeps every device Activ,
    gate and implant edge clear of the rail bands (N_ACT_BOT, PSD_TOP), so ties may stand at any x.
    psd: (x0, x1) of the substrate tie's pSD patch (default: the tie +- NW_ENC_TIE)."""
    L = lambda k: layout.layer(*T.LAYERS[k])  # noqa: E731
    px0, px1 = psd or (x0 - T.NW_ENC_TIE, x1 + T.NW_ENC_TIE)
    for y, ptype in ((0.0, True), (T.ROW_HEIGHT, False)):
        ay0, ay1 = y - T.TIE_H / 2, y + T.TIE_H / 2
        cell.shapes(L("Activ")).insert(db.DBox(x0, ay0, x1, ay1))
        if ptype:   # substrate tie: pSD over the Activ (pSD.c1, pSD.a 0.31 wide)
            cell.shapes(L("pSD")).insert(db.DBox(px0, -0.18, px1, 0.18))   # pSD.k area 0.25
        n = int((x1 - x0 - 2 * T.CNT_ACT_ENC + T.CNT_S) // (T.CNT + T.CNT_S) + 1e-9)
        span = n * T.CNT + (n - 1) * T.CNT_S
        x = snap((x0 + x1 - span) / 2)
        for _ in range(n):
            cell.shapes(L("Cont")).insert(db.DBox(x, y - T.CNT / 2, x + T.CNT, y + T.CNT / 2))
            x = snap(x + T.CNT + T.CNT_S)


def draw_tap(layout, cell, rail_w=None):
    """The tap cell; rail_w: the rail width of the Tap PCells (pcells/library.py; default the template's)."""
    W = T.TAP_SITES * T.SITE_W
    draw_ties(layout, cell, T.NW_ENC_TIE, W - T.NW_ENC_TIE, psd=(0, W))   # NW.e holds even at the end of a row
    GM.draw_frame(layout, cell, W, nwell=True, psd=True, rail_w=rail_w)
    return {"width": W, "devices": []}


def inner_tie_x(width):
    """Centres of the in-cell ties of a cell this wide: none while the cell fits between two taps
    at the template's pitch (TAP_PITCH_MAX less a tap), else evenly spaced ones, on the site grid,
    so no point of the cell is farther than a tap stretch from a tie."""
    tap = T.TAP_SITES * T.SITE_W
    if width <= T.TAP_PITCH_MAX - tap + 1e-9:
        return []
    k = int(width // (T.TAP_PITCH_MAX - tap))          # ties inside: k + 1 stretches, each < one tap stretch
    return [snap(round(width * (j + 1) / (k + 1) / T.SITE_W) * T.SITE_W) for j in range(k)]


def draw_fill(layout, cell, sites):
    W = round(sites * T.SITE_W, 3)
    GM.draw_frame(layout, cell, W, nwell=True, psd=True)
    return {"width": W, "devices": []}


def build_cell(layout, row):
    cell = layout.create_cell(row["name"])
    if row["kind"] == "tap":
        info = draw_tap(layout, cell)
    elif row["kind"] == "fill":
        info = draw_fill(layout, cell, row.get("sites", 1))
    else:
        fn, kw = row["recipe"]
        cols = P.PRIMITIVES[fn](**kw)
        info = GM.build(layout, cell, cols, pins=row["inputs"] + row["outputs"], pitch=row.get("pitch", "full"))
        info["ties"] = inner_tie_x(info["width"])
        h = T.TAP_SITES * T.SITE_W / 2 - T.NW_ENC_TIE
        for x in info["ties"]:      # wider than a tap stretch: ties of the tap primitive inside (LU.a/LU.b)
            draw_ties(layout, cell, x - h, x + h)
    info["cell"] = cell
    return info


def build_all(names=None):
    layout = db.Layout()
    layout.dbu = T.DBU
    rows = [celltable.get(n) for n in names] if names else celltable.CELLS
    infos = {r["name"]: build_cell(layout, r) for r in rows}
    return layout, infos


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: build.py OUTDIR [cell ...]")
    out = argv[1]
    os.makedirs(out, exist_ok=True)
    layout, infos = build_all(argv[2:] or None)
    for name, info in infos.items():
        one = db.Layout(); one.dbu = layout.dbu
        one.create_cell(name).copy_tree(info["cell"])
        one.write(os.path.join(out, name + ".gds"))
        print(f"gds  {name:14s} width {info['width']:5.2f} um  {len(info['devices']):2d} devices")
    layout.write(os.path.join(out, "nibbletree.gds"))


if __name__ == "__main__":
    main(sys.argv)
