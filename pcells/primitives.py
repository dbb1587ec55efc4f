"""Primitive recipes: each returns gate-matrix columns (see gatematrix.py).

Parameters arrive as strings, as a KLayout PCell passes them: lengths as '1.2u' or '1.2' (um),
nets as names. parse_len() and the checks here raise ParamError naming the parameter and the
allowed range; nothing is silently rounded.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "tech"))
import template as T  # noqa: E402
from gatematrix import SD, G, GAP, JUMP, GeometryError  # noqa: E402,F401


class ParamError(ValueError):
    pass


_LEN = re.compile(r"^\s*([0-9]*\.?[0-9]+)\s*(u|um)?\s*$")


def parse_len(name, value, lo, hi):
    """'1.2u' / '1.2' / 1.2 -> 1.2 (um); checks range and the 0.005 um grid."""
    if isinstance(value, (int, float)):
        v = float(value)
    else:
        m = _LEN.match(str(value))
        if not m:
            raise ParamError(f"parameter {name}={value!r}: not a length; write e.g. '0.74u' or '0.74' (um)")
        v = float(m.group(1))
    if not (lo - 1e-9 <= v <= hi + 1e-9):
        raise ParamError(f"parameter {name}={v} um out of range: allowed {lo} .. {hi} um")
    if abs(round(v / T.GRID) * T.GRID - v) > 1e-9:
        raise ParamError(f"parameter {name}={v} um is off the {T.GRID} um manufacturing grid")
    return round(v, 3)


def parse_int(name, value, lo, hi):
    try:
        v = int(str(value).strip())
    except ValueError:
        raise ParamError(f"parameter {name}={value!r}: not an integer (allowed {lo} .. {hi})")
    if not lo <= v <= hi:
        raise ParamError(f"parameter {name}={v} out of range: allowed {lo} .. {hi}")
    return v


def parse_choice(name, value, choices):
    v = str(value).strip().lower()
    if v not in choices:
        raise ParamError(f"parameter {name}={value!r}: allowed values are {', '.join(choices)}")
    return v


def wn(v, name="wn"):
    return parse_len(name, v, T.W_MIN, T.WN_MAX)


def wp(v, name="wp"):
    return parse_len(name, v, T.W_MIN, T.WP_MAX)


# ---------------------------------------------------------------------------------------------
def mos_stack(dev, gates, mode, w, drain, source):
    """One row of lv MOS: dev 'n' (sg13_lv_nmos) or 'p' (sg13_lv_pmos); gates in order from drain
    to source; mode 'series' (one drain, shared diffusion) or 'parallel' (fingers alternate
    source/drain). Returns columns with the other row empty."""
    dev = parse_choice("dev", dev, ("n", "p"))
    mode = parse_choice("mode", mode, ("series", "parallel"))
    w = wn(w, "w") if dev == "n" else wp(w, "w")
    if not gates:
        raise ParamError("parameter gates: at least one gate net is needed")
    nets = []
    if mode == "series":
        nets.append(("sd", drain))
        for g in gates:
            nets.append(("g", g))
        nets.append(("sd", source))
    else:
        sd = [source, drain]
        nets.append(("sd", source))
        for k, g in enumerate(gates):
            nets.append(("g", g))
            nets.append(("sd", sd[(k + 1) % 2]))
    cols = []
    for kind, net in nets:
        if kind == "sd":
            cols.append(SD(net, None) if dev == "n" else SD(None, net))
        else:
            cols.append(G(net, None, w, None) if dev == "n" else G(None, net, None, w))
    return cols


def overlay(ncols, pcols):
    """Stack an n-row primitive and a p-row primitive column by column (same column kinds)."""
    if len(ncols) != len(pcols):
        raise GeometryError(f"overlay: n part has {len(ncols)} columns, p part {len(pcols)}")
    out = []
    for i, (a, b) in enumerate(zip(ncols, pcols)):
        if a.kind != b.kind and "gap" not in (a.kind, b.kind):
            raise GeometryError(f"overlay column {i}: {a.kind} over {b.kind}")
        kind = a.kind if a.kind != "gap" else b.kind
        if kind == "sd":
            out.append(SD(a.nnet if a.kind == "sd" else None, b.pnet if b.kind == "sd" else None))
        elif kind == "g":
            out.append(G(a.nnet if a.kind == "g" else None, b.pnet if b.kind == "g" else None,
                         getattr(a, "wn", None), getattr(b, "wp", None)))
        else:
            out.append(GAP())
    return out


def concat(*parts):
    """Place primitives side by side; merges a shared boundary S/D column with identical nets
    when the gates on both sides have the same widths (one diffusion run has one width, see
    gatematrix.build), otherwise inserts a GAP column (diffusion break, Act.b).
    A part made only of JUMP columns rides, where it can, on a neighbouring rail S/D column
    (both rows VSS/VDD or empty: its Metal2 track is free), one jump per column; otherwise it
    stays an empty JUMP column (which also serves as the diffusion break)."""
    out, pending = [], []
    for p in parts:
        if not p:
            continue
        if all(isinstance(c, JUMP) for c in p):
            nets = [n for c in p for n in c.jump]
            if out and _jump_host(out[-1]):
                out[-1] = SD(out[-1].nnet, out[-1].pnet, jump=[nets.pop(0)])
            pending += nets
            continue
        p = list(p)
        if pending:
            if _jump_host(p[0]):
                p[0] = SD(p[0].nnet, p[0].pnet, jump=[pending.pop(0)])
            p = [JUMP(n) for n in pending] + p
            pending = []
        if out:
            a, b = out[-1], p[0]
            if a.kind == "sd" and b.kind == "sd":
                jumps = getattr(a, "jump", []) + getattr(b, "jump", [])
                merged = SD(a.nnet or b.nnet, a.pnet or b.pnet)
                if ((a.nnet, a.pnet) == (b.nnet, b.pnet) or _mergeable(a, b)) and \
                        _same_widths(out[-2] if len(out) > 1 else None, p[1] if len(p) > 1 else None) and \
                        (not jumps or (len(jumps) == 1 and _jump_host(merged))):
                    out[-1] = SD(merged.nnet, merged.pnet, jump=jumps)
                    out.extend(p[1:])
                    continue
                out.append(GAP())
        out.extend(p)
    out += [JUMP(n) for n in pending]
    return out


def _jump_host(c):
    """An S/D column whose Metal2 track is free (rails only) and that carries no jump yet."""
    return c.kind == "sd" and not getattr(c, "jump", None) and \
        all(n is None or n in ("VSS", "VDD") for n in (c.nnet, c.pnet))


def _same_widths(ga, gb):
    """Gate columns on both sides of a shared S/D column: equal widths in every row both use."""
    if ga is None or gb is None or ga.kind != "g" or gb.kind != "g":
        return True
    return all(x is None or y is None or abs(x - y) < 1e-9
               for x, y in (((ga.wn if ga.nnet else None), (gb.wn if gb.nnet else None)),
                            ((ga.wp if ga.pnet else None), (gb.wp if gb.pnet else None))))


def _mergeable(a, b):
    return all(x is None or y is None or x == y for x, y in ((a.nnet, b.nnet), (a.pnet, b.pnet)))


def inverter(a, y, wn_, wp_, fingers=1):
    fingers = parse_int("fingers", fingers, 1, 8)
    return overlay(mos_stack("n", [a] * fingers, "parallel", wn_, y, "VSS"),
                   mos_stack("p", [a] * fingers, "parallel", wp_, y, "VDD"))


def tgate(a, b, en, enb, wn_, wp_):
    """Transmission gate a<->b, nMOS gate en, pMOS gate enb (split gate column)."""
    wn_, wp_ = wn(wn_), wp(wp_)
    return [SD(a, a), G(en, enb, wn_, wp_), SD(b, b)]


def static_xor2(a, b, y, wn_, wp_, xnor=False, inner=None):
    """Static XOR2 = NOR2 + AOI21 (Y = !(A.B + !(A+B))), XNOR2 = NAND2 + OAI21 (dual); 10 T,
    every gate shared between the rows, so the channel needs no split-gate order.
    inner: name of the NOR2 (NAND2) node (default '_<y>_n'), e.g. to reuse !(A.B) as a carry."""
    wn_, wp_ = wn(wn_), wp(wp_)
    m = inner or "_" + y + "_n"      # NOR2 (NAND2) output
    k = "_" + y + "_k"      # AOI (OAI) parallel-stack internal node
    if not xnor:
        first = [SD(m, "VDD"), G(a, a, wn_, wp_), SD("VSS", "~" + y + "1"), G(b, b, wn_, wp_), SD(m, m)]
        second = [SD("VSS", y), G(m, m, wn_, wp_), SD(y, k), G(b, b, wn_, wp_), SD("~" + y + "2", "VDD"),
                  G(a, a, wn_, wp_), SD("VSS", k)]
    else:
        first = [SD("VSS", m), G(a, a, wn_, wp_), SD("~" + y + "1", "VDD"), G(b, b, wn_, wp_), SD(m, m)]
        second = [SD(y, "VDD"), G(m, m, wn_, wp_), SD(k, y), G(b, b, wn_, wp_), SD("VSS", "~" + y + "2"),
                  G(a, a, wn_, wp_), SD(k, "VDD")]
    return concat(first, second)


def _rev(cols):
    return list(reversed(cols))


def assemble(pieces, order):
    """concat() of named pieces in the order given as 'P1 -P2 ...' ('-' = piece mirrored)."""
    return concat(*[_rev(pieces[k[1:]]) if k[0] == "-" else pieces[k] for k in order.split()])


def nand2(a, b, y, wn_, wp_):
    """NAND2: series nMOS (uncontacted middle node), parallel pMOS."""
    wn_, wp_ = wn(wn_), wp(wp_)
    return [SD(y, "VDD"), G(a, a, wn_, wp_), SD("~" + y + "s", y), G(b, b, wn_, wp_), SD("VSS", "VDD")]


def nor2(a, b, y, wn_, wp_):
    """NOR2: parallel nMOS, series pMOS."""
    wn_, wp_ = wn(wn_), wp(wp_)
    return [SD("VSS", y), G(a, a, wn_, wp_), SD(y, "~" + y + "s"), G(b, b, wn_, wp_), SD("VSS", "VDD")]


def buffer(a, y, wn1, wp1, wn2, wp2, fingers, fingers1=1):
    """Two inverters; the first (fingers1) drives the second (fingers)."""
    mid = "_" + y + "_b"
    return concat(_rev(inverter(a, mid, wn1, wp1, fingers1)), inverter(mid, y, wn2, wp2, fingers))


def and2(a, b, y, wn_, wp_, wn2, wp2, shared_rail=False):
    """NAND2 + inverter. shared_rail: the NAND2 unmirrored, so its rail column (VSS/VDD) is the inverter's
    (7 columns instead of 9 when the widths agree; the half-pitch row cell)."""
    mid = "_" + y + "_nd"
    first = nand2(a, b, mid, wn_, wp_)
    return concat(first if shared_rail else _rev(first), inverter(mid, y, wn2, wp2))


def tie(level, y, wn_, wp_):
    """Tie cell: the output transistor's gate is held by a diode-connected device, so no gate
    sees a rail directly (ESD / LVS-friendly, as the kit ties)."""
    level = parse_choice("level", level, ("hi", "lo"))
    wn_, wp_ = wn(wn_), wp(wp_)
    k = "_" + y + "_k"
    if level == "hi":      # nMOS diode pulls k low, pMOS with gate k drives Y high
        return [SD("VSS", "VDD"), G(k, k, wn_, wp_), SD(k, y)]
    return [SD("VSS", "VDD"), G(k, k, wn_, wp_), SD(y, k)]   # pMOS diode holds k high, nMOS drives Y low


def xor_pair6(a, b, x, xn, wn_, wp_, compact=False):
    """6T pass XOR/XNOR pair without inverters (feedback restores the weak levels):
    X: pMOS(g=A, B->X), pMOS(g=B, A->X), nMOS(g=XN, X->VSS);
    XN: nMOS(g=A, B->XN), nMOS(g=B, A->XN), pMOS(g=X, XN->VDD).
    compact: the two restoring devices share one split gate column (3 columns instead of 5)."""
    wn_, wp_ = wn(wn_), wp(wp_)
    return concat(_xp6_pass(a, b, x, xn, wn_, wp_), _xp6_restore(x, xn, wn_, wp_, compact))


def _xp6_pass(a, b, x, xn, wn_, wp_):
    return [SD(b, b), G(a, a, wn_, wp_), SD(xn, x), G(b, b, wn_, wp_), SD(a, a)]


def _xp6_restore(x, xn, wn_, wp_, compact=False):
    if compact:   # nMOS g=XN pulls X low, pMOS g=X pulls XN high; X sits above XN as in the pass part
        return [SD(x, "VDD"), G(xn, x, wn_, wp_), SD("VSS", xn)]
    return [SD(x, None), G(xn, None, wn_, None), SD("VSS", "VDD"), G(None, x, None, wp_), SD(None, xn)]


# piece orders of mux2_pass found by searching every order and mirroring of the pieces ('-' = mirrored):
# the TGs' split gates need S and SB on two levels each (aliases S#2, SB#2 joined by jumps)
_MUX_ORDER = {1: "I JS T1 T2 R Jsb D", 2: "-I -R D JS T1 T2 Jsb"}


def mux2_pass(a0, a1, s, y, wn_, wp_, wno, wpo, fingers=1):
    """Pass-gate MUX2: two transmission gates (split gates, S and SB on two channel levels joined by
    jumps), S inverter, and two output inverters (Y = S ? A1 : A0, restored and buffered);
    8 + 2*fingers T."""
    wn_, wp_ = wn(wn_), wp(wp_)
    fingers = parse_int("fingers", fingers, 1, 8)
    sb, m, mb = "_" + y + "_sb", "_" + y + "_m", "_" + y + "_mb"
    pieces = {
        "I": [SD("VSS", "VDD"), G(s, s, wn_, wp_), SD(sb, sb)],
        "T1": [SD(a0, a0), G(sb, s, wn_, wp_), SD(m, m)],                      # S = 0: M = A0
        "T2": [SD(m, m), G(s + "#2", sb + "#2", wn_, wp_), SD(a1, a1)],        # S = 1: M = A1
        "R": [SD(mb, mb), G(m, m, wn_, wp_), SD("VSS", "VDD")],
        "D": inverter(mb, y, wno, wpo, fingers),
        "JS": [JUMP(s)], "Jsb": [JUMP(sb)],
    }
    return assemble(pieces, _MUX_ORDER[1 if fingers == 1 else 2])


def fa_mirror28(a, b, c, s, co, wn_, wp_, wno, wpo, fingers=1, jump_sn=False):
    """Static mirror full adder, 28 T: carry mirror (10 T) coN = !(AB + C(A+B)), sum mirror (14 T)
    sN = !(ABC + coN(A+B+C)), output inverters (4 T; 'fingers' fingers each, so 24 + 4*fingers T).
    Every gate is shared by both rows. jump_sn: the S inverter's gate on an alias of sN joined by a jump on
    the rail column before it, so sN's S/D wire may take a level of its own (the half-pitch row cells: at
    0.255 a column, sN's contacts stand right beside coN's gate)."""
    wn_, wp_, wno, wpo = wn(wn_), wp(wp_), wn(wno, "wno"), wp(wpo, "wpo")
    con, sn = "_" + co + "_n", "_" + s + "_n"
    n2, p2, n3, p3 = "_c_n2", "_c_p2", "_s_n3", "_s_p3"
    R = ("VSS", "VDD")

    def g(x):
        return G(x, x, wn_, wp_)
    inv_co = _rev(inverter(con, co, wno, wpo, fingers))
    carry = [SD(*R), g(a), SD("~c1", "~c1"), g(b), SD(con, con), g(c), SD(n2, p2), g(a), SD(*R), g(b), SD(n2, p2)]
    summ = [SD(*R), g(a), SD(n3, p3), g(b), SD(*R), g(c), SD(n3, p3), g(con), SD(sn, sn), g(c), SD("~s1", "~s1"),
            g(b), SD("~s2", "~s2"), g(a), SD(*R)]
    if jump_sn:
        return concat(inv_co, carry, summ, [JUMP(sn)], inverter(sn + "#2", s, wno, wpo, fingers))
    inv_s = inverter(sn, s, wno, wpo, fingers)
    return concat(inv_co, carry, summ, inv_s)


def xor2_drive(a, b, y, wn_, wp_, wno, wpo, fingers=1, xnor=False):
    """XOR2 (XNOR2) with a buffered output: the static complement (XNOR2 = NAND2 + OAI21, or
    XOR2 = NOR2 + AOI21) followed by an output inverter of 'fingers' fingers; 10 + 2*fingers T."""
    c = "_" + y + "_c"
    return concat(static_xor2(a, b, c, wn_, wp_, xnor=not xnor), inverter(c, y, wno, wpo, fingers))


def half_adder(a, b, s, co, wn_, wp_, wno, wpo):
    """Half adder, 14 T: static XNOR2 (NAND2 + OAI21) whose NAND2 node !(A.B) is shared; S and CO
    come from two output inverters (S = !XNOR, CO = !NAND)."""
    xn, nd = "_" + s + "_xn", "_" + co + "_nd"
    return concat(static_xor2(a, b, xn, wn_, wp_, xnor=True, inner=nd), _rev(inverter(xn, s, wno, wpo)),
                  inverter(nd, co, wno, wpo))


# piece orders of fa_pass24 found by compressors/search.py (over fa_pass24_pieces; '-' = piece mirrored).
# Every TG is gated by X1/X1N: the group passing on X1 = 1 has X1 under X1N, the group passing on
# X1 = 0 the reverse, so the second group uses the aliases X1#2/X1N#2 joined by the jumps J1/J2; the
# S/D ends of X1 (in X) and of M (in the carry TGs) sit on the aliases X1#s, M#s (any channel level,
# the gate nets need levels 1..4), M#s joined by the jump Jm.
_FA_PASS_ORDER = {1: "-Ico Ia X T1 Jm -Im Is J1 SB -SA T2 J2 -Ici Ix",
                  2: "-X -Im -Ico Is Ia T1 Jm J1 SB -SA T2 -Ix J2 Ici"}


def fa_pass24_pieces(a, b, ci, s, co, wn_, wp_, wno, wpo, fingers=1):
    """The pieces of fa_pass24 (see there), by name."""
    wn_, wp_ = wn(wn_), wp(wp_)
    fingers = parse_int("fingers", fingers, 1, 2)
    p = "_" + co + "_"
    an, x1, x1n, cin, s2n, m, mb = (p + k for k in ("an", "x1", "x1n", "cin", "s2n", "m", "mb"))
    x1s, ms = x1 + "#s", m + "#s"
    return {
        "Ia": inverter(a, an, wn_, wp_),
        # X1 = A ^ B: TG passes B while A = 0; the B inverter powered from A / AN drives !B while A = 1
        "X": concat(tgate(b, x1s, an, a, wn_, wp_), overlay(mos_stack("n", [b], "series", wn_, x1s, an),
                                                            mos_stack("p", [b], "series", wp_, x1s, a))),
        "Ix": inverter(x1, x1n, wn_, wp_),
        "Ici": inverter(ci, cin, wn_, wp_),
        "SA": tgate(ci, s2n, x1, x1n, wn_, wp_),                   # X1 = 1: S2N = CI
        "T2": tgate(ci, ms, x1, x1n, wn_, wp_),                    # X1 = 1: M = CI
        "SB": tgate(cin, s2n, x1n + "#2", x1 + "#2", wn_, wp_),    # X1 = 0: S2N = !CI
        "T1": tgate(a, ms, x1n + "#2", x1 + "#2", wn_, wp_),       # X1 = 0: M = A
        "J1": [JUMP(x1)], "J2": [JUMP(x1n)], "Jm": [JUMP(m)],
        "Im": inverter(m, mb, wn_, wp_), "Ico": inverter(mb, co, wno, wpo, fingers),
        "Is": inverter(s2n, s, wno, wpo, fingers),
    }


def fa_pass24(a, b, ci, s, co, wn_, wp_, wno, wpo, fingers=1):
    """Pass-logic full adder with transmission-gate muxes, 20 + 4*fingers T (24 T for fingers=1):
    X1 = A ^ B from a TG (B passed while A = 0) and a B inverter powered from A / !A (6 T with the
    A inverter), X1N = !X1 and CIN = !CI (4 T); sum TG mux S2N = X1 ? CI : CIN (4 T), carry TG mux
    M = X1 ? CI : A (4 T); outputs restored: S = !S2N, CO = !!M. Every internal node is driven
    through a conducting TG or a full-swing pass device to a driven level (no feedback keeper),
    so S swings rail to rail and its edges grow monotonically with the load.
    fingers: fingers of the two output inverters (1 or 2)."""
    pieces = fa_pass24_pieces(a, b, ci, s, co, wn_, wp_, wno, wpo, fingers)
    return assemble(pieces, _FA_PASS_ORDER[parse_int("fingers", fingers, 1, 2)])


PRIMITIVES = {
    "mos_stack": mos_stack,
    "tgate": tgate,
    "static_xor2": static_xor2,
    "inverter": inverter,
    "nand2": nand2,
    "nor2": nor2,
    "buffer": buffer,
    "and2": and2,
    "tie": tie,
    "xor_pair6": xor_pair6,
    "mux2_pass": mux2_pass,
    "fa_mirror28": fa_mirror28,
    "xor2_drive": xor2_drive,
    "half_adder": half_adder,
    "fa_pass24": fa_pass24,
}
