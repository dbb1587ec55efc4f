"""The judging functions of the Liberty checks, each with its limit from the one place that owns it.

- fingerprint_mismatch: the netlist a committed cell group was characterized from (its comment line:
  structure sha1, sum C, sum R) against a fresh extraction; R and C sums within spice.FINGERPRINT_TOL
  of the fresh value (Magic's run-to-run spread), the structure exactly. Used by
  tests/test_liberty.py::test_liberty_characterized_from_the_current_layout_and_method.
- non_increasing_steps / load_monotonicity: delay and transition grow strictly with the output load,
  for every row of every timing table (tests/test_liberty_table.py) and for the simulated sweeps of
  characterization/monotone.py.
- bytes_per_group / size_verdict: a corner file holds no more bytes per timing or internal_power group
  than tech/signoff.py LIB_BYTES_PER_GROUP_VS_KIT x the kit's sg13g2_stdcell file of the same corner;
  lef_size_verdict: the LEF at most signoff.VIEW_MAX_BYTES (tests/test_view_size.py).
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
for _p in (os.path.join(ROOT, "characterization"), os.path.join(ROOT, "flow")):
    if _p not in sys.path:
        sys.path.insert(0, _p)
import common as C  # noqa: E402   (tech/ on sys.path for spice)
import libparse  # noqa: E402
import spice  # noqa: E402
import signoff as S  # noqa: E402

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


# --- view size ----------------------------------------------------------------------------------------
_GROUP = re.compile(r"^[ \t]*(timing|internal_power)[ \t]*\([ \t]*\)[ \t]*\{", re.M)


def bytes_per_group(path):
    """(bytes, groups) of a Liberty file: its size and its timing + internal_power groups. A file that
    cannot be read, or holds no such group, is an error (its density cannot be judged)."""
    with open(path, "rb") as f:
        data = f.read()
    n = len(_GROUP.findall(data.decode("utf-8", errors="strict")))
    if n == 0:
        raise ValueError(f"{path}: no timing or internal_power group: bytes per group undefined")
    return len(data), n


def kit_lib(corner):
    """The kit's sg13g2_stdcell Liberty of a sign-off corner (same name part as ours); a missing one stops."""
    return C.need_file(os.path.join(C.KIT_LIB_DIR, f"sg13g2_stdcell_{S.corner(corner)['libname']}.lib"),
                       f"the kit's {corner} Liberty (the size reference)")


def size_verdict(path, corner, ref=None):
    """(ok, text): bytes per group of `path` against LIB_BYTES_PER_GROUP_VS_KIT x the kit's file of `corner`
    (or `ref`); compared as integers (ours_bytes * ref_groups <= ratio * ref_bytes * ours_groups), so a
    file at the limit is decided exactly."""
    b, n = bytes_per_group(path)
    rb, rn = bytes_per_group(ref or kit_lib(corner))
    ok = b * rn <= S.LIB_BYTES_PER_GROUP_VS_KIT * rb * n
    return ok, (f"{os.path.basename(path)}: {b} B / {n} groups = {b / n:.1f} B per group; limit "
                f"{S.LIB_BYTES_PER_GROUP_VS_KIT:g} x the kit's {rb / rn:.1f} ({rb} B / {rn} groups): "
                f"{b * rn / (rb * n):.3f} x")


def lef_size_verdict(path):
    """(ok, text): a LEF file at most signoff.VIEW_MAX_BYTES."""
    b = os.path.getsize(path)
    return b <= S.VIEW_MAX_BYTES, f"{os.path.basename(path)}: {b} B, limit {S.VIEW_MAX_BYTES} B"


def main(argv):
    """python3 views/lib/libchecks.py sizes [LIBDIR [LEF]]: one verdict line per corner Liberty (default the
    committed views/lib) and the LEF; exit 1 on any FAIL, or when a file cannot be judged."""
    if len(argv) < 2 or argv[1] != "sizes" or len(argv) > 4:
        sys.exit("usage: python3 views/lib/libchecks.py sizes [LIBDIR [LEF]]")
    libdir = argv[2] if len(argv) > 2 else HERE
    lef = argv[3] if len(argv) > 3 else os.path.join(ROOT, "views", "lef", "nibbletree.lef")
    bad = 0
    jobs = [(c, lambda c=c, v=v: size_verdict(os.path.join(libdir, f"nibbletree_{v['libname']}.lib"), c))
            for c, v in S.CORNERS.items()] + [("lef", lambda: lef_size_verdict(lef))]
    for what, judge in jobs:
        try:
            ok, text = judge()
        except (OSError, ValueError, UnicodeDecodeError) as e:     # a file that cannot be judged fails
            ok, text = False, f"cannot be judged: {e}"
        print(f"view-size {what:5s} {'pass' if ok else 'FAIL'}  {text}")
        bad += not ok
    print(f"view-size: {len(S.CORNERS) + 1 - bad}/{len(S.CORNERS) + 1} files within their size figure")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
