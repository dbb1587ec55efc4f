"""The judging functions of the Liberty checks, each with its limit from the one place that owns it.

- fingerprint_mismatch: the netlist a committed cell group was characterized from (its comment line:
  structure sha1, sum C, sum R) against a fresh extraction; R and C sums within spice.FINGERPRINT_TOL
  of the fresh value (Magic's run-to-run spread), the structure exactly. Used by
  tests/test_liberty.py::test_liberty_characterized_from_the_current_layout_and_method.
- non_increasing_steps / load_monotonicity: delay and transition grow strictly with the output load,
  for every row of every timing table (tests/test_liberty_table.py) and for the simulated sweeps of
  characterization/monotone.py.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
for _p in (os.path.join(ROOT, "characterization"), os.path.join(ROOT, "flow")):
    if _p not in sys.path:
        sys.path.insert(0, _p)
import common  # noqa: E402,F401   (tech/ on sys.path for spice)
import libparse  # noqa: E402
import spice  # noqa: E402

FINGERPRINT_TOL = spice.FINGERPRINT_TOL
_FP = re.compile(r"/\* (\S+): extracted netlist structure sha1 ([0-9a-f]+), sum C (\S+) fF, sum R (\S+) ohm")
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# --- netlist fingerprint ------------------------------------------------------------------------------
def recorded_fingerprints(text):
    """{cell: dict(structure, c_fF, r_ohm)} from the fingerprint comments of a Liberty text."""
    return {m.group(1): dict(structure=m.group(2), c_fF=float(m.group(3)), r_ohm=float(m.group(4)))
            for m in _FP.finditer(text)}


def _within(recorded, fresh, tol):
    """|recorded - fresh| <= tol * |fresh| (relative to the fresh extraction), to 9 digits."""
    if fresh == 0:
        return recorded == 0
    return round(abs(recorded - fresh) / abs(fresh), 9) <= tol


def fingerprint_mismatch(recorded, fresh, tol=None):
    """None when a recorded fingerprint (or None: not recorded) matches a fresh one
    (spice.netlist_fingerprint); else the reason."""
    tol = FINGERPRINT_TOL if tol is None else tol
    if recorded is None:
        return "no fingerprint recorded"
    if recorded["structure"] != fresh["structure"]:
        return f"structure {recorded['structure']} != {fresh['structure']}"
    for k, unit in (("c_fF", "fF"), ("r_ohm", "ohm")):
        if not _within(recorded[k], fresh[k], tol):
            return (f"sum {k[0].upper()} {recorded[k]:g} {unit} != {fresh[k]:g} {unit} "
                    f"({(recorded[k] - fresh[k]) / fresh[k]:+.2e}, tolerance {tol:g})")
    return None


# --- load monotonicity --------------------------------------------------------------------------------
def non_increasing_steps(values):
    """[k]: the steps values[k] -> values[k+1] that do not grow (equal counts as not growing)."""
    return [k for k in range(len(values) - 1) if not values[k + 1] > values[k]]


def load_monotonicity(lib):
    """[(cell, output, related pin, when, quantity, row index, row, bad steps)]: every row (one input
    slew, loads ascending) of every delay and transition table of a parsed Liberty that does not grow
    strictly with the load."""
    tmpl = libparse.templates(lib)
    bad = []
    for c in lib.sub("cell"):
        for pin in c.sub("pin"):
            for t in pin.sub("timing"):
                rel, when = libparse.unquote(t.attrs["related_pin"]), libparse.unquote(t.attrs.get("when", "-"))
                for q in TIMING:
                    for k, row in enumerate(libparse.Table(t.one(q), tmpl).values):
                        steps = non_increasing_steps(row)
                        if steps:
                            bad.append((c.args[0], pin.args[0], rel, when, q, k, row, steps))
    return bad
