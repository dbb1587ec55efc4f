"""Kit XOR: our cells differ from every kit cell; a kit cell copied into our namespace is caught."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path[:0] = [os.path.join(ROOT, "verification", "kitxor"), os.path.join(ROOT, "flow")]
import klayout.db as db  # noqa: E402  (missing: ModuleNotFoundError names klayout; make setup installs it)
import common as C  # noqa: E402
import run_kitxor as KX  # noqa: E402

RUNNER = os.path.join(ROOT, "verification", "kitxor", "run_kitxor.py")


@pytest.fixture(scope="module")
def lib(library_build):
    C.need_file(C.KIT_GDS, "kit standard-cell GDS")   # a missing kit fails loudly with its path
    return library_build["gds"]


@pytest.fixture(scope="module")
def kit():
    return KX.kit_index(KX.load(C.need_file(C.KIT_GDS, "kit standard-cell GDS")))


def run_runner(gds, build):
    env = dict(os.environ, NT_BUILD=str(build))
    p = subprocess.run([sys.executable, RUNNER, gds], env=env, capture_output=True, text=True)
    verdicts = {}
    vd = os.path.join(str(build), "verdicts", "kitxor")
    for f in os.listdir(vd):
        with open(os.path.join(vd, f)) as fh:
            verdicts[f[:-5]] = json.load(fh)
    return p.returncode, verdicts, p.stdout


def with_kit_copy(lib_gds, kit_name, new_name, out, boundary_h=None):
    """Our library plus the kit cell kit_name renamed new_name (optionally its prBoundary re-drawn
    to boundary_h tall, the geometry untouched)."""
    ly = db.Layout()
    ly.read(lib_gds)
    k = db.Layout()
    k.read(C.KIT_GDS)
    c = ly.create_cell(new_name)
    c.copy_tree(k.cell(kit_name))
    if boundary_h is not None:
        bi = ly.layer(189, 4)
        b = c.bbox_per_layer(bi)
        c.shapes(bi).clear()
        c.shapes(bi).insert(db.Box(b.left, b.bottom, b.right, b.bottom + round(boundary_h / ly.dbu)))
    ly.write(out)
    return out


def test_real_cells_differ_from_kit(lib, tmp_path):
    rc, v, out = run_runner(lib, tmp_path)
    print(out)
    assert rc == 0, out
    assert v and all(x["verdict"] == "pass" for x in v.values()), {n: x["summary"] for n, x in v.items()}


def test_renamed_kit_cell_is_caught(lib, tmp_path):
    gds = with_kit_copy(lib, "sg13g2_inv_1", "nt_kitcopy_inv", str(tmp_path / "mut.gds"))
    rc, v, out = run_runner(gds, tmp_path)
    print(out)
    assert rc == 1, "runner passed a library holding a renamed kit cell"
    assert v["nt_kitcopy_inv"]["verdict"] == "FAIL" and "sg13g2_inv_1" in v["nt_kitcopy_inv"]["summary"]
    assert all(x["verdict"] == "pass" for n, x in v.items() if n != "nt_kitcopy_inv")


def test_kit_copy_in_our_row_height_is_caught(lib, tmp_path, kit):
    """Same geometry, prBoundary stretched to our 5.04 row: the same-width comparison catches it."""
    gds = with_kit_copy(lib, "sg13g2_nand2_1", "nt_kitcopy_nand", str(tmp_path / "mut_h.gds"), boundary_h=5.04)
    ly = KX.load(gds)
    comps = KX.compare_cell(ly, "nt_kitcopy_nand", kit)
    ok, summary = KX.verdict("nt_kitcopy_nand", comps)
    print(summary)
    assert not ok and "sg13g2_nand2_1" in summary
    assert any(c["kit"] == "sg13g2_nand2_1" and c["match"] == "width" and c["equal"] for c in comps)


def test_one_shape_changed_is_not_equal(lib, tmp_path, kit):
    """The XOR is exact: a kit copy missing one Metal1 shape is no longer 'equal'."""
    gds = with_kit_copy(lib, "sg13g2_inv_1", "nt_kitcopy_inv", str(tmp_path / "mut_e.gds"))
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell("nt_kitcopy_inv")
    shapes = c.shapes(ly.layer(8, 0))
    first = next(iter(shapes.each()))
    shapes.erase(first)
    ly.write(gds)
    comps = KX.compare_cell(KX.load(gds), "nt_kitcopy_inv", kit)
    same = [x for x in comps if x["kit"] == "sg13g2_inv_1"][0]
    assert not same["equal"] and same["xor_um2"]["Metal1"] > 0 and same["xor_um2"]["Activ"] == 0
