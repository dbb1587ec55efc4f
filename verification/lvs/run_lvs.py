"""Kit LVS (run_lvs.py) of each cell placed between two tap cells against its hand-written CDL
(cdl/<cell>.cdl) wrapped in a top subckt with the cell table's port order. The verdict is read from the .lvsdb cross-reference,
never from the exit code (the kit runner exits 0 on a mismatch).

usage: python3 verification/lvs/run_lvs.py ARRAYS.gds [cell ...]   -> build/verdicts/lvs/*.json
env NT_CDL_DIR overrides the CDL folder (used by the mutation tests).
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow"))
import common as C  # noqa: E402


def wrapper_cdl(cell, cdl_dir, out):
    """ALONE_<cell>: the hand CDL of the cell (and of nt_tap, nt_inv_1) and a top subckt placing it between two
    taps. Ports and the X0 instance take the cell table's order (outputs, inputs, VDD, VSS: the order of the
    LEF, the Verilog and every netlist that instantiates the cell by position), never the hand CDL's own
    .subckt line: a .subckt line whose order differs from the table joins the wrapper's pins to other nets of
    the cell, and the kit LVS no longer matches the layout."""
    import celltable
    src = os.path.join(cdl_dir, cell + ".cdl")
    ports = celltable.ports(cell)
    texts = [open(src).read()]
    for extra in ("nt_tap", "nt_inv_1"):
        if extra != cell:
            texts.append(open(os.path.join(cdl_dir, extra + ".cdl")).read())
    with open(out, "w") as f:
        f.write("\n".join(texts) + "\n")
        if celltable.get(cell)["kind"] in ("tap", "fill"):
            # placed beside an inverter (see arrays.py): the cell must not join its nets
            f.write(f".SUBCKT ALONE_{cell} Y A VDD VSS\nXT0 VDD VSS nt_tap\nXI0 Y A VDD VSS nt_inv_1\n"
                    f"X0 {' '.join(ports)} {cell}\nXT1 VDD VSS nt_tap\n.ENDS\n")
        else:
            f.write(f".SUBCKT ALONE_{cell} {' '.join(ports)}\nXT0 VDD VSS nt_tap\nX0 {' '.join(ports)} {cell}\n"
                    f"XT1 VDD VSS nt_tap\n.ENDS\n")


_XREF = re.compile(r"^(?:Z|xref)\($", re.M)      # the cross-reference part of an lvsdb (short or long keys)
_ERROR = re.compile(r"\b(?:M|entry)\(\s*(?:E|error)\b[^'()]*\(\s*'((?:[^'\\]|\\.)*)'")


def lvsdb_errors(path):
    """Error entries of the comparison log kept in an lvsdb's cross-reference part (the kit deck's strict
    top-port check writes 'Port mismatch ..' there while every circuit pair still matches; the klayout
    module reads no such entry back, so they are taken from the file: `M(E B('..'))`, long keys
    `entry(error description('..'))`)."""
    text = open(path, errors="replace").read()
    m = _XREF.search(text)
    if not m:
        return []
    return [re.sub(r"\\(.)", r"\1", e) for e in _ERROR.findall(text, m.end())]


def verdict_from_lvsdb(path):
    import klayout.db as db
    if not os.path.exists(path):
        return False, "no lvsdb written"
    l = db.LayoutVsSchematic()
    l.read(path)
    xref = l.xref()
    bad = []
    pairs = 0
    devices = []
    for p in xref.each_circuit_pair():
        pairs += 1
        if p.status() != db.NetlistCrossReference.Match:
            a, b = p.first(), p.second()
            bad.append(f"{a.name if a else b.name if b else '?'}:{p.status()}")
            devices += [device_pair(d) for d in xref.each_device_pair(p)
                        if d.status() != db.NetlistCrossReference.Match]
    if pairs == 0:
        return False, "no circuit pairs"
    errors = lvsdb_errors(path)
    if errors and not bad:
        return False, "circuits match but the comparison logs errors: " + "; ".join(errors[:6])
    return not bad, ("match" if not bad else "mismatch " + ", ".join(bad) +
                     (f"; devices: {'; '.join(devices[:6])}" if devices else "") +
                     (f"; log: {'; '.join(errors[:6])}" if errors else ""))


def device_pair(d):
    """'layout <name> W=.. L=.. / reference <name> W=.. L=..: status' of one device pair of the cross-reference."""
    def one(dev):
        if dev is None:
            return "none"
        ps = {q.name: dev.parameter(q.id()) for q in dev.device_class().parameter_definitions() if q.name in ("W", "L")}
        return f"{dev.expanded_name()} " + " ".join(f"{k}={v:.4g}" for k, v in sorted(ps.items(), reverse=True))
    return f"layout {one(d.first())} / reference {one(d.second())}: {d.status()}"


def lvs(gds, cell, cdl_dir):
    run_dir = os.path.join(C.BUILD, "lvs", cell)
    os.makedirs(run_dir, exist_ok=True)
    for f in os.listdir(run_dir):
        if f.endswith(".lvsdb"):
            os.remove(os.path.join(run_dir, f))
    ref = os.path.join(run_dir, f"ALONE_{cell}.cdl")
    wrapper_cdl(cell, cdl_dir, ref)
    C.run([C.KIT_PY, C.KIT_LVS, f"--layout={gds}", f"--topcell=ALONE_{cell}", f"--netlist={ref}",
           f"--run_dir={run_dir}"], os.path.join(run_dir, "lvs.log"))
    dbs = [f for f in os.listdir(run_dir) if f.endswith(".lvsdb")]
    ok, why = verdict_from_lvsdb(os.path.join(run_dir, dbs[0])) if dbs else (False, "no lvsdb written")
    log = open(os.path.join(run_dir, "lvs.log"), errors="replace").read()
    if ok and "Congratulations! Netlists match." not in log:   # e.g. the strict top-port check failed
        ok, why = False, "circuits pair up but the runner says the netlists don't match (ports?)"
    return ok, why


def main(argv):
    C.need_file(C.KIT_LVS, "kit run_lvs.py")
    C.need_file(C.KIT_PY, "the kit runners' Python ($PYTHON_EXE)")
    C.need_tool("klayout")
    gds = os.path.abspath(argv[1])
    cdl_dir = os.environ.get("NT_CDL_DIR", C.CDL_DIR)
    import celltable
    cells = argv[2:] or [r["name"] for r in celltable.CELLS]
    bad = 0
    with ThreadPoolExecutor(max_workers=C.jobs()) as ex:
        futs = {c: ex.submit(lvs, gds, c, cdl_dir) for c in cells}
        for c, fut in futs.items():
            ok, why = fut.result()
            n = C.cdl_transistors(os.path.join(cdl_dir, c + ".cdl"))
            C.write_verdict("lvs", c, ok, summary=why, transistors=n)
            bad += not ok
    print(f"lvs: {len(cells) - bad}/{len(cells)} match")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
