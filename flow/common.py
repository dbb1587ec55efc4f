"""Shared paths and helpers for the flow scripts (build, checks, views)."""
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
for sub in ("tech", "pcells", "cells", "flow"):
    p = os.path.join(ROOT, sub)
    if p not in sys.path:
        sys.path.insert(0, p)

BUILD = os.environ.get("NT_BUILD", os.path.join(ROOT, "build"))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_NAME = os.environ.get("NT_KIT", "ihp-sg13g2")   # the process kit under PDK_ROOT (a test points it at 'nokit')
KIT = os.path.join(PDK_ROOT, KIT_NAME)
KIT_DRC = os.path.join(KIT, "libs.tech/klayout/tech/drc/run_drc.py")
KIT_LVS = os.path.join(KIT, "libs.tech/klayout/tech/lvs/run_lvs.py")
KIT_GDS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_CDL = os.path.join(KIT, "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
KIT_SPICE = os.path.join(KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
KIT_LIB_DIR = os.path.join(KIT, "libs.ref/sg13g2_stdcell/lib")
KIT_VERILOG = [os.path.join(KIT, "libs.ref/sg13g2_stdcell/verilog", f) for f in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
MAGICRC = os.path.join(KIT, "libs.tech/magic/ihp-sg13g2.magicrc")
KIT_NGSPICE_INIT = os.path.join(KIT, "libs.tech/ngspice/.spiceinit")
# C.NGSPICE_INIT (module __getattr__ below): the project's ngspice init file, BUILD/ngspice/spiceinit = the kit's
# .spiceinit + NGSPICE_INIT_EXTRA. Every runner copies it as .spiceinit into its run folder.
NGSPICE_INIT_EXTRA = ["* nibbletree: one thread per ngspice run. ngspice built with OpenMP sets its own thread",
                      "* count from this variable (2 when it is unset, whatever OMP_NUM_THREADS says).",
                      "set num_threads=1"]
KIT_PY = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")   # has klayout, docopt, pandas for run_*.py
CDL_DIR = os.path.join(ROOT, "cdl")


def jobs():
    """Pool size of the per-cell stages: NT_JOBS (a shared machine), else every core."""
    return max(1, int(os.environ.get("NT_JOBS") or os.cpu_count() or 2))


def spice_env():
    """Environment of an ngspice run: the kit's .spiceinit needs PDK; OpenMP threads of ngspice
    spin (10-40x slower next to other jobs) unless passive and single. The thread count itself is set
    by the init file (NGSPICE_INIT: `set num_threads=1`): ngspice overrides OMP_NUM_THREADS with it."""
    return dict(os.environ, PDK=KIT_NAME, PDK_ROOT=PDK_ROOT, OMP_WAIT_POLICY="passive", OMP_NUM_THREADS="1")


def ngspice_init():
    """Path of the project's ngspice init file (BUILD/ngspice/spiceinit): the kit's .spiceinit followed by
    NGSPICE_INIT_EXTRA, written atomically (a temporary file renamed over it) when missing or different. A
    missing kit or kit .spiceinit stops the run naming it."""
    with open(need_file(KIT_NGSPICE_INIT, "kit ngspice .spiceinit")) as f:
        kit = f.read()
    text = kit + ("" if kit.endswith("\n") else "\n") + "\n".join(NGSPICE_INIT_EXTRA) + "\n"
    d = os.path.join(BUILD, "ngspice")
    path = os.path.join(d, "spiceinit")
    try:
        with open(path) as f:
            if f.read() == text:
                return path
    except FileNotFoundError:
        pass
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, prefix=".spiceinit.")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, path)
    return path


def __getattr__(name):
    """C.NGSPICE_INIT is ngspice_init(): written (or checked) on each use, so that no runner copies a stale or
    missing file, and a run without the kit stops naming it."""
    if name == "NGSPICE_INIT":
        return ngspice_init()
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


class ToolMissing(SystemExit):
    """A missing tool, kit or kit file: stops the run with its name (a SystemExit: no traceback, exit 1
    with the message on stderr when nothing catches it)."""

    def __init__(self, msg):
        super().__init__(msg)
        self.msg = msg

    def __str__(self):
        return self.msg


def need_kit():
    """The process kit itself: PDK_ROOT/NT_KIT must be a folder (a wrong name stops the run naming it)."""
    if not os.path.isdir(KIT):
        raise ToolMissing(f"process kit '{KIT_NAME}' not found: no folder {KIT} (PDK_ROOT={PDK_ROOT}, "
                          f"NT_KIT={KIT_NAME}); this library is drawn for ihp-sg13g2")
    return KIT


def need_tool(name):
    path = shutil.which(name)
    if not path:
        raise ToolMissing(f"required tool '{name}' is not on PATH; run the README set-up command (make setup)")
    return path


def need_file(path, what):
    if os.path.abspath(path).startswith(KIT + os.sep):
        need_kit()
    if not os.path.exists(path):
        raise ToolMissing(f"{what} not found at {path}; check PDK_ROOT ({PDK_ROOT})")
    return path


def run(cmd, log, cwd=None, env=None):
    with open(log, "w") as f:
        return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=env).returncode


def write_verdict(stage, cell, ok, **info):
    d = os.path.join(BUILD, "verdicts", stage)
    os.makedirs(d, exist_ok=True)
    info.update(stage=stage, cell=cell, verdict="pass" if ok else "FAIL")
    with open(os.path.join(d, cell + ".json"), "w") as f:
        json.dump(info, f, indent=1, sort_keys=True)
    print(f"{stage:9s} {cell:16s} {info['verdict']:5s} {info.get('summary', '')}", flush=True)
    return ok


def read_verdicts(stage):
    d = os.path.join(BUILD, "verdicts", stage)
    out = {}
    if os.path.isdir(d):
        for f in sorted(os.listdir(d)):
            if f.endswith(".json"):
                with open(os.path.join(d, f)) as fh:
                    out[f[:-5]] = json.load(fh)
    return out


def cdl_ports(path, name):
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1] == name:
                return t[2:]
    raise ValueError(f"no .SUBCKT {name} in {path}")


def cdl_transistors(path):
    n = 0
    with open(path) as f:
        for line in f:
            if line[:1].upper() == "M":
                n += 1
    return n


# --- provenance of a generated page -----------------------------------------------------------------
# Every generated page of docs/ carries one line near its top (within PROVENANCE_LINES lines of its start):
#   Made by `COMMAND` at commit HASH[ + uncommitted changes], YYYY-MM-DD HH:MM UTC[; NOTE].
PROVENANCE_RE = re.compile(r"^Made by `(?P<command>[^`]+)` at commit (?P<commit>[0-9a-f]{7,40}(?: \+ uncommitted "
                           r"changes)?|\(no git checkout\)), (?P<date>\d{4}-\d{2}-\d{2} \d{2}:\d{2} UTC)"
                           r"(?:; (?P<note>[^\n]+))?\.$")
PROVENANCE_LINES = 5
GENERATED_PAGES = {     # page (relative to ROOT) -> its generator; plus every docs/datasheets/*.md (generated_pages())
    "docs/report.md": "flow/report.py",
    "docs/compressors.md": "compressors/bench.py",
    "docs/multiplier.md": "demo/multiplier_doc.py",
    "docs/conventions.md": "flow/conventions.py",
    "docs/cells_vs_kit.md": "flow/compare_kit.py",
}


def generated_pages():
    """Every generated page of docs/, relative to ROOT: GENERATED_PAGES and the datasheets (flow/datasheets.py; the
    study compressors' pages and the index by compressors/bench.py and flow/datasheets.py)."""
    d = os.path.join(ROOT, "docs", "datasheets")
    return sorted(GENERATED_PAGES) + sorted(os.path.join("docs", "datasheets", f) for f in os.listdir(d)
                                            if f.endswith(".md"))


def _git(*args):
    r = subprocess.run(["git", "-C", ROOT] + list(args), capture_output=True, text=True)
    return r.stdout.strip() if r.returncode == 0 else None


def command(script, args=()):
    """The command line of a generator as run: 'python3 <script relative to ROOT> <args>'."""
    import shlex
    rel = os.path.relpath(os.path.abspath(script), ROOT)
    return " ".join(["python3", rel] + [shlex.quote(str(a)) for a in args])


def provenance(command, outputs=(), commit=None, date=None, note=None):
    """The provenance line of a generated page. This run's by default: COMMAND as run, git HEAD of the checkout
    ('+ uncommitted changes' when a tracked file other than OUTPUTS, the pages this run writes, differs from HEAD)
    and the current UTC time. A run recorded after the fact passes its commit and date and says so in NOTE."""
    if commit is None:
        head = _git("rev-parse", "--short=10", "HEAD")
        if head is None:
            commit = "(no git checkout)"
        else:
            skip = {os.path.relpath(os.path.abspath(o), ROOT) for o in outputs}
            changed = [ln[3:] for ln in (_git("status", "--porcelain", "--untracked-files=no") or "").splitlines()]
            commit = head + (" + uncommitted changes" if [f for f in changed if f not in skip] else "")
    if date is None:
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    line = f"Made by `{command}` at commit {commit}, {date}" + (f"; {note}" if note else "") + "."
    if not PROVENANCE_RE.match(line):
        raise ValueError(f"provenance line of the wrong form: {line!r}")
    return line


def page_provenance(text):
    """The provenance match of a page's text (its first PROVENANCE_LINES lines), or None."""
    for line in text.splitlines()[:PROVENANCE_LINES]:
        m = PROVENANCE_RE.match(line)
        if m:
            return m
    return None
