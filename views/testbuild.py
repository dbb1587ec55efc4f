"""Helpers shared by tests/test_views.py and tests/test_liberty.py: build the layout and the
extracted netlists from source into a fresh NT_BUILD (as CI has no build/)."""
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
PY = sys.executable


def run(args, env, check=True):
    p = subprocess.run([PY] + args, cwd=ROOT, env=env, capture_output=True, text=True)
    if check and p.returncode != 0:
        raise RuntimeError(f"{' '.join(args)} failed ({p.returncode}):\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}")
    return p


def build(build_dir, pex=True):
    """cells/build.py + arrays.py (+ run_pex.py) into build_dir; returns the environment to use."""
    env = dict(os.environ, NT_BUILD=str(build_dir), OMP_WAIT_POLICY="passive", OMP_NUM_THREADS="1")
    gds = os.path.join(str(build_dir), "gds", "nibbletree.gds")
    run(["cells/build.py", os.path.join(str(build_dir), "gds")], env)
    if pex:
        arrays = os.path.join(str(build_dir), "arrays.gds")
        run(["verification/drc/arrays.py", gds, arrays], env)
        run(["verification/pex/run_pex.py", arrays], env)
    return env, gds


def pex_build(library_build):
    """Fixture body: the shared library build of tests/conftest.py (its extracted netlists); magic and
    ngspice are required (a missing one stops the test with its name, never skips it)."""
    sys.path.insert(0, os.path.join(ROOT, "flow"))
    import common as C
    C.need_tool("magic")
    C.need_tool("ngspice")
    return dict(build=library_build["build"], env=library_build["env"], gds=library_build["gds"])


def run_once(tmp_path_factory, name, argv, env):
    """dict(rc, out, err, dir) of `argv` (a python script and its arguments, run in ROOT) run ONCE per test
    session: under xdist the first worker to get here runs it in the session's shared temporary folder
    <base>/<name> (under a lock) and the others read what it printed; the script may write into `dir`, which
    argv names as the placeholder {dir}."""
    import fcntl
    import json
    root = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        root = root.parent                       # this session's folder, shared by its workers
    d = root / name
    with open(root / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (d / "result.json").exists():
            d.mkdir(exist_ok=True)
            r = subprocess.run([PY] + [a.replace("{dir}", str(d)) for a in argv], cwd=ROOT, env=env,
                               capture_output=True, text=True)
            (d / "result.json").write_text(json.dumps(dict(rc=r.returncode, out=r.stdout, err=r.stderr)))
    return dict(json.loads((d / "result.json").read_text()), dir=str(d))
