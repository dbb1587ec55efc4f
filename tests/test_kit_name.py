"""A run pointed at a process kit that is not on this machine stops at once with a clear error naming
that kit (the made-up name `nokit`), before any tool runs or any verdict is written."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PY = sys.executable
DUMMY = "no_such.gds"   # never read: the kit check comes first

RUNS = {
    "setup": ["bash", "scripts/setup.sh"],
    "drc": [PY, "verification/drc/run_drc.py", DUMMY],
    "lvs": [PY, "verification/lvs/run_lvs.py", DUMMY],
    "pex": [PY, "verification/pex/run_pex.py", DUMMY],
    "sim": [PY, "verification/sim/run_sim.py", "nt_inv_1"],
    "kitxor": [PY, "verification/kitxor/run_kitxor.py", DUMMY],
    "char": [PY, "characterization/char.py", "nt_inv_1"],
    "compare": [PY, "flow/compare_kit.py"],
}


@pytest.mark.parametrize("stage", sorted(RUNS))
def test_wrong_kit_name_stops_naming_it(stage, tmp_path):
    env = dict(os.environ, NT_KIT="nokit", NT_BUILD=str(tmp_path))
    r = subprocess.run(RUNS[stage], cwd=ROOT, env=env, capture_output=True, text=True)
    print(r.stdout[-500:], r.stderr[-500:])
    assert r.returncode != 0
    assert "process kit 'nokit' not found" in r.stderr, r.stderr[-2000:]
    assert "Traceback" not in r.stderr, "a clear message, not a traceback"
    assert not os.path.isdir(tmp_path / "verdicts"), "no verdict may be written without the kit"
