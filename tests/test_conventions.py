"""docs/conventions.md is regenerated, not typed: the kit-cell columns re-measured (our method and the kit-like
variant on the kit's schematic cells, ngspice, a few seconds) equal the committed table within REL_TOL; the
datasheet generator quotes the table and refuses a cell missing from it."""
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, d) for d in ("flow", "characterization")]
import conventions as CV  # noqa: E402
import datasheets as DS  # noqa: E402
import celltable  # noqa: E402

REL_TOL = 0.005          # the table prints 4 significant digits; ngspice runs are deterministic
CELLS = ["nt_inv_1", "nt_nand2_1"]


def test_kit_columns_regenerate(tmp_path):
    doc = CV.read_doc()
    table = CV.run(corners=("typ",), names=CELLS, workroot=str(tmp_path), with_ours=False)
    rows = table["typ"]
    assert {(r["cell"], r["q"]) for r in rows} == {("nt_inv_1", "C(A)"), ("nt_inv_1", "leakage"),
                                                  ("nt_nand2_1", "C(A)"), ("nt_nand2_1", "C(B)"),
                                                  ("nt_nand2_1", "leakage")}
    for r in rows:
        d = doc["typ"][(r["cell"], r["q"])]
        assert d["kit_cell"] == r["kit_cell"]
        for k in ("kit", "ours_kit", "kitlike_kit"):
            assert abs(r[k] - d[k]) <= REL_TOL * abs(d[k]), (r["cell"], r["q"], k, r[k], d[k])
        assert abs(r["ours_kit"] / r["kit"] - d["ours_over_kit"]) <= 0.01 + 1e-9, (r["cell"], r["q"])


def test_our_method_on_the_kit_nand2_differs_from_the_kit_and_the_variant_does_not():
    """The finding the datasheets quote, read from the committed table: our method reads the kit's nand2_1
    input capacitance >= 20 % high and its leakage >= 20 % low at typ; the kit-like variant is within 10 %."""
    d = CV.read_doc()["typ"]
    c, lk = d[("nt_nand2_1", "C(A)")], d[("nt_nand2_1", "leakage")]
    assert c["ours_over_kit"] >= 1.2 and lk["ours_over_kit"] <= 0.8
    assert abs(c["kitlike_over_kit"] - 1) <= 0.1 and abs(lk["kitlike_over_kit"] - 1) <= 0.1


def test_the_kit_timing_is_reproduced_by_the_predriver_shape_not_by_our_ramp():
    """From the committed stimulus table: within 3 % with the predriver shape, 10 % or more off with our ramp."""
    st = CV.read_doc()["stimulus"]
    assert {(r["corner"], r["cell"]) for r in st} == {(c, k) for c in CV.CORNERS for _, k in CV.STIMULUS_CELLS}
    assert all(r["shaped"] <= 0.03 and r["linear"] >= 0.10 for r in st), st


def test_datasheet_quotes_the_table_and_refuses_a_missing_row(tmp_path, monkeypatch):
    row = celltable.get("nt_nand2_1")
    conv = DS.conventions_rows(row)
    assert sorted(conv) == sorted(DS.CORNERS) and sorted(conv["typ"]) == ["C(A)", "C(B)", "leakage"]
    spans = DS.conventions_spans()
    text = DS.conventions_paragraph(row, conv, spans)
    assert "On the kit's own sg13g2_nand2_1" in text and spans["C"] in text and spans["leakage"] in text
    assert f"{conv['typ']['C(A)']['ours_over_kit']:.2f} / {conv['slow']['C(A)']['ours_over_kit']:.2f} x its C(A)" in text
    assert "docs/conventions.md" in DS.conventions_paragraph(celltable.get("nt_fa_1"), None, spans)
    assert DS.conventions_rows(celltable.get("nt_fa_1")) is None
    bad = tmp_path / "conventions.md"
    bad.write_text("\n".join(x for x in open(DS.CONVENTIONS_DOC).read().splitlines()
                             if not x.startswith("| nt_nand2_1 | sg13g2_nand2_1 | C(B)")))
    monkeypatch.setattr(DS, "CONVENTIONS_DOC", str(bad))
    with pytest.raises(SystemExit):
        DS.conventions_rows(row)


def test_datasheet_page_renders_with_the_conventions(tmp_path):
    ours = {c: DS.Lib(DS.OURS[c]) for c in DS.CORNERS}
    kit = {c: DS.Lib(DS.KIT[c]) for c in DS.CORNERS}
    os.makedirs(tmp_path / "img")
    areas, trans = DS.compare_kit.kit_areas(), DS.compare_kit.kit_transistors()
    DS.page(celltable.get("nt_nand2_1"), ours, kit, areas, trans, str(tmp_path))
    text = (tmp_path / "nt_nand2_1.md").read_text()
    assert "**Conventions**" in text and "| C(A), kit-like (fF) |" in text
    assert "| leakage, kit-like (nW) |" in text
