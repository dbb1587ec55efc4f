"""Issue 6 end to end: the demonstrator block placed, routed and signed off (demo/run_demo.py), with the
default compressor (gen_multiplier.DEFAULT_COMPRESSOR), whose Liberty is committed: no characterization here.
The longest test of the suite (route + sign-off, ~20-30 min on the 8-core CI machine; it runs beside the
others under xdist). By hand: python3 -m pytest -q -s tests/test_demo.py
Stages and their verdicts come from the runner's result.json; each check's ability to fail is asserted
on its mutation (compressor S/C swapped in the routed netlist -> products fail; a routed via removed
from the merged GDS -> LVS fails; a Metal2 gap one grid step inside the kit's Mn.b -> kit DRC fails on M2.b,
one exactly at it stays clean; the clock period of 6_final.sdc changed -> the SDC comparison fails).
What OpenSTA applied at each corner (the SDC read back, derates measured, max slew/capacitance limits) and
the RC each corner was timed with are compared here with tech/signoff.py."""
import filecmp
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, "demo"), os.path.join(ROOT, "tech")]
import gen_multiplier as G  # noqa: E402
import signoff as S  # noqa: E402
import timing  # noqa: E402

STAGES = "fit,views,platform,orfs,drc,lvs,sim,sta,spice,mutations"


@pytest.fixture(scope="module")
def demo(tmp_path_factory):
    out = tmp_path_factory.mktemp("demo")
    env = dict(os.environ, NT_BUILD=str(out))
    r = subprocess.run([sys.executable, "demo/run_demo.py", "--stages", STAGES, "--out", str(out)], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    print(r.stdout + r.stderr)
    with open(out / G.DEFAULT_COMPRESSOR / "result.json") as f:
        return dict(rc=r.returncode, result=json.load(f))


@pytest.mark.parametrize("stage", STAGES.split(","))
def test_stage_passes(demo, stage):
    v = demo["result"].get(stage)
    assert v is not None, f"stage {stage} did not run"
    assert v["ok"], v["summary"]


def test_mutations_caught(demo):
    m = demo["result"]["mutation_results"]
    assert not m["swap_S_C"]["products_ok"], m["swap_S_C"]["summary"]
    assert not m["via_removed"]["lvs_ok"], m["via_removed"]["summary"]
    assert m["swap_X4_CI"]["products_ok"], "weight-1 inputs swapped must not change a product"


def test_kit_drc_fails_one_grid_step_inside_metal2_space(demo):
    """Kit DRC on the routed block with a Metal2 gap of Mn.b - 0.005 (0.205 um) fails naming M2.b, with its one
    marker at that pair; the pair exactly at Mn.b (0.21 um) in the same copy gets none."""
    g = demo["result"]["mutation_results"]["metal2_gap"]
    assert g["limit"] == 0.21 and g["fail_gap"] == 0.205 and g["pass_gap"] == 0.21, g
    assert g["per"] == {"M2.b": 1}, g["summary"]
    assert g["caught"] and g["inside_clean"], g


def test_opensta_applies_the_signoff_sdc(demo):
    """At every sign-off corner OpenSTA read back from ORFS's 6_final.sdc exactly tech/signoff.py's clock
    period, input/output delays, input transition and output load on every port, and its derates (also as
    measured on the worst path); the SDC the demo wrote is signoff.sdc_text() and reads back the same."""
    paths = demo["result"]["sta_paths"]
    assert sorted(paths) == sorted(S.STA_CORNERS)       # result.json keeps its keys sorted
    for corner, r in paths.items():
        assert r["sdc"]["clocks"] == {S.SDC["clock"]: S.SDC["period"]}, corner
        assert timing.sdc_mismatches(r["sdc"], r["ports"]) == [], corner
        assert timing.derate_mismatches(r["derates"]) == [], (corner, r["derates"])
        assert r["sdc_file"].endswith("6_final.sdc"), r["sdc_file"]
    own = demo["result"]["sta_own_sdc"]
    assert own["file_is_signoff"] and timing.sdc_mismatches(own["sdc"], own["ports"]) == []


def test_damaged_sdc_caught(demo):
    """6_final.sdc with its period 10.0 -> 10.5, read back by OpenSTA, fails the comparison."""
    s = demo["result"]["mutation_results"]["sdc_period"]
    assert s["clocks"] == {S.SDC["clock"]: 10.5} and s["mismatches"] and s["mismatches"][0].startswith("clocks"), s


def test_limit_checks_run_and_pass_with_the_liberty_limits(demo):
    """report_check_types -max_slew -max_capacitance at every corner: no violator, no worst pin past its
    limit; the max slew limit OpenSTA applied = the Liberty's default_max_transition = signoff.MAX_TRANSITION;
    the max capacitance limit at the worst pin = that pin's Liberty max_capacitance = its largest load."""
    for corner in S.STA_CORNERS:
        r = demo["result"]["sta_paths"][corner]
        c, lim = r["checks"], r["limits"]
        assert c["ok"] and c["violators"] == [] and set(c["worst"]) == set(timing.CHECKS), (corner, c)
        assert lim["liberty_default_max_transition"] == S.MAX_TRANSITION, (corner, lim)
        assert lim["sta_max_slew_limit"] == S.MAX_TRANSITION, (corner, lim)
        assert lim["sta_max_cap_limit"] == lim["liberty_max_cap_of_pin"] == lim["largest_load_of_pin"], (corner, lim)
        assert lim["why"] == [], (corner, lim)


def test_corner_rc_pairs(demo):
    """Every STA corner was timed with the SPEF ORFS extracted with the platform's RCX_RULES, which is the kit's
    one OpenRCX rule set (byte-equal), one RC model: signoff.RCX_RULES / CORNER_RC."""
    rc = demo["result"]["corner_rc"]
    kit = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2", "rcx_patterns.rules")
    assert sorted(rc) == sorted(S.STA_CORNERS)
    for corner, v in rc.items():
        assert v["rules_name"] == S.RCX_RULES and filecmp.cmp(v["rules"], kit, shallow=False), (corner, v)
        assert v["models"] == 1 and v["model_index"] == 0 and v["rc"] == S.CORNER_RC[corner], (corner, v)
        assert v["spef"] == demo["result"]["sta_paths"][corner]["spef"], corner


def test_spice_within_tolerance(demo):
    sp = demo["result"]["spice_paths"]
    assert sorted(sp) == sorted(S.PATH_SPICE_CORNERS)
    for corner, v in sp.items():
        ok, err = timing.path_spice_verdict(v["spice"], v["sta"])
        assert ok and v["ok"], (corner, v)
