"""Gate-matrix layout engine shared by every primitive PCell.

A primitive is a list of columns on the Metal2 track grid (one column per 0.48 um):
  SD(nnet, pnet)         source/drain contact column in the nMOS and pMOS rows (None = no diffusion,
                         '~name' = diffusion without contact: an internal series node)
  G(ngate, pgate, wn, wp) gate column: one straight GatPoly rectangle per row over the diffusion
  GAP                    empty column (diffusion break, Act.b)
The engine draws diffusion runs, gates, contacts, Metal1 straps to the rails, and routes every
other net on Metal1 tracks in the channel between the diffusions, with Metal2 drops at S/D
columns (Metal2 is part of the pin of pin nets). Gate columns carry no Metal2, so every input has
a free Metal2 track above its Metal1 landing.
All checks raise GeometryError naming the column and the rule, never a silent wrong layout.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tech"))
import template as T  # noqa: E402

POWER = ("VDD", "VSS")


class GeometryError(ValueError):
    pass


class Col:
    kind = "gap"

    def __init__(self):
        self.nnet = self.pnet = None


class SD(Col):
    kind = "sd"

    def __init__(self, nnet, pnet, jump=()):
        self.nnet, self.pnet = nnet, pnet
        if jump:
            if not all(n in POWER or n is None for n in (nnet, pnet)):
                raise GeometryError(f"SD({nnet}, {pnet}): a jump needs a column whose Metal2 track is free "
                                    f"(both rows VSS/VDD or empty)")
            self.jump = list(jump)


class G(Col):
    kind = "g"

    def __init__(self, ngate, pgate, wn=None, wp=None):
        self.nnet, self.pnet = ngate, pgate
        self.wn, self.wp = wn, wp


class GAP(Col):
    kind = "gap"


class JUMP(Col):
    """Empty column (like GAP) where Metal2 joins the channel tracks of one net that the recipe
    split into aliases NET, NET#2, ... (lets a net sit on two levels, e.g. around split gates).
    A jump may also ride on a rail S/D column (SD(..., jump=[NET])): the straps of VSS/VDD reach
    the rails on Metal1 only, so the column's Metal2 track is free (primitives.concat folds a JUMP
    into a neighbouring rail column)."""
    kind = "gap"

    def __init__(self, *nets):
        self.nnet = self.pnet = None
        self.jump = list(nets)


def base(net):
    """Real net name of an alias 'NET#k'."""
    return net.split("#")[0] if net else net


def snap(v):
    return round(round(v / T.GRID) * T.GRID, 3)


# ---------------------------------------------------------------------------------------------
# devices implied by the columns (used by LVS reference checks and tests)
def diffusion_runs(cols, row):
    """Yield (start, end) column indices of maximal diffusion runs in row 'n' or 'p'."""
    runs, start = [], None
    for i, c in enumerate(cols):
        net = c.nnet if row == "n" else c.pnet
        present = c.kind != "gap" and net is not None
        if present and start is None:
            start = i
        if not present and start is not None:
            runs.append((start, i - 1))
            start = None
    if start is not None:
        runs.append((start, len(cols) - 1))
    for a, b in runs:
        if cols[a].kind != "sd" or cols[b].kind != "sd":
            raise GeometryError(f"{row}-row diffusion run over columns {a}..{b} must start and end with an S/D "
                                f"column (Act.c: drain/source extension)")
        for i in range(a, b):
            if cols[i].kind == "sd" and cols[i + 1].kind == "sd":
                raise GeometryError(f"columns {i},{i+1}: two S/D columns side by side in the {row} row; "
                                    f"put a gate between them or a GAP (Act.b)")
    return runs


def devices(cols):
    """List of (type, drain, gate, source, w) from the column list, left to right."""
    out = []
    for row, typ in (("n", "nmos"), ("p", "pmos")):
        for a, b in diffusion_runs(cols, row):
            for i in range(a, b + 1):
                c = cols[i]
                if c.kind == "g":
                    w = c.wn if row == "n" else c.wp
                    left = _sd_node(cols, i - 1, row, a)
                    right = _sd_node(cols, i + 1, row, b)
                    out.append((typ, base(left), base(c.nnet if row == "n" else c.pnet), base(right), w))
    return out


def _sd_node(cols, i, row, bound):
    c = cols[i]
    if c.kind == "sd":
        return c.nnet if row == "n" else c.pnet
    return f"_{row}{min(i, i + 1)}"   # uncontacted diffusion between two series gates


def sd_contact_ys(i, row, w, under):
    """Bottoms of the S/D contacts of column i in row 'n' or 'p' of a diffusion w wide: as many as Cnt.c (Activ
    enclosure), Cnt.b (spacing) and the strap limit allow (under: a channel wire on the outer level passes over
    the column, so the strap stops lower). A 0.96 nMOS holds two (bottoms 0.57 and 0.91)."""
    if row == "n":
        a0, a1 = T.N_ACT_BOT, T.N_ACT_BOT + w
        smax = T.N_STRAP_TOP_UNDER if under else T.N_STRAP_TOP_MAX
        lo, hi = a0 + T.CNT_ACT_ENC, min(a1 - T.CNT_ACT_ENC, smax - T.M1_ENDCAP)
        ys, y = [], lo
        while y + T.CNT <= hi + 1e-9:
            ys.append(snap(y)); y += T.CNT + T.CNT_S
    else:
        a0, a1 = T.P_ACT_TOP - w, T.P_ACT_TOP
        smin = T.P_STRAP_BOT_UNDER if under else T.P_STRAP_BOT_MIN
        lo, hi = max(a0 + T.CNT_ACT_ENC, smin + T.M1_ENDCAP), a1 - T.CNT_ACT_ENC
        ys, y = [], hi - T.CNT
        while y >= lo - 1e-9:
            ys.append(snap(y)); y -= T.CNT + T.CNT_S
    if not ys:
        raise GeometryError(f"column {i}: no room for a contact in the {row} row (Cnt.c, Cnt.b)")
    return ys


# ---------------------------------------------------------------------------------------------
def _route_plan(cols, max_steps=None):
    """Assign channel levels to nets. Returns dict net -> level (nets that need a track).
    max_steps: give up (GeometryError) after that many backtracking steps (a count, never a time limit;
    the layout search sets one, the build does not)."""
    pins = {}   # net -> list of (col, where) where in {'n','p','g'}
    for i, c in enumerate(cols):
        if c.kind == "sd":
            for where, net in (("n", c.nnet), ("p", c.pnet)):
                if net and net not in POWER and not net.startswith("~"):
                    pins.setdefault(net, []).append((i, where))
        elif c.kind == "g":
            for where, net in (("gn", c.nnet), ("gp", c.pnet)):
                if net in POWER:
                    raise GeometryError(f"column {i}: gate tied to {net} is not supported (use a tie cell)")
            if c.nnet and c.pnet and c.nnet == c.pnet:
                pins.setdefault(c.nnet, []).append((i, "g"))
            else:
                if c.nnet:
                    pins.setdefault(c.nnet, []).append((i, "gn"))
                if c.pnet:
                    pins.setdefault(c.pnet, []).append((i, "gp"))
    _add_jumps(cols, pins, lambda i: (i, "j"))
    tracked = {}
    for net, ps in pins.items():
        colset = {p[0] for p in ps}
        kinds = {p[1] for p in ps}
        # a net on one S/D column only (n and/or p) needs no track: straps + Metal2 join it
        if len(colset) == 1 and kinds <= {"n", "p"}:
            continue
        tracked[net] = (min(colset), max(colset))
    # vertical constraints: level(upper) >= level(lower) + 2 at a column where both drop
    cons = []
    for i, c in enumerate(cols):
        lo, hi = c.nnet, c.pnet
        if c.kind == "sd" or (c.kind == "g" and lo != hi):
            if lo in tracked and hi in tracked and lo != hi:
                cons.append((lo, hi, c.kind))
    nets = sorted(tracked, key=lambda n: (tracked[n][0], tracked[n][1], n))
    nlev = len(T.CHANNEL_TRACKS)
    assign = {}

    gated = {n for n, ps in pins.items() if any(p[1] in ("g", "gn", "gp") for p in ps)}

    def ok(net, lev):
        if net in gated and not T.GATE_LEVEL_MIN <= lev <= T.GATE_LEVEL_MAX:
            return False
        a0, a1 = tracked[net]
        for other, ol in assign.items():
            b0, b1 = tracked[other]
            if ol == lev and not (a1 < b0 or b1 < a0):
                return False
        return _stacks_ok(net, lev, assign, cons, nlev)

    inner_first = sorted(range(nlev), key=lambda v: (v in (0, nlev - 1), v))
    if next(_level_search(nets, lambda n: inner_first, ok, assign, max_steps), None) is None:
        raise GeometryError(f"channel routing failed: {len(nets)} nets {nets} do not fit in {nlev} Metal1 channel "
                            f"tracks with constraints {cons}; reorder the columns")
    return assign, tracked


def _stack_ok(ln, lp, kind, nlev):
    """Two drops in one column: the n-side one from below, the p-side one from above. Metal2 ends (and pads) need
    two levels between them; an S/D net on the outer level joins its strap on Metal1 directly and leaves Metal2
    free (see build()). Split-gate poly (kind 'g') always needs the two levels."""
    if lp >= ln + 2:
        return True
    return kind == "sd" and ((ln == 0 and lp >= 1) or (lp == nlev - 1 and ln <= nlev - 2))


def _stacks_ok(name, lev, assign, cons, nlev):
    """Level lev for 'name' keeps every column stack (cons: (n-side, p-side, kind)) with the levels assigned."""
    for lo, hi, kind in cons:
        if lo == name and hi in assign and not _stack_ok(lev, assign[hi], kind, nlev):
            return False
        if hi == name and lo in assign and not _stack_ok(assign[lo], lev, kind, nlev):
            return False
    return True


def _level_search(names, levels, ok, assign, max_steps):
    """Depth-first level assignment of names in order (levels(name): the levels to try, in order; ok(name, lev)
    against 'assign'); yields every complete assignment (assign itself holds it while the caller looks).
    max_steps: GeometryError after that many steps (a count, never a time)."""
    steps = [0]

    def bt(k):
        steps[0] += 1
        if max_steps is not None and steps[0] > max_steps:
            raise GeometryError(f"channel routing gave up after {max_steps} backtracking steps")
        if k == len(names):
            yield assign
            return
        for lev in levels(names[k]):
            if ok(names[k], lev):
                assign[names[k]] = lev
                yield from bt(k + 1)
                del assign[names[k]]
    return bt(0)


def diffusion_boxes(cols, run_w):
    """Check the gate widths and yield (row, first col, last col, w, y0, y1) of every diffusion run; fills
    run_w[(row, col)] with the run's width."""
    for i, c in enumerate(cols):
        if c.kind == "g":
            for row, net, w in (("n", c.nnet, c.wn), ("p", c.pnet, c.wp)):
                if net is None:
                    continue
                wmax = T.WN_MAX if row == "n" else T.WP_MAX
                if w is None or not (T.W_MIN - 1e-9 <= w <= wmax + 1e-9):
                    raise GeometryError(f"column {i}: w{row}={w} out of range [{T.W_MIN}, {wmax}] um")
                if abs(snap(w) - w) > 1e-9:
                    raise GeometryError(f"column {i}: w{row}={w} is off the {T.GRID} um grid")
    out = []
    for row in ("n", "p"):
        for a, b in diffusion_runs(cols, row):
            ws = {(cols[i].wn if row == "n" else cols[i].wp) for i in range(a, b + 1) if cols[i].kind == "g"}
            if len(ws) != 1:
                raise GeometryError(f"{row}-row run {a}..{b}: all gates of one diffusion run need one width, got {sorted(ws)}")
            w = ws.pop()
            for i in range(a, b + 1):
                run_w[(row, i)] = w
            if row == "n":
                out.append((row, a, b, w, T.N_ACT_BOT, T.N_ACT_BOT + w))
            else:
                out.append((row, a, b, w, T.P_ACT_TOP - w, T.P_ACT_TOP))
    return out


def build(layout, cell, cols, pins=(), name=None, label=True, rail_w=None, pitch="full"):
    """Draw the columns into 'cell' (klayout.db). pins: external net names (get pin shapes + text).
    pitch: "full" (one column per Metal2 track: the compressors) or "half" (build_half: the row cells).
    Returns a dict with width, devices and per-net shapes for views."""
    import klayout.db as db

    def L(key):
        ln, dt = T.LAYERS[key]
        return layout.layer(ln, dt)

    def box(key, x0, y0, x1, y1, net=None):
        b = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
        cell.shapes(L(key)).insert(b)
        if net is not None:
            shapes.setdefault(base(net), []).append((key, b))
        return b

    shapes = {}
    ncols = len(cols)
    W = T.cell_width(ncols)
    H = T.ROW_HEIGHT
    if pitch not in T.PITCHES:
        raise GeometryError(f"pitch={pitch!r}: allowed values are {', '.join(T.PITCHES)}")
    if pitch == "half":
        return build_half(layout, cell, cols, pins=pins, label=label, rail_w=rail_w)
    devs = devices(cols)   # validates runs

    # --- diffusion runs -------------------------------------------------------------------
    run_w = {}
    for row, a, b, w, y0, y1 in diffusion_boxes(cols, run_w):
        box("Activ", T.col_x(a) - T.CNT / 2 - T.CNT_ACT_ENC, y0, T.col_x(b) + T.CNT / 2 + T.CNT_ACT_ENC, y1)

    assign, tracked = _route_plan(cols)
    lev_y = {net: T.channel_y(lev) for net, lev in assign.items()}
    top = len(T.CHANNEL_TRACKS) - 1
    under_lo = {i for n, (a, b) in tracked.items() if assign[n] == 0 for i in range(a, b + 1)}
    under_hi = {i for n, (a, b) in tracked.items() if assign[n] == top for i in range(a, b + 1)}

    def pad(x, y, net):
        box("Metal1", x - T.PAD_W / 2, y - T.PAD_H / 2, x + T.PAD_W / 2, y + T.PAD_H / 2, net)

    def via1(x, y, net):
        box("Via1", x - T.V1 / 2, y - T.V1 / 2, x + T.V1 / 2, y + T.V1 / 2)

    def m2(x, y0, y1, net):
        if y1 - y0 < T.M2_AREA / T.M2_W:
            raise GeometryError("internal: short Metal2")
        box("Metal2", x - T.M2_W / 2, y0, x + T.M2_W / 2, y1, net)

    # --- gates -----------------------------------------------------------------------------
    for i, c in enumerate(cols):
        if c.kind != "g":
            continue
        x = T.col_x(i)
        hl = T.GAT_L / 2
        shared = c.nnet is not None and c.nnet == c.pnet
        ny1 = T.N_ACT_BOT + (c.wn or 0)
        py0 = T.P_ACT_TOP - (c.wp or 0)
        if shared:
            box("GatPoly", x - hl, T.N_ACT_BOT - T.GAT_ENDCAP, x + hl, T.P_ACT_TOP + T.GAT_ENDCAP)
            contacts = [(c.nnet, lev_y[c.nnet])]
        else:
            contacts = []
            if c.nnet:
                y = lev_y[c.nnet]
                box("GatPoly", x - hl, T.N_ACT_BOT - T.GAT_ENDCAP, x + hl, max(ny1 + T.GAT_ENDCAP, y))
                contacts.append((c.nnet, y))
            if c.pnet:
                y = lev_y[c.pnet]
                box("GatPoly", x - hl, min(py0 - T.GAT_ENDCAP, y), x + hl, T.P_ACT_TOP + T.GAT_ENDCAP)
                contacts.append((c.pnet, y))
        for net, y in contacts:
            e = T.CNT / 2 + T.CNT_GAT_ENC
            box("GatPoly", x - e, y - e, x + e, y + e)
            box("Cont", x - T.CNT / 2, y - T.CNT / 2, x + T.CNT / 2, y + T.CNT / 2)
            pad(x, y, net)

    # --- S/D columns ------------------------------------------------------------------------
    for i, c in enumerate(cols):
        if c.kind != "sd":
            continue
        x = T.col_x(i)
        vias = {}
        for row, net in (("n", c.nnet), ("p", c.pnet)):
            if net is None or net.startswith("~"):
                continue      # no diffusion here, or an uncontacted series node
            if (row, net) in (("n", "VDD"), ("p", "VSS")):
                raise GeometryError(f"column {i}: {net} on the {row}MOS row is not supported (its strap would "
                                    f"cross the channel); tie nMOS to VSS and pMOS to VDD")
            ys = sd_contact_ys(i, row, run_w[(row, i)], i in (under_lo if row == "n" else under_hi))
            for y in ys:
                box("Cont", x - T.CNT / 2, y, x + T.CNT / 2, y + T.CNT)
            s0, s1 = min(ys) - T.M1_ENDCAP, max(ys) + T.CNT + T.M1_ENDCAP
            hw = T.STRAP_W / 2
            if net == "VSS":
                box("Metal1", x - hw, 0, x + hw, s1, net)
                continue
            if net == "VDD":
                box("Metal1", x - hw, s0, x + hw, H, net)
                continue
            # keep the strap a legal Metal1 area and long enough to hold a Via1 at its inner end
            minlen = max(T.M1_AREA / T.STRAP_W, T.V1 + 2 * T.V1_ENDCAP) + 0.01
            if net in tracked and assign[net] == (0 if row == "n" else top):
                # outer level right over this diffusion: the strap itself reaches the track
                ty = lev_y[net]
                if row == "n":
                    s1 = ty + T.M1_W / 2
                else:
                    s0 = ty - T.M1_W / 2
                box("Metal1", x - hw, s0, x + hw, s1, net)
                continue
            if row == "n":
                s1 = max(s1, s0 + minlen)
                vy = s1 - T.V1_ENDCAP - T.V1 / 2
                if s1 > (T.N_STRAP_TOP_UNDER if i in under_lo else T.N_STRAP_TOP_MAX) + 1e-9:
                    raise GeometryError(f"column {i}: n strap too long for the channel above it")
            else:
                s0 = min(s0, s1 - minlen)
                vy = s0 + T.V1_ENDCAP + T.V1 / 2
                if s0 < (T.P_STRAP_BOT_UNDER if i in under_hi else T.P_STRAP_BOT_MIN) - 1e-9:
                    raise GeometryError(f"column {i}: p strap too long for the channel below it")
            box("Metal1", x - hw, s0, x + hw, s1, net)
            vias[row] = (net, vy)
        # Metal2 drops from the straps to the channel tracks (or straight across for one-column nets)
        if "n" in vias and "p" in vias and vias["n"][0] == vias["p"][0] and vias["n"][0] not in tracked:
            net = vias["n"][0]
            via1(x, vias["n"][1], net); via1(x, vias["p"][1], net)
            m2(x, vias["n"][1] - T.V1 / 2 - T.M2_ENDCAP, vias["p"][1] + T.V1 / 2 + T.M2_ENDCAP, net)
            continue
        for row, (net, vy) in vias.items():
            if net not in tracked:
                continue          # single-column net seen from one side only: the strap is the pin
            ty = lev_y[net]
            via1(x, vy, net)
            via1(x, ty, net)
            pad(x, ty, net)
            e = T.V1 / 2 + T.M2_ENDCAP
            if row == "n":
                y0, y1 = vy - e, ty + e
                y0 = min(y0, y1 - T.M2_AREA / T.M2_W - 0.01)
            else:
                y0, y1 = ty - e, vy + e
                y1 = max(y1, y0 + T.M2_AREA / T.M2_W + 0.01)
            m2(x, y0, y1, net)

    # --- channel track wires --------------------------------------------------------------------
    for net, (c0, c1) in tracked.items():
        y = lev_y[net]
        box("Metal1", T.col_x(c0) - T.PAD_W / 2, y - T.M1_W / 2, T.col_x(c1) + T.PAD_W / 2, y + T.M1_W / 2, net)

    # --- jumps: Metal2 joining the levels of one net's aliases --------------------------------
    for i, c in enumerate(cols):
        for net in getattr(c, "jump", []):
            x = T.col_x(i)
            ys = sorted(lev_y[a] for a in tracked if base(a) == net)
            for y in ys:
                via1(x, y, net)
                pad(x, y, net)
            for y0, y1 in zip(ys, ys[1:]):
                if y1 - y0 - T.PAD_H < T.M1_S:   # aliases on adjacent levels: one Metal1 shape (M1.b)
                    box("Metal1", x - T.PAD_W / 2, y0, x + T.PAD_W / 2, y1, net)
            e = T.V1 / 2 + T.M2_ENDCAP
            m2(x, ys[0] - e, max(ys[-1] + e, ys[0] - e + T.M2_AREA / T.M2_W + 0.01), net)

    # --- wells, implant, rails, boundary --------------------------------------------------------
    has_p = any(c.pnet is not None and c.kind != "gap" for c in cols)
    draw_frame(layout, cell, W, nwell=True, psd=has_p, rail_w=rail_w)
    if label:
        for net in pins:
            if net not in shapes:
                raise GeometryError(f"pin {net} has no shape in this primitive")
            # the label goes on the largest Metal1 shape of the net
            key, b = max(((k, b) for k, b in shapes[net] if k == "Metal1"), key=lambda kb: kb[1].area())
            cell.shapes(L("Metal1.pin")).insert(b)
            cell.shapes(L("Metal1.text")).insert(db.DText(net, db.DTrans(b.center().x, b.center().y)))
            for k, b2 in shapes[net]:
                if k == "Metal1" and b2 != b:
                    cell.shapes(L("Metal1.pin")).insert(b2)
                if k == "Metal2":
                    cell.shapes(L("Metal2.pin")).insert(b2)
    return {"width": W, "devices": devs, "shapes": shapes, "tracks": assign}


def draw_frame(layout, cell, W, nwell=True, psd=True, rail_w=None):
    """Rails with their pin labels, NWell, pSD and prBoundary for a cell of width W.
    rail_w: the PCell rail parameter (default: the template value)."""
    import klayout.db as db

    def L(key):
        return layout.layer(*T.LAYERS[key])

    H, r = T.ROW_HEIGHT, (T.RAIL_W if rail_w is None else rail_w) / 2
    for net, y in (("VSS", 0.0), ("VDD", H)):
        b = db.DBox(0, snap(y - r), W, snap(y + r))
        cell.shapes(L("Metal1")).insert(b)
        cell.shapes(L("Metal1.pin")).insert(b)
        cell.shapes(L("Metal1.text")).insert(db.DText(net, db.DTrans(W / 2, y)))
    if nwell:
        cell.shapes(L("NWell")).insert(db.DBox(0, T.WELL_EDGE, W, T.NWELL_TOP))
    if psd:
        cell.shapes(L("pSD")).insert(db.DBox(0, T.WELL_EDGE, W, T.PSD_TOP))
    cell.shapes(L("prBoundary")).insert(db.DBox(0, 0, W, H))


# =============================================================================================
# Half pitch (the row cells; tech/template.py COL_PITCH, docs/template.md section 7)
#
# Columns no longer sit on Metal2 tracks: a gate and its S/D contact are COL_PITCH (0.255) apart, two gates
# with an uncontacted diffusion between them SERIES_PITCH (0.31) or more, contacts across a diffusion break
# BREAK_PITCH (0.51). A gate-contact head that would face a series neighbour moves off the gate centre
# (HEAD_SHIFT, flush with the gate edge away from the neighbour); where both sides are series neighbours it
# stays centred and the pitch opens. Channel wires are WIRE_W (0.16) high: a gate contact needs no pad, a Via1
# the smaller landing V1_LAND_L x V1_LAND_W. Every signal pin gets a Via1 landing on a Metal2 track
# (x = k * M2_PITCH) whose track is free of other Metal2 from the landing to the top or the bottom cell edge
# (pin_access). Every drawn cell is checked by check_rules() (GeometryError naming column and rule).

def _contacted(c):
    """An S/D column with a contact in at least one row."""
    return c.kind == "sd" and any(n is not None and not n.startswith("~") for n in (c.nnet, c.pnet))


def _series_node(c):
    """An S/D column without any contact (an uncontacted node between two series gates)."""
    return c.kind == "sd" and not _contacted(c)


def _may_carry_m2(c):
    """A column that may carry vertical Metal2: a jump, or an S/D column with a signal net."""
    return bool(getattr(c, "jump", None)) or (
        c.kind == "sd" and any(n is not None and n not in POWER and not n.startswith("~") for n in (c.nnet, c.pnet)))


def head_shifts(cols):
    """Per gate column: -1 (head moved left), 0 (centred) or +1 (moved right). A head moves away from a
    series neighbour (a gate across an uncontacted node, or a gate right beside it) when only one side has one."""
    out = {}
    for i, c in enumerate(cols):
        if c.kind != "g":
            continue
        left = (i >= 1 and cols[i - 1].kind == "g") or (i >= 2 and _series_node(cols[i - 1]) and cols[i - 2].kind == "g")
        right = (i + 1 < len(cols) and cols[i + 1].kind == "g") or \
            (i + 2 < len(cols) and _series_node(cols[i + 1]) and cols[i + 2].kind == "g")
        out[i] = int(left) - int(right)
    return out


def head_extent(shift):
    """(left, right) reach of a gate-contact head from its gate centre."""
    return (round(T.HEAD / 2 - shift * T.HEAD_SHIFT, 3), round(T.HEAD / 2 + shift * T.HEAD_SHIFT, 3))


def _half_gap(cols, j, i, shifts):
    """Least centre distance of anchor columns j < i (columns between them are uncontacted nodes only)."""
    a, b = cols[j], cols[i]
    ka = "c" if _contacted(a) else a.kind
    kb = "c" if _contacted(b) else b.kind
    d = 0.0
    if i - j == 1:
        pair = {ka, kb}
        if pair == {"c"}:
            d = T.BREAK_PITCH              # contacts of two rows side by side: keep a break's distance
        elif pair != {"g"}:
            d = T.COL_PITCH                # gate/contact (Cnt.f), or either side of a break (Act.b)
    if ka == kb == "g" and i - j <= 2:     # two gates with at most one column between them: Gat.b, heads included
        ra = head_extent(shifts[j])[1]
        lb = head_extent(shifts[i])[0]
        hl = T.GAT_L / 2
        d = max(d, T.SERIES_PITCH, ra + hl + T.GAT_S, lb + hl + T.GAT_S, ra + lb + T.GAT_S)
    if _may_carry_m2(a) and _may_carry_m2(b):
        d = max(d, T.M2_COL_S)             # Mn.a + Mn.b between two vertical Metal2 lines
    return round(d, 3)


def half_x(cols):
    """x of every column at the half pitch, and the cell width rounded up to whole sites.
    The first contact centre stands FIRST_COL_X from the left edge, the last one as far from the right edge
    before the rounding."""
    if not cols:
        raise GeometryError("no columns")
    shifts = head_shifts(cols)
    anchors = [i for i, c in enumerate(cols) if not _series_node(c)]
    for i, c in enumerate(cols):
        if _series_node(c) and not (0 < i < len(cols) - 1 and cols[i - 1].kind == "g" and cols[i + 1].kind == "g"):
            raise GeometryError(f"column {i}: an uncontacted S/D node must stand between two gates (Act.c)")
    x = {}
    for k, i in enumerate(anchors):
        if k == 0:
            x[i] = T.FIRST_COL_X
            continue
        x[i] = snap(max(x[j] + _half_gap(cols, j, i, shifts) for j in anchors[max(0, k - 3):k]))
    for i, c in enumerate(cols):
        if i not in x:
            x[i] = snap((x[i - 1] + x[i + 1]) / 2)
    xs = [x[i] for i in range(len(cols))]
    return xs, T.sites_up(xs[-1] + T.FIRST_COL_X)


def _half_pins(cols, xs, shifts):
    """net -> list of (col, where, x of its landing or contact) for every signal net of the columns."""
    pins = {}
    for i, c in enumerate(cols):
        if c.kind == "sd":
            for where, net in (("n", c.nnet), ("p", c.pnet)):
                if net and net not in POWER and not net.startswith("~"):
                    pins.setdefault(net, []).append((i, where, xs[i]))
        elif c.kind == "g":
            for net in (c.nnet, c.pnet):
                if net in POWER:
                    raise GeometryError(f"column {i}: gate tied to {net} is not supported (use a tie cell)")
            xc = snap(xs[i] + shifts[i] * T.HEAD_SHIFT)
            if c.nnet and c.nnet == c.pnet:
                pins.setdefault(c.nnet, []).append((i, "g", xc))
            else:
                for where, net in (("gn", c.nnet), ("gp", c.pnet)):
                    if net:
                        pins.setdefault(net, []).append((i, where, xc))
    _add_jumps(cols, pins, lambda i: (i, "j", xs[i]))
    return pins


def _add_jumps(cols, pins, entry):
    """Append entry(col) to every alias of a net a column jumps (pins: net -> landings)."""
    for i, c in enumerate(cols):
        for net in getattr(c, "jump", []):
            aliases = sorted(n for n in pins if base(n) == net)
            if len(aliases) < 2:
                raise GeometryError(f"column {i}: JUMP({net}) needs at least two aliases {net}, {net}#2 in use")
            for a in aliases:
                pins[a].append(entry(i))


def _reach(where):
    """Half length of a channel wire's landing of this kind along the wire."""
    return T.CNT_LAND_L / 2 if where in ("g", "gn", "gp") else T.V1_LAND_L / 2


def _wire_extent(ps, extra=()):
    """(x0, x1) of the Metal1 channel wire joining the landings ps (and x positions 'extra' of Via1 landings),
    at least M1_WIRE_MIN_L long (M1.d)."""
    lo = min([x - _reach(w) for _, w, x in ps] + [x - T.V1_LAND_L / 2 for x in extra])
    hi = max([x + _reach(w) for _, w, x in ps] + [x + T.V1_LAND_L / 2 for x in extra])
    # a wire with an S/D landing carries a strap or a Via1 landing there and the pin's landing: M1.d is met
    # without growing it (check_rules measures it on the drawn cell)
    sd = any(w in ("n", "p") for _, w, _x in ps)
    if not sd and hi - lo < T.M1_WIRE_MIN_L:
        grow = (T.M1_WIRE_MIN_L - (hi - lo)) / 2
        lo, hi = lo - grow, hi + grow
    return (snap(lo), snap(hi))


def _clash(a, b):
    """Two wire extents on one level closer than M1.b."""
    return a[0] < b[1] + T.M1_S - 1e-9 and b[0] < a[1] + T.M1_S - 1e-9


def _half_segments(pinmap, pin_x):
    """The channel wires to route: name -> dict(net, ps, levels, extent, pin). A pin net (pin_x: net -> x of its
    Metal2 track) gets one wire per group of its landings, each reaching the track: its n-row contacts on the
    level over the nMOS (straps reach it on Metal1), its p-row contacts on the level over the pMOS, its gate
    contacts (one wire per alias) on a gate level; Metal2 on the track joins them. Any other net gets one wire on
    one level (Metal2 drops at its S/D columns), none when it is one S/D column only (Metal2 straight across)."""
    top = len(T.CHANNEL_TRACKS) - 1
    gate_levels = list(range(T.GATE_LEVEL_MIN, T.GATE_LEVEL_MAX + 1))
    segs = {}
    for net, ps in sorted(pinmap.items()):
        b = base(net)
        if b in pin_x:
            x = pin_x[b]
            # the n (p) wire prefers the level over its own diffusion (straps reach it on Metal1), else any
            # level with Metal2 drops at its columns
            groups = (("n", [p for p in ps if p[1] == "n"], list(range(top + 1))),
                      ("p", [p for p in ps if p[1] == "p"], list(range(top, -1, -1))),
                      ("g", [p for p in ps if p[1] in ("g", "gn", "gp")], gate_levels))
            for key, grp, levels in groups:
                if grp:
                    name = net if key == "g" else f"{net}@{key}"
                    segs[name] = dict(net=b, ps=grp, levels=levels, extent=_wire_extent(grp, [x]), pin=True)
            continue
        colset = {p[0] for p in ps}
        kinds = {p[1] for p in ps}
        if len(colset) == 1 and kinds <= {"n", "p"}:
            continue
        if any(p[1] in ("g", "gn", "gp") for p in ps):
            levels = gate_levels
        else:
            first = [0] if kinds <= {"n", "j"} else [top] if kinds <= {"p", "j"} else []
            levels = first + [v for v in sorted(range(top + 1), key=lambda v: (v in (0, top), v)) if v not in first]
        segs[net] = dict(net=b, ps=ps, levels=levels, extent=_wire_extent(ps), pin=False)
    return segs


def _half_route_plans(cols, segs, max_steps=None):
    """Channel levels of the wires of _half_segments: two wires of different nets on one level keep M1.b between
    their x extents; where one column holds an n-side and a p-side landing of different nets the levels stack
    (two levels apart for Metal2 ends or split-gate poly, as _route_plan). Yields seg -> level, one assignment
    after the other (each wire's preferred levels first); GeometryError when there is none."""
    seg_of = {}
    for name, sg in segs.items():
        for col, where, _x in sg["ps"]:
            seg_of[(col, where)] = name
    nlev = len(T.CHANNEL_TRACKS)
    cons = []
    for i, c in enumerate(cols):
        if c.kind == "sd":
            a, b = seg_of.get((i, "n")), seg_of.get((i, "p"))
        elif c.kind == "g" and c.nnet != c.pnet:
            a, b = seg_of.get((i, "gn")), seg_of.get((i, "gp"))
        else:
            continue
        if a and b and segs[a]["net"] != segs[b]["net"]:
            cons.append((a, b, c.kind))

    # wires of other nets with Metal2 drops last: the enumeration varies them first (their drops decide pin access)
    drops = {n for n, sg in segs.items() if not sg["pin"] and any(p[1] in ("n", "p") for p in sg["ps"])}
    names = sorted(segs, key=lambda n: (n in drops, len(segs[n]["levels"]), segs[n]["extent"], n))
    assign = {}

    def ok(name, lev):
        sg = segs[name]
        for other, ol in assign.items():
            if ol == lev and _clash(sg["extent"], segs[other]["extent"]):
                if segs[other]["net"] != sg["net"]:
                    return False
                a, b = sg["extent"], segs[other]["extent"]
                if a[0] > b[1] or b[0] > a[1]:
                    return False          # one net's wires on one level: they overlap (one shape) or keep M1.b
        return _stacks_ok(name, lev, assign, cons, nlev)

    found = False
    for a in _level_search(names, lambda n: segs[n]["levels"], ok, assign, max_steps):
        found = True
        yield dict(a)
    if not found:
        raise GeometryError(f"channel routing failed at the half pitch: {len(names)} wires {names} do not fit in "
                            f"{nlev} Metal1 channel tracks with constraints {cons}; reorder the columns")


def pin_tracks(width, pinmap, pins, cols, xs):
    """Candidate Metal2 tracks of each pin: x = k * M2_PITCH strictly inside the cell, within one track of the
    pin's landings; tracks inside the pin's span first, among them those clear (M2_COL_S) of every column that
    may carry another net's Metal2, then the nearest to the pin's middle."""
    busy = [xs[i] for i, c in enumerate(cols) if getattr(c, "jump", None) or (c.kind == "sd" and any(
        n is not None and n not in POWER and not n.startswith("~") and base(n) not in pins for n in (c.nnet, c.pnet)))]
    out = {}
    for net in pins:
        px = [x for n, ps in pinmap.items() if base(n) == net for _c, _w, x in ps]
        lo, hi = min(px), max(px)
        cand = []
        for k in range(1, int(round(width / T.M2_PITCH))):
            x = round(T.M2_TRACK_OFFSET + k * T.M2_PITCH, 3)
            d = max(lo - x, x - hi, 0.0)
            if d <= T.M2_PITCH + 1e-9:
                clear = all(abs(x - b) >= T.M2_COL_S - 1e-9 for b in busy)
                cand.append((round(d, 3) > 0, not clear, round(abs(x - (lo + hi) / 2), 3), k, x))
        out[net] = [c[-1] for c in sorted(cand)]
        if not out[net]:
            raise GeometryError(f"pin {net}: no Metal2 track within {T.M2_PITCH} um of its landings (pin access)")
    return out


def _combos(cands, limit):
    """Pin-track choices, distinct tracks, fewest steps from each pin's nearest track first; at most 'limit'."""
    import itertools
    names = sorted(cands)
    rank = sorted(itertools.product(*[range(len(cands[n])) for n in names]), key=lambda t: (sum(t), max(t, default=0), t))
    out = []
    for t in rank:
        xs = [cands[n][k] for n, k in zip(names, t)]
        if len(set(xs)) == len(xs):
            out.append(dict(zip(names, xs)))
            if len(out) >= limit:
                break
    return out


def check_pin_access(shapes, pin_x, assign, segs):
    """Every pin's Via1 landings sit on its track (x = k * M2_PITCH) and no other Metal2 comes closer than
    Mn.a + Mn.b (M2_COL_S, centre to centre) to that track where it could meet the pin: over the pin's own
    Metal2 line (plus Mn.b), or -- a pin without one -- from the landing's Metal2 (M2_MIN_L long) to the top
    or the bottom cell edge, so a router reaches the pin along its track. GeometryError naming pin and rule."""
    lines = [((b[0] + b[2]) / 2, b[1], b[3], n, c) for k, b, n, c in shapes if k == "Metal2"]
    for net, x in sorted(pin_x.items()):
        if abs(round((x - T.M2_TRACK_OFFSET) / T.M2_PITCH) * T.M2_PITCH + T.M2_TRACK_OFFSET - x) > 1e-6:
            raise GeometryError(f"pin {net}: landing x {x} is not on a Metal2 track (pin access)")
        own = [ln for ln in lines if ln[3] == net and abs(ln[0] - x) < 1e-6]
        near = [ln for ln in lines if not (ln[3] == net and abs(ln[0] - x) < 1e-6)
                and abs(ln[0] - x) < T.M2_COL_S - 1e-9]
        if own:
            y0, y1 = min(ln[1] for ln in own) - T.M2_S, max(ln[2] for ln in own) + T.M2_S
            for ln in near:
                if ln[1] < y1 and ln[2] > y0:
                    raise GeometryError(f"pin {net}: Metal2 of {ln[3]} at x {ln[0]:.3f} (column {ln[4]}) closer than "
                                        f"{T.M2_COL_S} to the pin's track x {x:.2f} (Mn.b, pin access)")
            continue
        ys = [T.channel_y(assign[n]) for n, sg in segs.items() if sg["net"] == net]
        half = T.M2_MIN_L / 2 + T.M2_S
        up = all(ln[2] < min(ys) - half - 1e-9 for ln in near)
        down = all(ln[1] > max(ys) + half + 1e-9 for ln in near)
        if not (up or down):
            ln = near[0]
            raise GeometryError(f"pin {net}: Metal2 of {ln[3]} at x {ln[0]:.3f} (column {ln[4]}) blocks the pin's "
                                f"track x {x:.2f} both above and below its landing (pin access)")


def _half_draw(cols, xs, shifts, segs, assign, run_boxes, run_w, pin_x):
    """Every shape of a half-pitch cell but the frame: list of (layer, (x0, y0, x1, y1), net or None, col)."""
    out = []
    top = len(T.CHANNEL_TRACKS) - 1
    lev_y = {name: T.channel_y(lev) for name, lev in assign.items()}
    seg_of = {(col, where): name for name, sg in segs.items() for col, where, _x in sg["ps"]}

    def box(key, x0, y0, x1, y1, net=None, col=None):
        out.append((key, (snap(x0), snap(y0), snap(x1), snap(y1)), net, col))

    def landing(x, y, net, col):
        box("Metal1", x - T.V1_LAND_L / 2, y - T.V1_LAND_W / 2, x + T.V1_LAND_L / 2, y + T.V1_LAND_W / 2, net, col)

    def via1(x, y, col):
        box("Via1", x - T.V1 / 2, y - T.V1 / 2, x + T.V1 / 2, y + T.V1 / 2, None, col)

    def m2(x, y0, y1, net, col, grow_down):
        if y1 - y0 < T.M2_MIN_L - 1e-9:
            if grow_down:
                y0 = y1 - T.M2_MIN_L
            else:
                y1 = y0 + T.M2_MIN_L
        box("Metal2", x - T.M2_W / 2, y0, x + T.M2_W / 2, y1, net, col)

    for row, a, b, w, y0, y1 in run_boxes:
        for i in (a, b):
            if _series_node(cols[i]) or (cols[i].nnet if row == "n" else cols[i].pnet).startswith("~"):
                raise GeometryError(f"column {i}: a {row}-row diffusion run must end in a contact (Act.c)")
        e = T.CNT / 2 + T.CNT_ACT_ENC
        box("Activ", xs[a] - e, y0, xs[b] + e, y1, None, a)

    # --- gates: straight GatPoly, heads (maybe off the gate centre), contacts ---------------------
    hl, h = T.GAT_L / 2, T.HEAD / 2
    for i, c in enumerate(cols):
        if c.kind != "g":
            continue
        x = xs[i]
        xc = snap(x + shifts[i] * T.HEAD_SHIFT)
        ny1 = T.N_ACT_BOT + (c.wn or 0)
        py0 = T.P_ACT_TOP - (c.wp or 0)
        if c.nnet is not None and c.nnet == c.pnet:
            box("GatPoly", x - hl, T.N_ACT_BOT - T.GAT_ENDCAP, x + hl, T.P_ACT_TOP + T.GAT_ENDCAP, c.nnet, i)
            heads = [(c.nnet, lev_y[seg_of[(i, "g")]])]
        else:
            heads = []
            if c.nnet:
                y = lev_y[seg_of[(i, "gn")]]
                box("GatPoly", x - hl, T.N_ACT_BOT - T.GAT_ENDCAP, x + hl, max(ny1 + T.GAT_ENDCAP, y), c.nnet, i)
                heads.append((c.nnet, y))
            if c.pnet:
                y = lev_y[seg_of[(i, "gp")]]
                box("GatPoly", x - hl, min(py0 - T.GAT_ENDCAP, y), x + hl, T.P_ACT_TOP + T.GAT_ENDCAP, c.pnet, i)
                heads.append((c.pnet, y))
        for net, y in heads:
            box("GatPoly", xc - h, y - h, xc + h, y + h, net, i)
            box("Cont", xc - T.CNT / 2, y - T.CNT / 2, xc + T.CNT / 2, y + T.CNT / 2, None, i)

    # --- S/D columns: contacts, straps, Metal2 drops ----------------------------------------------
    hw = T.STRAP_W / 2
    e = T.V1 / 2 + T.M2_ENDCAP

    def under(i, level, net):
        """A wire of another net on this outer level passes within M1.b of column i's strap."""
        return any(lv == level and segs[n]["net"] != base(net) and _clash(segs[n]["extent"], (xs[i] - hw, xs[i] + hw))
                   for n, lv in assign.items())

    for i, c in enumerate(cols):
        if c.kind != "sd":
            continue
        x = xs[i]
        vias = {}
        for row, net in (("n", c.nnet), ("p", c.pnet)):
            if net is None or net.startswith("~"):
                continue
            if (row, net) in (("n", "VDD"), ("p", "VSS")):
                raise GeometryError(f"column {i}: {net} on the {row}MOS row is not supported (its strap would "
                                    f"cross the channel); tie nMOS to VSS and pMOS to VDD")
            outer = 0 if row == "n" else top
            below = under(i, outer, net)
            ys = sd_contact_ys(i, row, run_w[(row, i)], below)
            for y in ys:
                box("Cont", x - T.CNT / 2, y, x + T.CNT / 2, y + T.CNT, None, i)
            s0, s1 = min(ys) - T.M1_ENDCAP, max(ys) + T.CNT + T.M1_ENDCAP
            if net == "VSS":
                box("Metal1", x - hw, 0, x + hw, s1, net, i)
                continue
            if net == "VDD":
                box("Metal1", x - hw, s0, x + hw, T.ROW_HEIGHT, net, i)
                continue
            seg = seg_of.get((i, row))
            if seg is not None and assign[seg] == outer:     # the strap reaches the wire over its own diffusion
                if row == "n":
                    s1 = lev_y[seg] + T.WIRE_W / 2
                else:
                    s0 = lev_y[seg] - T.WIRE_W / 2
                box("Metal1", x - hw, s0, x + hw, s1, net, i)
                continue
            minlen = max(T.M1_AREA / T.STRAP_W, T.V1 + 2 * T.V1_ENDCAP) + 0.01
            if row == "n":
                limit = T.N_STRAP_TOP_UNDER if below else T.N_STRAP_TOP_MAX
                s1 = max(s1, s0 + minlen)
                vy = s1 - T.V1_ENDCAP - T.V1 / 2
                if s1 > limit + 1e-9:
                    raise GeometryError(f"column {i}: n strap too long for the channel above it (M1.b)")
            else:
                limit = T.P_STRAP_BOT_UNDER if below else T.P_STRAP_BOT_MIN
                s0 = min(s0, s1 - minlen)
                vy = s0 + T.V1_ENDCAP + T.V1 / 2
                if s0 < limit - 1e-9:
                    raise GeometryError(f"column {i}: p strap too long for the channel below it (M1.b)")
            box("Metal1", x - hw, s0, x + hw, s1, net, i)
            vias[row] = (net, vy, seg)
        if "n" in vias and "p" in vias and vias["n"][0] == vias["p"][0] and vias["n"][2] is None:
            net = vias["n"][0]
            via1(x, vias["n"][1], i); via1(x, vias["p"][1], i)
            m2(x, vias["n"][1] - e, vias["p"][1] + e, net, i, False)
            continue
        for row, (net, vy, seg) in vias.items():
            if seg is None:
                continue          # one S/D column seen from one side only: nothing to join
            ty = lev_y[seg]
            via1(x, vy, i); via1(x, ty, i)
            landing(x, ty, net, i)
            if row == "n":
                m2(x, vy - e, ty + e, net, i, True)
            else:
                m2(x, ty - e, vy + e, net, i, False)

    # --- channel wires, jumps, pins ------------------------------------------------------------------
    for name, sg in segs.items():
        y = lev_y[name]
        box("Metal1", sg["extent"][0], y - T.WIRE_W / 2, sg["extent"][1], y + T.WIRE_W / 2, sg["net"], None)
    for i, c in enumerate(cols):
        for net in getattr(c, "jump", []):
            ys = sorted({lev_y[n] for n, sg in segs.items() if sg["net"] == net and any(p[0] == i for p in sg["ps"])})
            for y in ys:
                via1(xs[i], y, i)
                landing(xs[i], y, net, i)
            m2(xs[i], ys[0] - e, ys[-1] + e, net, i, False)
    for net, x in sorted(pin_x.items()):
        ys = sorted({lev_y[n] for n, sg in segs.items() if sg["net"] == net})
        for y in ys:
            landing(x, y, net, None)
        if len(ys) > 1:               # the pin's own Metal2, on its track, joins its wires
            for y in ys:
                via1(x, y, None)
            m2(x, ys[0] - e, ys[-1] + e, net, None, False)
    return out


PIN_TRACK_TRIES = 300      # pin-track choices build_half tries before it gives up (counts, never a time)
PLANS_PER_TRACKS = 40      # channel-level assignments drawn and checked per pin-track choice
BUILD_TRIES = 4000         # drawn and checked layouts in all
ROUTE_STEPS = 20000        # backtracking steps of the channel routing per pin-track choice


def _drop_pin_jumps(cols, pins):
    """A pin net's aliases meet on the pin's own Metal2 track, so its jumps go: a JUMP column left empty becomes
    a GAP (the diffusion break it also was), a rail column drops the jump it carried."""
    out = []
    for c in cols:
        jumps = getattr(c, "jump", None)
        if not jumps:
            out.append(c)
            continue
        keep = [n for n in jumps if n not in pins]
        if c.kind == "sd":
            out.append(SD(c.nnet, c.pnet, jump=keep))
        else:
            out.append(JUMP(*keep) if keep else GAP())
    return out


def build_half(layout, cell, cols, pins=(), label=True, rail_w=None):
    """Draw the columns at the half pitch (see the section head above); the arguments and the returned dict as
    build(), plus 'xs' (column centres) and 'pin_x' (each pin's Metal2 track)."""
    import klayout.db as db

    cols = _drop_pin_jumps(cols, set(pins))
    devs = devices(cols)
    run_w = {}
    run_boxes = diffusion_boxes(cols, run_w)
    xs, W = half_x(cols)
    shifts = head_shifts(cols)
    pinmap = _half_pins(cols, xs, shifts)
    for net in pins:
        if not any(base(n) == net for n in pinmap):
            raise GeometryError(f"pin {net} has no shape in this primitive")
    combos = _combos(pin_tracks(W, pinmap, pins, cols, xs), PIN_TRACK_TRIES)
    last, tries, done = None, 0, False
    for pin_x in combos:
        segs = _half_segments(pinmap, pin_x)
        try:
            for k, assign in enumerate(_half_route_plans(cols, segs, max_steps=ROUTE_STEPS)):
                if k >= PLANS_PER_TRACKS or tries >= BUILD_TRIES:
                    break
                tries += 1
                try:
                    shapes = _half_draw(cols, xs, shifts, segs, assign, run_boxes, run_w, pin_x)
                    check_pin_access(shapes, pin_x, assign, segs)
                    scratch = db.Layout()
                    scratch.dbu = layout.dbu
                    sc = scratch.create_cell("check")
                    _insert(scratch, sc, shapes)
                    draw_frame(scratch, sc, W, nwell=True, psd=True, rail_w=rail_w)
                    check_rules(scratch, sc, xs, W)
                    done = True
                    break
                except GeometryError as err:
                    last = err
        except GeometryError as err:
            last = err
        if done or tries >= BUILD_TRIES:
            break
    if not done:
        raise GeometryError(f"half pitch: no layout in {tries} tries over {len(combos)} pin-track choices; "
                            f"the last: {last}")

    nets = _insert(layout, cell, shapes)
    has_p = any(c.pnet is not None and c.kind != "gap" for c in cols)
    draw_frame(layout, cell, W, nwell=True, psd=has_p, rail_w=rail_w)
    if label:
        L = {k: layout.layer(*T.LAYERS[k]) for k in ("Metal1.pin", "Metal1.text", "Metal2.pin")}
        for net in pins:
            x = pin_x[net]
            ys = []
            for name, sg in segs.items():
                if sg["net"] != net:
                    continue
                y = T.channel_y(assign[name])
                ys.append(y)
                cell.shapes(L["Metal1.pin"]).insert(db.DBox(sg["extent"][0], snap(y - T.WIRE_W / 2), sg["extent"][1],
                                                            snap(y + T.WIRE_W / 2)))
                cell.shapes(L["Metal1.pin"]).insert(db.DBox(snap(x - T.V1_LAND_L / 2), snap(y - T.V1_LAND_W / 2),
                                                            snap(x + T.V1_LAND_L / 2), snap(y + T.V1_LAND_W / 2)))
            for k, b in nets.get(net, []):
                if k == "Metal2" and abs(b.center().x - x) < 1e-6:
                    cell.shapes(L["Metal2.pin"]).insert(b)
            cell.shapes(L["Metal1.text"]).insert(db.DText(net, db.DTrans(x, min(ys))))
    return {"width": W, "devices": devs, "shapes": nets, "tracks": assign, "xs": xs, "pin_x": pin_x,
            "pitch": "half"}


def _insert(layout, cell, shapes):
    """Insert the shape list of _half_draw; returns net -> [(layer key, DBox)]."""
    import klayout.db as db
    nets = {}
    for key, (x0, y0, x1, y1), net, _c in shapes:
        b = db.DBox(x0, y0, x1, y1)
        cell.shapes(layout.layer(*T.LAYERS[key])).insert(b)
        if net is not None:
            nets.setdefault(base(net), []).append((key, b))
    return nets


# ---- the half pitch's own rule checks ------------------------------------------------------------------------
def _um(layout, v):
    return int(round(v / layout.dbu))


def _where(layout, xs, box):
    """'column k (x ...)' of the column nearest a violation."""
    xc = box.center().x * layout.dbu
    k = min(range(len(xs)), key=lambda i: abs(xs[i] - xc)) if xs else None
    return f"column {k} (x {xs[k]:.3f})" if k is not None else f"x {xc:.3f}"


def _raise_pairs(layout, xs, pairs, rule, what, limit):
    for ep in pairs.each():
        d = ep.distance() * layout.dbu
        raise GeometryError(f"{_where(layout, xs, ep.bbox())}: {rule} {what} {d:.3f} um < {limit} um "
                            f"at {ep.bbox().to_dtype(layout.dbu)}")


def _enclosure_fail(inner, outer_region, e_all, e_end, dbu):
    """A box whose enclosure by outer_region is less than e_all on some side, or less than e_end on both ends of
    both axes (an endcap rule such as V1.c1 / M1.c1 wants two opposite sides)."""
    def inside(dx, dy):
        return (db_region(inner.enlarged(dx, dy)) - outer_region).is_empty()
    a, en = int(round(e_all / dbu)), int(round(e_end / dbu))
    if not inside(a, a):
        return "all round"
    if e_end > e_all and not (inside(en, a) or inside(a, en)):
        return "on two opposite sides"
    return None


def db_region(b):
    import klayout.db as db
    return db.Region(b)


def check_rules(layout, cell, xs, width):
    """The rules the half pitch has no slack on, checked on the drawn cell (flat): GeometryError naming the
    nearest column and the rule. Gat.b (GatPoly space, diagonals between moved heads included), Cnt.b, Cnt.c
    (S/D contacts inside Activ: a 0.96 nMOS holds two), Cnt.d (gate contacts inside GatPoly), Cnt.e (gate contact
    to Activ), Cnt.f (S/D contact to GatPoly), Act.b (also across the abutment: half of it to the cell edge),
    M1.a/M1.b (Via1 landings and gate contacts on the channel wires), M1.c1 (Metal1 endcap of every Cont),
    V1.c/V1.c1 (Metal1 and Metal2 around every Via1), Mn.a/Mn.b (Metal2), M1.d/Mn.d (areas)."""
    import klayout.db as db

    def R(key):
        return db.Region(cell.begin_shapes_rec(layout.layer(*T.LAYERS[key]))).merged()

    u = lambda v: _um(layout, v)  # noqa: E731
    act, poly, cont, m1, v1, m2 = (R(k) for k in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"))
    rails = db.Region()
    rw = u(T.RAIL_W_MAX)
    for y in (0, u(T.ROW_HEIGHT)):
        rails.insert(db.Box(-rw, y - rw // 2, u(width) + rw, y + rw // 2))
    sig_m1 = m1 - m1.interacting(rails)   # the rails have their own rules (M1.e, template R1)
    _raise_pairs(layout, xs, poly.space_check(u(T.GAT_S)), "Gat.b", "GatPoly space", T.GAT_S)
    _raise_pairs(layout, xs, cont.space_check(u(T.CNT_S)), "Cnt.b", "Cont space", T.CNT_S)
    sd_cont = cont.inside(act)
    g_cont = cont.not_interacting(act)
    stray = cont - sd_cont - g_cont
    for b in stray.each():
        raise GeometryError(f"{_where(layout, xs, b.bbox())}: Cnt.c a Cont not inside its Activ with {T.CNT_ACT_ENC} um "
                            f"enclosure (too many contacts for the diffusion?) at {b.bbox().to_dtype(layout.dbu)}")
    _raise_pairs(layout, xs, act.enclosing_check(sd_cont, u(T.CNT_ACT_ENC)), "Cnt.c", "Activ enclosure of Cont",
                 T.CNT_ACT_ENC)
    for b in g_cont.each():
        if not (db.Region(b.bbox()) - poly).is_empty():
            raise GeometryError(f"{_where(layout, xs, b.bbox())}: Cnt.d gate Cont not on GatPoly")
    _raise_pairs(layout, xs, poly.enclosing_check(g_cont, u(T.CNT_GAT_ENC)), "Cnt.d", "GatPoly enclosure of Cont",
                 T.CNT_GAT_ENC)
    _raise_pairs(layout, xs, g_cont.separation_check(act, u(T.CNT_GAT_ACT_S)), "Cnt.e", "gate Cont to Activ",
                 T.CNT_GAT_ACT_S)
    _raise_pairs(layout, xs, sd_cont.separation_check(poly, u(T.CNT_ACT_GAT_S)), "Cnt.f", "S/D Cont to GatPoly",
                 T.CNT_ACT_GAT_S)
    _raise_pairs(layout, xs, act.space_check(u(T.ACT_S)), "Act.b", "Activ space", T.ACT_S)
    edge = db.Region(db.Box(0, -u(T.ROW_HEIGHT), u(width), 2 * u(T.ROW_HEIGHT)))
    for key, reg, half in (("Act.b", act, T.ACT_S / 2), ("Gat.b", poly, T.GAT_S / 2),
                           ("M1.b", sig_m1, T.M1_S / 2), ("Mn.b", m2, T.M2_S / 2)):
        inner = db.Region(db.Box(u(half), -u(T.ROW_HEIGHT), u(width - half), 2 * u(T.ROW_HEIGHT)))
        out = reg - inner
        if (reg & edge).count() and not out.is_empty():
            b = out.bbox()
            raise GeometryError(f"{_where(layout, xs, b)}: {key} shape within {half} um of the cell edge "
                                f"(half the space across the abutment) at {b.to_dtype(layout.dbu)}")
    _raise_pairs(layout, xs, sig_m1.width_check(u(T.M1_W)), "M1.a", "Metal1 width", T.M1_W)
    _raise_pairs(layout, xs, m1.space_check(u(T.M1_S)), "M1.b", "Metal1 space", T.M1_S)
    _raise_pairs(layout, xs, m2.width_check(u(T.M2_W)), "Mn.a", "Metal2 width", T.M2_W)
    _raise_pairs(layout, xs, m2.space_check(u(T.M2_S)), "Mn.b", "Metal2 space", T.M2_S)
    for p in sig_m1.each():
        if p.area() * layout.dbu ** 2 < T.M1_AREA - 1e-9:
            raise GeometryError(f"{_where(layout, xs, p.bbox())}: M1.d Metal1 area {p.area() * layout.dbu ** 2:.4f} "
                                f"< {T.M1_AREA} um^2")
    for p in m2.each():
        if p.area() * layout.dbu ** 2 < T.M2_AREA - 1e-9:
            raise GeometryError(f"{_where(layout, xs, p.bbox())}: Mn.d Metal2 area {p.area() * layout.dbu ** 2:.4f} "
                                f"< {T.M2_AREA} um^2")
    for b in cont.each():
        bad = _enclosure_fail(b.bbox(), m1, 0.0, T.M1_ENDCAP, layout.dbu)
        if bad:
            raise GeometryError(f"{_where(layout, xs, b.bbox())}: M1.c1 Metal1 endcap of a Cont less than "
                                f"{T.M1_ENDCAP} um {bad} at {b.bbox().to_dtype(layout.dbu)}")
    for b in v1.each():
        for name, reg, e_all, e_end in (("V1.c/V1.c1 Metal1", m1, T.V1_ENC, T.V1_ENDCAP),
                                        ("Mn.c/Mn.c1 Metal2", m2, T.M2_ENC, T.M2_ENDCAP)):
            bad = _enclosure_fail(b.bbox(), reg, e_all, e_end, layout.dbu)
            if bad:
                raise GeometryError(f"{_where(layout, xs, b.bbox())}: {name} enclosure of Via1 less than "
                                    f"{e_all if bad == 'all round' else e_end} um {bad} at {b.bbox().to_dtype(layout.dbu)}")
