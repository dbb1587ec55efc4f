"""Kit DRC (run_drc.py, --no_density --antenna, main + antenna + extra rules) on each cell between taps and on
the abutment array. Verdict from the lyrdb marker count, the exit code, and the log: a run in which any deck
did not complete fails (see deck_problems). kit_drc() is the one kit-DRC call of the project (the demo uses it).

Every kit DRC run pays a fixed start-up of the whole deck (~15 s for a lone cell, the same for 20
cells), so the lone placements ALONE_<cell> are checked GROUP_SIZE to a run: each group is one top cell
holding its ALONE_ placements one above the other, GAP apart (more than the widest-reaching rule,
LU.a/LU.b 20 um, so no placement sees another), and each marker is given to the placement whose
band it lies in. A marker in no band fails every cell of its group.

usage: python3 verification/drc/run_drc.py ARRAYS.gds [cell ...]   -> build/verdicts/drc/*.json
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow"))
import common as C  # noqa: E402


def count_markers(run_dir):
    """(marker count, {rule: count}) of a run; (None, {}) when it wrote no report."""
    from collections import Counter
    marks = marker_boxes(run_dir)
    if marks is None:
        return None, {}
    return len(marks), dict(Counter(cat for cat, _ in marks))


def kit_rule(name):
    """A rule value (e.g. 'Ant_b', 'M1_b') from the JSON the kit runner uses: the PCell library's
    sg13g2_tech_mod.json when present, else the deck's sg13g2_tech_default.json (run_drc.py's order)."""
    import json
    drc_dir = os.path.dirname(C.KIT_DRC)
    for path in (os.path.join(drc_dir, "..", "..", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json"),
                 os.path.join(drc_dir, "rule_decks", "sg13g2_tech_default.json")):
        if os.path.exists(path):
            with open(path) as f:
                rules = json.load(f)["drc_rules"]
            if name in rules:
                return float(rules[name])
    raise KeyError(f"kit DRC rule {name} not found beside {C.KIT_DRC}")


GROUP_SIZE = 8  # lone placements per DRC run (27 cells -> 4 runs beside the 8 array parts)
GAP = 50.0     # um between placements of a group: > LU.a/LU.b (20 um), the longest rule reach


def marker_boxes(run_dir):
    """(category, DBox) of every marker of the run (the merged *_full.lyrdb when the runner wrote one),
    None when it wrote no report."""
    import klayout.rdb as rdb
    import klayout.db as db
    files = sorted(f for f in os.listdir(run_dir) if f.endswith(".lyrdb"))
    if not files:
        return None
    full = [f for f in files if f.endswith("_full.lyrdb")]
    out = []
    for f in full or files:
        d = rdb.ReportDatabase("")
        d.load(os.path.join(run_dir, f))
        for it in d.each_item():
            box = db.DBox()
            for v in it.each_value():
                for kind in ("box", "polygon", "edge", "edge_pair", "path", "text"):
                    if getattr(v, "is_" + kind)():
                        box += getattr(v, kind)().bbox()
            out.append((d.category_by_id(it.category_id()).name(), box))
    return out


def group_layout(gds, cells, out):
    """OUT.gds: GDS plus top cells DRC_GROUP_g, each with its share of ALONE_<cell> stacked GAP apart.
    Returns {group top: [(cell, y0, y1)]}."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    groups = {}
    n = -(-len(cells) // GROUP_SIZE)
    for g in range(n):
        share = cells[g::n]
        if not share:
            continue
        top = ly.create_cell(f"DRC_GROUP_{g}")
        y, bands = 0.0, []
        for c in share:
            alone = ly.cell("ALONE_" + c)
            bb = alone.dbbox()
            top.insert(db.DCellInstArray(alone.cell_index(), db.DTrans(db.DVector(-bb.left, y - bb.bottom))))
            bands.append((c, y - GAP / 2, y + bb.height() + GAP / 2))
            y += bb.height() + GAP
        groups[top.name] = bands
    ly.write(out)
    return groups


# The kit runner (run_drc.py) runs one KLayout per rule deck: 'main' (ihp-sg13g2.drc), then 'antenna'
# (--antenna) and 'sg13g2_maximal' (the extra rules, unless --disable_extra_rules). With --mp=1 it runs them one
# after the other and a deck that crashes raises out of the runner (exit 1, the same code as markers, and the
# decks after it never run); with --mp>1 it logs "<deck> generated an exception", merges the other reports and
# exits 0 when they are clean. So the verdict never trusts the exit code alone: every deck the options ask for
# must have started and completed according to the log, the runner must have reached its verdict, and no
# traceback or exception may appear. kit_drc always passes --mp=1.
DECK_DONE = "KLayout DRC run for"            # the last log line of the main and maximal decks (their own .log)


def expected_decks(antenna=True, extra=True):
    """The decks run_drc.py --mp=1 --no_density runs, in its order."""
    return ["main"] + (["antenna"] if antenna else []) + (["sg13g2_maximal"] if extra else [])


def deck_problems(run_dir, log, decks):
    """[(deck, why)] for every deck of the run that did not complete, plus ('runner', why) when the runner
    did not reach its verdict; [] for a complete run. Read from the runner's log (stdout + stderr) and
    each deck's own log (<stem>_<top>_<deck>.log in run_dir)."""
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    logs = [f for f in os.listdir(run_dir) if f.endswith(".log")] if os.path.isdir(run_dir) else []
    bad = []
    for d in decks:
        own = [f for f in logs if f.endswith(f"_{d}.log")]
        own_text = "".join(open(os.path.join(run_dir, f), errors="replace").read() for f in own)
        if f"{d} generated an exception" in text:        # --mp>1: its workers do not log their start
            bad.append((d, "raised an exception"))
        elif f"Running IHP-SG13G2 {d} checks on design" not in text:
            bad.append((d, "never started"))
        elif not own:
            bad.append((d, "wrote no log"))
        elif DECK_DONE not in own_text and f"Completed running {d.capitalize()} checks." not in text:
            bad.append((d, "did not complete"))
    if "Total DRC Run time" not in text:
        bad.append(("runner", "did not finish"))
    elif "Check Passed" not in text and "Violated rules are" not in text:
        bad.append(("runner", "reached no verdict"))
    for line in text.splitlines():
        if "Traceback (most recent call last)" in line or "CalledProcessError" in line or "ERROR: " in line:
            bad.append(("runner", line[max(0, line.find("ERROR: ")):].strip()[:200]))
            break
    return bad


def _kit_drc(gds, top, run_dir, mode="deep", antenna=True, extra=True, threads=1):
    """One kit run_drc.py run (--no_density, --mp=1, --density_thr=THREADS: the runner gives that thread count to
    every deck; its default is every core) into RUN_DIR (emptied first). Returns a dict: ok, n, per, log,
    summary, problems ([(deck, why)], empty when every deck completed), rc, decks, seconds."""
    import shutil
    import time
    C.need_file(C.KIT_DRC, "kit run_drc.py")
    C.need_file(C.KIT_PY, "the kit runners' Python ($PYTHON_EXE)")
    C.need_tool("klayout")
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "drc.log")
    decks = expected_decks(antenna, extra)
    cmd = [C.KIT_PY, C.KIT_DRC, f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density",
           f"--run_mode={mode}", "--mp=1", f"--density_thr={int(threads)}"]
    cmd += ["--antenna"] if antenna else []
    cmd += [] if extra else ["--disable_extra_rules"]
    t0 = time.time()
    rc = C.run(cmd, log)
    seconds = time.time() - t0
    n, per = count_markers(run_dir)
    problems = deck_problems(run_dir, log, decks)
    if n is None:
        problems.append(("report", "no .lyrdb written"))
    elif not problems and len(decks) > 1 and not any(f.endswith("_full.lyrdb") for f in os.listdir(run_dir)):
        problems.append(("report", "the decks' reports were not merged (no *_full.lyrdb)"))
    ok = not problems and rc == 0 and n == 0
    if problems:
        summary = ("run incomplete: " + "; ".join(f"{d}: {why}" if d in ("runner", "report") else f"deck {d} {why}"
                                                 for d, why in problems) + f" (exit {rc}, log {log})")
    elif ok:
        summary = "0 errors"
    elif n == 0:
        summary = f"exit {rc} without markers (log {log})"
    else:
        summary = f"{n} errors {per}"
    return dict(ok=ok, n=n, per=per, log=log, summary=summary, problems=problems, rc=rc, decks=decks,
                seconds=seconds)


def kit_drc(gds, top, run_dir, mode="deep", antenna=True, extra=True, threads=1):
    """The project's one kit-DRC call (per-cell groups, array parts, the demo's routed block):
    run_drc.py --no_density [--antenna] --mp=1 --density_thr=THREADS --run_mode=MODE on TOP of GDS in RUN_DIR
    (emptied first). Returns (ok, n_markers, {rule: n}, log_path, summary); ok only when every deck (main,
    antenna, maximal) completed, the runner reached its verdict, it exited 0 and the reports hold no marker.
    n_markers is None when no report was written."""
    r = _kit_drc(gds, top, run_dir, mode, antenna, extra, threads)
    return r["ok"], r["n"], r["per"], r["log"], r["summary"]


def drc(gds, top, tag, mode="deep"):
    """kit_drc of TOP in build/drc/TAG; returns the _kit_drc dict."""
    return _kit_drc(gds, top, os.path.join(C.BUILD, "drc", tag), mode)


def group_verdicts(bands, run_dir, res):
    """One verdict per cell of a group run (res: the _kit_drc dict) from the markers in its band; a run in
    which any deck did not complete fails every cell of the group, whatever markers the other decks found.
    Returns the number of red cells."""
    from collections import Counter
    failed = bool(res["problems"]) or res["n"] is None or (res["n"] == 0 and res["rc"] != 0)
    marks = (marker_boxes(run_dir) or []) if res["n"] else []
    stray_c = Counter(cat for cat, box in marks if not any(y0 <= box.center().y < y1 for _, y0, y1 in bands))
    bad = 0
    for c, y0, y1 in bands:
        mine = Counter(cat for cat, box in marks if y0 <= box.center().y < y1)
        total = sum(mine.values()) + sum(stray_c.values())
        ok = not failed and total == 0
        per = dict(mine + stray_c)
        summary = "0 errors" if ok else (res["summary"] if failed else f"{total} errors {per}")
        C.write_verdict("drc", c, ok, errors=total, rules=per, summary=summary,
                        incomplete=[f"{d}: {why}" for d, why in res["problems"]])
        bad += not ok
    return bad


def main(argv):
    C.need_file(C.KIT_DRC, "kit run_drc.py")
    C.need_tool("klayout")
    gds = os.path.abspath(argv[1])
    import klayout.db as db
    ly = db.Layout(); ly.read(gds)
    cells = argv[2:] or [c.name[len("ALONE_"):] for c in ly.top_cells() if c.name.startswith("ALONE_")]
    # the abutment array is checked part by part (ARRAY_k, see arrays.py); one verdict 'array' for all
    parts = sorted((c.name for c in ly.each_cell() if c.name.startswith("ARRAY_")), key=lambda n: int(n[6:]))
    if not parts:
        raise SystemExit(f"{gds}: no ARRAY_k parts; rebuild with verification/drc/arrays.py")
    os.makedirs(os.path.join(C.BUILD, "drc"), exist_ok=True)
    ggds = os.path.join(C.BUILD, "drc", "groups.gds")
    groups = group_layout(gds, cells, ggds)
    jobs = ([(gds, p, "array_" + p[6:]) for p in parts] +
            [(ggds, g, "group_" + g[len("DRC_GROUP_"):]) for g in groups])
    bad = 0
    arr = dict(ok=True, n=0, per={}, parts=[], incomplete=[])
    with ThreadPoolExecutor(max_workers=C.jobs()) as ex:
        futs = {ex.submit(drc, f, top, tag, "flat"): (top, tag) for f, top, tag in jobs}
        for fut, (top, tag) in futs.items():
            res = fut.result()
            if tag.startswith("array_"):
                arr["ok"] &= res["ok"]
                arr["n"] += res["n"] or 0
                for k, v in res["per"].items():
                    arr["per"][k] = arr["per"].get(k, 0) + v
                arr["parts"].append(f"{tag}: {res['summary']}")
                arr["incomplete"] += [f"{tag} {d}: {why}" for d, why in res["problems"]]
                continue
            bad += group_verdicts(groups[top], os.path.join(C.BUILD, "drc", tag), res)
    red = "; ".join(p for p in arr["parts"] if "0 errors" != p.split(": ", 1)[1])
    summary = (f"0 errors in {len(parts)} parts" if arr["ok"] else
               (f"run incomplete ({red})" if arr["incomplete"] else f"{arr['n']} errors {arr['per']} ({red})"))
    C.write_verdict("drc", "array", arr["ok"], errors=arr["n"], rules=arr["per"], parts=arr["parts"],
                    incomplete=arr["incomplete"], summary=summary)
    bad += not arr["ok"]
    print(f"drc: {len(cells) + 1 - bad}/{len(cells) + 1} clean (array in {len(parts)} parts)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
