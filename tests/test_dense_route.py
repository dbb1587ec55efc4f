"""Issue 13, pin access at density: a block of 200+ row cells (every row cell kind with signal pins,
demo/dense_block.py, fixed seed) placed at CORE_UTILIZATION 65 and routed by ORFS on our platform (`make dense`), with 0 violations in the
detailed route's own DRC report. One test runs `make dense` (2 ORFS threads, fewer when NT_DEMO_THREADS says so;
~2.5 min wall on the shared 8-core machine); the judge's tests read the committed cases
(tests/cases/dense_route_drc.rpt: iteration 0 of the detailed route on this block's global route, 9 violations;
tests/cases/dense_route_log.txt: the iteration lines of a clean route's log) and damaged copies of the run's own
files. By hand: python3 -m pytest -q -s tests/test_dense_route.py"""
import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path[:0] = [os.path.join(ROOT, "demo"), os.path.join(ROOT, "tech"), os.path.join(ROOT, "cells"),
                os.path.join(ROOT, "compressors")]
import dense_block as D  # noqa: E402
import signoff as S  # noqa: E402

THREADS = min(2, int(os.environ.get("NT_DEMO_THREADS") or 2))


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def route_log(last):
    """The committed clean route log with its last iteration's count set to LAST."""
    text, zero = case("dense_route_log.txt"), "Number of violations = 0."
    i = text.rindex(zero)
    return text[:i] + f"Number of violations = {last}." + text[i + len(zero):]


def first_violation():
    lines = case("dense_route_drc.rpt").splitlines()
    return "\n".join(lines[:3]) + "\n"


def evidence(tmp_path, report="", last=0, **over):
    """Evidence of a passing block with the given report text (None: no file) and route log's last count."""
    rpt, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    if report is not None:
        rpt.write_text(report)
    log.write_text(route_log(last))
    kinds = [k["name"] for k in D.row_kinds()]
    ev = dict(orfs=dict(rc=0, seconds=145.5, threads=2), drc=D.read_route_drc(str(rpt)),
              route_log=D.read_route_log(str(log)), place_density=S.DENSE_PLACE_DENSITY, spec=D.spec(), kinds=kinds,
              grt_seconds=47.8, block=dict(row_cells=230, utilization=68.65, orfs_utilization=71.82, taps=84,
                                           used={k: 10 for k in kinds}, foreign=[]))
    ev.update(over)
    return ev


# ---------------------------------------------------------------- the generator
def test_row_kinds_are_the_tables_row_cells_with_signal_pins():
    import celltable
    import rows
    c42 = {r["name"] for r in rows.ROWS}
    want = [r["name"] for r in celltable.CELLS if r["kind"] in ("core", "tie") and r["name"] not in c42]
    kinds = D.row_kinds()
    assert [k["name"] for k in kinds] == want
    assert all(k["inputs"] or k["outputs"] for k in kinds)
    assert {"nt_tiehi", "nt_tielo", "nt_fa_1", "nt_mux2_2"} <= set(want) and not c42 & set(want)


def test_block_is_fixed_and_uses_every_kind():
    kinds = D.row_kinds()
    insts, outs = D.generate(kinds)
    assert D.cell_counts(insts) == {k["name"]: D.COPIES for k in kinds}
    assert len(insts) == D.COPIES * len(kinds) >= S.DENSE_CELLS_MIN
    assert D.verilog(*D.generate(kinds)) == D.verilog(insts, outs)            # same seed, same block
    assert D.verilog(*D.generate(kinds, seed=D.SEED + 1)) != D.verilog(insts, outs)


def test_every_pin_on_a_net_without_loops():
    kinds = D.row_kinds()
    row = {k["name"]: k for k in kinds}
    insts, outs = D.generate(kinds)
    driven = {f"pi[{i}]": 0 for i in range(D.N_INPUTS)}
    loads, depth = {n: 0 for n in driven}, dict(driven)
    for cell, name, pins in insts:
        assert set(pins) == set(row[cell]["inputs"]) | set(row[cell]["outputs"]), name
        ins = [pins[p] for p in row[cell]["inputs"]]
        assert len(set(ins)) == len(ins), f"{name}: one net on two pins"
        for n in ins:
            assert n in driven, f"{name}: {n} not driven before it (a loop or a floating pin)"
            loads[n] += 1
        d = 1 + max([depth[n] for n in ins], default=0)
        for p in row[cell]["outputs"]:
            driven[pins[p]], depth[pins[p]], loads[pins[p]] = name, d, 0
    assert max(loads.values()) <= D.FANOUT_MAX
    assert sorted(outs) == sorted(n for n, k in loads.items() if k == 0)
    assert not [n for n in outs if n.startswith("pi[")]
    assert max(depth.values()) <= D.COPIES
    text = D.verilog(insts, outs)
    assert f"output [{len(outs) - 1}:0] po" in text and text.count(" x") >= len(insts)


# ---------------------------------------------------------------- the report readers
def test_report_reader_reads_the_real_report():
    r = D.read_route_drc(os.path.join(CASES, "dense_route_drc.rpt"))
    assert r.get("count") == 9, r
    v = r["violations"][0]
    assert v == dict(type="Short", srcs=["net:n154_y", "net:n171_y"], bbox=[108.38, 88.52, 108.58, 88.72],
                     layer="Metal2")
    assert [x["type"] for x in r["violations"]].count("Recheck") == 6


def test_empty_report_is_a_route_without_violations(tmp_path):
    p = tmp_path / "r.rpt"
    p.write_text("")
    assert D.read_route_drc(str(p)) == dict(count=0, violations=[])


@pytest.mark.parametrize("damage", ["truncated bbox", "stray line", "no bbox", "no srcs", "text"])
def test_garbled_report_is_an_error_and_fails(tmp_path, damage):
    text = case("dense_route_drc.rpt")
    lines = text.splitlines()
    bad = {"truncated bbox": "\n".join(lines[:2] + [lines[2][:30]]),
           "stray line": "\n".join(lines[:3] + ["   1 violation left"] + lines[3:]),
           "no bbox": "\n".join(lines[:2] + lines[3:]),
           "no srcs": "\n".join(lines[:1] + lines[2:]),
           "text": "Number of violations = 0\n"}[damage]
    p = tmp_path / "r.rpt"
    p.write_text(bad)
    r = D.read_route_drc(str(p))
    assert "error" in r and "count" not in r, r
    ok, why = D.judge(evidence(tmp_path, report=bad, last=0))
    assert not ok and any("unparsed" in w or "no bbox" in w for w in why), why


def test_route_log_reader():
    r = D.read_route_log(os.path.join(CASES, "dense_route_log.txt"))
    assert r == dict(finished=True, counts=[23, 1, 0], last=0, seconds=42.52)


def test_place_density_reader(tmp_path):
    p = tmp_path / "gp.log"
    p.write_text("[WARNING GPL-0302] Target density 0.7000 is too low for the available free area.\n"
                 "Automatically adjusting to uniform density 0.7200.\n"
                 "[INFO GPL-0023] Placement target density:       0.7200\n")
    assert D.read_place_density(str(p)) == 0.72
    assert D.read_place_density(str(tmp_path / "none.log")) is None


# ---------------------------------------------------------------- the judge, at and past its limits
def test_judge_passes_on_zero_violations(tmp_path):
    assert D.judge(evidence(tmp_path, report="", last=0)) == (True, [])


def test_judge_fails_on_one_violation(tmp_path):
    ok, why = D.judge(evidence(tmp_path, report=first_violation(), last=1))
    assert not ok and why == [f"1 routing DRC violations (limit {S.DENSE_ROUTE_DRC_MAX})"], why


def test_judge_fails_on_a_missing_report(tmp_path):
    ok, why = D.judge(evidence(tmp_path, report=None, last=0))
    assert not ok and why == [f"no detailed-route DRC report {tmp_path / '5_route_drc.rpt'}"], why


def test_judge_fails_when_report_and_log_disagree(tmp_path):
    ok, why = D.judge(evidence(tmp_path, report="", last=1))          # a report emptied after the route
    assert not ok and why == ["the report holds 0 violations, the route log's last iteration 1"], why
    ok, why = D.judge(evidence(tmp_path, report=case("dense_route_drc.rpt"), last=0))
    assert not ok and "the report holds 9 violations, the route log's last iteration 0" in why, why


def test_judge_fails_when_the_route_did_not_finish(tmp_path):
    ev = evidence(tmp_path)
    log = tmp_path / "5_2_route.log"
    log.write_text(route_log(0).replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    ev["route_log"] = D.read_route_log(str(log))
    ok, why = D.judge(ev)
    assert not ok and why[0].startswith("the detailed route did not complete"), why
    ev["route_log"] = D.read_route_log(str(tmp_path / "missing.log"))
    ok, why = D.judge(ev)
    assert not ok and why[0].startswith("no detailed-route log"), why


@pytest.mark.parametrize("rc", [1, 2, None])
def test_judge_fails_on_a_crashed_flow(tmp_path, rc):
    ok, why = D.judge(evidence(tmp_path, orfs=dict(rc=rc)))
    assert not ok and why == [f"ORFS did not finish (rc={rc})"], why


@pytest.mark.parametrize("key, limit, under, why", [
    ("row_cells", S.DENSE_CELLS_MIN, S.DENSE_CELLS_MIN - 1,
     f"refused: {S.DENSE_CELLS_MIN - 1} row cells routed, fewer than {S.DENSE_CELLS_MIN}"),
    ("utilization", S.DENSE_UTILIZATION, S.DENSE_UTILIZATION - 0.01,
     f"refused: row cells fill {S.DENSE_UTILIZATION - 0.01} % of the core, under {S.DENSE_UTILIZATION} %")])
def test_block_under_the_cell_count_or_utilisation_is_refused(tmp_path, key, limit, under, why):
    ev = evidence(tmp_path)
    ev["block"][key] = limit
    assert D.judge(ev) == (True, [])
    ev["block"][key] = under
    assert D.judge(ev) == (False, [why])


def test_judge_fails_without_every_kind_or_with_foreign_cells_or_figures(tmp_path):
    ev = evidence(tmp_path)
    ev["block"]["used"].pop("nt_mux2_2")
    assert D.judge(ev) == (False, ["row cell kinds not routed: nt_mux2_2"])
    ev = evidence(tmp_path)
    ev["block"]["foreign"] = ["sg13g2_inv_1"]
    assert D.judge(ev) == (False, ["cells that are not ours: sg13g2_inv_1"])
    ev = evidence(tmp_path, block=dict(error="no figures of the finished block: 6_report.json"))
    assert D.judge(ev) == (False, ["no figures of the finished block: 6_report.json"])


@pytest.mark.parametrize("density", [0.72, None])
def test_judge_fails_when_placement_used_another_density(tmp_path, density):
    ok, why = D.judge(evidence(tmp_path, place_density=density))
    assert not ok and why == [f"global placement target density {density}, the spec's {S.DENSE_PLACE_DENSITY}"]


def test_locate_names_the_cell_and_pin(tmp_path):
    lef = tmp_path / "c.lef"
    lef.write_text("MACRO nt_nor2_1\n  SIZE 2.88 BY 5.04 ;\nEND nt_nor2_1\n")
    dfile = tmp_path / "b.def"
    dfile.write_text("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 2 ;\n"
                     "    - x171 nt_nor2_1 + PLACED ( 106560 85680 ) FS ;\n"
                     "    - x9 nt_nor2_1 + PLACED ( 20000 20160 ) N ;\nEND COMPONENTS\n"
                     "NETS 2 ;\n    - n154_y ( x171 Y ) ( x9 A ) + USE SIGNAL ;\n"
                     "    - n171_y ( x171 A ) + USE SIGNAL ;\nEND NETS\n")
    v = D.read_route_drc(os.path.join(CASES, "dense_route_drc.rpt"))["violations"][:1]
    where = D.locate(v, str(dfile), str(lef))
    assert where == [dict(type="Short", layer="Metal2", bbox=[108.38, 88.52, 108.58, 88.72],
                          nets=["n154_y", "n171_y"], cells=["x171 nt_nor2_1 Y/A"])], where


def test_verdict_line_names_the_count_and_where(tmp_path):
    ev = evidence(tmp_path, report=first_violation(), last=1)
    ev["where"] = [dict(type="Short", layer="Metal2", bbox=[108.38, 88.52, 108.58, 88.72], nets=["n154_y", "n171_y"],
                        cells=["x171 nt_nor2_1 Y/A"])]
    ok, why = D.judge(ev)
    line = D.summary(ev, ok, why)
    assert line.startswith("1 routing DRC violations (limit 0) | 1 routing DRC violations (5_route_drc.rpt"), line
    assert "230 row cells of" in line and "at Short Metal2 [108.38, 88.52, 108.58, 88.72] x171 nt_nor2_1 Y/A" in line
    assert D.summary(evidence(tmp_path), True, []).startswith("0 routing DRC violations")


# ---------------------------------------------------------------- the block routed (make dense)
def _copy_run(out, tmp_path):
    """A Dense on the routed block in OUT whose reports and ORFS logs folders are copies in TMP_PATH (to damage)."""
    run = D.Dense(THREADS, str(out))
    for attr in ("reports", "orfs_logs"):
        dst = tmp_path / attr
        shutil.copytree(getattr(run, attr), dst)
        setattr(run, attr, str(dst))
    return run


def test_make_dense_routes_the_block_without_violations(tmp_path):
    """`make dense` once (one test, so that pytest workers never route it twice): the measured state is a clean
    route, one verdict line PASS; the spec holds issue 13's figures (CORE_UTILIZATION 65, 200 row cells, 0
    violations) and ORFS was given them; global placement used the spec's density as it stands. Then the run's own
    files damaged in a copy: its report with one violation (and the log's last count with it) fails, the report
    removed fails."""
    out = tmp_path / "build"
    r = subprocess.run(["make", "-s", "dense", f"BUILD={out}", f"DENSE_THREADS={THREADS}"], cwd=ROOT,
                       capture_output=True, text=True)
    print(r.stdout + r.stderr)
    d = out / "dense"
    with open(d / "result.json") as f:
        res = json.load(f)
    verdicts = [ln for ln in r.stdout.splitlines() if ln.startswith("dense verdict")]
    assert len(verdicts) == 1 and verdicts[0].startswith("dense verdict PASS: 0 routing DRC violations"), verdicts
    assert r.returncode == 0
    for stage in D.STAGES:
        assert res[stage]["ok"], (stage, res[stage]["summary"])
    ev = res["evidence"]
    assert ev["drc"] == dict(count=0, violations=[]) and ev["route_log"]["last"] == 0 and ev["route_log"]["finished"]
    assert res["why"] == []

    assert S.DENSE_UTILIZATION == 65 and S.DENSE_CELLS_MIN == 200 and S.DENSE_ROUTE_DRC_MAX == 0
    cfg = (d / "design" / "config.mk").read_text()
    assert "export CORE_UTILIZATION = 65\n" in cfg
    assert f"export PLACE_DENSITY = {S.DENSE_PLACE_DENSITY:.2f}\n" in cfg
    assert ev["place_density"] == S.DENSE_PLACE_DENSITY
    b = ev["block"]
    assert b["row_cells"] >= S.DENSE_CELLS_MIN and b["utilization"] >= S.DENSE_UTILIZATION, b
    assert all(b["used"].get(k) for k in ev["kinds"]) and b["foreign"] == []
    assert ev["orfs"]["threads"] == THREADS and ev["route_log"]["seconds"] > 0

    run = _copy_run(d, tmp_path)
    assert D.judge(D.evidence(run)) == (True, [])
    with open(os.path.join(run.reports, "5_route_drc.rpt"), "w") as f:
        f.write(first_violation())
    log = os.path.join(run.orfs_logs, "5_2_route.log")
    with open(log) as f:
        text = f.read()
    i = text.rindex("Number of violations = 0.")
    with open(log, "w") as f:
        f.write(text[:i] + "Number of violations = 1." + text[i + len("Number of violations = 0."):])
    ok, why = D.judge(D.evidence(run))
    assert not ok and why == [f"1 routing DRC violations (limit {S.DENSE_ROUTE_DRC_MAX})"], why
    os.remove(os.path.join(run.reports, "5_route_drc.rpt"))
    ok, why = D.judge(D.evidence(run))
    assert not ok and why[0].startswith("no detailed-route DRC report"), why
