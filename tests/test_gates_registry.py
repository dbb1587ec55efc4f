"""verification/gates.py names, for every gate, the tests that prove it fails just past its limit: each named
test exists, and docs/report.md shows the table as the registry renders it (regenerate: make report)."""
import ast
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "verification"))
import gates  # noqa: E402

REFS = sorted({t for g in gates.GATES for t in g["tests"]})


def _functions(path):
    with open(os.path.join(ROOT, path)) as f:
        tree = ast.parse(f.read())
    return {n.name for n in ast.walk(tree) if isinstance(n, ast.FunctionDef)}


@pytest.mark.parametrize("ref", REFS)
def test_named_test_exists(ref):
    path, name = ref.split("::")
    assert os.path.exists(os.path.join(ROOT, path)), path
    assert name.startswith("test_") and name in _functions(path), f"{ref}: no such test function"


def test_every_gate_has_a_test_and_a_limit():
    for g in gates.GATES:
        assert g["tests"] and g["limit"] and g["side"] and g["check"], g["gate"]


def test_report_shows_the_registry():
    text = open(os.path.join(ROOT, "docs", "report.md")).read()
    assert gates.render() in text, "docs/report.md's gate table is stale: run `make report`"
