"""Every generated page of docs/ carries one provenance line near its top (flow/common.py provenance:
`Made by `COMMAND` at commit HASH, YYYY-MM-DD HH:MM UTC[; note].`), in the same form everywhere; a page
without it, or with it garbled or pushed down, fails."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import common as C  # noqa: E402

PAGES = C.generated_pages()
GENERATORS = sorted(set(C.GENERATED_PAGES.values()) | {"flow/datasheets.py"})


def read(page):
    with open(os.path.join(ROOT, page)) as f:
        return f.read()


def test_the_page_list_holds_every_generated_page():
    """The list exists on disk, and no other page of docs/ carries a provenance line."""
    for page in PAGES:
        assert os.path.exists(os.path.join(ROOT, page)), page
    others = []
    for d, _, files in os.walk(os.path.join(ROOT, "docs")):
        for f in files:
            rel = os.path.relpath(os.path.join(d, f), ROOT)
            if f.endswith(".md") and rel not in PAGES and C.page_provenance(read(rel)):
                others.append(rel)
    assert not others, f"pages with a provenance line missing from common.generated_pages: {others}"
    assert len([p for p in PAGES if p.startswith("docs/datasheets/")]) >= 30


@pytest.mark.parametrize("page", PAGES)
def test_every_generated_page_carries_the_line(page):
    m = C.page_provenance(read(page))
    assert m, f"{page}: no provenance line in its first {C.PROVENANCE_LINES} lines"
    assert m["command"].startswith(("python3 ", "make ")), m.group(0)


def _without(text, line):
    return "\n".join(x for x in text.splitlines() if x != line) + "\n"


@pytest.mark.parametrize("page", PAGES)
def test_page_without_the_line_fails(page):
    text = read(page)
    line = C.page_provenance(text).group(0)
    assert C.page_provenance(_without(text, line)) is None
    # pushed below the top: the same line after PROVENANCE_LINES other lines is not found
    lines = _without(text, line).splitlines()
    pushed = "\n".join(lines[:C.PROVENANCE_LINES] + [line] + lines[C.PROVENANCE_LINES:])
    assert C.page_provenance(pushed) is None


GOOD = "Made by `python3 flow/compare_kit.py` at commit 45d6726787, 2026-12-17 08:22 UTC."
GARBLED = [
    GOOD.replace("45d6726787", "HEAD"),                         # not a commit hash
    GOOD.replace("45d6726787", "45d67"),                        # too short to name a commit
    GOOD.replace(", 2026-12-17 08:22 UTC", ""),                 # no date
    GOOD.replace("2026-12-17 08:22 UTC", "2026-12-17"),          # no time
    GOOD.replace("`python3 flow/compare_kit.py`", "python3 flow/compare_kit.py"),   # command not quoted
    GOOD.replace("Made by", "Made"),
    GOOD[:-1],                                                  # no full stop
]


@pytest.mark.parametrize("line", GARBLED)
def test_garbled_line_fails(line):
    assert C.PROVENANCE_RE.match(GOOD)
    assert C.page_provenance(f"# t\n\n{line}\n") is None


def test_line_of_this_run(monkeypatch):
    """The commit is the checkout's HEAD; '+ uncommitted changes' when a tracked file other than the run's own
    outputs differs from it; a copy outside git says so."""
    def fake(status):
        return lambda *a: {"rev-parse": "45d6726787", "status": status}[a[0]]
    monkeypatch.setattr(C, "_git", fake(" M docs/cells_vs_kit.md\n"))
    line = C.provenance("python3 flow/compare_kit.py", outputs=[os.path.join(ROOT, "docs", "cells_vs_kit.md")])
    assert C.PROVENANCE_RE.match(line) and " at commit 45d6726787, " in line, line
    monkeypatch.setattr(C, "_git", fake(" M docs/cells_vs_kit.md\n M flow/compare_kit.py\n"))
    line = C.provenance("python3 flow/compare_kit.py", outputs=[os.path.join(ROOT, "docs", "cells_vs_kit.md")])
    assert " at commit 45d6726787 + uncommitted changes, " in line, line
    monkeypatch.setattr(C, "_git", lambda *a: None)
    assert " at commit (no git checkout), " in C.provenance("python3 flow/compare_kit.py")
    with pytest.raises(ValueError):
        C.provenance("python3 flow/compare_kit.py", commit="HEAD", date="today")


def test_a_generator_writes_the_line_of_its_run(tmp_path):
    """flow/compare_kit.py (0.5 s) into a copy: its line names its command and this checkout's HEAD."""
    out = tmp_path / "cells_vs_kit.md"
    r = subprocess.run([sys.executable, "flow/compare_kit.py", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    m = C.page_provenance(out.read_text())
    assert m and m["command"] == f"python3 flow/compare_kit.py {out}", m and m.group(0)
    head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short=10", "HEAD"], capture_output=True, text=True)
    if head.returncode == 0:
        assert m["commit"].split()[0] == head.stdout.strip(), m.group(0)


@pytest.mark.parametrize("script", GENERATORS)
def test_every_generator_calls_common_provenance(script):
    with open(os.path.join(ROOT, script)) as f:
        assert "C.provenance(" in f.read(), f"{script} does not write the provenance line (common.provenance)"
