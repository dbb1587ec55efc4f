"""views/testbuild.run_once: one run per test session, one run folder per worker. Two pytest-xdist workers of one
session are stood in for by two basetemp folders under one session folder (as xdist lays them out)."""
import json
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "views"))
import testbuild  # noqa: E402

# the script: appends one line to the session's count file, writes into its run folder {dir}, prints that folder
SCRIPT = ("import os, sys; d = sys.argv[1]; open(sys.argv[2], 'a').write('run\\n'); "
          "open(os.path.join(d, 'measured.json'), 'w').write('{}'); print(d)")


class Worker:
    """What run_once asks of pytest's tmp_path_factory: the worker's own basetemp."""

    def __init__(self, base):
        self.base = base
        base.mkdir(parents=True, exist_ok=True)

    def getbasetemp(self):
        return self.base


def test_one_run_in_the_folder_of_the_worker_that_ran_it(tmp_path, monkeypatch):
    session = tmp_path / "session"
    count = tmp_path / "runs.txt"
    argv = ["-c", SCRIPT, "{dir}", str(count)]
    got = {}
    for w in ("gw0", "gw1", "gw0"):
        monkeypatch.setenv("PYTEST_XDIST_WORKER", w)
        got.setdefault(w, []).append(testbuild.run_once(Worker(session / f"popen-{w}"), "fig", argv, dict(os.environ)))
    assert count.read_text() == "run\n", "the script ran more than once in the session"
    run_dir = session / "popen-gw0" / "fig"
    for res in got["gw0"] + got["gw1"]:
        assert res["rc"] == 0 and res["dir"] == str(run_dir) and res["out"].strip() == str(run_dir), res
    assert (run_dir / "measured.json").exists()
    assert not (session / "popen-gw1" / "fig").exists(), "a worker that only reads made a run folder"
    assert not (session / "fig").exists(), "no run folder shared by the workers"
    assert json.loads((session / "fig.json").read_text())["dir"] == str(run_dir)


def test_without_xdist_the_session_folder_is_the_worker_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTEST_XDIST_WORKER", raising=False)
    count = tmp_path / "runs.txt"
    base = tmp_path / "base"
    for _ in range(2):
        res = testbuild.run_once(Worker(base), "fig", ["-c", SCRIPT, "{dir}", str(count)], dict(os.environ))
    assert count.read_text() == "run\n" and res["dir"] == str(base / "fig")


def test_a_failed_run_is_published_as_failed(tmp_path, monkeypatch):
    """The others read the failure (rc and output), they do not run it again."""
    monkeypatch.setenv("PYTEST_XDIST_WORKER", "gw0")
    code = "import sys; open(sys.argv[1], 'a').write('run\\n'); print('broken'); sys.exit(3)"
    count = tmp_path / "runs.txt"
    res = [testbuild.run_once(Worker(tmp_path / "s" / f"popen-{w}"), "bad", ["-c", code, str(count)], dict(os.environ))
           for w in ("gw0", "gw1")]
    assert count.read_text() == "run\n"
    assert all(r["rc"] == 3 and r["out"].strip() == "broken" for r in res)
