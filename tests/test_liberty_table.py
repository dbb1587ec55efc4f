"""Liberty structure vs the cell table: every cell and pin, functions, `when` arcs covering
every sensitizing state, 7x7 tables, delay and transition growing with the load."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from test_liberty import LIBS, boolexpr, celltable, libchecks, libparse, spice  # noqa: E402


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_liberty_follows_the_cell_table(corner):
    lib = libparse.read(LIBS[corner])
    cv = spice.CORNERS[corner]
    assert float(lib.attrs["nom_voltage"]) == cv["vdd"] and float(lib.attrs["nom_temperature"]) == cv["temp"]
    kit = {"time_unit": "1ns", "capacitive_load_unit": ["1", "pf"], "leakage_power_unit": "1pW",
           "input_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
           "slew_lower_threshold_pct_rise": "20", "slew_upper_threshold_pct_fall": "80"}
    for k, v in kit.items():
        assert lib.attrs[k] == v, (k, lib.attrs[k])
    assert [g.args[0] for g in lib.sub("cell")] == [r["name"] for r in celltable.CELLS]
    tmpl = libparse.templates(lib)
    for r in celltable.CELLS:
        c = lib.one("cell", r["name"])
        assert float(c.attrs["area"]) > 0
        pins = {p.args[0]: p for p in c.sub("pin")}
        assert sorted(pins) == sorted(r["inputs"] + r["outputs"]), r["name"]
        if r["kind"] in ("tap", "fill"):
            assert c.attrs["dont_touch"] == "true" and c.attrs["dont_use"] == "true"
            assert (c.attrs.get("is_filler_cell") == "true") == (r["kind"] == "fill")
            continue
        assert float(c.attrs["cell_leakage_power"]) > 0
        for o in r["outputs"]:
            f = libparse.unquote(pins[o].attrs["function"])
            want = boolexpr.parse(r["function"][o])
            for vec in boolexpr.vectors(r["inputs"]):
                assert boolexpr.ev(_lib_expr(f), vec) == boolexpr.ev(want, vec), (r["name"], o, vec)
        if r["kind"] == "tie":
            assert not any(p.sub("timing") for p in pins.values())
            continue
        for i in r["inputs"]:
            assert float(pins[i].attrs["capacitance"]) > 0
        pairs = {}
        for a in boolexpr.arcs(r):
            pairs.setdefault((a["input"], a["output"]), []).append(a)
        for (i, o), states in pairs.items():
            ts = [t for t in pins[o].sub("timing") if libparse.unquote(t.attrs["related_pin"]) == i]
            cond = [t for t in ts if "when" in t.attrs]
            if len(states) == 1:
                assert len(ts) == 1 and not cond, (r["name"], i, o)
                assert ts[0].attrs["timing_sense"] == states[0]["sense"], (r["name"], i, o)
            else:
                # every sensitizing state in exactly one conditional arc of its sense, plus a default arc
                assert len(ts) == len(cond) + 1, (r["name"], i, o, "no single default arc")
                for a in states:
                    hit = [t for t in cond if a["side"] in boolexpr.parse_when(libparse.unquote(t.attrs["when"]))]
                    assert len(hit) == 1, (r["name"], i, o, a["side"], len(hit))
                    assert hit[0].attrs["timing_sense"] == a["sense"], (r["name"], a)
                covered = [s_ for t in cond for s_ in boolexpr.parse_when(libparse.unquote(t.attrs["when"]))]
                assert len(covered) == len(states), (r["name"], i, o, "when covers other states")
            for t in ts:
                for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    tb = libparse.Table(t.one(q), tmpl)
                    assert len(tb.index_1) == 7 and len(tb.index_2) == 7 and len(tb.values) == 7


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_delay_and_transition_grow_with_the_load(corner):
    """Every row of every cell_rise/cell_fall/rise_transition/fall_transition table grows strictly with the
    load (libchecks.load_monotonicity, the judge characterization/monotone.py uses too)."""
    bad = libchecks.load_monotonicity(libparse.read(LIBS[corner]))
    assert not bad, "\n".join(f"{c} {o} from {i} when {w} {q} row {k}: {row} (steps {st} do not grow)"
                              for c, o, i, w, q, k, row, st in bad)


def _lib_expr(f):
    """Liberty function -> our AST (! & | ^ only in our files)."""
    return boolexpr.parse(f.replace("!", "~"))


