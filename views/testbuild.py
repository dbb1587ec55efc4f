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
    session, in a run folder of the worker that runs it. Under xdist the first worker to get here (a lock in
    the session's shared temporary folder) runs it in <its own basetemp>/<name> (argv names that folder as the
    placeholder {dir}; the script may write there) and then publishes rc, out, err and that folder in the result
    file <session>/<name>.json (written whole, then renamed); every other worker only reads that result and the
    finished folder, never runs anything or writes there. One run folder per worker, one run per session."""
    import fcntl
    import json
    own = tmp_path_factory.getbasetemp()        # this worker's own folder (under xdist <session>/popen-gwN)
    shared = own.parent if os.environ.get("PYTEST_XDIST_WORKER") else own
    result = shared / f"{name}.json"
    with open(shared / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not result.exists():
            d = own / name
            d.mkdir()
            r = subprocess.run([PY] + [a.replace("{dir}", str(d)) for a in argv], cwd=ROOT, env=env,
                               capture_output=True, text=True)
            tmp = shared / f"{name}.json.{os.getpid()}"
            tmp.write_text(json.dumps(dict(rc=r.returncode, out=r.stdout, err=r.stderr, dir=str(d))))
            os.replace(tmp, result)
    return json.loads(result.read_text())
