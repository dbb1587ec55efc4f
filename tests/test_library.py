"""The whole library through every check, rebuilt from source into a fresh build folder."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import celltable  # noqa: E402

STAGES = ("drc", "lvs", "template", "kitxor", "pex", "sim_typ", "sim_slow")


@pytest.fixture(scope="module")
def build(library_build):
    print(library_build["log"][-4000:])
    return library_build["build"], library_build


def verdicts(b, stage):
    env = dict(os.environ, NT_BUILD=str(b))
    out = subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0,'flow'); import common as C, json; "
                          f"print(json.dumps(C.read_verdicts('{stage}')))"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    import json
    return json.loads(out.stdout)


def test_make_checks_passes(build):
    b, r = build
    assert r["rc"] == 0, r["log"][-3000:]


@pytest.mark.parametrize("stage", STAGES)
def test_every_cell_green(build, stage):
    b, _ = build
    v = verdicts(b, stage)
    want = [c["name"] for c in celltable.CELLS if not (stage.startswith("sim") and c["kind"] not in ("core", "tie"))]
    missing = [n for n in want if n not in v]
    red = {n: v[n]["summary"] for n in want if n in v and v[n]["verdict"] != "pass"}
    assert not missing and not red, (missing, red)


def test_array_drc_and_tap_distance(build):
    b, _ = build
    assert verdicts(b, "drc")["array"]["verdict"] == "pass"
    assert verdicts(b, "template")["array"]["verdict"] == "pass"


def test_unknown_cell_name_is_a_clear_error(tmp_path):
    r = subprocess.run([sys.executable, "cells/build.py", str(tmp_path / "gds"), "nt_nosuchcell"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "unknown cell name 'nt_nosuchcell'" in r.stderr
