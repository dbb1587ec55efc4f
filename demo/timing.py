"""OpenSTA sign-off of a block and its comparison with the sign-off spec (tech/signoff.py).

run() times one corner: the SDC is the only source of constraints (the script adds no number of its own),
and besides the worst path it reports what OpenSTA applied: the SDC read back (`write_sdc`: clock, port
delays, input transition, load, derates), the derates measured (arrival with the SDC's derates over the
arrival with none), and the design-rule checks (`report_check_types -max_slew -max_capacitance`: the
violators, and the worst pin of each check with the limit OpenSTA took for it from the Liberty).
sdc_mismatches() compares such a reading with tech/signoff.py; liberty_limits() reads the limits a
Liberty sets; path_spice_verdict() is the demo's one SPICE-vs-STA judgement.
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path[:0] = [HERE, os.path.join(ROOT, "tech"), os.path.join(ROOT, "characterization")]
import libparse  # noqa: E402
import pathsim  # noqa: E402
import signoff as S  # noqa: E402

CHECKS = ("max slew", "max capacitance")   # report_check_types -max_slew -max_capacitance
FIELDS = "{slew cap input_pins}"           # report_checks columns pathsim.parse_path reads
DIGITS = 6                                 # report digits (ns, pF): the derate ratio is read from them
DERATE_RES = 1e-4                          # a measured derate is a ratio of two 6-digit arrivals of >= 0.05 ns:
                                           # its rounding stays below 1e-4 (a damaged derate moves it by 0.01+)


def script(netlist, top, sdc, libs, d, spef=None, power_activity=None):
    """OpenSTA Tcl for one corner: constraints from SDC alone; outputs in D (see run)."""
    lines = [f"read_liberty {lib}" for lib in libs]
    lines += [f"read_verilog {netlist}", f"link_design {top}", f"read_sdc {sdc}"]
    if spef:
        lines.append(f"read_spef {spef}")
    lines += [
        f"report_checks -path_delay max -fields {FIELDS} -digits {DIGITS} > {d}/path.rpt",
        f"report_checks -path_delay min -fields {FIELDS} -digits {DIGITS} > {d}/min.rpt",
        f"report_check_types -max_slew -max_capacitance -violators -digits {DIGITS} > {d}/violators.rpt",
        f"report_check_types -max_slew -max_capacitance -verbose -digits {DIGITS} > {d}/limits.rpt",
        f"write_sdc -no_timestamp -digits {DIGITS} {d}/applied.sdc",
        f"set fh [open {d}/design.txt w]",
        'foreach p [get_ports *] { puts $fh "port [get_full_name $p] [get_property $p direction]" }',
        'foreach c [get_cells *] { puts $fh "cell [get_full_name $c] [get_property $c ref_name]" }',
        "close $fh"]
    if power_activity is not None:
        lines += [f"set_power_activity -input -activity {power_activity}", f"report_power -digits 6 > {d}/power.rpt"]
    lines += ["unset_timing_derate",
              f"report_checks -path_delay max -fields {FIELDS} -digits {DIGITS} > {d}/max_underated.rpt",
              f"report_checks -path_delay min -fields {FIELDS} -digits {DIGITS} > {d}/min_underated.rpt"]
    return "\n".join(lines) + "\n"


def run(netlist, top, sdc, libs, d, spef=None, power_activity=None, env=None):
    """OpenSTA at one corner -> dict(arrival, start, end, cells, report, power_w, sdc (read back), derates
    (measured), checks (read_checks), design (ports, cells)). Raises when OpenSTA fails."""
    d = os.path.abspath(d)
    os.makedirs(d, exist_ok=True)
    tcl = os.path.join(d, "sta.tcl")
    with open(tcl, "w") as f:
        f.write(script(netlist, top, sdc, libs, d, spef, power_activity))
    log = os.path.join(d, "sta.log")
    with open(log, "w") as f:
        rc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], stdout=f, stderr=subprocess.STDOUT,
                            env=env).returncode
    if rc or not os.path.exists(os.path.join(d, "limits.rpt")):
        raise RuntimeError(f"sta rc={rc}, see {log}")
    txt = {n: _read(os.path.join(d, n)) for n in ("path.rpt", "min.rpt", "max_underated.rpt", "min_underated.rpt",
                                                   "violators.rpt", "limits.rpt", "applied.sdc", "design.txt")}
    pts, arrival = _path(txt["path.rpt"])
    design = read_design(txt["design.txt"])
    power = None
    if power_activity is not None:
        m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", _read(os.path.join(d, "power.rpt")), re.M)
        power = float(m.group(4)) if m else None
    return dict(arrival=arrival, start=pts[0]["pin"] if pts else None, end=pts[-1]["pin"] if pts else None,
                report=os.path.join(d, "path.rpt"),
                power_w=power, cells=len(pathsim.stages(pts)), spef=spef, libs=list(libs), sdc_file=sdc,
                sdc=read_sdc_back(txt["applied.sdc"]),
                derates=dict(late=derate(txt["path.rpt"], txt["max_underated.rpt"]),
                             early=derate(txt["min.rpt"], txt["min_underated.rpt"])),
                checks=read_checks(txt["violators.rpt"], txt["limits.rpt"], design["cells"]),
                ports=design["ports"])


def _read(path):
    with open(path) as f:
        return f.read()


def read_design(text):
    ports, cells = {}, {}
    for line in text.splitlines():
        w = line.split()
        if len(w) == 3:
            (ports if w[0] == "port" else cells)[w[1]] = w[2]
    return dict(ports=ports, cells=cells)


def _path(report):
    """pathsim.parse_path, or ([], None) when OpenSTA found no constrained path."""
    try:
        return pathsim.parse_path(report)
    except ValueError:
        return [], None


def derate(with_rpt, without_rpt):
    """The derate OpenSTA applied on a path: its delay (arrival minus the start's input delay) with the
    SDC's derates over the same path's delay after unset_timing_derate; None without a constrained path."""
    (p1, a1), (p0, a0) = _path(with_rpt), _path(without_rpt)
    if a1 is None or a0 is None:
        return None
    return (a1 - p1[0]["time"]) / (a0 - p0[0]["time"])


# --------------------------------------------------------------------------------- SDC read back
_NUM = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def _ports(cmd):
    """Port names of a command's [get_ports {a[0] b}] / [get_ports a] (bus bits keep their brackets)."""
    m = re.search(r"\[get_ports\s+(?:\{([^}]*)\}|([^\s\]]+))\s*\]", cmd)
    return (m.group(1) if m.group(1) is not None else m.group(2)).split() if m else []


def read_sdc_back(text):
    """The constraints of an SDC as OpenSTA wrote it back (write_sdc: one command per line, every port
    explicit): dict(clocks={name: period}, input_delay/output_delay/input_transition/load={port: [values]},
    derates={"early"/"late": value}; OpenSTA writes no derate of 1.0, so an absent one is 1.0)."""
    out = dict(clocks={}, input_delay={}, output_delay={}, input_transition={}, load={}, derates={}, other=[])
    for line in re.sub(r"\\\n", " ", text).splitlines():
        line = line.strip()
        if not line or line.startswith("#") or line.startswith("current_design"):
            continue
        cmd = line.split()[0]
        m = re.search(r"\s" + _NUM + r"(?:\s|$)", line)
        if cmd == "create_clock":
            name = re.search(r"-name\s+\{?(\S+?)\}?\s", line + " ").group(1)
            out["clocks"][name] = float(re.search(r"-period\s+" + _NUM, line).group(1))
        elif cmd in ("set_input_delay", "set_output_delay", "set_input_transition", "set_load"):
            key = {"set_input_delay": "input_delay", "set_output_delay": "output_delay",
                   "set_input_transition": "input_transition", "set_load": "load"}[cmd]
            for p in _ports(line):
                out[key].setdefault(p, []).append(float(m.group(1)))
        elif cmd == "set_timing_derate":
            v = float(re.search(_NUM + r"\s*$", line).group(1))
            kinds = [k for k in ("early", "late") if f"-{k}" in line] or ["early", "late"]
            for k in kinds:
                out["derates"].setdefault(k, []).append(v)
        else:
            out["other"].append(line)
    for k in ("early", "late"):
        out["derates"].setdefault(k, [1.0])
    return out


def sdc_mismatches(sdc, ports, spec=S):
    """What in an SDC read back (read_sdc_back) differs from the sign-off spec: [] when it matches.
    PORTS: {name: direction} of the design; every input and output must carry its constraint."""
    s, bad = spec.SDC, []
    if sdc["clocks"] != {s["clock"]: s["period"]}:
        bad.append(f"clocks {sdc['clocks']} != {{{s['clock']!r}: {s['period']}}}")
    ins = sorted(p for p, d in ports.items() if d == "input")
    outs = sorted(p for p, d in ports.items() if d == "output")
    for key, want, where in (("input_delay", s["input_delay"], ins), ("output_delay", s["output_delay"], outs),
                             ("input_transition", s["input_transition"], ins), ("load", s["output_load"], outs)):
        got = sdc[key]
        if not where:
            bad.append(f"{key}: the design has no such port")
        missing = [p for p in where if p not in got]
        if missing:
            bad.append(f"{key}: not set on {len(missing)} ports ({', '.join(missing[:3])})")
        wrong = sorted({v for p in where for v in got.get(p, []) if not _same(v, want)})
        if wrong:
            bad.append(f"{key}: {wrong} where the spec says {want}")
    for k in ("early", "late"):
        wrong = [v for v in sdc["derates"][k] if not _same(v, spec.DERATES[k])]
        if wrong:
            bad.append(f"derate {k}: {wrong} where the spec says {spec.DERATES[k]}")
    return bad


def derate_mismatches(measured, spec=S):
    """Measured derates (run()['derates']) against the spec, within the rounding of the reports (DERATE_RES)."""
    return [f"derate {k}: no constrained path to measure it on" if v is None else
            f"derate {k} applied {v:.6f}, spec {spec.DERATES[k]}" for k, v in sorted(measured.items())
            if v is None or abs(v - spec.DERATES[k]) > DERATE_RES]


def _same(a, b):
    """Equal as written with DIGITS decimals (write_sdc -digits DIGITS)."""
    return round(a, DIGITS) == round(b, DIGITS)


# --------------------------------------------------------------------------------- design-rule checks
_VERBOSE = re.compile(r"^(max slew|max capacitance)\s*\n\s*\nPin (\S+)[^\n]*\n\1\s+(\S+)\s*\n\w+\s+(\S+)\s*\n-+\s*\n"
                      r"Slack\s+(\S+)\s*\((MET|VIOLATED)\)", re.M)


def read_checks(violators, verbose, cells=None):
    """report_check_types -max_slew -max_capacitance: -violators (every pin past its limit) and -verbose
    (the worst pin of each check, with its limit). OpenSTA's violator list treats a slack within 1e-15
    of zero (SI units: 1 fF for capacitance) as met, so the verdict also takes the worst pin's slack:
    ok = no violator, each check ran (a worst pin reported), and every worst slack >= 0.
    -> dict(ok, violators=[lines], worst={check: dict(pin, cell, limit, value, slack)}, why)"""
    vio = [ln.strip() for ln in violators.splitlines() if "VIOLATED" in ln]
    worst = {}
    for m in _VERBOSE.finditer(verbose):
        pin = m.group(2)
        inst = pin.rsplit("/", 1)[0] if "/" in pin else None
        worst[m.group(1)] = dict(pin=pin, cell=(cells or {}).get(inst), limit=float(m.group(3)),
                                 value=float(m.group(4)), slack=float(m.group(5)))
    why = ([f"{len(vio)} violators: {'; '.join(vio[:3])}"] if vio else []) + \
          [f"{c}: not reported (no limit applied)" for c in CHECKS if c not in worst] + \
          [f"{c}: {w['pin']} {w['value']} past its limit {w['limit']}" for c, w in worst.items() if w["slack"] < 0]
    return dict(ok=not why, violators=vio, worst=worst, why=why)


def liberty_limits(path):
    """The limits a Liberty sets: default_max_transition, and {cell/pin: max_capacitance} of every output
    pin with the largest load of its delay table's template (what the limit is taken from)."""
    lib = libparse.read(path)
    tmpl = libparse.templates(lib)
    caps, grid, trans = {}, {}, {}
    for c in lib.sub("cell"):
        for p in c.sub("pin"):
            if "max_transition" in p.attrs:
                trans[f"{c.args[0]}/{p.args[0]}"] = float(p.attrs["max_transition"])
            if "max_capacitance" in p.attrs:
                key = f"{c.args[0]}/{p.args[0]}"
                caps[key] = float(p.attrs["max_capacitance"])
                tables = [g for t in p.sub("timing") for g in t.groups if g.kind in ("cell_rise", "cell_fall")]
                grid[key] = max((libparse.Table(g, tmpl).index_2[-1] for g in tables), default=None)
    dmt = lib.attrs.get("default_max_transition")
    return dict(default_max_transition=float(dmt) if dmt is not None else None, max_capacitance=caps,
                largest_load=grid, max_transition=trans)


def applied_limits(checks, lib, spec=S):
    """The limits OpenSTA applied (read_checks: the worst pin of each check) against the Liberty's
    (liberty_limits) and the spec: max slew limit = default_max_transition = every pin's max_transition =
    spec.MAX_TRANSITION; max capacitance limit of the worst pin = its Liberty max_capacitance = the largest
    load of its tables. -> dict(values..., why=[what differs])"""
    ws, wc = checks["worst"].get("max slew") or {}, checks["worst"].get("max capacitance") or {}
    pin = f"{wc.get('cell')}/{wc['pin'].rsplit('/', 1)[1]}" if wc.get("cell") else None
    out = dict(liberty_default_max_transition=lib["default_max_transition"], sta_max_slew_limit=ws.get("limit"),
               sta_max_cap_pin=wc.get("pin"), liberty_pin=pin, sta_max_cap_limit=wc.get("limit"),
               liberty_max_cap_of_pin=lib["max_capacitance"].get(pin), largest_load_of_pin=lib["largest_load"].get(pin))
    why = []
    if not _same(out["liberty_default_max_transition"] or 0, spec.MAX_TRANSITION):
        why.append(f"Liberty default_max_transition {out['liberty_default_max_transition']} != {spec.MAX_TRANSITION}")
    odd = sorted(k for k, v in lib["max_transition"].items() if not _same(v, spec.MAX_TRANSITION))
    if odd:
        why.append(f"Liberty max_transition != {spec.MAX_TRANSITION} on {len(odd)} pins ({', '.join(odd[:3])})")
    if not _same(out["sta_max_slew_limit"] or 0, spec.MAX_TRANSITION):
        why.append(f"OpenSTA max slew limit {out['sta_max_slew_limit']} != {spec.MAX_TRANSITION}")
    if out["liberty_max_cap_of_pin"] is None or not _same(out["sta_max_cap_limit"], out["liberty_max_cap_of_pin"]):
        why.append(f"OpenSTA max capacitance limit {out['sta_max_cap_limit']} at {out['sta_max_cap_pin']} != "
                   f"its Liberty max_capacitance {out['liberty_max_cap_of_pin']}")
    odd = sorted(k for k, v in lib["max_capacitance"].items() if lib["largest_load"].get(k) is None
                 or not _same(v, lib["largest_load"][k]))
    if odd:
        why.append(f"Liberty max_capacitance is not the largest characterized load on {len(odd)} pins "
                   f"({', '.join(odd[:3])})")
    out["why"] = why
    return out


# --------------------------------------------------------------------------------- SPICE vs STA
def path_spice_verdict(spice_ns, sta_ns, tol=S.PATH_SPICE_TOL):
    """The demo's critical path in SPICE against OpenSTA: (ok, error) with error = (SPICE - STA) / STA;
    ok when |error| <= tol on either side (rounded to 1e-9 so that a difference exactly at tol passes)."""
    err = (spice_ns - sta_ns) / sta_ns
    return round(abs(err), 9) <= tol, err


# --------------------------------------------------------------------------------- vector-based power
def vector_power(res, lib, models, d, top=None, periods=None, warmup=None, seed=None, activity=None):
    """The demo's power figure of a routed block (docs/multiplier.md "power typ (mW)", every column): the fixed-seed
    input sequence of verification/libcheck/block_power.stimulus (every input toggles in exactly round(activity x
    periods) of the periods; tech/signoff.py POWER_PERIODS, POWER_WARMUP, POWER_SEED, POWER_ACTIVITY), Icarus on
    RES/6_final.v with MODELS (the cells' Verilog models, a file or a list) and their specify delays -> VCD of the
    measured periods -> OpenSTA read_vcd -> report_power with LIB (typ), 6_final.sdc and the SPEF. The same for each
    half of the window (convergence), and the whole window once more with zero delay (functional toggles only: what
    the models' delays add as glitches). -> dict(total, internal, switching, leakage (W), annotated (pins OpenSTA
    read from the VCD), pins (connected instance pins + ports of the netlist: every one should be annotated), halves_w,
    halves_diff ((second - first) / whole), zero_delay_w, periods, warmup, seed, activity, seconds)."""
    import time
    sys.path.insert(0, os.path.join(ROOT, "verification", "libcheck"))
    import block_power as BW
    periods = S.POWER_PERIODS if periods is None else periods
    warmup = S.POWER_WARMUP if warmup is None else warmup
    seed = S.POWER_SEED if seed is None else seed
    activity = S.POWER_ACTIVITY if activity is None else activity
    t0 = time.monotonic()
    d, res, lib = (os.path.abspath(p) for p in (d, res, lib))     # OpenSTA runs in D
    models = [os.path.abspath(m) for m in ([models] if isinstance(models, str) else models)]
    net = BW.read_verilog(os.path.join(res, "6_final.v"), top)
    stim = BW.stimulus(net["inputs"], periods, warmup, activity, seed)
    t_a, t_b = BW.window(periods, warmup)
    wins = dict(all=(t_a, t_b), h1=(t_a, (t_a + t_b) / 2), h2=((t_a + t_b) / 2, t_b))
    out = {}
    for tag, delays, w in (("all", True, "all"), ("h1", True, "h1"), ("h2", True, "h2"), ("zero", False, "all")):
        sub = os.path.join(d, tag)
        vcd = BW.icarus_vcd(res, models, stim, periods, warmup, sub, delays, net["top"], wins[w])
        out[tag] = BW.sta_power(res, lib, sub, vcd=vcd, top=net["top"])
        os.remove(vcd)                      # ~MB per block; the report stays
    r = dict(out["all"], halves_w=[out["h1"]["total"], out["h2"]["total"]], zero_delay_w=out["zero"]["total"],
             periods=periods, warmup=warmup, seed=seed, activity=activity, inputs=len(net["inputs"]),
             pins=sum(len(p) for _, _, p in net["insts"]) + len(net["inputs"]) + len(net["outputs"]),
             toggles_per_input=round(activity * periods))
    r["halves_diff"] = (r["halves_w"][1] - r["halves_w"][0]) / r["total"]
    r["seconds"] = round(time.monotonic() - t0, 1)
    return r
