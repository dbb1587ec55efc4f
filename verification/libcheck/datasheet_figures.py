"""Independent re-derivation of the figures the datasheets report (issue 12, deliverable 3: the datasheet part).

usage: python3 verification/libcheck/datasheet_figures.py [--pages DIR] [--build DIR] [--work DIR]
           [--save JSON] [--measured JSON] [--corner typ|slow ...] [cell ...]
(default cells CELLS, corners: the page's 'ours' columns; extracted netlists from <build>/pex, default
$NT_BUILD / build; --measured reuses a saved re-simulation and only compares; exit 1 when a figure disagrees.)

Cells (CELLS), single-output pages whose pairs have more than one sensitizing state, plus the cheapest page:
  nt_xor2_1   each pair has two states of opposite sense whose delays differ by 20-40 %, and the worst rise
              transition comes from the OTHER state than the worst rise delay: the page's 'default
              (unconditional, worst-state) arc' row is the max over states taken per quantity;
  nt_mux2_1   S->X: two states of opposite sense (delays 20 % apart); A0->X, A1->X: two states that agree;
  nt_nand2_1  one state per pair.
Every 'ours' figure of their tables that a simulation gives is re-derived, typ and slow: leakage, C(<pin>) of
every input and, per input->output pair, delay rise/fall, transition rise/fall and internal energy (area and
transistors are not simulated; the 'kit' columns are the kit's own Liberty). 90 figures, ~11 ngspice CPU-s.

The page is read as its reader reads it: the stated point (input slew and output load, from the sentence
above the table), the unit of each row (from its label) and the printed value; nothing from
flow/datasheets.py or characterization/. The simulation is libcheck's own (lcsim decks on
build/pex/<cell>/<cell>_pex.spice, lcread for the Liberty header's thresholds, slew derate, VDD,
temperature and model section, and for the cell's `function`s, from which the sensitizing states follow):

  delay/transition rise/fall  every sensitizing state of the pair simulated at the stated point (the input
                rising then falling, the load on the output); the row is the WORST (max) over the states of
                the edge in which the output rose (delay rise, transition rise) or fell;
  internal energy  per state and input edge, the VDD energy over the edge's window less the DC leakage of
                the state after it times the window, less C_load*VDD^2 when the output rose; the row is the
                mean over states and both edges (the page: mean of the default group's rise_power and
                fall_power; the default power group is the mean over states);
  leakage       the DC supply power of every input state, mean over the states (cell_leakage_power);
  C(pin)        the charge into the pin over a full input edge / VDD at the smallest table load, per
                sensitizing state the mean over every grid slew, then the mean over states, rising and
                falling edge apart; the row is their mean (`capacitance`; the Liberty header and
                docs/conventions.md).

Judging: a printed value p with d decimals stands for [p - h, p + h], h = half a unit of its last digit
(read from the printed text itself, so a page printing more digits is judged more tightly); it agrees when
|p - sim| <= DATASHEET_FIGURE_TOL * |sim| + h (tech/signoff.py), compared to 9 digits.
Prints one line per figure and the verdict line `datasheet_figures: ...`.
"""
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path[:0] = [HERE, os.path.join(ROOT, "flow")]
import common as C  # noqa: E402
import signoff as S  # noqa: E402   (tech/, on sys.path through common)
import lcread  # noqa: E402
import lcjudge  # noqa: E402
import lcsim  # noqa: E402
import libcheck  # noqa: E402

CELLS = ("nt_xor2_1", "nt_mux2_1", "nt_nand2_1")
PAGES = os.path.join(ROOT, "docs", "datasheets")
UNIT = {"ps": 1e-12, "ns": 1e-9, "fJ": 1e-15, "pJ": 1e-12, "fF": 1e-15, "pF": 1e-12, "nW": 1e-9, "pW": 1e-12}
TIMING = {"delay rise": ("rise", "delay"), "delay fall": ("fall", "delay"),
          "transition rise": ("rise", "transition"), "transition fall": ("fall", "transition")}
NUM = r"-?[0-9]+(?:\.[0-9]*)?"


# ==== the page ===============================================================================================
def read_page(path):
    """dict(cell, slew (s), load (F), figures {(corner, label): (printed text, value SI, half step SI)}) of
    a datasheet page: the stated point from the sentence above the table, every row whose label names a
    simulated quantity (kit-like and other rows are not ours), the 'ours <corner>' columns."""
    text = open(C.need_file(path, "datasheet page")).read()
    m = re.match(r"# (\S+)", text)
    pt = re.search(r"at input slew (" + NUM + r") (ns|ps) and output load (" + NUM + r") (fF|pF)", text)
    if not (m and pt):
        raise ValueError(f"{path}: no cell title or no stated point ('at input slew <x> ns and output load <y> fF')")
    out = dict(cell=m.group(1), slew=float(pt.group(1)) * UNIT[pt.group(2)], load=float(pt.group(3)) * UNIT[pt.group(4)],
               figures={})
    head = None
    for line in text.splitlines():
        if not line.startswith("|"):
            head = None
            continue
        cols = [x.strip() for x in line.strip().strip("|").split("|")]
        if cols[0] == "quantity":
            head = cols
            continue
        if head is None or set("".join(cols)) <= set("-: "):
            continue
        lab = re.fullmatch(r"(.*) \((\w+)\)", cols[0])
        if not lab or lab.group(2) not in UNIT or quantity(lab.group(1)) is None:
            continue
        for k, h in enumerate(head):
            hm = re.fullmatch(r"ours (\w+)", h)
            if not hm or k >= len(cols) or not re.fullmatch(NUM, cols[k]):
                continue
            out["figures"][(hm.group(1), cols[0])] = (cols[k],) + printed(cols[k], lab.group(2))
    return out


def printed(txt, unit):
    """(value, half a unit of its last printed digit), both SI, of a number printed in `unit`: '65.3' ps ->
    (65.3e-12, 0.05e-12); the value it stands for lies within that half step (the page rounds)."""
    dec = len(txt.split(".")[1]) if "." in txt else 0
    return float(txt) * UNIT[unit], 0.5 * 10 ** -dec * UNIT[unit]


def quantity(label):
    """('leakage',) | ('cap', pin) | ('timing', input, output, edge, kind) | ('energy', input, output) for a
    row label without its unit, None for a row this bench does not simulate."""
    if label == "leakage":
        return ("leakage",)
    m = re.fullmatch(r"C\((\w+)\)", label)
    if m:
        return ("cap", m.group(1))
    m = re.fullmatch(r"(\w+)->(\w+) (.+)", label)
    if m and m.group(3) in TIMING:
        return ("timing", m.group(1), m.group(2)) + TIMING[m.group(3)]
    if m and m.group(3) == "internal energy":
        return ("energy", m.group(1), m.group(2))
    return None


# ==== the re-simulation ======================================================================================
def _key(s):
    return ",".join(f"{p}={v}" for p, v in sorted(s.items()))


def plans(lib, cell, netlist, slew, load):
    """libcheck's plans for `cell`, the timing runs at the page's point: {('timing', i, o) | ('cap', i) |
    ('leak',): lcsim plan}. Timing states: every sensitizing state of the pair (from the functions)."""
    c, out = lib.cells[cell], {}
    for i in c.inputs:
        for o in c.outputs:
            states = c.sensitizing(i, o)
            if not states:
                continue
            pl = libcheck.plan(lib, cell, libcheck.DEFAULT_SEED, netlist, pair=(i, o))
            th = pl["timing"]["th"]
            ramp = lambda x: lcsim.ramp_time(x, th["slew_lo_rise"], th["slew_hi_rise"], th["derate"])  # noqa: E731
            settle = libcheck.settle_time(lib, cell, i, [slew / lib.time], lambda _: load / lib.cap, ramp,
                                          libcheck.TIMING_TAILS)
            out[("timing", i, o)] = dict(pl["timing"], states=states, slew=slew, load=load, settle=settle)
            out.setdefault(("cap", i), pl["cap"])
            out.setdefault(("leak",), pl["leak"])
    return out


RUNS = {"timing": lcsim.timing, "cap": lcsim.capacitance, "leak": lcsim.leakage}


def simulate(cells, corners, slews_loads, build, work, jobs=1):
    """{cell: {corner: {'timing': {'i->o': lcsim dict}, 'cap': {pin: lcsim dict}, 'leak': lcsim dict,
    'cpu': ngspice CPU-s, 'vdd': V}}}: every run of every (cell, corner) in a pool of `jobs` (one run
    folder per worker). slews_loads: {cell: (slew s, load F)} (the page's point)."""
    C.need_tool("ngspice")
    C.need_file(C.NGSPICE_INIT, "kit ngspice .spiceinit")
    tasks = []
    for cell in cells:
        net = C.need_file(os.path.join(build, "pex", cell, cell + "_pex.spice"), f"extracted netlist of {cell} (make pex)")
        for corner in corners:
            lib = lcread.read(libcheck.lib_path(corner))
            for k, pl in plans(lib, cell, net, *slews_loads[cell]).items():
                tasks.append((cell, corner, k, pl))
    folders = libcheck._Folders(work)

    def one(t):
        lcsim.CPU.take()
        r = RUNS[t[2][0]](t[3], folders.get())
        return r, lcsim.CPU.take()

    res = {c: {k: dict(timing={}, cap={}, leak=None, cpu=0.0) for k in corners} for c in cells}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for (cell, corner, k, pl), (r, cpu) in zip(tasks, ex.map(one, tasks)):
            d = res[cell][corner]
            d["cpu"] += cpu
            d.update(vdd=pl["cond"]["vdd"], slew=slews_loads[cell][0], load=slews_loads[cell][1])
            if k[0] == "timing":
                d["timing"][f"{k[1]}->{k[2]}"] = r
            elif k[0] == "cap":
                d["cap"][k[1]] = r
            else:
                d["leak"] = r
    return res


# ==== the page's figures from the simulation =================================================================
def _out_edges(st):
    """{'rise'|'fall': edge record} of one simulated state: the input edge in which the output rose / fell."""
    return {e["out_dir"]: e for e in st["edges"].values() if e["out_dir"]}


def derive(m):
    """{label: (value SI, how)} of one (cell, corner) simulation, as the page defines each row; 'point': the
    simulated slew and load."""
    out, vdd = dict(point=dict(slew=m["slew"], load=m["load"])), m["vdd"]
    leak = {_key(r["state"]): r["power"] for r in m["leak"]["states"]}
    out["leakage (nW)"] = (sum(leak.values()) / len(leak), f"mean of {len(leak)} states")
    for pin, cp in m["cap"].items():
        per = [[sum(p[f"q_{e}"] for p in st["points"]) / len(st["points"]) / vdd for st in cp["states"]]
               for e in ("rise", "fall")]
        r, f = (sum(x) / len(x) for x in per)
        out[f"C({pin}) (fF)"] = ((r + f) / 2, f"rise {r * 1e15:.4g} fall {f * 1e15:.4g} fF, "
                                              f"{len(cp['states'])} states x {len(cp['states'][0]['points'])} slews")
    for pair, tm in m["timing"].items():
        i = tm["input"]
        for lab, (d, q) in TIMING.items():
            vals = [(_out_edges(st)[d][q], st["state"]) for st in tm["states"] if d in _out_edges(st)]
            if len(vals) != len(tm["states"]):
                raise RuntimeError(f"{pair}: the output did not {d} in every sensitizing state")
            v, s = max(vals, key=lambda x: x[0])
            out[f"{pair} {lab} (ps)"] = (v, f"worst of {len(vals)} states: {lcjudge._sname(s)}; "
                                            + ", ".join(f"{lcjudge._sname(x)} {y * 1e12:.2f}" for y, x in vals))
        es = []
        for st in tm["states"]:
            for e, rec in st["edges"].items():
                after = dict(st["state"], **{i: 1 if e == "rise" else 0})
                x = rec["energy"] - leak[_key(after)] * rec["window"]
                if rec["out_dir"] == "rise":
                    x -= tm["load"] * vdd * vdd
                es.append(x)
        out[f"{pair} internal energy (fJ)"] = (sum(es) / len(es), f"mean of {len(es)} state edges: "
                                               + ", ".join(f"{x * 1e15:.2f}" for x in es))
    return out


# ==== judging ================================================================================================
def agrees(page, half, sim, tol=None):
    """(ok, error): the printed value `page` (half a unit of its last digit: `half`) against the re-simulation
    `sim`: error = the part of |page - sim| beyond the printing, signed, relative to the simulation; ok when
    |error| <= tol (9 digits: an error exactly at the limit passes, float rounding does not decide)."""
    tol = S.DATASHEET_FIGURE_TOL if tol is None else tol
    d = page - sim
    e = max(0.0, abs(d) - half) / abs(sim) * (1 if d >= 0 else -1)
    return round(abs(e), 9) <= tol, e


def judge(page, derived, corners):
    """[(name, ok, text)] per expected figure of the page at each corner: printed vs re-derived."""
    res = []
    for corner in corners:
        pt = derived[corner].pop("point")
        same = all(round(abs(page[k] - pt[k]) / pt[k], 9) == 0 for k in ("slew", "load"))
        res.append((f"{corner} {page['cell']} stated point", same, f"page slew {page['slew'] * 1e9:g} ns load "
                    f"{page['load'] * 1e15:g} fF, simulated at {pt['slew'] * 1e9:g} ns {pt['load'] * 1e15:g} fF"))
        for lab in derived[corner]:
            name = f"{corner} {page['cell']} {lab}"
            sim, how = derived[corner][lab]
            fig = page["figures"].get((corner, lab))
            if fig is None:
                res.append((name, False, "row missing on the page"))
                continue
            txt, val, half = fig
            ok, e = agrees(val, half, sim)
            u = UNIT[re.search(r"\((\w+)\)$", lab).group(1)]
            res.append((name, ok, f"page {txt} sim {sim / u:.5g} beyond the printing {100 * e:+.2f}% (tol "
                                  f"{100 * S.DATASHEET_FIGURE_TOL:.3g}% + {half / u:g}); {how}"))
    return res


def check(pages, measured, corners=None):
    """Every figure of every page {cell: page path} against `measured` (simulate()'s dict): [(name, ok, text)]."""
    out = []
    for cell, path in pages.items():
        page = read_page(path)
        if page["cell"] != cell:
            raise ValueError(f"{path} is the page of {page['cell']}, not {cell}")
        cs = corners or sorted(measured[cell])
        out += judge(page, {c: derive(measured[cell][c]) for c in cs}, cs)
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--pages", default=PAGES, help="folder of the datasheet pages (default docs/datasheets)")
    ap.add_argument("--build", default=None, help="folder with pex/ (default: common.BUILD)")
    ap.add_argument("--work", default=None, help="folder for the ngspice runs (default <build>/datasheet_figures)")
    ap.add_argument("--save", default=None, help="write the re-simulation to this JSON file")
    ap.add_argument("--measured", default=None, help="judge against a saved re-simulation instead of simulating")
    ap.add_argument("--corner", action="append", choices=list(S.SIM_CORNERS), default=None)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv[1:])
    cells = a.cells or list(CELLS)
    corners = a.corner or list(S.SIM_CORNERS)
    pages = {c: os.path.join(a.pages, c + ".md") for c in cells}
    t0 = time.time()
    if a.measured:
        measured = json.load(open(a.measured))
    else:
        build = a.build or C.BUILD
        pts = {}
        for c in cells:
            p = read_page(pages[c])
            pts[c] = (p["slew"], p["load"])
            print(f"datasheet_figures-run {c}: page {os.path.relpath(pages[c], ROOT)} at slew {p['slew'] * 1e9:g} ns, "
                  f"load {p['load'] * 1e15:g} fF, {', '.join(corners)}", flush=True)
        measured = simulate(cells, corners, pts, build, a.work or os.path.join(build, "datasheet_figures"), C.jobs())
        if a.save:
            with open(a.save, "w") as f:
                json.dump(measured, f)
    res = check(pages, measured, corners)
    for name, ok, txt in res:
        print(f"datasheet_figures {name}: {'pass' if ok else 'FAIL'} {txt}")
    if not a.measured:
        cpu = sum(measured[c][k]["cpu"] for c in cells for k in corners)
        print(f"datasheet_figures-cost: ngspice {cpu:.1f} CPU-s, {time.time() - t0:.1f} s wall on {C.jobs()} jobs")
    bad = [n for n, ok, _ in res if not ok]
    npt = sum(n.endswith(" stated point") for n, _, _ in res)
    print(f"datasheet_figures: {len(res) - len(bad)} of {len(res)} checks of {', '.join(cells)} ({', '.join(corners)}; "
          f"{len(res) - npt} figures and {npt} stated points) "
          + ("re-derived within tolerance" if not bad else f"agree; {len(bad)} DISAGREE: {'; '.join(bad)}"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
