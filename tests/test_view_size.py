"""The committed views are as compact as the sign-off asks (tech/signoff.py): each corner Liberty holds no more
bytes per timing or internal_power group than LIB_BYTES_PER_GROUP_VS_KIT x the kit's file of the same corner, and
the LEF stays within VIEW_MAX_BYTES. Each limit is proven on written files just inside and just past it, for each
term of the verdict (bytes, groups) and with one corner failing while the others pass; a file that cannot be judged
fails."""
import os
import shutil
import subprocess
import sys
from fractions import Fraction

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, "views", "lib"), os.path.join(ROOT, "tech")]
import libchecks  # noqa: E402
import signoff as S  # noqa: E402

LIBDIR = os.path.join(ROOT, "views", "lib")
LEF = os.path.join(ROOT, "views", "lef", "nibbletree.lef")
NAME = {c: f"nibbletree_{v['libname']}.lib" for c, v in S.CORNERS.items()}


def sizes(libdir=LIBDIR, lef=LEF, env=None):
    return subprocess.run([sys.executable, "views/lib/libchecks.py", "sizes", str(libdir), str(lef)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def verdicts(out):
    """{corner or 'lef': 'pass' | 'FAIL'} of the CLI's lines."""
    return {ln.split()[1]: ln.split()[2] for ln in out.splitlines() if ln.startswith("view-size ") and
            not ln.startswith("view-size:")}


def limit_bytes(corner, groups):
    """The largest file size (bytes) with `groups` groups that the corner's figure allows."""
    rb, rn = libchecks.bytes_per_group(libchecks.kit_lib(corner))
    return int(Fraction(S.LIB_BYTES_PER_GROUP_VS_KIT) * rb * groups / rn)


def padded(text, size):
    """`text` grown to exactly `size` bytes by blanks inside its opening comment (no group added or lost)."""
    k = size - len(text.encode())
    assert k >= 0, "the committed file is already past this size"
    assert text.startswith("/*\n")
    return "/*" + " " * k + text[2:]


def copy_views(tmp_path):
    d = tmp_path / "lib"
    d.mkdir()
    for n in NAME.values():
        shutil.copy(os.path.join(LIBDIR, n), d / n)
    return d


def test_committed_views_meet_their_size_figures():
    r = sizes()
    assert r.returncode == 0, r.stdout + r.stderr
    assert verdicts(r.stdout) == {**{c: "pass" for c in S.CORNERS}, "lef": "pass"}, r.stdout


@pytest.mark.parametrize("corner", list(S.CORNERS))
def test_one_corner_just_past_its_bytes_fails_the_others_pass(tmp_path, corner):
    """The corner's file at its limit passes; one byte more fails, and only that corner's line fails."""
    d = copy_views(tmp_path)
    p = d / NAME[corner]
    text = p.read_text()
    _, n = libchecks.bytes_per_group(p)
    at = limit_bytes(corner, n)
    p.write_text(padded(text, at))
    assert libchecks.bytes_per_group(p) == (at, n)
    r = sizes(d)
    assert r.returncode == 0 and verdicts(r.stdout)[corner] == "pass", r.stdout
    p.write_text(padded(text, at + 1))
    r = sizes(d)
    v = verdicts(r.stdout)
    assert r.returncode == 1 and v[corner] == "FAIL", r.stdout
    assert all(v[c] == "pass" for c in S.CORNERS if c != corner) and v["lef"] == "pass", r.stdout


def test_one_group_fewer_at_the_same_size_fails(tmp_path):
    """The other term of the figure: at the byte limit for n groups, the same bytes over n - 1 groups fail."""
    d = copy_views(tmp_path)
    p = d / NAME["typ"]
    text = p.read_text()
    _, n = libchecks.bytes_per_group(p)
    at = limit_bytes("typ", n)
    # one internal_power group's opening line garbled to a name the judge does not count (same length)
    k = text.index("internal_power () {")
    p.write_text(padded(text[:k] + "internal_powe_ () {" + text[k + len("internal_power () {"):], at))
    assert libchecks.bytes_per_group(p) == (at, n - 1)
    ok, why = libchecks.size_verdict(str(p), "typ")
    assert not ok, why


def test_limit_is_inclusive_and_judged_exactly(tmp_path):
    """bytes * kit_groups <= ratio * kit_bytes * groups, in integers: a file at the limit passes."""
    p = tmp_path / "x.lib"
    rb, rn = libchecks.bytes_per_group(libchecks.kit_lib("slow"))
    n = rn                                     # as many groups as the kit: the limit is the kit's size itself
    body = "\n".join("timing () {\n}" for _ in range(n)) + "\n"
    p.write_text("/*\n" + " " * (rb - len(body) - 6) + "*/\n" + body)
    assert libchecks.bytes_per_group(p) == (rb, n)
    assert libchecks.size_verdict(str(p), "slow")[0]
    p.write_text("/*\n" + " " * (rb - len(body) - 5) + "*/\n" + body)
    assert not libchecks.size_verdict(str(p), "slow")[0]


@pytest.mark.parametrize("damage", ["no groups", "missing", "empty", "not text"])
def test_a_liberty_that_cannot_be_judged_fails(tmp_path, damage):
    d = copy_views(tmp_path)
    p = d / NAME["fast"]
    if damage == "no groups":
        p.write_text(p.read_text().replace("timing ()", "timinq ()").replace("internal_power ()", "internal_powe_ ()"))
    elif damage == "missing":
        p.unlink()
    elif damage == "empty":
        p.write_text("")
    else:
        p.write_bytes(b"\xff\xfe" + p.read_bytes())
    r = sizes(d)
    v = verdicts(r.stdout)
    assert r.returncode == 1 and v["fast"] == "FAIL" and "cannot be judged" in r.stdout, r.stdout + r.stderr
    assert v["typ"] == v["slow"] == "pass"


def test_without_the_kit_the_check_stops_naming_it(tmp_path):
    r = sizes(env=dict(os.environ, NT_KIT="nokit"))
    assert r.returncode != 0 and "nokit" in r.stderr and "view-size:" not in r.stdout, r.stdout + r.stderr


def test_lef_just_past_its_size_fails(tmp_path):
    d = copy_views(tmp_path)
    lef = tmp_path / "nibbletree.lef"
    text = open(LEF).read()
    k = S.VIEW_MAX_BYTES - len(text.encode()) - 2
    assert k > 0
    lef.write_text("#" + " " * k + "\n" + text)
    assert os.path.getsize(lef) == S.VIEW_MAX_BYTES
    r = sizes(d, lef)
    assert r.returncode == 0 and verdicts(r.stdout)["lef"] == "pass", r.stdout
    lef.write_text("#" + " " * (k + 1) + "\n" + text)
    r = sizes(d, lef)
    v = verdicts(r.stdout)
    assert r.returncode == 1 and v["lef"] == "FAIL" and all(v[c] == "pass" for c in S.CORNERS), r.stdout
    lef.unlink()
    r = sizes(d, lef)
    assert r.returncode == 1 and verdicts(r.stdout)["lef"] == "FAIL", r.stdout
