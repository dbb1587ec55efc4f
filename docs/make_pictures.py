"""Pictures for the docs: a short two-row placement (docs/img/row.png) and one thumbnail per cell
(docs/img/cells/<cell>.png), drawn with the kit layer properties (sg13g2.lyp).

usage: python3 docs/make_pictures.py [BUILD]        (BUILD defaults to build/)
       python3 docs/make_pictures.py --only GDS CELL...   (those cells of an existing GDS, no row picture)
       python3 docs/make_pictures.py --halfpitch GDS      (docs/img/halfpitch.png: nt_nand2_1 and nt_xor2_1 of
                                                           the GDS with their half-pitch columns and the Metal2 tracks)
  1. python3 cells/build.py BUILD/gds               (the library GDS)
  2. writes BUILD/pictures/row.gds: tap inv_1 xor2_1 fill_1 tap, and the same row FS-flipped above
     (sharing VDD), plus a guide layer with the Metal1 tracks (y = k*0.42) and the device columns
     (x = k*0.48) of the template
  3. klayout -zz -r docs/make_pictures.py renders the PNGs with pya.LayoutView (this file again:
     inside KLayout it only renders; paths come in NT_PIC_* environment variables)
PNGs are kept below 150 kB (palette PNG, moderate size).
"""
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
IMG = os.path.join(HERE, "img")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
GUIDE = (250, 0)          # not a kit layer: picture guide lines only (never in the library GDS)
HIDE = {(8, 2), (10, 2), (189, 4)}   # pin shapes and prBoundary fill hide the drawing; boundary drawn by the guide
MAX_BYTES = 150_000


# ------------------------------------------------------------------------------------------
# step 2 (plain python, klayout.db)
def make_row_gds(lib_gds, out_gds):
    sys.path[:0] = [os.path.join(ROOT, "tech")]
    import klayout.db as db
    import template as T

    ly = db.Layout()
    ly.read(lib_gds)
    H = T.ROW_HEIGHT
    seq = ["nt_tap", "nt_inv_1", "nt_xor2_1", "nt_fill_1", "nt_tap"]
    top = ly.create_cell("ROW")
    bnd = ly.layer(*T.LAYERS["prBoundary"])
    g = ly.layer(*GUIDE)
    x = 0.0
    edges = [0.0]
    for name in seq:
        c = ly.cell(name)
        w = c.dbbox_per_layer(bnd).width()
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(x, 0))))         # row 0: N
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x, 2 * H))))  # row 1: FS
        x = round(x + w, 3)
        edges.append(x)
    W = x
    # guide: Metal1 tracks, Metal2 tracks / device columns, cell edges
    t = 0.004
    for k in range(0, 2 * T.ROW_TRACKS + 1):
        y = k * T.M1_PITCH
        top.shapes(g).insert(db.DBox(-0.3, y - t, W + 0.3, y + t))
        top.shapes(g).insert(db.DText(f"{k}", db.DTrans(-0.45, y)))
    for k in range(0, int(round(W / T.M2_PITCH)) + 1):
        xx = k * T.M2_PITCH
        top.shapes(g).insert(db.DBox(xx - t, -0.45, xx + t, -0.35))
        top.shapes(g).insert(db.DBox(xx - t, 2 * H + 0.35, xx + t, 2 * H + 0.45))
    for xx in edges:
        top.shapes(g).insert(db.DBox(xx - 0.015, -0.3, xx + 0.015, 2 * H + 0.3))
    os.makedirs(os.path.dirname(out_gds), exist_ok=True)
    ly.write(out_gds)
    return out_gds


def make_halfpitch_gds(lib_gds, out_gds, seq=("nt_nand2_1", "nt_xor2_1")):
    """Half-pitch cells side by side with guides: Metal2 tracks x = k*0.48 (ticks above the row), device columns
    at the half pitch (ticks below the row, from the cell table's recipes), cell edges."""
    sys.path[:0] = [os.path.join(ROOT, "tech"), os.path.join(ROOT, "pcells"), os.path.join(ROOT, "cells")]
    import klayout.db as db
    import template as T
    import gatematrix as GM
    import primitives as P
    import celltable

    ly = db.Layout()
    ly.read(lib_gds)
    H = T.ROW_HEIGHT
    top = ly.create_cell("ROW")
    g = ly.layer(*GUIDE)
    x, edges, cols = 0.0, [0.0], []
    for name in seq:
        c = ly.cell(name)
        w = c.dbbox_per_layer(ly.layer(*T.LAYERS["prBoundary"])).width()
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(x, 0)))
        r = celltable.get(name)
        fn, kw = r["recipe"]
        xs, _w = GM.half_x(GM._drop_pin_jumps(P.PRIMITIVES[fn](**kw), set(r["inputs"] + r["outputs"])))
        cols += [x + xi for xi in xs]
        x += w
        edges.append(x)
    t = 0.012
    for k in range(int(round(x / T.M2_PITCH)) + 1):
        xx = k * T.M2_PITCH
        top.shapes(g).insert(db.DBox(xx - t, H + 0.35, xx + t, H + 0.55))
    for xx in cols:
        top.shapes(g).insert(db.DBox(xx - t, -0.55, xx + t, -0.35))
    for xx in edges:
        top.shapes(g).insert(db.DBox(xx - 0.015, -0.3, xx + 0.015, H + 0.3))
    os.makedirs(os.path.dirname(out_gds), exist_ok=True)
    ly.write(out_gds)
    return out_gds


def halfpitch(gds):
    """docs/img/halfpitch.png from the cells of an existing GDS (built with the half pitch)."""
    klayout = shutil.which("klayout")
    if not klayout:
        sys.exit("klayout not found on PATH (needed for pya.LayoutView)")
    row = make_halfpitch_gds(gds, os.path.join(os.path.dirname(os.path.abspath(gds)), "..", "pictures", "halfpitch.gds"))
    env = dict(os.environ, NT_PIC_LIB=os.path.abspath(gds), NT_PIC_ROW=row, QT_QPA_PLATFORM="offscreen",
               NT_PIC_CELLS="", NT_PIC_ROWPNG="halfpitch.png")
    subprocess.run([klayout, "-zz", "-nc", "-rx", "-r", os.path.abspath(__file__)], check=True, env=env)
    png = os.path.join(IMG, "halfpitch.png")
    shrink(png)
    return png


# ------------------------------------------------------------------------------------------
# step 3 (inside KLayout)
def _view(gds, cell):
    import pya
    v = pya.LayoutView()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-font", "0")             # the bitmap font: readable at any zoom
    v.set_config("apply-text-trans", "false")  # FS-flipped labels stay upright
    ci = v.load_layout(gds, False)
    v.load_layer_props(LYP, ci, False)
    ly = v.cellview(ci).layout()
    v.select_cell(ly.cell(cell).cell_index(), ci)
    v.max_hier()
    used = {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()}
    it = v.begin_layers()
    while not it.at_end():
        lp = it.current()           # a reference: changes apply to the view
        key = (lp.source_layer, lp.source_datatype)
        if key in HIDE or key not in used:
            lp.visible = False
        it.next()
    if (GUIDE[0], GUIDE[1]) in used:
        lp = pya.LayerPropertiesNode()
        lp.source = f"{GUIDE[0]}/{GUIDE[1]}@{ci + 1}"
        lp.name = "guide: tracks / columns / cell edges"
        lp.fill_color = lp.frame_color = 0xa8a8a8
        lp.dither_pattern = 0
        v.insert_layer(v.end_layers(), lp)
    return v, ly


def render(gds, cell, png, width_px=None, height_px=None, margin=0.6):
    """One of width_px/height_px; the other follows from the cell's aspect ratio."""
    v, ly = _view(gds, cell)
    box = ly.cell(cell).dbbox().enlarged(margin, margin)
    v.zoom_box(box)
    if width_px:
        height_px = max(40, int(round(width_px * box.height() / box.width())))
    else:
        width_px = max(40, int(round(height_px * box.width() / box.height())))
    # linewidth 1, oversampling 1, resolution 0 (auto), target box exactly the cell + margin, colour
    v.save_image_with_options(png, width_px, height_px, 1, 1, 0, box, False)
    return png


def render_all():
    lib = os.environ["NT_PIC_LIB"]
    row = os.environ["NT_PIC_ROW"]
    cells = [c for c in os.environ["NT_PIC_CELLS"].split(",") if c]
    os.makedirs(os.path.join(IMG, "cells"), exist_ok=True)
    png = os.environ.get("NT_PIC_ROWPNG", "row.png")
    out = [render(row, "ROW", os.path.join(IMG, png), width_px=1000, margin=0.7)] if row else []
    for c in cells:
        out.append(render(lib, c, os.path.join(IMG, "cells", c + ".png"), height_px=300, margin=0.3))
    for p in out:
        print("png", p, os.path.getsize(p))


# ------------------------------------------------------------------------------------------
def shrink(png):
    """Quantise to a palette if the PNG is too big (Pillow when available)."""
    if os.path.getsize(png) <= MAX_BYTES:
        return
    try:
        from PIL import Image
    except ImportError:
        print(f"warning: {png} is {os.path.getsize(png)} bytes and Pillow is missing to shrink it")
        return
    im = Image.open(png).convert("RGB").quantize(colors=64)
    im.save(png, optimize=True)


def only(gds, cells):
    """Pictures of the named cells of an existing GDS, no row picture (the compressor bench's study cells)."""
    klayout = shutil.which("klayout")
    if not klayout:
        sys.exit("klayout not found on PATH (needed for pya.LayoutView)")
    env = dict(os.environ, NT_PIC_LIB=os.path.abspath(gds), NT_PIC_ROW="", QT_QPA_PLATFORM="offscreen",
               NT_PIC_CELLS=",".join(cells))
    subprocess.run([klayout, "-zz", "-nc", "-rx", "-r", os.path.abspath(__file__)], check=True, env=env)
    for c in cells:
        shrink(os.path.join(IMG, "cells", c + ".png"))
    return [os.path.join(IMG, "cells", c + ".png") for c in cells]


def main(argv):
    if len(argv) > 2 and argv[1] == "--halfpitch":  # make_pictures.py --halfpitch GDS
        p = halfpitch(argv[2])
        print(f"{os.path.relpath(p, ROOT):32s} {os.path.getsize(p) / 1000:6.1f} kB")
        return
    if len(argv) > 2 and argv[1] == "--only":      # make_pictures.py --only GDS CELL...
        for p in only(argv[2], argv[3:]):
            print(f"{os.path.relpath(p, ROOT):32s} {os.path.getsize(p) / 1000:6.1f} kB")
        return
    build = os.path.abspath(argv[1] if len(argv) > 1 else os.path.join(ROOT, "build"))
    subprocess.run([sys.executable, os.path.join(ROOT, "cells", "build.py"), os.path.join(build, "gds")], check=True)
    lib = os.path.join(build, "gds", "nibbletree.gds")
    row = make_row_gds(lib, os.path.join(build, "pictures", "row.gds"))
    sys.path.insert(0, os.path.join(ROOT, "cells"))
    import celltable
    klayout = shutil.which("klayout")
    if not klayout:
        sys.exit("klayout not found on PATH (needed for pya.LayoutView)")
    env = dict(os.environ, NT_PIC_LIB=lib, NT_PIC_ROW=row, QT_QPA_PLATFORM="offscreen",
               NT_PIC_CELLS=",".join(c["name"] for c in celltable.CELLS))
    subprocess.run([klayout, "-zz", "-nc", "-rx", "-r", os.path.abspath(__file__)], check=True, env=env)
    pngs = [os.path.join(IMG, "row.png")] + [os.path.join(IMG, "cells", c["name"] + ".png") for c in celltable.CELLS]
    bad = 0
    for p in pngs:
        shrink(p)
        n = os.path.getsize(p)
        bad += n > MAX_BYTES
        print(f"{os.path.relpath(p, ROOT):32s} {n / 1000:6.1f} kB" + ("  TOO BIG" if n > MAX_BYTES else ""))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    if "NT_PIC_CELLS" in os.environ:   # second pass, inside klayout -zz (set only by main())
        render_all()
    else:
        main(sys.argv)
