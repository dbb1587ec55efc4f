"""Issue 6 end to end: the demonstrator block placed, routed and signed off (demo/run_demo.py), with the
default compressor (gen_multiplier.DEFAULT_COMPRESSOR), whose Liberty is committed: no characterization here.
The longest test of the suite (route + sign-off, ~20-30 min on the 8-core CI machine; it runs beside the
others under xdist). By hand: python3 -m pytest -q -s tests/test_demo.py
Stages and their verdicts come from the runner's result.json; each check's ability to fail is asserted
on its mutation (compressor S/C swapped in the routed netlist -> products fail; a routed via removed
from the merged GDS -> LVS fails)."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "demo"))
import gen_multiplier as G  # noqa: E402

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


def test_spice_within_tolerance(demo):
    for corner, v in demo["result"]["spice_paths"].items():
        assert abs(v["error"]) <= 0.10, (corner, v)
