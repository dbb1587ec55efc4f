"""Recipes of the four 4-2 compressors (issue 4), assembled only from primitive pieces of
pcells/primitives.py, registered into primitives.PRIMITIVES by name (rows.py imports this module,
so the registration happens whenever the cell table is read).

Pins X1 X2 X3 X4 CI -> S C CO; logic exactly as compressors/logic.py reads each reference.
Piece orders ('-' = piece mirrored, see primitives.assemble) were found by compressors/search.py
and are kept here as data; `python3 compressors/search.py NAME` searches again.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
for _p in (os.path.join(HERE, "..", "pcells"), os.path.join(HERE, "..", "tech")):
    if _p not in sys.path:
        sys.path.insert(0, _p)
import primitives as P  # noqa: E402
from primitives import SD, G, JUMP, assemble, inverter, nand2, nor2, fa_mirror28, static_xor2, _xp6_pass, _xp6_restore, wn, wp  # noqa: E402,F401,E501
from gatematrix import GeometryError  # noqa: E402,F401


# ---------------------------------------------------------------------------------------------
def rename(cols, suffix, keep):
    """Copy of a column list with every net not in 'keep' (pins, rails) renamed net+suffix
    (aliases 'N#k' -> 'N<suffix>#k', uncontacted '~n' -> '~n<suffix>'): makes the fixed internal
    names of a piece (fa_mirror28's _c_n2, ~c1, ...) unique per instance."""
    keep = set(keep) | {"VDD", "VSS", None}

    def r(n):
        if n is None:
            return n
        tilde = n.startswith("~")
        b, _, k = n.lstrip("~").partition("#")
        if b in keep:
            return n
        return ("~" if tilde else "") + b + suffix + ("#" + k if k else "")

    out = []
    for c in cols:
        if c.kind == "sd":
            out.append(SD(r(c.nnet), r(c.pnet), jump=[r(j) for j in getattr(c, "jump", [])]))
        elif c.kind == "g":
            out.append(G(r(c.nnet), r(c.pnet), c.wn, c.wp))
        elif isinstance(c, JUMP):
            out.append(JUMP(*[r(j) for j in c.jump]))
        else:
            out.append(type(c)())
    return out


def tg(a, b, en, enb, wn_, wp_):
    """Transmission gate piece a<->b, nMOS gate en, pMOS gate enb (as primitives.tgate)."""
    return P.tgate(a, b, en, enb, wn_, wp_)


def xor4(a, b, y, wn_, wp_):
    """4 T pass XOR without feedback: pMOS(g=A, B->Y), pMOS(g=B, A->Y) pass the high levels,
    series nMOS (A, B) pull Y low when A = B = 1. Y is weak low (~|Vtp|) when A = B = 0."""
    wn_, wp_ = wn(wn_), wp(wp_)
    return [SD("VSS", b), G(a, a, wn_, wp_), SD("~" + y + "_x", y), G(b, b, wn_, wp_), SD(y, a)]


def xnor4(a, b, y, wn_, wp_):
    """4 T pass XNOR (dual of xor4): nMOS(g=A, B->Y), nMOS(g=B, A->Y) pass the low levels,
    series pMOS (A, B) pull Y high when A = B = 0. Y is weak high (~VDD-Vtn) when A = B = 1."""
    wn_, wp_ = wn(wn_), wp(wp_)
    return [SD(b, "VDD"), G(a, a, wn_, wp_), SD(y, "~" + y + "_x"), G(b, b, wn_, wp_), SD(a, y)]


def pass2(sel, a0, a1, y, wn_, wp_):
    """2 T pass mux without inverters: pMOS gate SEL passes A0 (SEL = 0), nMOS gate SEL passes
    A1 (SEL = 1); one shared gate column. Y is weak (A1 high ~VDD-Vtn, A0 low ~|Vtp|)."""
    wn_, wp_ = wn(wn_), wp(wp_)
    return [SD(a1, a0), G(sel, sel, wn_, wp_), SD(y, y)]


def alias_sd(cols, nets):
    """Piece with its S/D occurrences of 'nets' moved to the alias NET#s (gate columns keep NET):
    a net whose gate contacts pin it to the gate levels (1..4) can leave its S/D-only part to an
    alias on any level, joined by a JUMP column (gatematrix.JUMP)."""
    def r(n):
        return n + "#s" if n in nets else n
    out = []
    for c in cols:
        if c.kind == "sd":
            out.append(SD(r(c.nnet), r(c.pnet), jump=getattr(c, "jump", [])))
        else:
            out.append(c)
    return out


def assemble_x(pieces, order):
    """primitives.assemble with two more kinds of token: 'KEY/n1,n2' = piece KEY with its S/D
    occurrences of n1, n2 on the aliases n1#s, n2#s (alias_sd), and 'J:net' = a JUMP column of net."""
    parts = []
    for tok in order.split():
        if tok.startswith("J:"):
            parts.append([JUMP(tok[2:])])
            continue
        key, _, nets = tok.partition("/")
        mirror = key.startswith("-")
        cols = pieces[key.lstrip("-")]
        if nets:
            cols = alias_sd(cols, set(nets.split(",")))
        parts.append(list(reversed(cols)) if mirror else cols)
    return P.concat(*parts)


# ---------------------------------------------------------------------------------------------
# piece orders found by compressors/search.py (kept as data)
ORDERS = {
    "c42cfa": "F1 F2",
    "c42xm3": "X4 J3 -T4 Ic -Jm N3 -J4 T3/_mc J:_mc X2 -X3/_h3 J2 -T2 -T1 J1 -Io Im/_mob J:_mob N1/_h1n X1",
    "c42p28": "-R1 -P1/_h1n J:_h1n -M1/X3 J:X3 P2/_h2 J:_h2 -R2 P3/_h3 J:_h3 R3 -M2/CI J:CI -R4 -P4",
    "c42p28r": "-Bo Ao -P1/_h1n J:_h1n M1/X3 J:X3 -R1 -P2/_h2 J:_h2 R2 P3/_h3 J:_h3 M2/CI J:CI R3 -Ac/_mcb J:_mcb Bc P4 R4",
    "c42x2": "PH R12 -N12 -RH J3 TO1 -I34/_o34 Oo TO2 J4 -RK XX/_x -PK N34 -R34/_o34n -J1 -TC1/_mc J:_mc -Oc Ix/_xn -J2 "
             "TC2/_mc TS1 TS2 -Os Ici",
    # hand-built: every pair as pass piece + series piece with its y/yn S/D on aliases
    # (two non-gate levels), joined to the keeper by jumps; the muxes' second TG split into rows
    "c42p48": "P1/_h1,_h1n S1/_h1,_h1n J:_h1 J:_h1n K1 T1 -T2p -T2n P2/_h2,_h2n S2/_h2,_h2n J:_h2 J:_h2n K2 "
              "P3/_h3,_h3n S3/_h3,_h3n J:_h3 J:_h3n K3 T3 T4p P4/S,_sn S4/S,_sn J:S J:_sn T4n K4",
}


def _order(name, default):
    return ORDERS.get(name, default)


def c42cfa(x1="X1", x2="X2", x3="X3", x4="X4", ci="CI", s="S", c="C", co="CO",
           wn_="0.96u", wp_="1.34u", wno="0.96u", wpo="1.34u"):
    """Two cascaded static mirror full adders (fa_mirror28 twice, 56 T):
    FA1(X1, X2, X3) -> s1, CO;  FA2(s1, X4, CI) -> S, C."""
    pins = {x1, x2, x3, x4, ci, s, c, co}
    s1 = "_s1"
    pieces = {
        "F1": rename(fa_mirror28(x1, x2, x3, s1, co, wn_, wp_, wno, wpo), "_1", pins | {s1}),
        "F2": rename(fa_mirror28(s1, x4, ci, s, c, wn_, wp_, wno, wpo), "_2", pins | {s1}),
    }
    return assemble_x(pieces, _order("c42cfa", "F1 F2"))


def xm3_pieces(x1="X1", x2="X2", x3="X3", x4="X4", ci="CI", s="S", c="C", co="CO",
               wn_="0.96u", wp_="1.34u", wno="0.96u", wpo="1.34u"):
    """Static XOR2 gates (NOR2 + AOI21, full swing at every level), inverters for the mux selects."""
    wn_, wp_ = wn(wn_), wp(wp_)
    h1, h1n, h2, h3, h3n = "_h1", "_h1n", "_h2", "_h3", "_h3n"
    m1, m1b, m2, m2b = "_mo", "_mob", "_mc", "_mcb"
    return {
        "X1": static_xor2(x1, x2, h1, wn_, wp_), "X2": static_xor2(x3, x4, h2, wn_, wp_),   # level 1
        "X3": static_xor2(h1, h2, h3, wn_, wp_),                                             # level 2
        "X4": static_xor2(h3, ci, s, wn_, wp_),                                              # level 3: S
        "N1": inverter(h1, h1n, wn_, wp_), "N3": inverter(h3, h3n, wn_, wp_),
        "T1": tg(x1, m1, h1n, h1, wn_, wp_),                                # H1 = 0: CO = X1
        "T2": tg(m1, x3, h1 + "#2", h1n + "#2", wn_, wp_),                  # H1 = 1: CO = X3
        "Im": inverter(m1, m1b, wn_, wp_), "Io": inverter(m1b, co, wno, wpo),
        "T3": tg(x4, m2, h3n, h3, wn_, wp_),                                # H3 = 0: C = X4
        "T4": tg(m2, ci, h3 + "#2", h3n + "#2", wn_, wp_),                  # H3 = 1: C = CI
        "Jm": inverter(m2, m2b, wn_, wp_), "Ic": inverter(m2b, c, wno, wpo),
        "J1": [JUMP(h1)], "J2": [JUMP(h1n)], "J3": [JUMP(h3)], "J4": [JUMP(h3n)],
    }


def c42xm3(**kw):
    """XOR/XNOR + MUX form, three XOR levels of static XOR2 (NOR2 + AOI21, 10 T): H1 = X1^X2,
    H2 = X3^X4 (level 1), H3 = H1^H2 (level 2), S = H3^CI (level 3, drives the pin); inverters give
    H1N, H3N for two TG muxes CO = H1 ? X3 : X1, C = H3 ? CI : X4, each restored and buffered by two
    inverters; 60 T."""
    return assemble_x(xm3_pieces(**kw), _order("c42xm3", ""))


def x2_pieces(x1="X1", x2="X2", x3="X3", x4="X4", ci="CI", s="S", c="C", co="CO",
              wn_="0.96u", wp_="1.34u", wno="0.96u", wpo="1.34u"):
    wn_, wp_ = wn(wn_), wp(wp_)
    h, hn, k, kn, x, xn, cin = "_h", "_hn", "_k", "_kn", "_x", "_xn", "_cin"
    a34, o12n, a12n, o34n, o34 = "_a34n", "_o12n", "_a12n", "_o34n", "_o34"
    ms, mc, mo = "_ms", "_mc", "_mo"
    return {
        # level 1: 6 T pass XOR/XNOR pairs (pass levels restored by their feedback pair)
        "PH": _xp6_pass(x1, x2, h, hn, wn_, wp_), "RH": _xp6_restore(h, hn, wn_, wp_, True),
        "PK": _xp6_pass(x3, x4, k, kn, wn_, wp_), "RK": _xp6_restore(k, kn, wn_, wp_, True),
        # level 2: static XOR2 x = h ^ k (full swing from the pairs' restored levels), xn = !x
        "XX": static_xor2(h, k, x, wn_, wp_), "Ix": inverter(x, xn, wn_, wp_),
        "Ici": inverter(ci, cin, wn_, wp_),
        "N34": nand2(x3, x4, a34, wn_, wp_), "R12": nor2(x1, x2, o12n, wn_, wp_),
        "N12": nand2(x1, x2, a12n, wn_, wp_), "R34": nor2(x3, x4, o34n, wn_, wp_),
        "I34": inverter(o34n, o34, wn_, wp_),
        # S = !(X ? CI : !CI)
        "TS1": tg(cin, ms, xn, x, wn_, wp_), "TS2": tg(ms, ci, x + "#2", xn + "#2", wn_, wp_),
        # C = !(X ? !CI : !(X3.X4))
        "TC1": tg(a34, mc, xn, x, wn_, wp_), "TC2": tg(mc, cin, x + "#2", xn + "#2", wn_, wp_),
        # CO = !((X3+X4) ? !(X1+X2) : !(X1.X2))
        "TO1": tg(a12n, mo, o34n, o34, wn_, wp_), "TO2": tg(mo, o12n, o34 + "#2", o34n + "#2", wn_, wp_),
        "Os": inverter(ms, s, wno, wpo), "Oc": inverter(mc, c, wno, wpo), "Oo": inverter(mo, co, wno, wpo),
        "J1": [JUMP(x)], "J2": [JUMP(xn)], "J3": [JUMP(o34)], "J4": [JUMP(o34n)],
    }


def c42x2(**kw):
    """2-XOR-level form (logic.two_xor_level): level 1 two 6 T pass XOR/XNOR pairs H = X1^X2,
    K = X3^X4 (pass levels restored by the pairs' feedback), level 2 a static XOR2 X = H^K and
    XN = !X; TG muxes selected by X/XN and by X3+X4 (pass outputs), each restored by an output
    inverter; 62 T. (The 4 T pass XORs without feedback that the review uses (logic.REVIEW, section 3, Fig. 10), our
    first version, fail at the slow corner even as a schematic: level 2 gets weak lows of 0.2-0.5 V and its TG
    selects half-open.)"""
    return assemble_x(x2_pieces(**kw), _order("c42x2", ""))


def p28_pieces(x1="X1", x2="X2", x3="X3", x4="X4", ci="CI", s="S", c="C", co="CO",
               wn_="0.96u", wp_="1.34u", restore=False, wno="0.96u", wpo="1.34u", wnk=None, wpk=None):
    """wnk/wpk: widths of the pairs' restoring (keeper) devices (default: wn_/wp_)."""
    wn_, wp_ = wn(wn_), wp(wp_)
    wnk, wpk = wn(wnk or wn_, "wnk"), wp(wpk or wp_, "wpk")
    h1, h1n, h2, h2n, h3, h3n, sn = "_h1", "_h1n", "_h2", "_h2n", "_h3", "_h3n", "_sn"
    mo, mc = (("_mo", "_mc") if restore else (co, c))
    p = {
        "P1": _xp6_pass(x1, x2, h1, h1n, wn_, wp_), "R1": _xp6_restore(h1, h1n, wnk, wpk, True),
        "P2": _xp6_pass(x3, x4, h2, h2n, wn_, wp_), "R2": _xp6_restore(h2, h2n, wnk, wpk, True),
        "P3": _xp6_pass(h1, h2, h3, h3n, wn_, wp_), "R3": _xp6_restore(h3, h3n, wnk, wpk, True),
        "P4": _xp6_pass(h3, ci, s, sn, wn_, wp_), "R4": _xp6_restore(s, sn, wnk, wpk, True),
        "M1": pass2(h1, x1, x3, mo, wn_, wp_),        # CO = H1 ? X3 : X1
        "M2": pass2(h3, x4, ci, mc, wn_, wp_),        # C  = H3 ? CI : X4
    }
    if restore:
        p.update({"Ao": inverter(mo, "_mob", wn_, wp_), "Bo": inverter("_mob", co, wno, wpo),
                  "Ac": inverter(mc, "_mcb", wn_, wp_), "Bc": inverter("_mcb", c, wno, wpo)})
    return p


def c42p28(**kw):
    """28 T pass-logic form without inverters: four 6 T XOR/XNOR pairs (H1, H2, H3, S = H3^CI) and
    two 2 T pass muxes (CO: pMOS g=H1 passes X1, nMOS g=H1 passes X3; C: pMOS g=H3 passes X4,
    nMOS g=H3 passes CI). CO and C are not full swing (nMOS passes a weak high, pMOS a weak low)."""
    return assemble_x(p28_pieces(**kw), _order("c42p28", ""))


def c42p28r(**kw):
    """nt_c42p28_1 with restoring output stages: each 2 T pass mux output drives two inverters
    (restore + drive), 36 T."""
    return assemble_x(p28_pieces(restore=True, **kw), _order("c42p28r", ""))


def p48_pieces(x1="X1", x2="X2", x3="X3", x4="X4", ci="CI", s="S", c="C", co="CO",
               wn_="0.96u", wp_="1.34u", wnk="0.48u", wpk="0.48u"):
    """10 T XOR/XNOR pairs (the 6 T pair of p28 plus a series nMOS (A, B) pulling Y low and a series
    pMOS (A, B) pulling YN high: every state driven, not only held by the keepers) and TG muxes
    selected by the pairs' true and complement outputs; no inverter anywhere.
    Piece forms chosen for the one-row channel: the series piece puts the nMOS stack's drain (Y) and
    the pMOS stack's drain (YN) at opposite ends, each above/below a rail, so it adds no level order
    (Y over YN in one column would contradict the pass piece's YN-under-Y); each mux has one TG
    whose split gate (nMOS HN, pMOS H) keeps the keepers' order (HN under H) and its other TG split
    into an nMOS-only and a pMOS-only piece (as one TG its split gate would need H under HN).
    wnk/wpk: the keepers, weak (0.48/0.48): every state of a 10 T pair is driven, the keepers only
    top up pass levels, and at full size they fight each transition (pair 4 at slow: the XNOR pass
    nMOS against the keeper pMOS, S 0.68 V for a 1 once extracted)."""
    wn_, wp_ = wn(wn_), wp(wp_)
    wnk, wpk = wn(wnk, "wnk"), wp(wpk, "wpk")
    h1, h1n, h2, h2n, h3, h3n, sn = "_h1", "_h1n", "_h2", "_h2n", "_h3", "_h3n", "_sn"
    p = {}
    for t, (a, b, y, yn) in enumerate([(x1, x2, h1, h1n), (x3, x4, h2, h2n), (h1, h2, h3, h3n), (h3, ci, s, sn)], 1):
        p[f"P{t}"] = _xp6_pass(a, b, y, yn, wn_, wp_)
        p[f"K{t}"] = _xp6_restore(y, yn, wnk, wpk, True)
        # n row VSS -A- ~ -B- Y (pulls Y low at A = B = 1), p row YN -A- ~ -B- VDD (pulls YN high at A = B = 0)
        p[f"S{t}"] = [SD("VSS", yn), G(a, a, wn_, wp_), SD(f"~_s{t}n", f"~_s{t}p"), G(b, b, wn_, wp_), SD(y, "VDD")]
    # CO = H1 ? X3 : X1: X1 through nMOS g=H1N / pMOS g=H1, X3 through nMOS g=H1 / pMOS g=H1N
    p["T1"] = tg(x1, co, h1n, h1, wn_, wp_)
    p["T2n"] = [SD(co, None), G(h1, None, wn_, None), SD(x3, None)]
    p["T2p"] = [SD(None, x3), G(None, h1n, None, wp_), SD(None, co)]
    # C = H3 ? CI : X4
    p["T3"] = tg(x4, c, h3n, h3, wn_, wp_)
    p["T4n"] = [SD(c, None), G(h3, None, wn_, None), SD(ci, None)]
    p["T4p"] = [SD(None, ci), G(None, h3n, None, wp_), SD(None, c)]
    return p


def c42p48(**kw):
    """Pass-logic form without inverters made full swing: four 10 T XOR/XNOR pairs (H1, H2, H3,
    S = H3^CI) and two TG muxes CO = H1 ? X3 : X1, C = H3 ? CI : X4 selected by the pairs' H/HN, 48 T."""
    return assemble_x(p48_pieces(**kw), _order("c42p48", ""))


RECIPES = {"c42cfa": c42cfa, "c42xm3": c42xm3, "c42x2": c42x2, "c42p28": c42p28, "c42p28r": c42p28r, "c42p48": c42p48}
PIECES = {"c42xm3": xm3_pieces, "c42x2": x2_pieces, "c42p28": p28_pieces,
          "c42p28r": lambda: p28_pieces(restore=True), "c42p48": p48_pieces}
P.PRIMITIVES.update(RECIPES)
