"""The output-swing flag reaches every compressor's datasheet: library compressors (flow/datasheets.py reads
the summary of docs/compressors.md) and the study cells outside the table (pages written by the bench)."""
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path[:0] = [os.path.join(ROOT, d) for d in ("flow", "compressors")]
import datasheets as DS  # noqa: E402
import rows  # noqa: E402

SHEETS = os.path.join(ROOT, "docs", "datasheets")


def summary():
    """{cell: 'yes / yes'} from the committed bench report."""
    return {r["name"]: DS.compressor_swing(r["name"]) for r in rows.ROWS}


def test_every_compressor_has_a_swing_verdict_in_the_report():
    for name, swing in summary().items():
        assert swing in ("yes / yes", "yes / NO", "NO / yes", "NO / NO"), (name, swing)


@pytest.mark.parametrize("name", [r["name"] for r in rows.ROWS])
def test_datasheet_states_the_swing_and_flags_a_miss(name):
    text = open(os.path.join(SHEETS, name + ".md")).read()
    swing = DS.compressor_swing(name)
    flagged = "FLAGGED" in text
    assert flagged == ("NO" in swing), (name, swing)
    if name in rows.READY_NAMES:
        assert f"full swing typ / slow: {swing}" in text


def test_swing_reader_reads_a_flag_and_rejects_a_missing_row(tmp_path, monkeypatch):
    """Damaged copies of the report: a row turned to NO is read as NO; a removed row is an error."""
    text = open(DS.COMPRESSORS_DOC).read()
    assert "| nt_c42cfa_1 |" in text
    lines = []
    for line in text.splitlines():
        if line.startswith("| nt_c42cfa_1 |") and "yes / yes" in line:
            line = line.replace("yes / yes", "yes / **NO (flagged)**", 1)
        lines.append(line)
    bad = tmp_path / "compressors.md"
    bad.write_text("\n".join(lines))
    monkeypatch.setattr(DS, "COMPRESSORS_DOC", str(bad))
    assert DS.compressor_swing("nt_c42cfa_1") == "yes / NO"
    bad.write_text("\n".join(x for x in lines if not x.startswith("| nt_c42cfa_1 |")))
    with pytest.raises(SystemExit):
        DS.compressor_swing("nt_c42cfa_1")
    assert DS.compressor_swing("nt_inv_1") is None
