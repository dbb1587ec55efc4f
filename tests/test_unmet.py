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


# ---- a list that cannot be read refuses the release: never read as "nothing unmet" ----------------------
import pytest  # noqa: E402   (here, with the tests that use it)

HEADER = "| " + " | ".join(unmet.COLUMNS) + " |"
SEP = "|---|---|---|---|---|"


def _committed():
    return open(unmet.UNMET).read()


def _first_row(text):
    return next(ln for ln in text.splitlines() if ln.startswith("| ") and ln != HEADER)


# kind -> (the list's text, or None for no file; words the refusal must name)
GARBLED_LISTS = {
    "missing": (None, "missing"),
    "empty": ("", "empty"),
    "blank_lines": ("\n  \n\n", "empty"),
    "no_table": ("# Figures not yet met\n\nNothing is listed here.\n", "no table"),
    "prose_without_its_table": (lambda t: t[:t.index(HEADER)], "no table"),
    "header_column_renamed": (lambda t: t.replace(HEADER, HEADER.replace("| why |", "| reason |")), "table columns"),
    "header_column_missing": (lambda t: t.replace(HEADER, HEADER.replace(" where measured |", "")), "table columns"),
    "header_columns_swapped": (lambda t: t.replace(HEADER, HEADER.replace("goal | measured", "measured | goal")),
                               "table columns"),
    "separator_missing": (lambda t: t.replace(SEP + "\n", ""), "separator"),
    "separator_short": (lambda t: t.replace(SEP, "|---|---|---|---|"), "separator"),
    "separator_garbled": (lambda t: t.replace(SEP, "|---|---|-x-|---|---|"), "separator"),
    "separator_one_dash": (lambda t: t.replace(SEP, "|---|---|-|---|---|"), "separator"),
    "row_cell_missing": (lambda t: t.replace(_first_row(t), _first_row(t).rsplit(" | ", 1)[0] + " |"), "non-empty cells"),
    "row_cell_empty": (lambda t: t.replace(_first_row(t), "| | " + _first_row(t).split(" | ", 1)[1]), "non-empty cells"),
    "row_lost_its_leading_pipe": (lambda t: t.replace(_first_row(t), _first_row(t)[2:]), "outside the table"),
    "row_lost_its_trailing_pipe": (lambda t: t.replace(_first_row(t), _first_row(t)[:-2]), "between pipes"),
    "row_after_a_blank_line": (lambda t: t.replace("\n" + _first_row(t), "\n\n" + _first_row(t)), "outside the table"),
    "only_row_lost_its_leading_pipe": (HEADER + "\n" + SEP + "\nx | 1 | 2 | 3 | 4 |\n", "outside the table"),
}


def _garbled(tmp_path, kind):
    text, words = GARBLED_LISTS[kind]
    p = tmp_path / "unmet.md"
    if text is not None:
        p.write_text(text(_committed()) if callable(text) else text)
        if callable(text):
            assert p.read_text() != _committed(), kind
    return p, words


@pytest.mark.parametrize("kind", list(GARBLED_LISTS))
def test_garbled_list_is_an_error_never_nothing_unmet(tmp_path, kind):
    p, words = _garbled(tmp_path, kind)
    with pytest.raises(unmet.UnmetError) as e:
        unmet.rows(str(p))
    print(e.value)
    assert str(p) in str(e.value) and words in str(e.value)


@pytest.mark.parametrize("kind", list(GARBLED_LISTS))
def test_garbled_list_refuses_the_release(tmp_path, kind):
    """flow/release.py (what `make release` runs) on each garbled list: non-zero exit, the file and what is
    wrong named, 'nothing was packed', and nothing written."""
    p, words = _garbled(tmp_path, kind)
    out = tmp_path / "rel"
    r = subprocess.run([sys.executable, "flow/release.py", "--unmet", str(p), "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    print(r.stderr)
    assert r.returncode != 0, r.stdout + r.stderr
    assert "release refused" in r.stderr and str(p) in r.stderr and words in r.stderr
    assert "nothing was packed" in r.stderr and "Traceback" not in r.stderr
    assert not out.exists()


@pytest.mark.parametrize("kind", ["missing", "separator_garbled", "row_lost_its_leading_pipe"])
def test_garbled_list_fails_make_unmet(tmp_path, kind):
    p, words = _garbled(tmp_path, kind)
    r = subprocess.run([sys.executable, "flow/unmet.py", "--file", str(p)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and words in r.stderr and "unmet: none" not in r.stdout, r.stdout + r.stderr


def test_only_the_well_formed_empty_table_reads_as_nothing_unmet(tmp_path):
    """The committed prose with its header and separator and no row reads as []; aligned separators
    (:---, ---:) are separators too; the committed list reads its rows."""
    text = _committed()
    empty = "\n".join(ln for ln in text.splitlines() if not (ln.startswith("| ") and ln != HEADER)) + "\n"
    p = tmp_path / "unmet.md"
    p.write_text(empty)
    assert unmet.rows(str(p)) == []
    p.write_text(empty.replace(SEP, "|:---|---:|:---:|---|----|"))
    assert unmet.rows(str(p)) == []
    assert len(unmet.rows()) == sum(ln.startswith("| ") for ln in text.splitlines()) - 1
