"""One thread per ngspice run. ngspice 45 built with OpenMP sets its own thread count from its variable
num_threads (2 when unset, whatever OMP_NUM_THREADS says), so the project's init file (flow/common.py
NGSPICE_INIT: the kit's .spiceinit + `set num_threads=1`) carries the setting and every runner copies it as
.spiceinit into its run folder. A kit-model deck reports its own thread count: after its .tran, `shell sh
tests/cases/ngspice_threads.sh` prints ngspice's `Threads:` line from /proc into the output."""
import ast
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PY = sys.executable
PROBE = os.path.join(ROOT, "tests", "cases", "ngspice_threads.sh")
sys.path[:0] = [os.path.join(ROOT, "flow"), os.path.join(ROOT, "tech")]
import common as C  # noqa: E402
import signoff as S  # noqa: E402


def deck():
    """An inverter of kit transistors (the typ corner's model section), one .tran, then the probe."""
    assert "$" not in PROBE, "ngspice would expand $ in the probe's path"
    return "\n".join([
        "* thread probe", f".lib cornerMOSlv.lib {S.CORNERS['typ']['lib']}", f".temp {S.CORNERS['typ']['temp']}",
        f"VDD vdd 0 {S.CORNERS['typ']['vdd']}", "VIN in 0 PULSE(0 1.2 0.1n 20p 20p 1n 2n)",
        "XMN out in 0 0 sg13_lv_nmos w=0.74u l=0.13u", "XMP out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u",
        "CL out 0 2f", ".control", "tran 10p 1n", "meas tran vend FIND v(out) AT=1n", f"shell sh {PROBE}",
        ".endc", ".end"]) + "\n"


def threads(out):
    """ngspice's thread count as the deck printed it; the deck must also have run its .tran (vend measured)."""
    assert re.search(r"^vend\s*=\s*[-+0-9.eE]+", out, re.M), "the deck's .tran did not run:\n" + out[-2000:]
    m = re.findall(r"^Threads:\s*(\d+)\s*$", out, re.M)
    assert len(m) == 1, "no single Threads line from the probe:\n" + out[-2000:]
    return int(m[0])


# (runner, module folder, python that runs the deck in folder wd and prints ngspice's output)
RUNNERS = {
    "characterization/spice.py run_ngspice": (
        "characterization", "import spice; rc, out = spice.run_ngspice(deck, wd)"),
    "verification/libcheck/lcsim.py ngspice": (
        "verification/libcheck", "import lcsim; rc, out, cpu = lcsim.ngspice(deck, wd)"),
    "verification/libcheck/block_power.py run_ngspice": (
        "verification/libcheck", "import block_power; rc, out, wall, cpu = block_power.run_ngspice(deck, wd)"),
}


@pytest.mark.parametrize("runner", sorted(RUNNERS))
def test_ngspice_run_reads_one_thread(tmp_path, runner):
    """The deck run through the project's runner, in a fresh build folder (the init file written anew there)."""
    C.need_tool("ngspice")
    folder, call = RUNNERS[runner]
    code = (f"import sys; sys.path.insert(0, {os.path.join(ROOT, folder)!r}); deck = open(sys.argv[1]).read(); "
            f"wd = sys.argv[2]; {call}; print(out); sys.exit(rc)")
    (tmp_path / "deck.sp").write_text(deck())
    r = subprocess.run([PY, "-c", code, str(tmp_path / "deck.sp"), str(tmp_path / "run")], cwd=ROOT,
                       env=dict(os.environ, NT_BUILD=str(tmp_path / "build")), capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    n = threads(r.stdout)
    print(f"{runner}: ngspice Threads {n}")
    assert n == 1
    init = open(tmp_path / "run" / ".spiceinit").read()
    assert init == open(tmp_path / "build" / "ngspice" / "spiceinit").read()
    assert init.rstrip().splitlines()[-1] == "set num_threads=1"


@pytest.mark.parametrize("init,want", [("kit", "more"), ("project", 1)])
def test_probe_sees_the_setting(tmp_path, monkeypatch, init, want):
    """The probe can tell: the same deck with the kit's .spiceinit alone (no num_threads) reads more than one
    thread, although OMP_NUM_THREADS=1 is in the environment (C.spice_env); with the project's init file, one."""
    C.need_tool("ngspice")
    monkeypatch.setattr(C, "BUILD", str(tmp_path / "build"))
    src = C.need_file(C.KIT_NGSPICE_INIT, "kit ngspice .spiceinit") if init == "kit" else C.NGSPICE_INIT
    shutil.copyfile(src, tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(deck())
    env = C.spice_env()
    assert env["OMP_NUM_THREADS"] == "1"
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    n = threads(r.stdout + r.stderr)
    print(f"{init} init file: ngspice Threads {n}")
    assert n > 1 if want == "more" else n == want


def _launches_ngspice(node):
    """A call whose first argument is a list starting with "ngspice" or C.need_tool("ngspice")."""
    if not (isinstance(node, ast.Call) and node.args):
        return False
    a = node.args[0]
    while isinstance(a, ast.BinOp):              # ["ngspice", "-b"] + [...] + [...]
        a = a.left
    if not (isinstance(a, ast.List) and a.elts):
        return False
    e = a.elts[0]
    return ((isinstance(e, ast.Constant) and e.value == "ngspice") or
            (isinstance(e, ast.Call) and e.args and isinstance(e.args[0], ast.Constant) and e.args[0].value == "ngspice"))


def launchers():
    """(file, function) of every function of the project that starts ngspice."""
    out = []
    for d, dirs, files in os.walk(ROOT):
        dirs[:] = [x for x in dirs if not x.startswith(".") and x not in ("build", "tests", "__pycache__")]
        for f in files:
            if f.endswith(".py"):
                p = os.path.join(d, f)
                tree = ast.parse(open(p).read())
                for fn in ast.walk(tree):
                    if isinstance(fn, ast.FunctionDef) and any(_launches_ngspice(n) for n in ast.walk(fn)):
                        out.append((os.path.relpath(p, ROOT), fn))
    return out


def test_every_ngspice_launch_copies_the_project_init_file():
    """Each function that starts ngspice copies C.NGSPICE_INIT into its run folder and runs with C.spice_env()."""
    found = launchers()
    names = {f"{p}:{fn.name}" for p, fn in found}
    print("\n".join(sorted(names)))
    assert {"characterization/spice.py:run_ngspice", "verification/sim/run_sim.py:run_segment",
            "compressors/bench.py:ngspice", "verification/libcheck/block_power.py:run_ngspice"} <= names, names
    bad = []
    for p, fn in found:
        src = ast.unparse(fn)
        if "C.NGSPICE_INIT" not in src or "spice_env()" not in src:
            bad.append(f"{p}:{fn.name}")
    assert not bad, f"ngspice started without the project's init file or environment: {bad}"


def test_init_file_is_the_kits_plus_one_thread(tmp_path, monkeypatch):
    """C.NGSPICE_INIT: the kit's .spiceinit followed by `set num_threads=1`; a changed copy is written anew."""
    monkeypatch.setattr(C, "BUILD", str(tmp_path))
    kit = open(C.need_file(C.KIT_NGSPICE_INIT, "kit ngspice .spiceinit")).read()
    path = C.NGSPICE_INIT
    text = open(path).read()
    assert text.startswith(kit) and text.rstrip().splitlines()[-1] == "set num_threads=1"
    assert "num_threads" not in kit
    with open(path, "w") as f:
        f.write(text.replace("set num_threads=1", "* (line removed)"))
    assert C.NGSPICE_INIT == path and open(path).read() == text
    assert sorted(os.listdir(tmp_path / "ngspice")) == ["spiceinit"], "no temporary file left behind"
