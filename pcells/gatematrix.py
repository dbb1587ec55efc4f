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
    for i, c in enumerate(cols):
        for net in getattr(c, "jump", []):
            aliases = sorted(n for n in pins if base(n) == net)
            if len(aliases) < 2:
                raise GeometryError(f"column {i}: JUMP({net}) needs at least two aliases {net}, {net}#2 in use")
            for a in aliases:
                pins[a].append((i, "j"))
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

    def stack_ok(ln, lp, kind):
        # two drops in one column: the n-side one from below, the p-side one from above. Metal2
        # ends (and pads) need two levels between them; an S/D net on the outer level joins its
        # strap on Metal1 directly and leaves Metal2 free (see build()).
        if lp >= ln + 2:
            return True
        return kind == "sd" and ((ln == 0 and lp >= 1) or (lp == nlev - 1 and ln <= nlev - 2))

    def ok(net, lev):
        if net in gated and not T.GATE_LEVEL_MIN <= lev <= T.GATE_LEVEL_MAX:
            return False
        a0, a1 = tracked[net]
        for other, ol in assign.items():
            b0, b1 = tracked[other]
            if ol == lev and not (a1 < b0 or b1 < a0):
                return False
        for lo, hi, kind in cons:
            if lo == net and hi in assign and not stack_ok(lev, assign[hi], kind):
                return False
            if hi == net and lo in assign and not stack_ok(assign[lo], lev, kind):
                return False
        return True

    steps = [0]

    def bt(k):
        steps[0] += 1
        if max_steps is not None and steps[0] > max_steps:
            raise GeometryError(f"channel routing gave up after {max_steps} backtracking steps")
        if k == len(nets):
            return True
        for lev in sorted(range(nlev), key=lambda v: (v in (0, nlev - 1), v)):   # inner levels first
            if ok(nets[k], lev):
                assign[nets[k]] = lev
                if bt(k + 1):
                    return True
                del assign[nets[k]]
        return False

    if not bt(0):
        raise GeometryError(f"channel routing failed: {len(nets)} nets {nets} do not fit in {nlev} Metal1 channel "
                            f"tracks with constraints {cons}; reorder the columns")
    return assign, tracked


def build(layout, cell, cols, pins=(), name=None, label=True, rail_w=None):
    """Draw the columns into 'cell' (klayout.db). pins: external net names (get pin shapes + text).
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
    devs = devices(cols)   # validates runs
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

    # --- diffusion runs -------------------------------------------------------------------
    run_w = {}
    for row in ("n", "p"):
        for a, b in diffusion_runs(cols, row):
            ws = {(cols[i].wn if row == "n" else cols[i].wp) for i in range(a, b + 1) if cols[i].kind == "g"}
            if len(ws) != 1:
                raise GeometryError(f"{row}-row run {a}..{b}: all gates of one diffusion run need one width, got {sorted(ws)}")
            w = ws.pop()
            for i in range(a, b + 1):
                run_w[(row, i)] = w
            if row == "n":
                y0, y1 = T.N_ACT_BOT, T.N_ACT_BOT + w
            else:
                y0, y1 = T.P_ACT_TOP - w, T.P_ACT_TOP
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
            w = run_w[(row, i)]
            if row == "n":
                a0, a1 = T.N_ACT_BOT, T.N_ACT_BOT + w
                smax = T.N_STRAP_TOP_UNDER if i in under_lo else T.N_STRAP_TOP_MAX
                lo, hi = a0 + T.CNT_ACT_ENC, min(a1 - T.CNT_ACT_ENC, smax - T.M1_ENDCAP)
                ys, y = [], lo
                while y + T.CNT <= hi + 1e-9:
                    ys.append(y); y += T.CNT + T.CNT_S
            else:
                a0, a1 = T.P_ACT_TOP - w, T.P_ACT_TOP
                smin = T.P_STRAP_BOT_UNDER if i in under_hi else T.P_STRAP_BOT_MIN
                lo, hi = max(a0 + T.CNT_ACT_ENC, smin + T.M1_ENDCAP), a1 - T.CNT_ACT_ENC
                ys, y = [], hi - T.CNT
                while y >= lo - 1e-9:
                    ys.append(y); y -= T.CNT + T.CNT_S
            if not ys:
                raise GeometryError(f"column {i}: no room for a contact in the {row} row")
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
