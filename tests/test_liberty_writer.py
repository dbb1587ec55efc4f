"""The Liberty writer's two rules that change numbers (views/lib/make_liberty.py), on fabricated
characterization records (no simulation):

- internal power: each input edge's energy at the smallest load is split equally among the outputs that
  toggle with it, and each output adds what its own load adds, so the sum over the toggling outputs (what
  OpenSTA adds) is the cell's energy once; an output that does not toggle gets nothing from that edge;
- `when` merging: states of one input/output pair share a group only when every number of their
  tables agrees within MERGE_TOL; one step past it (1.05 x) keeps them apart, 0.95 x merges them; the
  merged timing group carries the max of its states, the power group their mean, the default arc the
  worst (timing) / mean (power) of all states; states of other senses never share a timing group.
The committed files follow both rules: tests/test_liberty_table.py (every state in exactly one group)
and the independent check verification/libcheck (power summed over toggling outputs vs ngspice).
"""
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path[:0] = [os.path.join(ROOT, d) for d in ("flow", "tech", "characterization", "views/lib")]
import common  # noqa: E402,F401
import make_liberty as M  # noqa: E402
import libparse  # noqa: E402
import boolexpr  # noqa: E402
import spice  # noqa: E402

PAST, INSIDE = 1.05, 0.95
SLEWS = [0.01, 0.03, 0.08, 0.18, 0.4, 0.8, 1.5]
LOADS = [0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08]


def _tab(v):
    return [[v * (1 + 0.1 * i + 0.05 * j) for j in range(7)] for i in range(7)]


def _arc(inp, out, side, sense, delay=0.1, energy=0.02):
    t = {q: _tab(delay) for q in M.TABLES}
    t.update(rise_power=_tab(energy), fall_power=_tab(energy * 1.5))
    return dict(input=inp, output=out, side=side, sense=sense, tables=t, key=f"{inp}>{out}",
                in_rise_cap=[0.002] * 7, in_fall_cap=[0.002] * 7)


def _cell(name, inputs, outputs, function, arcs):
    return dict(cell=name, kind="core", area=10.0, inputs=inputs, outputs=outputs, function=function, drive=1,
                slews=SLEWS, loads=LOADS, arcs=arcs, leakage=[dict(state={p: 0 for p in inputs}, power=1.0)],
                method="0" * 16)


def _ha(energy_a=0.02):
    """A half adder record: A toggles S and CO when B=1 (two outputs), S alone when B=0."""
    fn = {"S": "A ^ B", "CO": "A & B"}
    arcs = []
    for a in boolexpr.arcs(dict(inputs=["A", "B"], outputs=["S", "CO"], function=fn)):
        arcs.append(_arc(a["input"], a["output"], a["side"], a["sense"], energy=energy_a))
    return _cell("nt_test_ha", ["A", "B"], ["S", "CO"], fn, arcs)


def _power_groups(text, out, rel):
    """{when or '-': first rise_power number} of pin `out` related to `rel` in one cell's text."""
    lib = libparse.parse("library (x) {\n" + text + "}\n")
    pin = lib.one("cell").one("pin", out)
    got = {}
    for g in pin.sub("internal_power"):
        if libparse.unquote(g.attrs["related_pin"]) == rel:
            got[libparse.unquote(g.attrs.get("when", "-"))] = libparse.floats(g.one("rise_power").attrs["values"][0])[0]
    return got


def test_power_split_among_the_toggling_outputs():
    d = _ha(0.02)
    text = M.cell_text(d)
    s, co = _power_groups(text, "S", "A"), _power_groups(text, "CO", "A")
    # B=1: A toggles S and CO: each holds half; their sum is the cell's energy once
    assert s["B"] == pytest.approx(0.01) and co == {"-": pytest.approx(0.01)}
    assert s["B"] + co["-"] == pytest.approx(0.02)
    # B=0: A toggles S alone: all of it
    assert s["!B"] == pytest.approx(0.02)
    # default group of S: mean of its states' shares
    assert s["-"] == pytest.approx(0.015)


def test_power_split_matches_the_toggling_set_of_every_state():
    """split_power divides by exactly the outputs spice.toggling_outputs names for that state (a full adder:
    S and CO both toggle in some states, S alone in others)."""
    fn = {"S": "A ^ B ^ CI", "CO": "A & B | CI & (A | B)"}
    row = dict(inputs=["A", "B", "CI"], outputs=["S", "CO"], function=fn)
    seen = set()
    for a in boolexpr.arcs(row):
        arc = _arc(a["input"], a["output"], a["side"], a["sense"], energy=0.03)
        n = len(spice.toggling_outputs(row, a["input"], a["side"]))
        seen.add(n)
        got = M.split_power(row, arc)
        assert got["rise_power"][0][0] == pytest.approx(0.03 / n)
        fp = arc["tables"]["fall_power"]
        assert got["fall_power"][3][2] == pytest.approx(fp[3][0] / n + fp[3][2] - fp[3][0])
    assert seen == {1, 2}


def _two_states(frac, quantity, sense2="positive_unate"):
    """Two states of one pair; the second's `quantity` tables larger everywhere by frac * MERGE_TOL of the
    larger number (the measure same_number takes)."""
    a = _arc("A", "X", {"B": 0}, "positive_unate")
    b = _arc("A", "X", {"B": 1}, sense2)
    f = 1 / (1 - frac * M.MERGE_TOL)
    b["tables"] = dict(b["tables"], **{quantity: [[x * f for x in r] for r in b["tables"][quantity]]})
    return a, b


@pytest.mark.parametrize("quantity", list(M.TABLES))
@pytest.mark.parametrize("frac,merged", [(PAST, False), (INSIDE, True), (0.0, True)])
def test_timing_merge_at_the_tolerance(quantity, frac, merged):
    a, b = _two_states(frac, quantity)
    groups = M.merge_states([a, b], M.TABLES)
    assert (len(groups) == 1) == merged, (quantity, frac, [len(g) for g in groups])


@pytest.mark.parametrize("quantity", list(M.POWER))
@pytest.mark.parametrize("frac,merged", [(PAST, False), (INSIDE, True)])
def test_power_merge_at_the_tolerance(quantity, frac, merged):
    a, b = _two_states(frac, quantity)
    groups = M.merge_states([a, b], M.POWER, same_sense=False)
    assert (len(groups) == 1) == merged


def test_other_senses_never_share_a_timing_group():
    a, b = _two_states(0.0, "cell_rise", sense2="negative_unate")
    assert len(M.merge_states([a, b], M.TABLES)) == 2
    assert len(M.merge_states([a, b], M.POWER, same_sense=False)) == 1


def test_merge_is_complete_linkage():
    """A chain a ~ b ~ c with a and c apart: c does not join the group of a and b."""
    arcs = [_arc("A", "X", {"B": k, "C": 0}, "positive_unate", delay=0.1 / (1 - 0.6 * k * M.MERGE_TOL))
            for k in range(3)]
    assert [len(g) for g in M.merge_states(arcs, M.TABLES)] == [2, 1]


def test_merged_groups_in_the_written_cell():
    """A mux-like pair with three states, two within the tolerance: one `when` group of two states (OR,
    tables = max), one of its own, and the default = worst of all three."""
    fn = {"X": "S ? A1 : A0"}
    arcs = [_arc("A0", "X", {"A1": 0, "S": 0}, "positive_unate", delay=0.100),
            _arc("A0", "X", {"A1": 1, "S": 0}, "positive_unate", delay=0.102),
            _arc("A1", "X", {"A0": 0, "S": 1}, "positive_unate", delay=0.2),
            _arc("A1", "X", {"A0": 1, "S": 1}, "positive_unate", delay=0.3)]
    d = _cell("nt_test_mux", ["A0", "A1", "S"], ["X"], fn, arcs)
    lib = libparse.parse("library (x) {\n" + M.cell_text(d) + "}\n")
    pin = lib.one("cell").one("pin", "X")
    groups = {(libparse.unquote(t.attrs["related_pin"]), libparse.unquote(t.attrs.get("when", "-"))):
              libparse.floats(t.one("cell_rise").attrs["values"][0])[0] for t in pin.sub("timing")}
    assert groups == {("A0", "(!A1&!S)|(A1&!S)"): pytest.approx(0.102), ("A0", "-"): pytest.approx(0.102),
                      ("A1", "!A0&S"): pytest.approx(0.2), ("A1", "A0&S"): pytest.approx(0.3),
                      ("A1", "-"): pytest.approx(0.3)}
    assert re.search(r'sdf_cond : "\(\(A1 == 1\'b0\) && \(S == 1\'b0\)\) \|\| \(\(A1 == 1\'b1\) && \(S == 1\'b0\)\)"',
                     M.cell_text(d))


def test_tables_take_their_indices_from_the_template():
    """Each table names its template and carries only values (index_1/index_2 once, in the template)."""
    text = M.cell_text(_ha())
    assert "index_1" not in text and "index_2" not in text
    assert re.search(r"cell_rise \(nt_delay_x1\) \{\n\s+values \(", text)


def test_power_shares_add_up_at_any_loads():
    """Two outputs toggling with one edge, each at its own load: the two shares add up to the energy at the
    smallest loads plus what each load adds (a pass-gate output whose load lowers the cell's VDD energy
    included), never to twice the shared part."""
    fn = {"S": "A ^ B", "CO": "A & B"}
    e0 = 0.02
    s = _arc("A", "S", {"B": 1}, "negative_unate", energy=e0)
    co = _arc("A", "CO", {"B": 1}, "positive_unate", energy=e0)
    co["tables"]["rise_power"] = [[e0 - 0.001 * j for j in range(7)] for _ in range(7)]   # load lowers it
    row = dict(inputs=["A", "B"], outputs=["S", "CO"], function=fn)
    ps, pc = M.split_power(row, s)["rise_power"], M.split_power(row, co)["rise_power"]
    es, ec = s["tables"]["rise_power"], co["tables"]["rise_power"]
    for i in range(7):
        for js, jc in ((0, 0), (6, 0), (2, 5), (6, 6)):
            want = (es[i][0] + ec[i][0]) / 2 + (es[i][js] - es[i][0]) + (ec[i][jc] - ec[i][0])
            assert ps[i][js] + pc[i][jc] == pytest.approx(want)


def test_capacitance_mean_weighs_every_state_once():
    """A reference state carries 7 slews' capacitances, a derived one 3: the pin's capacitance is the mean
    over the states of each state's mean (not the mean over all points); the range spans all points."""
    fn = {"X": "S ? A1 : A0"}
    a = _arc("A0", "X", {"A1": 0, "S": 0}, "positive_unate")
    b = _arc("A0", "X", {"A1": 1, "S": 0}, "positive_unate")
    a["in_rise_cap"], b["in_rise_cap"] = [0.002] * 7, [0.004] * 3
    d = _cell("nt_test_mux", ["A0", "A1", "S"], ["X"], fn, [a, b])
    pin = libparse.parse("library (x) {\n" + M.cell_text(d) + "}\n").one("cell").one("pin", "A0")
    assert float(pin.attrs["rise_capacitance"]) == pytest.approx(0.003)
    assert [float(x) for x in pin.attrs["rise_capacitance_range"]] == pytest.approx([0.002, 0.004])
