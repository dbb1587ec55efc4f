"""Conventions a user compares by (issue 12): how our input capacitance and leakage are measured, how the
kit's (sg13g2_stdcell Liberty) read, and the measured factor between them.

usage: python3 flow/conventions.py [--corners typ,slow] [--out docs/conventions.md] [cell ...]   (`make conventions`)
  needs the kit (stdcell SPICE netlist + Liberty) and our extracted netlists ($NT_BUILD/pex, `make pex`);
  run folders $NT_BUILD/conventions/<corner>/<cell>/, one ngspice process at a time.

For every library cell with a single kit counterpart (datasheets.kit_names), at each corner:
  kit Liberty      the kit's `capacitance` per input pin and `cell_leakage_power`
  ours on kit      OUR method applied to the kit's schematic cell (libs.ref/sg13g2_stdcell/spice):
                   capacitance = charge into the pin over the full input edge / VDD (spice.measure, as
                   char.py: every sensitizing state, char.SLEWS, smallest table load; mean of rise and fall);
                   leakage = VDD supply current x VDD per input state (spice.leakage), mean over states
  kit-like on kit  the variant that reproduces the kit's numbers: capacitance = charge between the input's
                   20 % and 50 % crossings (80 % -> 50 % on a falling input) / 0.3 VDD, every sensitizing state,
                   the kit's slew index at its smallest load index (1 fF); leakage = power of EVERY source
                   (VDD and the inputs held at 1: the gate leakage drawn through input pins), mean over states
  our Liberty      views/lib (our method on our extracted cell)
  kit-like on ours the kit-like variant on our extracted cell (the number to put beside the kit's)
One line per cell is printed; docs/conventions.md is written from the numbers (datasheets.py reads its table).
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [HERE, os.path.join(ROOT, "characterization")]
import common as C  # noqa: E402
import boolexpr  # noqa: E402
import spice  # noqa: E402

CORNERS = ("typ", "slow")
KIT_WINDOW = (0.2, 0.5)        # input crossings (fraction of VDD along the edge) of the kit-like charge window
SETTLE = 3.0                   # ns after each input ramp (window_caps)
FULL_EDGE = "full edge / VDD"  # our method's window, here at the kit's slews and load
# windows tried on the kit's cells (docs/conventions.md lists how close each comes to the kit's numbers)
SCAN = (KIT_WINDOW, (0.0, 0.5), (0.1, 0.5), (0.3, 0.5), (0.2, 0.8), (0.1, 0.9), (0.0, 1.0), FULL_EDGE)
SHAPED_SCAN = (KIT_WINDOW, FULL_EDGE)   # the same windows with the predriver-shaped input
DOC = os.path.join(ROOT, "docs", "conventions.md")


def kit_netlist(cell, workdir):
    """The kit's schematic subckt of `cell` alone in workdir/<cell>.spice (ports in the kit's order)."""
    os.makedirs(workdir, exist_ok=True)
    keep, lines = False, []
    with open(C.need_file(C.KIT_SPICE, "kit stdcell SPICE netlist")) as f:
        for line in f:
            w = line.split()
            if w and w[0].lower() == ".subckt" and len(w) > 1:
                keep = w[1] == cell
            if keep:
                lines.append(line)
                if w and w[0].lower() == ".ends":
                    break
    if not lines:
        raise ValueError(f"no subckt {cell} in {C.KIT_SPICE}")
    path = os.path.join(workdir, cell + ".spice")
    with open(path, "w") as f:
        f.writelines(lines)
    return path


_n = spice._n


def edge_deck(netlist, corner, row, pin, side, points, settle, out=None, shape=None):
    """The circuit of spice.arc_deck (one cell copy, its own supply, side inputs at the rails, `out` loaded,
    other outputs spice.MIN_LOAD) with a .control script that writes the waveforms of each point (slew ns,
    load pF) to w<k>.dat (time v(in0) i(vin0) v(out) i(vdd0)) instead of measuring: `pin` ramps up at
    spice.T1 (linear, 20-80 % = slew; with `shape`, the predriver shape of that slew) and down one window
    (ramp + settle) later."""
    out = out or row["outputs"][0]
    deck, _ = spice.arc_deck(netlist, corner, row, pin, out, side, True, points, settle)
    vdd = spice.CORNERS[corner]["vdd"]
    o = f"v(o_{out.lower()})"
    L = deck[:deck.index(".control\n")].splitlines()
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"save v(in0) {o} i(VDD0) i(VIN0)"]
    for k, (slew, load) in enumerate(points):
        ramp = slew / (spice.SLEW_HI - spice.SLEW_LO)
        hold = ramp + settle
        t2, tend = spice.T1 + hold, spice.T1 + 2 * hold
        pwl = (shaped_pwl(shape, slew, t2, vdd) if shape else
               f"[ 0 0 {_n(spice.T1)}n 0 {_n(spice.T1 + ramp)}n {_n(vdd)} {_n(t2)}n {_n(vdd)} {_n(t2 + ramp)}n 0 ]")
        L += [f"alter CL_{out.lower()} = {_n(load)}p",
              f"alter @VIN0[pwl] = {pwl}",
              f"tran {_n(spice.TSTEP)}n {_n(tend)}n",
              f"wrdata w{k}.dat v(in0) i(VIN0) {o} i(VDD0)",
              "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def _read_waves(path):
    """wrdata with one scale: columns time v(in0) i(vin0) v(out) i(vdd0) -> five lists."""
    cols = [[] for _ in range(5)]
    with open(path) as f:
        next(f)
        for line in f:
            w = line.split()
            if len(w) >= 5:
                for c, x in zip(cols, w[:5]):
                    c.append(float(x))
    return cols


def _cross(t, v, level, t0, t1):
    """First time in [t0, t1] where v crosses `level` (linear interpolation), None if it does not."""
    for k in range(1, len(t)):
        if t[k] < t0 or t[k - 1] > t1:
            continue
        a, b = v[k - 1] - level, v[k] - level
        if a == 0:
            return t[k - 1]
        if a * b < 0 or b == 0:
            return t[k - 1] + (t[k] - t[k - 1]) * a / (a - b)
    return None


def _cumulative(t, y):
    """Running trapezoid integral of y over t (same length as t)."""
    c = [0.0]
    for k in range(1, len(t)):
        c.append(c[-1] + (t[k] - t[k - 1]) * (y[k] + y[k - 1]) / 2)
    return c


def _integ(t, y, t0, t1, cum=None):
    """Integral of y over [t0, t1] (trapezoids, end points interpolated linearly); `cum` = _cumulative(t, y)."""
    import bisect
    cum = cum or _cumulative(t, y)

    def upto(x):
        k = min(max(bisect.bisect_left(t, x), 1), len(t) - 1)
        f = (x - t[k - 1]) / (t[k] - t[k - 1])
        yx = y[k - 1] + (y[k] - y[k - 1]) * f
        return cum[k - 1] + (x - t[k - 1]) * (y[k - 1] + yx) / 2
    return upto(t1) - upto(t0)


# ---------------------------------------------------------------- the kit's stimulus
PREDRIVER = ("nt_inv_1", "sg13g2_inv_1", 0.02)   # row, kit cell, load (pF) whose output gives the input's shape
SHAPED_SETTLE = 10.0                             # ns: a shaped edge lasts ~3.6 slews (its tails)


def predriver_shape(corner, workroot):
    """The normalized output edges of the kit's schematic inverter (PREDRIVER) driven by a 10 ps ramp:
    {'rise': [(tau, u)], 'fall': [(tau, u)]}, u from 0 to 1 (the falling edge flipped), tau = time in units of
    the 20-80 % time from the 20 % crossing. shaped_pwl stretches it to a slew."""
    import celltable
    ours, kc, load = PREDRIVER
    wd = os.path.join(workroot, corner, kc, "predriver")
    nl = kit_netlist(kc, wd)
    row = kit_row(celltable.get(ours), kc)
    slew = 0.01
    rc, _ = spice.run_ngspice(edge_deck(nl, corner, row, row["inputs"][0], {}, [(slew, load)], SETTLE), wd, nl)
    if rc != 0:
        raise RuntimeError(f"ngspice rc {rc} ({wd}/ngspice.log)")
    t, _, _, vo, _ = _read_waves(os.path.join(wd, "w0.dat"))
    vdd = spice.CORNERS[corner]["vdd"]
    hold = (slew / (spice.SLEW_HI - spice.SLEW_LO) + SETTLE) * 1e-9
    e0 = spice.T1 * 1e-9
    out = {}
    for name, (a, b), flip in (("fall", (e0, e0 + hold), True), ("rise", (e0 + hold, e0 + 2 * hold), False)):
        ts = [x for x in t if a <= x <= b]
        us = [(1 - v / vdd) if flip else v / vdd for x, v in zip(t, vo) if a <= x <= b]
        t20, t80 = _cross(ts, us, spice.SLEW_LO, a, b), _cross(ts, us, spice.SLEW_HI, a, b)
        pts = [((x - t20) / (t80 - t20), min(max(u, 0.0), 1.0)) for x, u in zip(ts, us) if 0.001 < u < 0.999]
        out[name] = [(pts[0][0] - 0.01, 0.0)] + pts + [(pts[-1][0] + 0.01, 1.0)]
    return out


def shaped_pwl(shape, slew, t2, vdd):
    """PWL list (ns) of one rising edge at spice.T1 and one falling edge at t2, each the predriver shape with
    its 20-80 % time = slew."""
    r, f = shape["rise"], shape["fall"]
    pts = [(0.0, 0.0)] + [(spice.T1 + (tau - r[0][0]) * slew, u * vdd) for tau, u in r]
    pts += [(t2 + (tau - f[0][0]) * slew, (1 - u) * vdd) for tau, u in f]
    return "[ " + " ".join(f"{_n(x)}n {_n(v)}" for x, v in pts) + " ]"


def window_caps(netlist, corner, row, pin, side, points, workdir, windows=(KIT_WINDOW,), settle=SETTLE, shape=None):
    """Per point (slew, load): {window: (rise cap, fall cap) in pF}; a window (lo, hi) is the charge into the
    pin between the input's lo and hi crossings (fractions of VDD along the edge: 0.2, 0.5 = 20 % -> 50 % on a
    rising input, 80 % -> 50 % on a falling one; 0 = the ramp's start, 1 = its end) / ((hi - lo) VDD);
    FULL_EDGE is our method's window (the whole window of the edge / VDD). With `shape`, the predriver-shaped
    input (predriver_shape) and no 0/1 ends."""
    vdd = spice.CORNERS[corner]["vdd"]
    deck = edge_deck(netlist, corner, row, pin, side, points, settle, shape=shape)
    rc, _ = spice.run_ngspice(deck, workdir, netlist)
    if rc != 0:
        raise RuntimeError(f"ngspice rc {rc} ({workdir}/ngspice.log)")
    res = []
    for k, (slew, load) in enumerate(points):
        t, vi, ii, _, _ = _read_waves(os.path.join(workdir, f"w{k}.dat"))
        cum = _cumulative(t, ii)
        ramp = slew / (spice.SLEW_HI - spice.SLEW_LO) * 1e-9
        hold = ramp + settle * 1e-9
        e0 = spice.T1 * 1e-9
        caps = {w: [] for w in windows}
        for a, b, rising in ((e0, e0 + hold, True), (e0 + hold, e0 + 2 * hold, False)):
            def at(x):
                if shape and x in (0, 1):
                    raise ValueError("a shaped edge has no ramp ends: use crossings inside (0, 1)")
                if x == 0:
                    return a
                if x == 1:
                    return a + ramp
                tx = _cross(t, vi, (x if rising else 1 - x) * vdd, a, b)
                if tx is None:
                    raise RuntimeError(f"{row['name']} {pin}: input does not cross {x:.2f} VDD ({workdir})")
                return tx
            for w in windows:
                ta, tb, sw = (a, b, vdd) if w == FULL_EDGE else (at(w[0]), at(w[1]), (w[1] - w[0]) * vdd)
                q = _integ(t, ii, ta, tb, cum)     # i(VIN0) < 0 while the source charges the pin
                caps[w].append((-q if rising else q) / sw * 1e12)
        res.append({w: tuple(c) for w, c in caps.items()})
    return res


def leak_deck(netlist, corner, row, mode="tran"):
    """One copy per input state, each with its own VDD source and one source per input pin (so that the
    current drawn through each input is measured). mode 'tran': ramp up, transient to spice's last leakage
    window with uic, mean currents over each window (as spice.leakage); 'op': DC operating point."""
    subckt, ports = spice.subckt_line(netlist)
    vdd = spice.CORNERS[corner]["vdd"]
    states = list(boolexpr.vectors(row["inputs"]))
    up = f"PWL(0 0 {_n(spice.LEAK_RAMP)}n {_n(vdd)})" if mode == "tran" else _n(vdd)
    L = spice.header(netlist, corner) + ["VSS vss 0 0"]
    srcs = []
    for k, st in enumerate(states):
        L.append(f"VDD{k} vdd{k} 0 {up}")
        srcs.append((k, "VDD", f"VDD{k}", vdd))
        m = {"VDD": f"vdd{k}", "VSS": "vss"}
        for p, v in st.items():
            m[p] = f"i{k}_{p.lower()}"
            L.append(f"VI{k}_{p.lower()} i{k}_{p.lower()} 0 {up if v else 0}")
            srcs.append((k, p, f"VI{k}_{p.lower()}", vdd if v else 0.0))
        for o in row["outputs"]:
            m[o] = f"o{k}_{o.lower()}"
            L.append(f"CL{k}_{o.lower()} o{k}_{o.lower()} 0 {_n(spice.MIN_LOAD)}p")
        L.append(f"X{k} {spice.port_map(ports, m, k)} {subckt}")
    if mode == "tran":
        L.append(f".tran {_n(spice.LEAK_STEP)}n {_n(spice.LEAK_WINDOWS[-1][1])}n uic")
        L += [f".measure tran lk{w}_{j} AVG i({s[2]}) FROM={_n(t0)}n TO={_n(t1)}n"
              for j, s in enumerate(srcs) for w, (t0, t1) in enumerate(spice.LEAK_WINDOWS)]
    else:
        L.append(".op")
        L += [".control", "run"] + [f"echo \"LK {j} $&i({s[2]})\"" for j, s in enumerate(srcs)] + [".endc"]
    L.append(".end")
    return "\n".join(L) + "\n", states, srcs


def leak_parts(netlist, corner, row, workdir, mode="tran"):
    """Per input state: dict(vdd=pW from the VDD source, inputs=pW delivered by the input sources (the
    driver's share: V*I of each input at 1), i_in={pin: current into the pin, pA}). Signs: power
    delivered by a source is positive. 'tran': the last of spice.LEAK_WINDOWS, the total checked settled
    against the window before (spice.leak_settled), as spice.leakage does."""
    deck, states, srcs = leak_deck(netlist, corner, row, mode)
    rc, text = spice.run_ngspice(deck, workdir, netlist)
    if rc != 0:
        raise RuntimeError(f"ngspice rc {rc} ({workdir}/ngspice.log)")
    if mode == "tran":
        got = {(int(w), int(j)): float(v)
               for w, j, v in re.findall(r"^lk(\d+)_(\d+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
        windows = range(len(spice.LEAK_WINDOWS))
    else:
        got = {(0, int(j)): float(v) for j, v in re.findall(r"^LK (\d+) ([-+0-9.eE]+)", text, re.M)}
        windows = [0]
    if len(got) != len(srcs) * len(windows):
        raise RuntimeError(f"leakage: {len(got)}/{len(srcs) * len(windows)} currents ({workdir}/ngspice.log)")
    per_window = []
    for w in windows:
        out = [dict(state=st, vdd=0.0, inputs=0.0, i_in={}) for st in states]
        for j, (k, what, name, v) in enumerate(srcs):
            i_into = -got[(w, j)]              # ngspice: source current flows + -> - inside the source
            if what == "VDD":
                out[k]["vdd"] = v * i_into * 1e12
            else:
                out[k]["inputs"] += v * i_into * 1e12
                out[k]["i_in"][what] = i_into * 1e12
        per_window.append(out)
    if mode == "tran":
        for a, b in zip(per_window[-2], per_window[-1]):
            ta, tb = a["vdd"] + a["inputs"], b["vdd"] + b["inputs"]
            if not spice.leak_settled(ta, tb):
                raise RuntimeError(f"leakage of {row['name']} {b['state']} not settled: {ta:.4g} then {tb:.4g} pW "
                                   f"({workdir})")
    return per_window[-1]


# ---------------------------------------------------------------- per cell
def kit_row(row, kit_cell):
    """Our cell-table row renamed to the kit cell (same pins and function; drive from the kit name)."""
    m = re.search(r"_(\d+)$", kit_cell)
    return dict(row, name=kit_cell, drive=int(m.group(1)) if m else row.get("drive"))


def kit_grid(kitlib, kit_cell):
    """(slews, smallest load) of the kit cell's timing tables (index_1, index_2[0])."""
    import libparse
    cell = kitlib.cell(kit_cell)
    for p in cell.sub("pin"):
        for t in p.sub("timing"):
            tb = libparse.Table(t.one("cell_rise"), kitlib.tmpl)
            return list(tb.index_1), tb.index_2[0]
    return None, None


def pin_states(row, pin):
    """[(output, side, positive)] of every timing arc of `pin` (boolexpr.arcs: the sensitizing states)."""
    return [(a["output"], a["side"], a["sense"] == "positive_unate") for a in boolexpr.arcs(row) if a["input"] == pin]


def _wd(workdir, *parts):
    return os.path.join(workdir, "_".join(str(x) for x in parts).replace("&", "").replace("!", "n"))


def _mean(xs):
    return sum(xs) / len(xs)


def caps_ours(netlist, corner, row, pin, workdir):
    """OUR method (spice.measure, as char.py): (rise, fall) pF, means over every arc of `pin` and char.SLEWS
    at the smallest table load."""
    import char
    pts = [(s, char.loads(row)[0]) for s in char.SLEWS]
    rise, fall = [], []
    for k, (out, side, positive) in enumerate(pin_states(row, pin)):
        for r in spice.measure(netlist, corner, row, pin, out, side, positive, pts, char.SETTLE,
                               _wd(workdir, "ours", pin, k)):
            rise.append(r["in_rise_cap"])
            fall.append(r["in_fall_cap"])
    return _mean(rise), _mean(fall)


def caps_kitlike(netlist, corner, row, pin, slews, load, workdir, windows=(KIT_WINDOW,), shape=None):
    """The kit-like variant: {window: (rise, fall) pF}, means over every sensitizing state and `slews` at `load`
    (with `shape`: the predriver-shaped input)."""
    got = {w: ([], []) for w in windows}
    seen = []
    for out, side, positive in pin_states(row, pin):
        if side in seen:            # one run per state (the charge into the pin does not depend on which output)
            continue
        seen.append(side)
        for pt in window_caps(netlist, corner, row, pin, side, [(s, load) for s in slews],
                              _wd(workdir, "kitshaped" if shape else "kit", pin, len(seen)), windows,
                              SHAPED_SETTLE if shape else SETTLE, shape):
            for w, (r, f) in pt.items():
                got[w][0].append(r)
                got[w][1].append(f)
    return {w: (_mean(r), _mean(f)) for w, (r, f) in got.items()}


def measure(netlist, corner, row, slews, load, workdir, ours=True, shape=None):
    """{'C(pin)': {...}, 'leakage': {...}} with 'kitlike' (and 'ours' when asked) for one netlist; with `ours`,
    every window of SCAN (and, given the predriver `shape`, of SHAPED_SCAN with that input) in 'scan'."""
    res = {}
    for pin in row["inputs"]:
        d = {}
        if ours:
            r, f = caps_ours(netlist, corner, row, pin, workdir)
            d["ours"] = (r + f) / 2 * 1e3
        caps = caps_kitlike(netlist, corner, row, pin, slews, load, workdir, SCAN if ours else (KIT_WINDOW,))
        d["kitlike"] = sum(caps[KIT_WINDOW]) / 2 * 1e3
        if ours:
            d["scan"] = {w: sum(rf) / 2 * 1e3 for w, rf in caps.items()}
            if shape:
                sc = caps_kitlike(netlist, corner, row, pin, slews, load, workdir, SHAPED_SCAN, shape)
                d["scan"].update({("shaped", w): sum(rf) / 2 * 1e3 for w, rf in sc.items()})
        res[f"C({pin})"] = d
    parts = leak_parts(netlist, corner, row, _wd(workdir, "leak", "tran"))
    d = {"kitlike": _mean([p["vdd"] + p["inputs"] for p in parts]),
         "states": [dict(state=p["state"], kitlike=p["vdd"] + p["inputs"]) for p in parts]}
    if ours:
        per_state = spice.leakage(netlist, corner, row, _wd(workdir, "leak", "ours"))
        d["ours"] = _mean([p for _, p in per_state])
        for st, (state, p) in zip(d["states"], per_state):
            st["ours"] = p
        vdd_share = _mean([p["vdd"] for p in parts])
        if abs(vdd_share - d["ours"]) > 0.01 * abs(d["ours"]) + 0.01:
            raise RuntimeError(f"{row['name']}: VDD share {vdd_share:.4g} pW of the per-source deck differs from "
                               f"spice.leakage {d['ours']:.4g} pW ({workdir})")
        op = leak_parts(netlist, corner, row, _wd(workdir, "leak", "op"), mode="op")
        d["kitlike_op"] = _mean([p["vdd"] + p["inputs"] for p in op])
    res["leakage"] = d
    return res


def cells_in_scope(names=None):
    import celltable
    import datasheets as D
    out = []
    for row in celltable.CELLS:
        kc, _ = D.kit_names(row)
        if kc and row["kind"] in ("core", "tie") and (not names or row["name"] in names):
            out.append((row, kc))
    return out


def our_netlist(cell):
    return C.need_file(os.path.join(C.BUILD, "pex", cell, cell + "_pex.spice"), f"extracted netlist of {cell} (make pex)")


def our_schematic(cell, workdir):
    """Our hand CDL (cdl/<cell>.cdl, no layout parasitics) as a SPICE netlist in workdir: its M device lines
    become X lines (the kit's MOS models are subcircuits)."""
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, cell + "_cdl.spice")
    with open(C.need_file(os.path.join(C.CDL_DIR, cell + ".cdl"), f"hand CDL of {cell}")) as f, open(path, "w") as g:
        for line in f:
            g.write("X" + line if line[:1] in "Mm" else line)
    return path


def ours_only(netlist, corner, row, workdir):
    """{quantity: our method's number} (capacitance fF, leakage pW) of one netlist."""
    res = {f"C({p})": sum(caps_ours(netlist, corner, row, p, workdir)) / 2 * 1e3 for p in row["inputs"]}
    res["leakage"] = _mean([p for _, p in spice.leakage(netlist, corner, row, _wd(workdir, "leak", "ours"))])
    return res


def state_leakage(cell):
    """[(input state {pin: 0/1}, pW)] of a Liberty cell's leakage_power groups (output literals of `when` left
    out; the kit writes A*B for A&B)."""
    if cell is None:
        return None
    out = []
    for g in cell.sub("leakage_power"):
        when = g.attrs["when"].strip('"').replace("*", "&")
        out.append(({t.lstrip("!"): 0 if t.startswith("!") else 1 for t in when.split("&")}, float(g.attrs["value"])))
    return out


def run(corners=CORNERS, names=None, workroot=None, with_ours=True):
    """{corner: [row dict]} with one row per (cell, quantity): kit, ours_kit, kitlike_kit, lib, kitlike_ours."""
    import datasheets as D
    C.need_tool("ngspice")
    C.need_file(C.NGSPICE_INIT, "kit ngspice .spiceinit")
    workroot = workroot or os.path.join(C.BUILD, "conventions")
    table = {}
    for corner in corners:
        kitlib = D.Lib(D.KIT[corner])
        ourlib = D.Lib(D.OURS[corner]) if with_ours else None
        done = {}
        rows = []
        shape = predriver_shape(corner, workroot)
        for row, kc in cells_in_scope(names):
            kr = kit_row(row, kc)
            slews, load = kit_grid(kitlib, kc)
            if kc not in done:
                wd = os.path.join(workroot, corner, kc)
                done[kc] = measure(kit_netlist(kc, wd), corner, kr, slews, load, wd, shape=shape)
            mk = done[kc]
            mo = ms = None
            if with_ours:
                wd = os.path.join(workroot, corner, row["name"])
                mo = measure(our_netlist(row["name"]), corner, row, slews or [], load, wd, ours=False)
                ms = ours_only(our_schematic(row["name"], os.path.join(wd, "cdl")), corner, row, os.path.join(wd, "cdl"))
            kcell, ocell = kitlib.cell(kc), (ourlib.cell(row["name"]) if ourlib else None)
            for q in [f"C({p})" for p in row["inputs"]] + ["leakage"]:
                if q == "leakage":
                    kit = float(kcell.attrs["cell_leakage_power"])
                    lib = float(ocell.attrs["cell_leakage_power"]) if ocell is not None else None
                else:
                    kit = D.Lib.pin_cap(kcell, q[2:-1]) * 1e3
                    lib = D.Lib.pin_cap(ocell, q[2:-1]) * 1e3 if ocell is not None else None
                rows.append(dict(cell=row["name"], kit_cell=kc, q=q, kit=kit, ours_kit=mk[q]["ours"],
                                 kitlike_kit=mk[q]["kitlike"], kitlike_op=mk[q].get("kitlike_op"), scan=mk[q].get("scan"), lib=lib, ours_cdl=ms[q] if ms else None,
                                 kitlike_ours=mo[q]["kitlike"] if mo else None,
                                 states=dict(kit=mk[q].get("states"), ours=mo[q].get("states") if mo else None,
                                             kitlib=state_leakage(kcell), lib=state_leakage(ocell))
                                 if q == "leakage" else None))
            line = "  ".join(f"{r['q']} kit {r['kit']:.4g} ours-on-kit {r['ours_kit']:.4g} "
                             f"(x{r['ours_kit'] / r['kit']:.2f}) kit-like {r['kitlike_kit']:.4g}"
                             + (f" ours {r['lib']:.4g} kit-like-on-ours {r['kitlike_ours']:.4g}" if r["lib"] is not None else "")
                             for r in rows if r["cell"] == row["name"])
            print(f"conventions {corner:4s} {row['name']:12s} ({kc}): {line}", flush=True)
        table[corner] = rows
    return table


STIMULUS_CELLS = (("nt_inv_1", "sg13g2_inv_1"), ("nt_nand2_1", "sg13g2_nand2_1"))
STIMULUS_POINTS = ((0, 3), (2, 1), (3, 3), (4, 4), (6, 3), (6, 6))   # (slew, load) index pairs of the kit's tables


def shaped_timing(netlist, corner, row, pin, out, side, positive, points, shape, workdir):
    """spice.measure's deck with the predriver-shaped input: [{cell_rise, cell_fall, rise_transition,
    fall_transition} ns] per point."""
    vdd = spice.CORNERS[corner]["vdd"]
    deck, names = spice.arc_deck(netlist, corner, row, pin, out, side, positive, points, SHAPED_SETTLE)
    lines, k = [], 0
    for line in deck.splitlines():
        if line.startswith("alter @VIN0[pwl]"):
            slew = points[k][0]
            line = "alter @VIN0[pwl] = " + shaped_pwl(shape, slew, spice.T1 + slew / (spice.SLEW_HI - spice.SLEW_LO)
                                                      + SHAPED_SETTLE, vdd)
            k += 1
        lines.append(line)
    rc, text = spice.run_ngspice("\n".join(lines) + "\n", workdir, netlist)
    got = {int(m.group(1)): dict(zip(names, map(float, m.group(2).split()))) for m in spice._RESULT.finditer(text)}
    if rc != 0 or len(got) != len(points) or any(v >= 1e98 for g in got.values() for v in g.values()):
        raise RuntimeError(f"shaped timing: ngspice rc {rc}, {len(got)}/{len(points)} points ({workdir}/ngspice.log)")
    res = []
    for k in range(len(points)):
        d1, d2, s1, s2 = (got[k][x] * 1e9 for x in ("d1", "d2", "s1", "s2"))
        res.append(dict(cell_rise=d1, cell_fall=d2, rise_transition=s1, fall_transition=s2) if positive else
                   dict(cell_fall=d1, cell_rise=d2, fall_transition=s1, rise_transition=s2))
    return res


def stimulus_check(corners=CORNERS, workroot=None):
    """The kit's timing tables against its own schematic cells (STIMULUS_CELLS, first input, default arc) at
    STIMULUS_POINTS: worst |kit / simulated - 1| over cell_rise/fall and rise/fall_transition, with our linear
    ramp (spice.measure) and with the predriver-shaped input."""
    import celltable
    import datasheets as D
    import libparse
    workroot = workroot or os.path.join(C.BUILD, "conventions")
    out = []
    for corner in corners:
        kitlib = D.Lib(D.KIT[corner])
        shape = predriver_shape(corner, workroot)
        for ours, kc in STIMULUS_CELLS:
            kr = kit_row(celltable.get(ours), kc)
            pin = kr["inputs"][0]
            o, side, positive = pin_states(kr, pin)[0]
            t = kitlib.default_group(kitlib.cell(kc), "timing", o, pin)
            tb = libparse.Table(t.one("cell_rise"), kitlib.tmpl)
            pts = [(tb.index_1[i], tb.index_2[j]) for i, j in STIMULUS_POINTS]
            wd = os.path.join(workroot, corner, kc, "stimulus")
            nl = kit_netlist(kc, wd)
            lin = spice.measure(nl, corner, kr, pin, o, side, positive, pts, SETTLE, os.path.join(wd, "linear"))
            shp = shaped_timing(nl, corner, kr, pin, o, side, positive, pts, shape, os.path.join(wd, "shaped"))

            def worst(res):
                return max(abs(kitlib.at(t, q, s, l) / r[q] - 1) for r, (s, l) in zip(res, pts)
                           for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
            out.append(dict(corner=corner, cell=kc, linear=worst(lin), shaped=worst(shp),
                            fast=worst([r for r, (s, _) in zip(lin, pts) if s == tb.index_1[0]]),
                            span=max(e[-1][0] - e[0][0] for e in shape.values())))
    return out


# ---------------------------------------------------------------- the document
COLS = ("cell", "kit cell", "quantity", "kit Liberty", "ours on kit", "ours / kit", "kit-like on kit",
        "kit-like / kit", "ours on our CDL", "our Liberty", "kit-like on ours")
EXAMPLE = ("nt_nand2_1", "C(A)")   # the row the doc takes apart factor by factor
EXAMPLE_STATE = {"A": 1, "B": 1}   # and the leakage state it quotes


def table_lines(rows):
    L = ["| " + " | ".join(COLS) + " |", "|" + "---|" * len(COLS)]
    for r in rows:
        unit = "pW" if r["q"] == "leakage" else "fF"
        L.append(f"| {r['cell']} | {r['kit_cell']} | {r['q']} ({unit}) | {r['kit']:.4g} | {r['ours_kit']:.4g} | "
                 f"{r['ours_kit'] / r['kit']:.2f} | {r['kitlike_kit']:.4g} | {r['kitlike_kit'] / r['kit']:.2f} | "
                 f"{'-' if r.get('ours_cdl') is None else format(r['ours_cdl'], '.4g')} | "
                 f"{'-' if r['lib'] is None else format(r['lib'], '.4g')} | "
                 f"{'-' if r['kitlike_ours'] is None else format(r['kitlike_ours'], '.4g')} |")
    return L


def _span(xs):
    a, b = f"{min(xs):.2f}", f"{max(xs):.2f}"
    return a if a == b else f"{a}-{b}"


def write_doc(table, path=DOC, command=None):
    import char
    import datasheets as D
    lo, hi = KIT_WINDOW
    first = next(r for rows in table.values() if rows and "q" in rows[0] for r in rows)
    kslews, kload = kit_grid(D.Lib(D.KIT[CORNERS[0]]), first["kit_cell"])
    L = ["# Conventions a user compares by: input capacitance and leakage", "",
         C.provenance(command or C.command(__file__), outputs=[path]), "",
         "Generated by `make conventions` (flow/conventions.py); every number below is simulated (ngspice, kit "
         "models) or read from a Liberty file. Datasheets (flow/datasheets.py) quote this table.", "",
         "## How ours and the kit's are measured", "",
         "| | ours (views/lib/nibbletree_*.lib) | the kit's (sg13g2_stdcell_*.lib), as measured here |", "|---|---|---|",
         "| input capacitance | charge into the pin over the **full** input edge / VDD (the Miller charge of the "
         f"switching output included), at the smallest table load ({char.LOADS_X1[0] * 1e3:g} fF x drive), mean over "
         f"every sensitizing state and every grid slew ({char.SLEWS[0]:g}-{char.SLEWS[-1]:g} ns); rise and fall "
         "separately, `capacitance` = their mean, "
         "`*_range` = min/max | reproduced by the charge between the input's "
         f"{lo * 100:.0f} % and {hi * 100:.0f} % crossings ({(1 - lo) * 100:.0f} % -> {(1 - hi) * 100:.0f} % on a "
         f"falling input) / {hi - lo:.1f} VDD, at the kit's smallest load index ({kload * 1e3:g} fF), mean over every "
         f"sensitizing state and the kit's slews ({kslews[0]:g}-{kslews[-1]:g} ns): the Miller charge that flows "
         f"after the input's {hi * 100:.0f} % point is left out |",
         "| leakage | VDD supply current x VDD per input state (transient from 0 to "
         f"{spice.LEAK_WINDOWS[-1][1] / 1e6:g} ms with uic, mean over {spice.LEAK_WINDOWS[-1][0] / 1e6:g}-"
         f"{spice.LEAK_WINDOWS[-1][1] / 1e6:g} ms), mean over the states; current drawn through the input pins (gate leakage of the input "
         "transistors, supplied by the driver) is **not** counted | reproduced by the power of **every** source: "
         "VDD plus each input held at 1 (V x the gate-leakage current it supplies), mean over the states |", ""]
    for corner, rows in table.items():
        if corner == "stimulus":
            continue
        cv = spice.CORNERS[corner]
        caps = [r for r in rows if r["q"] != "leakage"]
        lk = [r for r in rows if r["q"] == "leakage" and r["kit"] > 0 and r["kit_cell"] not in ("sg13g2_tiehi", "sg13g2_tielo")]
        uniq = {}
        for r in caps + lk:
            uniq[(r["kit_cell"], r["q"])] = r
        ucaps = [r for k, r in uniq.items() if k[1] != "leakage"]
        ulk = [r for k, r in uniq.items() if k[1] == "leakage"]
        ties = [r for r in rows if r["kit_cell"] in ("sg13g2_tiehi", "sg13g2_tielo")]
        L += [f"## {corner} ({cv['vdd']:g} V, {cv['temp']} C)", "",
              f"* Input capacitance: our method on the kit's own schematic cells reads "
              f"**{_span([r['ours_kit'] / r['kit'] for r in ucaps])} x** the kit's Liberty "
              f"(over {len(ucaps)} kit pins); the kit-like variant reads {_span([r['kitlike_kit'] / r['kit'] for r in ucaps])} x.",
              f"* Leakage: our method (VDD only) on the kit cells reads **{_span([r['ours_kit'] / r['kit'] for r in ulk])} x** "
              f"the kit's Liberty; every source counted: {_span([r['kitlike_kit'] / r['kit'] for r in ulk])} x "
              f"(.op instead of the 1 ms transient: within "
              f"{max(abs(r['kitlike_op'] / r['kitlike_kit'] - 1) for r in ulk) * 100:.2f} %). Tie cells have no "
              "inputs: both methods agree there" + (f" and read {_span([r['ours_kit'] / r['kit'] for r in ties])} x the "
                                                    "kit's Liberty." if ties else "."),
              "* To compare a row with the kit: divide our Liberty number by the `ours / kit` factor of its kit cell, "
              "or read `kit-like on ours` (the kit-like variant on our extracted cell). `ours on our CDL` is our "
              "method on our hand schematic (no layout parasitics): it separates our devices from our wiring."]
        ex = next((r for r in rows if (r["cell"], r["q"]) == EXAMPLE and r.get("ours_cdl") and r["lib"]), None)
        if ex:
            L.append(f"* {ex['cell']} {ex['q']}: our Liberty {ex['lib']:.3g} fF = the kit's {ex['kit']:.3g} fF x "
                     f"{ex['ours_kit'] / ex['kit']:.2f} (method: ours on the kit cell) x "
                     f"{ex['ours_cdl'] / ex['ours_kit']:.2f} (our devices: ours on our CDL / on the kit cell) x "
                     f"{ex['lib'] / ex['ours_cdl']:.2f} (our layout parasitics: Liberty / CDL); the kit-like method on our "
                     f"cell reads {ex['kitlike_ours']:.3g} fF, {ex['kitlike_ours'] / ex['kit']:.2f} x the kit's.")
        exl = next((r for r in rows if (r["cell"], r["q"]) == (EXAMPLE[0], "leakage") and r["states"]
                    and r["states"]["ours"] and r["states"]["lib"]), None)
        if exl:
            def pick(pairs, st):
                return next(v for k, v in pairs if all(k.get(p) == x for p, x in st.items()))
            st = EXAMPLE_STATE
            kst = next(x for x in exl["states"]["kit"] if x["state"] == st)
            ost = next(x for x in exl["states"]["ours"] if x["state"] == st)
            name = "&".join(p if v else "!" + p for p, v in st.items())
            L.append(f"* {exl['cell']} leakage in state {name}: the kit's Liberty {pick(exl['states']['kitlib'], st):.4g} pW; "
                     f"on the kit cell our method {kst['ours']:.4g} pW, every source {kst['kitlike']:.4g} pW; our cell: "
                     f"Liberty {pick(exl['states']['lib'], st):.4g} pW, every source {ost['kitlike']:.4g} pW.")
        L.append("")
        L += table_lines(rows) + [""]
    L += scan_lines(table)
    st = table.get("stimulus")
    if st:
        ok, sh = PREDRIVER[1], PREDRIVER[2]
        L += ["**The kit's input stimulus.** The kit's timing tables are reproduced on its own schematic cells when "
              f"the input is not our linear ramp but a predriver shape: the output edge of {ok} loaded with "
              f"{sh * 1e3:g} fF (driven by a 10 ps ramp), stretched so that its 20-80 % time is the table's slew "
              f"(long tails: a 0.1-99.9 % edge lasts {max(r['span'] for r in st):.1f} slews, our ramp "
              f"{1 / (spice.SLEW_HI - spice.SLEW_LO):.2f}). Worst |kit / simulated - 1| over "
              f"cell_rise, cell_fall and both transitions at {len(STIMULUS_POINTS)} (slew, load) points of the kit's "
              "tables:", "",
              "| corner | kit cell | our linear ramp | linear ramp, fastest slew only | predriver shape |", "|---|---|---|---|---|"]
        L += [f"| {r['corner']} | {r['cell']} | {r['linear'] * 100:.1f} % | {r['fast'] * 100:.1f} % | "
              f"{r['shaped'] * 100:.1f} % |" for r in st]
        L += ["", "So the kit's delays at a given table slew are those of a slower-tailed input than ours; the "
              "shape changes the kit-like capacitance little (the windows table above). What remains between "
              "`kit-like on kit` and the kit's capacitance and leakage is not explained by a method measured here.", ""]
    L += ["Not measured: the netlists the kit characterized (layout parasitics would add to its capacitance and "
          "leakage, which the schematic cells simulated here do not have).", ""]
    with open(path, "w") as f:
        f.write("\n".join(L))
    return path


def _wname(w):
    if w[0] == "shaped":
        return _wname(w[1]) + ", predriver-shaped input"
    return w if w == FULL_EDGE else f"{w[0] * 100:.0f} -> {w[1] * 100:.0f} % / {w[1] - w[0]:.1g} VDD"


def scan_lines(table):
    """How close each window of SCAN comes to the kit's capacitance on the kit's own pins (each kit pin once)."""
    allw = list(SCAN) + [("shaped", w) for w in SHAPED_SCAN]
    cols, body, worst, best = [], {w: [] for w in allw}, {w: 0.0 for w in allw}, []
    for corner, rows in table.items():
        if corner == "stimulus":
            continue
        uniq = {(r["kit_cell"], r["q"]): r for r in rows if r["q"] != "leakage" and r.get("scan")}
        if not uniq:
            continue
        cols.append(f"{corner}: range (x kit) | {corner}: rms")
        rmss = {}
        for w in allw:
            e = [r["scan"][w] / r["kit"] for r in uniq.values()]
            rmss[w] = (sum((x - 1) ** 2 for x in e) / len(e)) ** 0.5
            worst[w] = max(worst[w], max(abs(x - 1) for x in e))
            body[w].append(f"{min(e):.2f}-{max(e):.2f} | {rmss[w] * 100:.1f} %")
        best.append(f"{_wname(min(rmss, key=rmss.get))} at {corner}")
    if not cols:
        return []
    L = ["Charge windows tried on the kit's own cells (kit slews, 1 fF, every sensitizing state, our linear ramp "
         "unless marked). "
         f"The kit-like variant is {_wname(KIT_WINDOW)}, from the lower slew threshold to the delay threshold. "
         f"Smallest rms: {', '.join(best)}; every window misses some kit pin by "
         f"{min(worst.values()) * 100:.0f} % or more:", "",
         "| window | " + " | ".join(cols) + " |", "|---|" + "---|---|" * len(cols)]
    L += [f"| {_wname(w)} | " + " | ".join(body[w]) + " |" for w in allw]
    return L + [""]


def read_doc(path=DOC):
    """{corner: {(cell, quantity): row dict of floats/None}, 'stimulus': [row of the stimulus table]} from the
    tables of docs/conventions.md."""
    out, corner = {"stimulus": []}, None
    for line in open(C.need_file(path, "conventions report (make conventions)")):
        m = re.match(r"^## (\w+) \(", line)
        if m:
            corner = m.group(1)
            out[corner] = {}
            continue
        cols = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(cols) == 5 and cols[1].startswith("sg13g2_") and cols[2].endswith("%"):
            out["stimulus"].append(dict(corner=cols[0], cell=cols[1], linear=float(cols[2][:-2]) / 100,
                                        fast=float(cols[3][:-2]) / 100, shaped=float(cols[4][:-2]) / 100))
            continue
        if corner and len(cols) == len(COLS) and cols[0].startswith("nt_"):
            q = cols[2].split(" (")[0]
            vals = [None if x == "-" else float(x) for x in cols[3:]]
            out[corner][(cols[0], q)] = dict(zip(("kit", "ours_kit", "ours_over_kit", "kitlike_kit", "kitlike_over_kit",
                                                  "ours_cdl", "lib", "kitlike_ours"), vals), kit_cell=cols[1])
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--out", default=DOC)
    ap.add_argument("--work", default=None, help="run folder (default $NT_BUILD/conventions)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv[1:])
    corners = a.corners.split(",")
    table = run(corners, a.cells or None, a.work)
    table["stimulus"] = stimulus_check(corners, a.work)
    for r in table["stimulus"]:
        print(f"conventions {r['corner']:4s} stimulus {r['cell']}: worst |kit/sim - 1| linear ramp {r['linear'] * 100:.1f} % "
              f"(fastest slew {r['fast'] * 100:.1f} %), predriver shape {r['shaped'] * 100:.1f} %", flush=True)
    print(f"conventions -> {os.path.relpath(write_doc(table, a.out, C.command(__file__, argv[1:])), ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
