"""Checks of the generated views against the layout, the cell table and the extracted netlists.

  lef_vs_gds(lef, gds)          every LEF pin rectangle set equals the layout pin shapes of that net
                                (per layer, XOR empty, and each RECT is one of the drawn pin rectangles),
                                pins + OBS cover exactly the cell's Metal1/Metal2,
                                SIZE = prBoundary, CLASS/SITE/directions as the cell table
  verilog_truth(v)              truth table of every cell model, simulated in iverilog over all vectors
  verilog_vs_table(v)           ... equals the cell-table function
  verilog_vs_extracted(v, ...)  ... drives the exhaustive extracted-netlist simulation
                                (verification/sim/run_sim.py with the model's truth table as function)
Each returns a list of error strings (empty = pass).
"""
import itertools
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path[:0] = [os.path.join(ROOT, "tech"), os.path.join(ROOT, "cells"), os.path.join(ROOT, "flow"),
                os.path.join(ROOT, "characterization"), os.path.join(HERE, "lef")]


# --- LEF ------------------------------------------------------------------------------------------
def parse_lef(path):
    """{macro: dict(cls, size, site, foreign, pins={name: dict(direction, use, shape, ports={layer: [(x0,y0,x1,y1)]},
    antenna=[...])}, obs={layer: [...]})} plus the SITE definitions under key '__sites__'."""
    toks = []
    with open(path) as f:
        for line in f:
            line = line.split("#", 1)[0]
            toks += line.replace(";", " ; ").split()
    out = {"__sites__": {}}
    i = 0

    def stmt():
        nonlocal i
        s = []
        while toks[i] != ";":
            s.append(toks[i])
            i += 1
        i += 1
        return s

    while i < len(toks):
        t = toks[i]
        if t == "SITE":
            name = toks[i + 1]
            i += 2
            site = {}
            while not (toks[i] == "END" and toks[i + 1] == name):
                s = stmt()
                site[s[0]] = s[1:]
            i += 2
            out["__sites__"][name] = site
        elif t == "MACRO":
            name = toks[i + 1]
            i += 2
            m = dict(pins={}, obs={}, attrs={})
            while not (toks[i] == "END" and toks[i + 1] == name):
                if toks[i] == "PIN":
                    pname = toks[i + 1]
                    i += 2
                    pin = dict(ports={}, attrs={}, antenna=[])
                    while not (toks[i] == "END" and toks[i + 1] == pname):
                        if toks[i] == "PORT":
                            i += 1
                            layer = None
                            while toks[i] != "END":
                                s = stmt()
                                if s[0] == "LAYER":
                                    layer = s[1]
                                elif s[0] == "RECT":
                                    pin["ports"].setdefault(layer, []).append(tuple(float(x) for x in s[1:5]))
                                else:
                                    raise ValueError(f"LEF {name}/{pname}: unsupported port statement {s}")
                            i += 1
                        else:
                            s = stmt()
                            if s[0].startswith("ANTENNA"):
                                pin["antenna"].append(s)
                            else:
                                pin["attrs"][s[0]] = s[1:]
                    i += 2
                    m["pins"][pname] = pin
                elif toks[i] == "OBS":
                    i += 1
                    layer = None
                    while toks[i] != "END":
                        s = stmt()
                        if s[0] == "LAYER":
                            layer = s[1]
                        elif s[0] == "RECT":
                            m["obs"].setdefault(layer, []).append(tuple(float(x) for x in s[1:5]))
                    i += 1
                else:
                    s = stmt()
                    m["attrs"][s[0]] = s[1:]
            i += 2
            out[name] = m
        elif t == "END" and toks[i + 1] == "LIBRARY":
            break
        else:
            stmt()
    return out


def _region(rects, dbu):
    import klayout.db as db
    r = db.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
    return r.merged()


def lef_vs_gds(lef_path, gds_path):
    import klayout.db as db
    import template as T
    import celltable
    import make_lef
    errs = []
    lef = parse_lef(lef_path)
    site = lef["__sites__"].get(T.SITE_NAME)
    if site is None:
        errs.append(f"no SITE {T.SITE_NAME} in {lef_path}")
    elif [float(x) for x in (site["SIZE"][0], site["SIZE"][2])] != [T.SITE_W, T.ROW_HEIGHT]:
        errs.append(f"SITE {T.SITE_NAME} size {site['SIZE']} is not {T.SITE_W} BY {T.ROW_HEIGHT}")
    ly = db.Layout()
    ly.read(gds_path)
    L = lambda k: ly.layer(*T.LAYERS[k])  # noqa: E731
    macros = [m for m in lef if m != "__sites__"]
    want = [r["name"] for r in celltable.CELLS]
    if sorted(macros) != sorted(want):
        errs.append(f"LEF macros {sorted(macros)} differ from the cell table {sorted(want)}")
    for row in celltable.CELLS:
        name = row["name"]
        if name not in lef:
            continue
        m, cell = lef[name], ly.cell(name)
        if cell is None:
            errs.append(f"{name}: not in {gds_path}")
            continue
        bnd = cell.dbbox_per_layer(L("prBoundary"))
        size = [float(m["attrs"]["SIZE"][0]), float(m["attrs"]["SIZE"][2])]
        if abs(size[0] - bnd.width()) > 1e-6 or abs(size[1] - bnd.height()) > 1e-6:
            errs.append(f"{name}: SIZE {size} but prBoundary {bnd.width()} x {bnd.height()}")
        if " ".join(m["attrs"].get("CLASS", [])) != make_lef.CLASS[row["kind"]]:
            errs.append(f"{name}: CLASS {m['attrs'].get('CLASS')} for a {row['kind']} cell")
        if m["attrs"].get("SITE") != [T.SITE_NAME]:
            errs.append(f"{name}: SITE {m['attrs'].get('SITE')}")
        ex = make_lef.Extract(ly, cell)
        layer_key = {"Metal1": "m1", "Metal2": "m2"}
        gds_pins, gds_rects = {}, {}
        for metal, pinl, _ in make_lef.PIN_LAYERS:
            for it in cell.begin_shapes_rec(L(pinl)).each():
                b = it.shape().bbox().transformed(it.trans())
                net = ex.net_at(layer_key[metal], b)
                pname = net.name if net is not None and net.name else f"<unlabelled {b}>"
                gds_pins.setdefault(pname, {}).setdefault(metal, db.Region()).insert(b)
                gds_rects.setdefault((pname, metal), set()).add((b.left, b.bottom, b.right, b.top))
        pins_wanted = list(row["inputs"]) + list(row["outputs"]) + ["VDD", "VSS"]
        if sorted(m["pins"]) != sorted(pins_wanted):
            errs.append(f"{name}: LEF pins {sorted(m['pins'])}, cell table {sorted(pins_wanted)}")
        if sorted(gds_pins) != sorted(pins_wanted):
            errs.append(f"{name}: layout pins {sorted(gds_pins)}, cell table {sorted(pins_wanted)}")
        for p, pin in m["pins"].items():
            d = pin["attrs"].get("DIRECTION", [""])[0]
            wd = "INPUT" if p in row["inputs"] else "OUTPUT" if p in row["outputs"] else "INOUT"
            if d != wd:
                errs.append(f"{name}/{p}: DIRECTION {d}, expected {wd}")
            for metal in ("Metal1", "Metal2"):
                lr = _region(pin["ports"].get(metal, []), ly.dbu)
                gr = gds_pins.get(p, {}).get(metal, db.Region()).merged()
                x = lr ^ gr
                if not x.is_empty():
                    errs.append(f"{name}/{p} {metal}: LEF pin shapes differ from the layout pin shapes "
                                f"(XOR {x.area() * ly.dbu ** 2:.4f} um^2 at {x.bbox().to_dtype(ly.dbu)})")
                # rectangle by rectangle too: a RECT moved inside the union of the others (a connector
                # between two pads) leaves the XOR empty, so each LEF RECT must be a drawn pin rectangle
                drawn = gds_rects.get((p, metal), set())
                strays = [r for r in pin["ports"].get(metal, [])
                          if tuple(round(v / ly.dbu) for v in r) not in drawn]
                if strays:
                    errs.append(f"{name}/{p} {metal}: LEF pin shapes differ from the layout pin shapes "
                                f"(RECT {', '.join(' '.join(f'{v:g}' for v in r) for r in strays)} "
                                f"is not a drawn pin rectangle of {p})")
            other = set(pin["ports"]) - {"Metal1", "Metal2"}
            if other:
                errs.append(f"{name}/{p}: port layers {sorted(other)}")
        for metal in ("Metal1", "Metal2"):
            cover = _region([r for pin in m["pins"].values() for r in pin["ports"].get(metal, [])]
                            + m["obs"].get(metal, []), ly.dbu)
            metal_r = db.Region(cell.begin_shapes_rec(L(metal))).merged()
            x = cover ^ metal_r
            if not x.is_empty():
                errs.append(f"{name} {metal}: pins + OBS differ from the layout metal "
                            f"(XOR {x.area() * ly.dbu ** 2:.4f} um^2 at {x.bbox().to_dtype(ly.dbu)})")
    return errs


# --- Verilog --------------------------------------------------------------------------------------
def verilog_truth(vpath, cells=None, workdir=None):
    """{cell: {output: [value for each input vector, first input = MSB]}} from iverilog (-gspecify)."""
    import celltable
    rows = [celltable.get(c) for c in cells] if cells else [r for r in celltable.CELLS if r["outputs"]]
    workdir = workdir or tempfile.mkdtemp(prefix="nt_vtruth_")
    tb = ["`timescale 1ps/1ps", "module tb;"]
    for k, r in enumerate(rows):
        n = len(r["inputs"])
        if n:
            tb.append(f"  reg [{n - 1}:0] v{k};")
        for o in r["outputs"]:
            tb.append(f"  wire o{k}_{o};")
        conns = [f".{o}(o{k}_{o})" for o in r["outputs"]] + [f".{p}(v{k}[{n - 1 - j}])" for j, p in enumerate(r["inputs"])]
        tb.append(f"  {r['name']} u{k} ({', '.join(conns)});")
    tb.append("  integer i;")
    tb.append("  initial begin")
    for k, r in enumerate(rows):
        n = len(r["inputs"])
        outs = " ".join("%b" for _ in r["outputs"])
        args = ", ".join(f"o{k}_{o}" for o in r["outputs"])
        tb.append(f"    for (i = 0; i < {1 << n}; i = i + 1) begin")
        if n:
            tb.append(f"      v{k} = i;")
        tb.append("      #5000;")
        tb.append(f'      $display("T {r["name"]} %0d {outs}", i, {args});')
        tb.append("    end")
    tb += ["    $finish;", "  end", "endmodule"]
    tbp = os.path.join(workdir, "tb.v")
    with open(tbp, "w") as f:
        f.write("\n".join(tb) + "\n")
    exe = os.path.join(workdir, "tb.vvp")
    p = subprocess.run(["iverilog", "-gspecify", "-o", exe, tbp, vpath], capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"iverilog failed: {p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"vvp failed: {p.stdout}{p.stderr}")
    out = {r["name"]: {o: [None] * (1 << len(r["inputs"])) for o in r["outputs"]} for r in rows}
    for line in p.stdout.splitlines():
        w = line.split()
        if w and w[0] == "T":
            r = celltable.get(w[1])
            for o, v in zip(r["outputs"], w[3:]):
                out[w[1]][o][int(w[2])] = int(v) if v in "01" else v
    return out


def table_truth(row):
    import boolexpr
    return {o: [boolexpr.evaluate(row["function"][o], dict(zip(row["inputs"], bits)))
                for bits in itertools.product((0, 1), repeat=len(row["inputs"]))] for o in row["outputs"]}


def verilog_vs_table(vpath, cells=None):
    import celltable
    tt = verilog_truth(vpath, cells)
    errs = []
    for name, outs in tt.items():
        want = table_truth(celltable.get(name))
        for o, vals in outs.items():
            if vals != want[o]:
                errs.append(f"{name}.{o}: Verilog model {vals} != cell table {want[o]}")
    return errs


def minterms(inputs, vals):
    """Verilog sum-of-minterms expression of a truth table (first input = MSB)."""
    if all(v == 0 for v in vals):
        return "0"
    if all(v == 1 for v in vals):
        return "1"
    terms = []
    for k, v in enumerate(vals):
        if v == 1:
            bits = [(k >> (len(inputs) - 1 - j)) & 1 for j in range(len(inputs))]
            terms.append("(" + " & ".join(p if b else "~" + p for p, b in zip(inputs, bits)) + ")")
        elif v != 0:
            return None     # x/z: no function
    return " | ".join(terms)


def verilog_vs_extracted(vpath, cells=None, corner="typ", jobs=None):
    """Simulate each cell's extracted netlist over every input transition with the Verilog model's
    truth table as the expected function (run_sim.simulate)."""
    import celltable
    sys.path.insert(0, os.path.join(ROOT, "verification", "sim"))
    import run_sim
    import common as C
    from concurrent.futures import ThreadPoolExecutor
    names = cells or [r["name"] for r in celltable.CELLS if r["kind"] == "core"]
    tt = verilog_truth(vpath, names)
    errs = []
    jobs_ = {}
    with ThreadPoolExecutor(max_workers=jobs or C.jobs()) as ex:
        for name in names:
            row = celltable.get(name)
            fn = {}
            for o in row["outputs"]:
                e = minterms(row["inputs"], tt[name][o])
                if e is None:
                    errs.append(f"{name}.{o}: Verilog model gives x/z: {tt[name][o]}")
                fn[o] = e
            if None in fn.values():
                continue
            jobs_[name] = ex.submit(run_sim.simulate, name, corner, fn)
        for name, f in jobs_.items():
            r = f.result()
            if not r["ok"]:
                errs.append(f"{name}: extracted netlist disagrees with the Verilog model: {r['summary']}")
    return errs
