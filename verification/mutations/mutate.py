"""DELIBERATE TEST BUGS: damaged copies of the library, one per mutation, each meant to be caught by a named
check (tests/test_mutations.py applies them). Each writes a new GDS; the product's own sources and build stay sound.

usage: python3 verification/mutations/mutate.py KIND OUT.gds [args]
  rail     CELL          the cell redrawn by its NibbleTree PCell (nt_inv_*, nt_xor2_1, nt_xnor2_1, nt_tap) with
                         the rail_w parameter 0.01 um under the template's RAIL_W
  spacing  CELL [LAYER [DELTA]]  one Metal1 (or GatPoly, Activ) gap cut to its spacing rule minus DELTA um
                         (default one grid step, 0.005; DELTA 0 leaves the gap exactly AT the rule)
  devwidth CELL DELTA    the Activ island under the cell's lowest gate grown (DELTA > 0) or shrunk (< 0) by DELTA um
                         at its edge toward the row middle: every device on that island changes its drawn width by DELTA
  contact  CELL          one gate contact removed, the first (in shape order) that is the only contact of its
                         GatPoly node (checked): that poly node is left floating
  cutnode  CELL NET      NET's widest Metal1 channel wire cut (0.2 um) half a column pitch after its first column
  swapmux  CELL          MUX2 data inputs swapped in the layout (pin labels A0/A1 exchanged)
  swappins CELL P1 P2    any two pins swapped in the layout (labels exchanged)
  c42mux   CELL          a 4-2 compressor rebuilt with the data inputs of its CO multiplexer exchanged
                         (nt_c42xm3_1: X1 passed at H1 = 1, X3 at H1 = 0), routed by the engine
Writes a full library GDS (all cells, the damaged one in place) to OUT.gds.

       python3 verification/mutations/mutate.py arrayspacing OUT.gds ARRAYS.gds CELL [LAYER [DELTA]]
  one instance of CELL in the first abutment-array part ARRAY_k that holds it (verification/drc/arrays.py) is
  re-pointed to a copy of CELL with the spacing mutation above; every other placement keeps the sound cell.

       python3 verification/mutations/mutate.py antenna OUT.gds ARRAYS.gds CELL PIN RATIO [STEPS]
  the lone placement ALONE_CELL gets a Via1 on input PIN's Metal1 pad and a Metal2 wire to a 10 um wide plate
  above the row, whose height is the lowest on the grid that makes the net's cumulative Metal1 + Metal2 area over
  its gate area reach RATIO, plus STEPS grid steps (kit rule Ant.b: 200 without a protection diode, a ratio
  >= 200 is an error; STEPS -1 is one grid step inside).
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow"))
import common as C  # noqa: E402,F401
import klayout.db as db  # noqa: E402
import template as T  # noqa: E402
import build as B  # noqa: E402
import celltable  # noqa: E402

RULE_SPACE = {"Metal1": T.M1_S, "GatPoly": T.GAT_S, "Activ": T.ACT_S}


def L(layout, key):
    return layout.layer(*T.LAYERS[key])


def replace_cell(layout, name, builder):
    """Clear cell 'name' and redraw it with builder(layout, cell)."""
    cell = layout.cell(name)
    cell.clear()
    builder(layout, cell)


# PCells of pcells/library.py that draw a cell of the table: recipe -> (PCell, its string parameters from the recipe)
RAIL_PCELLS = {
    "inverter": ("Inverter", lambda kw: {"a": kw["a"], "y": kw["y"], "wn": kw["wn_"], "wp": kw["wp_"],
                                         "fingers": str(kw.get("fingers", 1))}),
    "static_xor2": ("StaticXor2", lambda kw: {"a": kw["a"], "b": kw["b"], "y": kw["y"], "wn": kw["wn_"],
                                              "wp": kw["wp_"], "xnor": "true" if kw.get("xnor") else "false"}),
}


def _pcell_of(row, rail_w):
    """CELL drawn by its NibbleTree PCell with the rail_w parameter, in a layout of its own: (layout, cell, what)."""
    import library as PL
    if row["kind"] == "tap":
        name, params = "Tap", {}
    elif row["kind"] == "core" and row["recipe"][0] in RAIL_PCELLS:
        name, fn = RAIL_PCELLS[row["recipe"][0]]
        params = fn(row["recipe"][1])
    else:
        drawn = [r["name"] for r in celltable.CELLS
                 if r["kind"] == "tap" or (r["kind"] == "core" and r["recipe"][0] in RAIL_PCELLS)]
        raise SystemExit(f"rail: no NibbleTree PCell draws {row['name']}; cells a PCell draws: {', '.join(drawn)}")
    PL.register()
    params = dict(params, rail_w=f"{rail_w}u")
    ly = db.Layout(); ly.dbu = T.DBU
    pc = ly.create_cell(name, PL.LIB_NAME, params)
    err = PL.pcell_error(ly, pc)
    if pc is None or err:
        raise SystemExit(f"rail: PCell {name} {params} failed: {err}")
    return ly, pc, f"{name}({', '.join(f'{k}={v}' for k, v in params.items())})"


def _differences(a_ly, a, b_ly, b):
    """Layers (and 'labels') on which two cells differ: {key: Region of a ^ b} (labels: a set of texts)."""
    out = {}
    for key in T.LAYERS:
        ra = db.Region(a.begin_shapes_rec(a_ly.layer(*T.LAYERS[key])))
        rb = db.Region(b.begin_shapes_rec(b_ly.layer(*T.LAYERS[key])))
        x = ra ^ rb
        if not x.is_empty():
            out[key] = x
    texts = lambda ly, c: {(s.text.string, s.text.x, s.text.y) for key in ("Metal1.text", "Metal2.text")  # noqa: E731
                           for s in c.shapes(ly.layer(*T.LAYERS[key])).each() if s.is_text()}
    if texts(a_ly, a) != texts(b_ly, b):
        out["labels"] = texts(a_ly, a) ^ texts(b_ly, b)
    return out


def mut_rail(layout, infos, cell):
    """DELIBERATE TEST BUG (the template deck must catch it): CELL redrawn by its NibbleTree PCell with the rail_w
    parameter 0.01 um under the template's RAIL_W, in the copy of the library that mutate.py writes. Checked here:
    at the template's rail_w the PCell draws CELL exactly as cells/build.py does (every layer and label), and at
    RAIL_W - 0.01 it differs from it only in Metal1 and Metal1.pin within the two rail bands."""
    row = celltable.get(cell)
    bad_w = round(T.RAIL_W - 0.01, 3)
    sound = layout.cell(cell)
    ly0, c0, _ = _pcell_of(row, T.RAIL_W)
    diff = _differences(ly0, c0, layout, sound)
    if diff:
        raise SystemExit(f"rail: the PCell at the template's rail_w does not draw {cell} as cells/build.py does "
                         f"(differs on {', '.join(diff)})")
    ly, pc, what = _pcell_of(row, bad_w)
    diff = _differences(ly, pc, layout, sound)
    H, r = T.ROW_HEIGHT, T.RAIL_W / 2
    bands = db.Region()
    for y in (0.0, H):
        bands.insert(db.DBox(-1.0, y - r, sound.dbbox().width() + 1.0, y + r).to_itype(layout.dbu))
    if set(diff) != {"Metal1", "Metal1.pin"} or any(not (x - bands).is_empty() for x in diff.values()):
        raise SystemExit(f"rail: {what} differs from {cell} outside the rail bands ({', '.join(diff)})")
    sound.clear()
    sound.copy_tree(pc)
    return f"{cell}: redrawn by PCell {what}: rail width {bad_w} instead of the template's {T.RAIL_W}"


def mut_spacing(layout, infos, cell, layer="Metal1", delta=None):
    """DELIBERATE TEST BUG (the kit DRC must catch it): the narrowest LAYER gap of CELL wider than its spacing RULE,
    between parallel facing edges at least 0.3 um from the row's bottom and top, closed to exactly RULE - DELTA (on the
    grid) by a box grown from one edge toward the other."""
    delta = T.GRID if delta is None else float(delta)
    c = layout.cell(cell)
    li = L(layout, layer)
    reg = db.Region(c.begin_shapes_rec(li)).merged()
    rule = RULE_SPACE[layer]
    dbu = layout.dbu
    # gaps under 1.0 um of the cell, narrowest first (none wider than the rule and under 1.0 um: it stops, naming
    # the layer)
    pairs = sorted(reg.space_check(int(round(1.0 / dbu))).each(), key=lambda ep: ep.distance())
    H = int(round(T.ROW_HEIGHT / dbu))
    for ep in pairs:
        e1, e2 = ep.first, ep.second
        ys = [e1.p1.y, e1.p2.y, e2.p1.y, e2.p2.y]
        if min(ys) < int(0.3 / dbu) or max(ys) > H - int(0.3 / dbu):
            continue
        # parallel facing edges only, overlapping in projection: the gap left is exactly rule - delta and on the grid
        # (tests/test_mutations.py: the kit DRC then flags that rule alone, and nothing at delta 0)
        bb1, bb2 = e1.bbox(), e2.bbox()
        gap = int(round((rule - delta) / dbu))
        if gap % int(round(T.GRID / dbu)):
            raise SystemExit(f"gap {gap * dbu:.3f} um (rule {rule} - {delta}) is off the {T.GRID} um grid")
        if bb1.width() == 0 and bb2.width() == 0:     # vertical edges: horizontal gap
            y0, y1 = max(bb1.bottom, bb2.bottom), min(bb1.top, bb2.top)
            if y1 <= y0:
                continue
            x, x2 = bb1.left, bb2.left
            d = abs(x2 - x)
            xs = sorted([x, x2 - gap if x2 > x else x2 + gap])
            box = db.Box(xs[0], y0, xs[1], y1)
        elif bb1.height() == 0 and bb2.height() == 0:
            x0, x1 = max(bb1.left, bb2.left), min(bb1.right, bb2.right)
            if x1 <= x0:
                continue
            y, y2 = bb1.bottom, bb2.bottom
            d = abs(y2 - y)
            ys2 = sorted([y, y2 - gap if y2 > y else y2 + gap])
            box = db.Box(x0, ys2[0], x1, ys2[1])
        else:
            continue
        if d <= int(round(rule / dbu)):   # the same gap for every delta (at the rule and past it)
            continue
        c.shapes(li).insert(box)
        return f"{cell}: {layer} gap {d * dbu:.3f} cut to {gap * dbu:.3f} (rule {rule}) at {box}"
    raise SystemExit(f"no {layer} gap to cut in {cell}")


def mut_devwidth(layout, infos, cell, delta):
    """DELIBERATE TEST BUG (LVS must catch it: W differs from the hand CDL): the rectangular Activ island under the
    lowest gate moves its top edge (away from the VSS rail) by DELTA, source, gate and drain alike, so every device
    on that island is drawn DELTA wider (or narrower)."""
    c = layout.cell(cell)
    act, poly = L(layout, "Activ"), L(layout, "GatPoly")
    d = int(round(float(delta) / layout.dbu))
    if d == 0 or d % int(round(T.GRID / layout.dbu)):
        raise SystemExit(f"devwidth: DELTA {delta} must be a non-zero multiple of the {T.GRID} um grid")
    acts = db.Region(c.shapes(act)).merged()
    gates = sorted((acts & db.Region(c.shapes(poly))).each(), key=lambda p: p.bbox().bottom)
    if not gates:
        raise SystemExit(f"no gate in {cell}")
    island = [p for p in acts.each() if p.bbox().contains(gates[0].bbox().center())][0]
    if not island.is_box():
        raise SystemExit(f"{cell}: the Activ island {island} of its lowest gate is not a rectangle")
    b = island.bbox()
    new = db.Box(b.left, b.bottom, b.right, b.top + d)
    reg = (db.Region(c.shapes(act)) - db.Region(b)) + db.Region(new)
    c.shapes(act).clear()
    c.shapes(act).insert(reg.merged())
    um = layout.dbu
    return f"{cell}: Activ island {b} -> {new}: device width {b.height() * um:.3f} -> {new.height() * um:.3f} um"


def mut_contact(layout, infos, cell):
    """DELIBERATE TEST BUG (LVS must catch it): the first gate contact (in shape order) that is the only Cont on its
    merged GatPoly node removed, so that gate's poly connects to nothing."""
    c = layout.cell(cell)
    cont, poly = L(layout, "Cont"), L(layout, "GatPoly")
    polys = db.Region(c.shapes(poly)).merged()
    conts = db.Region(c.shapes(cont))
    for s in list(c.shapes(cont).each()):
        node = polys.interacting(db.Region(s.box))
        if node.count() and conts.interacting(node).count() == 1:
            where = str(s.box)
            c.shapes(cont).erase(s)
            return f"{cell}: gate contact {where} removed (the only contact of its poly node)"
    raise SystemExit(f"no gate contact in {cell} that is the only contact of its poly node")


def mut_cutnode(layout, infos, cell, net):
    """DELIBERATE TEST BUG (LVS and the extracted simulation must catch it): NET's widest Metal1 channel wire cut by
    a 0.2 um hole half a column pitch after the wire's first column."""
    c = layout.cell(cell)
    wires = [b for k, b in infos[cell]["shapes"].get(net, []) if k == "Metal1" and b.width() > 0.6]
    if not wires:
        raise SystemExit(f"no channel wire of net {net} in {cell}")
    w = max(wires, key=lambda b: b.width())
    xc = w.left + T.PAD_W / 2 + T.COL_PITCH / 2          # between the wire's first two columns
    hole = db.DBox(xc - 0.1, w.bottom - 0.01, xc + 0.1, w.top + 0.01)
    li = L(layout, "Metal1")
    reg = db.Region(c.shapes(li)) - db.Region(hole.to_itype(layout.dbu))
    c.shapes(li).clear()
    c.shapes(li).insert(reg)
    return f"{cell}: net {net} wire cut at x={xc:.2f}"


def mut_swappins(layout, infos, cell, a, b):
    """DELIBERATE TEST BUG (LVS must catch it): the Metal1 labels of pins a and b exchanged, so each name sits on the
    other pin's net (the pin shapes stay)."""
    row = celltable.get(cell)
    for p in (a, b):
        if p not in row["inputs"] + row["outputs"]:
            raise SystemExit(f"{cell} has no pin {p}; pins: {' '.join(row['inputs'] + row['outputs'])}")
    c = layout.cell(cell)
    t = L(layout, "Metal1.text")
    n = 0
    for s in list(c.shapes(t).each()):
        name = s.text.string
        if name in (a, b):
            tx = s.text.dup()
            tx.string = b if name == a else a
            s.text = tx
            n += 1
    if n < 2:
        raise SystemExit(f"{cell}: labels {a}/{b} not found")
    return f"{cell}: labels {a}/{b} exchanged"


def mut_swapmux(layout, infos, cell):
    """DELIBERATE TEST BUG: mut_swappins on a MUX2's data inputs A0 and A1."""
    return mut_swappins(layout, infos, cell, "A0", "A1")


def mut_c42mux(layout, infos, cell):
    """DELIBERATE TEST BUG (LVS against the hand CDL must catch it): nt_c42xm3_1 rebuilt with the data inputs of its
    CO multiplexer exchanged, routed by the engine."""
    sys.path.insert(0, os.path.join(C.ROOT, "compressors"))
    import recipes as R
    import gatematrix as GM
    row = celltable.get(cell)
    fn, kw = row["recipe"]
    if fn != "c42xm3":
        raise SystemExit(f"c42mux knows the CO mux of nt_c42xm3_1 (recipe c42xm3), not {cell} ({fn})")
    pieces = R.xm3_pieces(**kw)

    # the same data, selected the other way round: T1 (data X1) now conducts at H1 = 1 and T2 (data X3)
    # at H1 = 0, i.e. CO = H1 ? X1 : X3, the mux with its data inputs exchanged (the split gates keep their
    # nets, each on the other row, so the channel routes as before)
    def flip(cols):
        return [GM.G(c.pnet, c.nnet, c.wn, c.wp) if c.kind == "g" else c for c in cols]
    pieces["T1"], pieces["T2"] = flip(pieces["T1"]), flip(pieces["T2"])
    cols = R.assemble_x(pieces, R.ORDERS[fn])
    replace_cell(layout, cell, lambda ly, c: GM.build(ly, c, cols, pins=row["inputs"] + row["outputs"]))
    return f"{cell}: CO mux data inputs exchanged (X1 at H1 = 1, X3 at H1 = 0)"


def mut_arrayspacing(arrays_gds, out, cell, layer="Metal1", delta=None):
    """DELIBERATE TEST BUG (the kit DRC of the array must catch it): one placement of CELL inside an ARRAY_k part
    re-pointed to a copy of CELL damaged by mut_spacing; every other placement keeps the sound cell."""
    ly = db.Layout()
    ly.read(arrays_gds)
    if not ly.has_cell(cell):
        raise SystemExit(f"{arrays_gds} has no cell {cell}")
    src = ly.cell(cell)
    parts = sorted((c for c in ly.each_cell() if c.name.startswith("ARRAY_")), key=lambda c: int(c.name[6:]))
    for part in parts:
        insts = [i for i in part.each_inst() if i.cell_index == src.cell_index() and not i.is_regular_array()]
        if insts:
            break
    else:
        raise SystemExit(f"no single placement of {cell} in the ARRAY_k parts of {arrays_gds}")
    copy = ly.create_cell(cell + "_CUT")
    copy.copy_tree(src)
    what = mut_spacing(ly, None, copy.name, layer, delta)
    inst = insts[0]
    where = inst.dcplx_trans
    inst.cell_index = copy.cell_index()
    ly.write(out)
    return f"{part.name}: the placement of {cell} at {where} replaced by {what}"


def mut_antenna(arrays_gds, out, cell, pin, ratio, steps=0):
    """DELIBERATE TEST BUG (the kit antenna deck must catch it at RATIO >= Ant.b): a metal antenna of ratio RATIO on
    PIN of the lone placement ALONE_CELL (see the usage above). The pin's net
    is its Metal1 polygon (one pad over a poly contact at the full pitch, the pin's wire with its Via1 landing at the
    half pitch: PIN must drive gates only), its gate area the GatPoly under that polygon's contacts intersected with
    Activ: the quantities of the kit's antenna deck. The Via1 stands at the pin's label (the pad's centre at the
    full pitch, the landing on the pin's Metal2 track at the half pitch)."""
    ly = db.Layout()
    ly.read(arrays_gds)
    top = ly.cell("ALONE_" + cell)
    if top is None:
        raise SystemExit(f"{arrays_gds} has no ALONE_{cell}")
    um = ly.dbu
    m1 = db.Region(top.begin_shapes_rec(L(ly, "Metal1"))).merged()
    labels = [it.shape().text.transformed(it.trans()) for it in top.begin_shapes_rec(L(ly, "Metal1.text"))
              if it.shape().is_text() and it.shape().text.string == pin]
    if not labels:
        raise SystemExit(f"ALONE_{cell}: no Metal1 label {pin}")
    pad = [p for p in m1.each() if p.inside(labels[0].position())]
    if len(pad) != 1:
        raise SystemExit(f"ALONE_{cell}: pin {pin} is not one Metal1 polygon")
    box = pad[0].is_box()
    pad_reg = db.Region(pad[0])
    pad = pad[0].bbox()
    conts = db.Region(top.begin_shapes_rec(L(ly, "Cont"))) & pad_reg
    poly = db.Region(top.begin_shapes_rec(L(ly, "GatPoly"))).merged().interacting(conts)
    gate = poly & db.Region(top.begin_shapes_rec(L(ly, "Activ")))
    if not conts.count() or not gate.area():
        raise SystemExit(f"ALONE_{cell}: pin {pin} drives no gate through its pad")
    if db.Region(top.begin_shapes_rec(L(ly, "Metal2"))).interacting(pad_reg).count():
        raise SystemExit(f"ALONE_{cell}: pin {pin} already has Metal2 over its pad")
    g_um2, m1_um2 = gate.area() * um * um, pad_reg.area() * um * um
    # Via1 on the pad (its centre) or on the landing (the label), Metal2 pad = the Metal1 pad (full pitch) or a
    # Via1 landing on the track (half pitch), a strip M2_W wide up to the plate, the plate above the row
    cx, cy = (pad.center().x, pad.center().y) if box else (labels[0].x, labels[0].y)
    v = int(round(0.19 / um)) // 2
    top.shapes(L(ly, "Via1")).insert(db.Box(cx - v, cy - v, cx + v, cy + v))
    w = int(round(T.M2_W / um)) // 2
    y_plate = int(round((T.ROW_HEIGHT + 1.0) / um))
    width = int(round(10.0 / um))
    e = int(round(T.V1_LAND_L / um)) // 2
    m2 = (db.Region(pad) if box else db.Region(db.Box(cx - w, cy - e, cx + w, cy + e))) + \
        db.Region(db.Box(cx - w, pad.top if box else cy + e, cx + w, y_plate))
    target = float(ratio) * g_um2 - m1_um2                      # Metal2 area that makes the ratio
    g = int(round(T.GRID / um))     # the plate height on the grid: the lowest that reaches RATIO, plus STEPS steps
    h = g * (math.ceil((target - m2.merged().area() * um * um) / (width * um) / um / g - 1e-9) + int(steps))
    if h <= int(round(1.0 / um)):
        raise SystemExit(f"ratio {ratio} needs no plate ({target:.3f} um2 of Metal2)")
    m2 = (m2 + db.Region(db.Box(cx - width // 2, y_plate, cx + width // 2, y_plate + h))).merged()
    top.shapes(L(ly, "Metal2")).insert(m2)
    ly.write(out)
    got = (m1_um2 + m2.area() * um * um) / g_um2
    return (f"ALONE_{cell} pin {pin}: gate {g_um2:.4f} um2, Metal1 {m1_um2:.4f} um2, Metal2 {m2.area() * um * um:.3f} "
            f"um2: cumulative metal / gate = {got:.4f} (the lowest plate on the grid reaching {float(ratio)}, "
            f"{int(steps):+d} grid steps)")


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    kind, out, args = argv[1], argv[2], argv[3:]
    if kind in ("arrayspacing", "antenna"):
        fn = mut_arrayspacing if kind == "arrayspacing" else mut_antenna
        print("mutation:", fn(args[0], out, *args[1:]))
        return
    kinds = {"rail": mut_rail, "spacing": mut_spacing, "devwidth": mut_devwidth, "contact": mut_contact,
             "cutnode": mut_cutnode, "swapmux": mut_swapmux, "swappins": mut_swappins, "c42mux": mut_c42mux}
    fn = kinds.get(kind)
    if fn is None:
        sys.exit(f"unknown mutation {kind!r}; allowed: {', '.join(kinds)}, arrayspacing, antenna")
    celltable.get(args[0])
    layout, infos = B.build_all()
    what = fn(layout, infos, *args)
    layout.write(out)
    print("mutation:", what)


if __name__ == "__main__":
    main(sys.argv)
