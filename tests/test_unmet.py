"""docs/unmet.md is the one list of figures not yet met: well formed, its re-measurable numbers current,
every figure that misses its goal listed; `make release` refuses while it holds a row and packs the
library when it is empty."""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, "flow"), os.path.join(ROOT, "tech"), os.path.join(ROOT, "views", "lib")]
import unmet  # noqa: E402
import signoff as S  # noqa: E402
import libchecks  # noqa: E402

LIBS = {c: os.path.join(ROOT, "views", "lib", f"nibbletree_{v['libname']}.lib") for c, v in S.CORNERS.items()}


def test_list_is_well_formed():
    rs = unmet.rows()
    assert all(set(r) == set(unmet.COLUMNS) for r in rs)
    assert len({r["figure"] for r in rs}) == len(rs), "one row per figure"


def test_liberty_density_row_is_current():
    """Every corner Liberty past its bytes-per-group figure (signoff.LIB_BYTES_PER_GROUP_VS_KIT x the kit's file)
    stands in the list with its figure as measured now; when none is past it, no such row stands."""
    over = {}
    for c, p in LIBS.items():
        ok, _ = libchecks.size_verdict(p, c)
        if not ok:
            b, n = libchecks.bytes_per_group(p)
            over[c] = round(b / n)
    row = [r for r in unmet.rows() if r["figure"] == "Liberty density"]
    if not over:
        assert not row, "every Liberty file meets its bytes-per-group figure: remove the row from docs/unmet.md"
        return
    assert row, f"Liberty files past their bytes-per-group figure ({over}) but no 'Liberty density' row in docs/unmet.md"
    listed = {c: int(x) for c, x in re.findall(r"(typ|slow|fast) ([0-9]+) B per group", row[0]["measured"])}
    assert listed == over, (listed, over)


def test_unmet_rows_are_printed_by_make_test():
    text = open(os.path.join(ROOT, "Makefile")).read()
    assert re.search(r"^test:.*\n(\t.*\n)*\t.*flow/unmet\.py", text, re.M), "make test must print docs/unmet.md"


def test_release_refused_while_the_list_holds_a_row(tmp_path):
    r = subprocess.run(["make", "-s", "release", f"BUILD={tmp_path}"], cwd=ROOT, capture_output=True, text=True)
    assert unmet.rows(), "this test needs the committed list to hold a row"
    assert r.returncode != 0
    assert "release refused" in r.stderr and "docs/unmet.md" in r.stderr
    for row in unmet.rows():
        assert row["figure"] in r.stderr, row["figure"]
    assert not (tmp_path / "release").exists() or not os.listdir(tmp_path / "release")


def test_release_packs_the_library_when_nothing_is_unmet(tmp_path):
    empty = tmp_path / "unmet.md"
    empty.write_text("| " + " | ".join(unmet.COLUMNS) + " |\n|---|---|---|---|---|\n")
    r = subprocess.run([sys.executable, "flow/release.py", "--unmet", str(empty), "--out", str(tmp_path / "rel")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    (d,) = (tmp_path / "rel").iterdir()
    assert (d / "gds" / "nibbletree.gds").stat().st_size > 0
    for c, p in LIBS.items():
        assert (d / "lib" / os.path.basename(p)).exists(), c
    assert (d / "lef" / "nibbletree.lef").exists() and (d / "verilog" / "nibbletree.v").exists()
    manifest = (d / "MANIFEST.txt").read_text()
    assert "gds/nibbletree.gds" in manifest and "docs/unmet.md" in manifest
