"""docs/multiplier.md from the demonstrator's results (called by demo/run_demo.py, stage doc)."""
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path[:0] = [os.path.join(ROOT, "tech"), os.path.join(ROOT, "flow")]
import signoff as S  # noqa: E402
import common as C  # noqa: E402


def _ns(v):
    return f"{v:.3f}" if isinstance(v, (int, float)) else "-"


def _mw(w):
    return f"{w * 1e3:.3f}" if isinstance(w, (int, float)) else "-"


def metrics_table(rows, ref):
    cols = [(f"ours, {t} ({r['cell']})", r["mulonly_metrics"]) for t, r in rows.items()] + \
           [("kit sg13g2 cells, Yosys `a*b` (stock ORFS)", ref)]
    out = ["| metric | " + " | ".join(c for c, _ in cols) + " |", "|---|" + "---|" * len(cols)]

    def line(name, f):
        out.append(f"| {name} | " + " | ".join(f(m) for _, m in cols) + " |")

    line("cells (logic, after ORFS; taps and fill apart)", lambda m: str(m["cells"]))
    line("of which timing-repair buffers", lambda m: str(m["buffers"]))
    line("logic cell area (um^2)", lambda m: f"{m['logic_area']:.0f}")
    line("tap cells (count / um^2)", lambda m: f"{m['taps']} / {m['tap_area']:.0f}")
    line("core area (um^2)", lambda m: f"{m['core_area']:.0f}")
    for c in S.STA_CORNERS:
        v = S.CORNERS[c]
        line(f"critical path {c}, {v['vdd']:.2f} V {v['temp']} C (ns)", lambda m, c=c: _ns((m.get(c) or {}).get("arrival")))
    line(POWER_ROW, lambda m: _mw((m.get("power_vectors") or {}).get("total")))
    line(PROPAGATED_ROW, lambda m: _mw(m["typ"]["power_w"]))
    return out


POWER_ROW = "power typ (mW)"   # vector-based (timing.vector_power); block_power.DOC_POWER_ROW reads it
PROPAGATED_ROW = "power typ, OpenSTA propagated activity estimate (mW)"    # set_power_activity -input, propagated


def specify_delays(paths):
    """Every delay value of the specify blocks of Verilog model files: [(file, value)] (a model whose values are
    all 0 gives Icarus no glitch)."""
    import re
    out = []
    for p in paths:
        with open(p) as f:
            for blk in re.findall(r"\bspecify\b(.*?)\bendspecify\b", f.read(), re.S):
                for tup in re.findall(r"=\s*\(([^)]*)\)", blk):
                    out += [(p, float(v)) for v in re.findall(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", tup)]
    return out


def power_text(rows, ref, kit_models=None):
    """The paragraph under the comparison table on its two power rows, every number from the results."""
    cols = [(f"ours, {t}", r["mulonly_metrics"]) for t, r in rows.items()] + [("kit", ref)]
    pv = [(n, m["power_vectors"], m["typ"]["power_w"]) for n, m in cols if m.get("power_vectors")]
    if not pv:
        return []
    v0 = pv[0][1]
    ratio = [p / v["total"] for _, v, p in pv]
    halves = [abs(v["halves_diff"]) for _, v, _ in pv]
    zero = "; ".join(f"{n} {v['zero_delay_w'] * 1e3:.3f}" for n, v, _ in pv)
    kit_zero = kit_models and all(v == 0 for _, v in specify_delays(kit_models))
    return [f"Power rows. `{POWER_ROW}` is vector-based, the same method for every column: a fixed-seed input "
            f"sequence (seed {v0['seed']}, tech/signoff.py POWER_SEED) of {v0['periods']} periods of {S.SDC['period']:g} ns "
            f"after {v0['warmup']} unmeasured ones, in which every input toggles in exactly {v0['toggles_per_input']} "
            f"of the {v0['periods']} periods (activity {v0['activity']}, chosen at random; "
            "verification/libcheck/block_power.stimulus, the stimulus of its ngspice check), simulated by Icarus on the "
            "routed 6_final.v with the cells' Verilog models and their specify delays (`-gspecify`), the VCD of the "
            "measured periods read by OpenSTA (`read_vcd`, `report_power`, typ Liberty, SPEF) (demo/timing.py "
            f"vector_power). Converged: the two halves of the window agree within {100 * max(halves):.1f} % of the whole "
            f"in every column. With zero delay (functional toggles only, no glitches) the same vectors read (mW): {zero}"
            + (" — the kit's Verilog models carry no delay (every specify value is 0), so its column counts no glitch, "
               "where ours count those of the models' delays." if kit_zero else ".") +
            f" `{PROPAGATED_ROW}` is OpenSTA's `set_power_activity -input -activity {S.POWER_ACTIVITY}` propagated "
            f"probabilistically through the logic: {min(ratio):.1f}-{max(ratio):.1f} x the vector figure here. The "
            "propagation adds the transition densities of a gate's inputs as if they were independent and never "
            "switched together; through an XOR every input transition becomes an output transition, so the densities "
            "grow at each XOR level of the compressors and adders, where the real signals, correlated by the "
            "reconvergent partial products and switching in the same cycle, cancel much of it. It is kept as the "
            "estimate it is, not as the block's power "
            "(verification/libcheck/block_power.py measures both against ngspice of the routed block)."]


def render(rows, ref, demo, png, cond):
    L = ["# Demonstrator: 8x8 shift/add multiplier from our cells (issue 6)", "",
         C.provenance(cond.get("command") or C.command(os.path.join(ROOT, "demo", "run_demo.py")),
                      outputs=[os.path.join(ROOT, "docs", "multiplier.md"), os.path.join(ROOT, "docs", png)]), "",
         "Generated by `make demo` (demo/run_demo.py; stages and times in build/demo/<topology>/result.json). "
         "Nothing routed is committed; this page and the picture are its only committed outputs.", "",
         "## What is built", "",
         "* `demo/gen_multiplier.py`: 64 AND2 partial products, 4-2 compressor stages (Cout chained to the next "
         "column's Cin), a ripple final adder of our full/half adders. Block `nibble_demo` = that multiplier plus "
         "one instance of every other cell of the library (inputs `e[]`, outputs `z[]`).",
         "* ORFS platform built at run time in build/ (demo/make_platform.sh): our LEF (from the GDS rebuilt from "
         "source), our Liberty (typ, slow, fast), our CDL, tracks, PDN for 5.04 um rows, `tapcell` at half the "
         "template's maximum tap pitch (checkerboard: 29.76 um between the taps of one row), our fill and tie "
         "cells. A compressor still pending (p28, p28r: not in the library table) gets its LEF, Liberty (ngspice "
         "characterization of that cell alone) and Verilog model generated at run time into build/.",
         "* No kit standard cell in the block (the platform's LEF, Liberty and GDS hold only our cells).", ""]
    fit = demo.get("fit_topologies") or {}
    if fit:
        L += ["## Which compressor can be placed", "",
              "Every topology placed alone with taps at the maximum pitch (stage `fit`, plain OpenROAD, no Liberty "
              "needed). The gap between two taps of a row is 28.80 um; a wider cell cannot be legalized between "
              "taps, so demo/platform/tapcell.tcl pre-places every such instance (FIRM, where a quick global "
              "placement wants it) before the taps and puts a tap at each side. R5 = the template deck's tap-distance "
              "rule on the placed block.", "",
              "| topology | cell width (um) | placeable | R5 |", "|---|---|---|---|"]
        L += [f"| {t} | {v['width_um']:.2f} | {'yes' if v['legal'] else 'no (' + str(v['failures']) + ' instances unplaced)'} | "
              f"{('pass' if v['r5'] else str(v['r5_markers']) + ' markers') if 'r5' in v else '-'} |"
              for t, v in fit.items()]
        L += ["", "Default compressor: cfa, the fastest of the compressors that pass every library check (cfa, xm3, "
              "x2 are in the library; docs/compressors.md and the comparison below). p28 is flagged not full swing "
              "and p28r fails the slow corner (compressors/rows.py), so neither is routed here.", ""]
    s = S.SDC
    L += ["## Comparison", "",
          f"Combinational 8x8 unsigned product, virtual clock {s['period']:g} ns (input/output delay "
          f"{s['input_delay']:g}/{s['output_delay']:g} ns), input transition {s['input_transition']} ns on every input, "
          f"{s['output_load'] * 1e3:g} fF on every output, derates early {S.DERATES['early']} / late "
          f"{S.DERATES['late']} (the SDC of tech/signoff.py). Critical path = OpenSTA with the SPEF OpenROAD wrote "
          f"(one OpenRCX rule set, {S.RCX_RULES}, for every corner), each block with its own Liberty. Power: OpenSTA "
          f"`report_power` at the typ corner, {1e3 / s['period']:.0f} MHz, input activity {S.POWER_ACTIVITY} toggles "
          f"per input per cycle, from {S.POWER_PERIODS} periods of simulated vectors (seed {S.POWER_SEED}; the "
          "propagated estimate in a second row, see below), same conditions for every column. Area and cell counts "
          "from ORFS (6_report.json).", ""]
    L += metrics_table(rows, ref)
    L += [""] + power_text(rows, ref, cond.get("kit_models"))
    facts = [r["cell_facts"] for r in rows.values() if r.get("cell_facts")]
    size = (f" ({min(f['area'] for f in facts):.0f}-{max(f['area'] for f in facts):.0f} um^2 each, inputs of "
            f"{min(f['cin_min'] for f in facts):.0f}-{max(f['cin_max'] for f in facts):.0f} fF at typ)") if facts else ""
    L += ["", f"Reading: the kit mapping is a Yosys/ABC netlist of {ref['cells']} small cells; ours keeps the generated "
          "structure (AND2 + 4-2 compressors + ripple adder, SYNTH_ARGS=-noabc) and the compressors are big "
          f"single cells{size}, so it is larger, slower and draws more power than "
          "the kit mapping; among ours the ranking follows the cells' own delays (docs/compressors.md). "
          "OpenROAD reads the Liberty of every sign-off corner (ORFS CORNERS), so its repair meets the max "
          "capacitance and slew limits at each: a compressor whose outputs drive two large inputs gets buffers "
          "(the timing-repair row).", ""]
    L += ["## Sign-off of the every-cell block (`nibble_demo`, " + demo.get("compressor", "?") + ")", "",
          "| check | verdict | detail | time (s) |", "|---|---|---|---|"]
    for st in ("orfs", "drc", "lvs", "sim", "sta", "spice", "mutations"):
        v = demo.get(st)
        if v:
            L.append(f"| {st} | {'pass' if v['ok'] else 'FAIL'} | {v['summary'].replace('|', '/')} | {v['seconds']:.0f} |")
    sta = demo.get("sta_paths") or {}
    if sta:
        rc = demo.get("corner_rc") or {}
        L += ["", "OpenSTA at every sign-off corner (tech/signoff.py STA_CORNERS), on the SPEF and 6_final.sdc of ORFS; "
              "the SDC read back by OpenSTA, the derates it applied and the corner-RC pairs are compared with "
              "tech/signoff.py (stage `sta`); `report_check_types -max_slew -max_capacitance` with the Liberty's "
              "limits, worst pin of each:", "",
              "| corner | critical path (ns) | max slew: worst / limit (ns) | max capacitance: worst / limit (pF) | "
              "violators | RC (rule file) |", "|---|---|---|---|---|---|"]
        for c, v in sta.items():
            w = v.get("checks", {}).get("worst", {})
            s, k = w.get("max slew", {}), w.get("max capacitance", {})
            L.append(f"| {c} | {v['arrival']:.3f} | {s.get('value', '-')} / {s.get('limit', '-')} ({s.get('pin', '-')}) | "
                     f"{k.get('value', '-')} / {k.get('limit', '-')} ({k.get('pin', '-')}) | "
                     f"{len(v.get('checks', {}).get('violators', []))} | "
                     f"{(rc.get(c) or {}).get('rc', '-')} ({(rc.get(c) or {}).get('rules_name', '-')}) |")
    sp = demo.get("spice_paths") or {}
    if sp:
        L += ["", f"Critical path, extracted SPICE vs OpenSTA (tolerance {100 * S.PATH_SPICE_TOL:.0f} % of OpenSTA, "
              "either side):", "",
              "| corner | OpenSTA (ns) | ngspice (ns) | difference |", "|---|---|---|---|"]
        L += [f"| {c} | {v['sta']:.3f} | {v['spice']:.3f} | {100 * v['error']:+.1f} % |" for c, v in sp.items()]
    times = [(st, demo[st]["seconds"]) for st in cond["stages"] if demo.get(st)]
    L += ["", "## Run time", "",
          f"Wall time per stage of the last `make demo` (ORFS with {cond.get('threads', 3)} threads, shared 8-core "
          "machine, so the numbers move with its load):", "",
          "| stage | " + " | ".join(t for t, _ in times) + " | total |",
          "|---|" + "---|" * (len(times) + 1),
          "| s | " + " | ".join(f"{v:.0f}" for _, v in times) + f" | {sum(v for _, v in times):.0f} |", "",
          "`others` routes the multiplier alone with each other compressor of the library (the comparison's other "
          "columns, two processes at once). `views` rebuilds the GDS, LEF and Verilog from source and takes the committed Liberty of the library's "
          "compressors; only a pending one (C42=p28 or p28r) is characterized first (1773 s for typ alone on 3 "
          "workers, measured)."]
    L += ["", "Notes:", "",
          "* LVS runs the kit deck in deep mode. Our cells hold no well or substrate tie (except the compressors "
          "wider than a tap stretch, which keep VDD/VSS as bulk: `self_tied`), so in deep mode each "
          "cell's NWell and substrate are pins of its circuit, joined to VDD/VSS by the tap cells of the block; "
          "the block CDL (written by OpenROAD with fillers and taps) declares the same pins (demo/run_demo.py "
          "`bulk_pins`). Flat mode is not usable for a block: it turns every cell pin label into a top port.",
          "* Mutation with two compressor inputs swapped: the five inputs of a 4-2 compressor all carry weight 1 "
          "(S + 2(C + CO) = X1 + X2 + X3 + X4 + CI), so swapping two of them cannot change any product; the "
          "65536-product check passes on it, as it must. The mutation the check has to catch is a swap of pins "
          "of different weight (S with C), and it does.",
          "* Critical-path SPICE: each stage's side inputs are held at the sensitizing state whose Liberty arc is "
          "the slowest at the path's slew and load (OpenSTA takes the worst conditional arc); the supplies ramp "
          "from 0 and the input edge comes once the start value has crossed the path (at 1 ns + twice the STA "
          "arrival, at least 3 ns; pass-transistor cells with every input held give ngspice no DC operating point).", "",
          f"![routed block](" + png + ")", ""]
    text = "\n".join(L)
    if cond.get("build"):      # the build folder (NT_BUILD, maybe outside the checkout) is written as build/
        text = text.replace(os.path.abspath(cond["build"]) + os.sep, "build" + os.sep)
    return text.replace(ROOT + os.sep, "")
