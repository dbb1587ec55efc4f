"""One library build per test run, shared by every module that needs the library checked.

`make test` builds it first (`make checks` into build/test, stages in parallel) and passes its folder in
NT_TEST_BUILD; the modules read its GDS, placements, extracted netlists and verdicts, and put every
damaged copy in their own tmp_path. Run by hand without NT_TEST_BUILD, each xdist worker that needs
it builds one of its own (slower, same result)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "views"))

# Under xdist the workers already fill the cores (`make test` sizes them): every pool a test starts
# (NT_JOBS: per-cell stages, ngspice runs) gets one worker, so workers x pools never exceed the cores.
if os.environ.get("PYTEST_XDIST_WORKER"):
    os.environ["NT_JOBS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"          # ngspice takes its thread count from C.NGSPICE_INIT (num_threads=1)
os.environ["OMP_WAIT_POLICY"] = "passive"


@pytest.fixture(scope="session")
def library_build(tmp_path_factory):
    """dict(build, gds, arrays, env, rc, log): `make checks` of the whole library."""
    b = os.environ.get("NT_TEST_BUILD")
    if b:
        b = os.path.abspath(b)
        rc_file = os.path.join(b, "checks.rc")
        assert os.path.exists(rc_file), f"NT_TEST_BUILD={b} has no checks.rc: build it with `make test`"
        rc = int(open(rc_file).read().strip())
        log = open(os.path.join(b, "checks.log")).read()
    else:
        b = str(tmp_path_factory.mktemp("libbuild"))
        r = subprocess.run(["make", "-s", "checks", f"BUILD={b}"], cwd=ROOT, capture_output=True, text=True)
        rc, log = r.returncode, r.stdout + r.stderr
    env = dict(os.environ, NT_BUILD=b, OMP_WAIT_POLICY="passive", OMP_NUM_THREADS="1")
    return dict(build=b, gds=os.path.join(b, "gds", "nibbletree.gds"), arrays=os.path.join(b, "arrays.gds"),
                env=env, rc=rc, log=log)
