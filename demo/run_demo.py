"""The demonstrator: generate the multiplier + every-cell wrapper, build our ORFS platform outside the
repository, place and route with OpenROAD-flow-scripts, then sign off the merged GDS (kit DRC
--no_density, kit LVS with fillers and taps), simulate the routed netlist on all 65536 products in
Icarus, and time it with OpenSTA on the SPEF at every sign-off corner (typ, slow, fast: tech/signoff.py STA_CORNERS),
with the SDC, derates and limits of tech/signoff.py (demo/timing.py compares what OpenSTA applied with them).

usage: python3 demo/run_demo.py [--compressor TOPO] [--stages a,b,..] [--threads 3]
stages (in order): fit views platform orfs drc lvs sim sta spice mutations mulonly others reference doc;
results in build/demo/<topo>/ (`others`: mulonly of every other library compressor, for the comparison),
one verdict line per stage, times in build/demo/<topo>/result.json.
"""
import argparse
import filecmp
import json
import re
import os
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path[:0] = [os.path.join(ROOT, "flow"), os.path.join(ROOT, "demo")]
sys.path[:0] = [os.path.join(ROOT, "verification", "drc"), os.path.join(ROOT, "verification", "lvs")]
import common as C  # noqa: E402
import gen_multiplier as G  # noqa: E402
import libviews  # noqa: E402
import pathsim  # noqa: E402
import signoff as S  # noqa: E402   (tech/, on sys.path through common)
import template as T  # noqa: E402   (tech/template.py: GRID, LAYERS)
import timing  # noqa: E402
from run_drc import kit_drc, kit_rule, marker_boxes  # noqa: E402
from run_lvs import verdict_from_lvsdb  # noqa: E402

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
KIT_RCX = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", S.RCX_RULES)   # the kit's one OpenRCX rule set
ORFS_SEED = 1           # OR_SEED of detailed_route (the only seed the flow reads), fixed
COMMAND = None     # this run's command line (main), for the provenance line of docs/multiplier.md
STAGES = ["fit", "views", "platform", "orfs", "drc", "lvs", "sim", "sta", "spice", "mutations", "mulonly", "others",
          "reference", "doc"]
TOP = "nibble_demo"


class Demo:
    # a failed stage of these ends the run: the later stages need its output
    STOPPING = ("fit", "views", "platform", "orfs")

    def __init__(self, topo, threads, out=None):
        self.topo, self.threads = topo, threads
        self.cell = G.COMPRESSORS[topo]
        self.base = os.path.abspath(out or os.path.join(C.BUILD, "demo"))
        self.folders(os.path.join(self.base, topo), os.path.join(self.base, "views_" + topo), f"{TOP}_{topo}")
        self.result.update(compressor=topo, cell=self.cell)

    def folders(self, d, views, nick):
        """The run's folders under d (platform, design, ORFS WORK_HOME run/, logs) and its result.json, read back
        when an earlier run left one."""
        self.d, self.views, self.nick = d, views, nick
        self.platform = os.path.join(d, "platform")
        self.design = os.path.join(d, "design")
        self.work = os.path.join(d, "run")
        self.res = os.path.join(self.work, "results", "ihp-sg13g2", nick, "base")
        self.logs = os.path.join(d, "logs")
        self.result_path = os.path.join(d, "result.json")
        self.result = {}
        os.makedirs(d, exist_ok=True)
        if os.path.exists(self.result_path):
            with open(self.result_path) as f:
                self.result = json.load(f)
        self.tmp = None

    def tmpdir(self):
        """A short scratch folder of this run (Yosys/abc hang with a long TMPDIR), removed at its end."""
        if self.tmp is None:
            self.tmp = tempfile.mkdtemp(prefix="nt", dir="/tmp")
        return self.tmp

    # ---------------------------------------------------------------- helpers
    def env(self):
        """Environment of every tool the demo runs: pools of our scripts sized by --threads (NT_JOBS), one
        OpenMP thread, the run's short TMPDIR."""
        return dict(os.environ, FLOW_HOME=FLOW_HOME, NT_C42_PENDING=self.cell, NT_BUILD=self.views,
                    NT_JOBS=str(self.threads), OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive", TMPDIR=self.tmpdir())

    def sh(self, cmd, name, cwd=None):
        os.makedirs(self.logs, exist_ok=True)
        log = os.path.join(self.logs, name + ".log")
        rc = C.run(cmd, log, cwd=cwd, env=self.env())
        return rc, log

    def save(self):
        with open(self.result_path, "w") as f:
            json.dump(self.result, f, indent=1, sort_keys=True)

    def verdict(self, stage, ok, summary, secs):
        self.result[stage] = dict(ok=bool(ok), summary=summary, seconds=round(secs, 1))
        self.save()
        print(f"demo {stage:8s} {self.topo:5s} {'pass' if ok else 'FAIL'}  {summary} ({secs:.0f} s)", flush=True)
        return ok

    # ---------------------------------------------------------------- stages
    def views_stage(self):
        libviews.build(self.views, [self.cell], jobs=self.threads)
        return True, f"views of {self.cell} in {self.views}"

    def platform_stage(self):
        rc, log = self.sh(["bash", os.path.join(ROOT, "demo", "make_platform.sh"), self.platform, self.views],
                          "platform")
        return rc == 0, f"platform {self.platform}" if rc == 0 else f"make_platform.sh rc={rc}, see {log}"

    def write_design(self):
        shutil.rmtree(self.design, ignore_errors=True)
        os.makedirs(self.design)
        v = os.path.join(self.design, TOP + ".v")
        r = subprocess.run([sys.executable, os.path.join(ROOT, "demo", "gen_multiplier.py"), "--compressor",
                            self.topo, "--name", f"mul8_{self.topo}", "--wrapper", "-o", v], env=self.env(),
                           capture_output=True, text=True)
        if r.returncode:
            raise RuntimeError(r.stderr)
        return self.write_config(self.design, TOP, self.nick, v, self.our_platform())

    def orfs(self, cfg, work, log):
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        return self.sh(["make", "-f", os.path.join(FLOW_HOME, "Makefile"), f"DESIGN_CONFIG={cfg}",
                        f"WORK_HOME={work}", "finish"], log, cwd=FLOW_HOME)

    def orfs_stage(self):
        rc, log = self.orfs(self.write_design(), self.work, "orfs")
        gds = os.path.join(self.res, "6_final.gds")
        if rc or not os.path.exists(gds):
            return False, f"ORFS rc={rc}, see {log}"
        import celltable
        used, missing, foreign = cell_usage(self.final("def"), gds, [r["name"] for r in celltable.CELLS])
        self.result["cell_usage"] = used
        ok = not missing and not foreign
        return ok, (f"routed, merged GDS {gds}; every one of the {len(celltable.CELLS)} library cells placed"
                    if ok else f"routed, but library cells missing {missing}, foreign cells {foreign}")

    def final(self, ext):
        return os.path.join(self.res, "6_final." + ext)

    def drc_stage(self):
        ok, n, per, log, summary = kit_drc(self.final("gds"), TOP, os.path.join(self.d, "drc"), threads=self.threads)
        return ok, f"{summary} (kit run_drc.py --no_density --antenna, log {log})"

    def write_cdl(self):
        """The routed block's CDL with fillers and taps (write_cdl -include_fillers), then bulk_pins: our cells'
        subckts with their well and substrate as pins, tied to VDD/VSS in the block (see bulk_pins)."""
        out = os.path.join(self.d, "lvs", TOP + ".cdl")
        os.makedirs(os.path.dirname(out), exist_ok=True)
        masters = os.path.join(self.platform, "cdl", "nibbletree.cdl")
        tcl = os.path.join(self.d, "lvs", "write_cdl.tcl")
        with open(tcl, "w") as f:
            f.write(f"read_db {self.final('odb')}\nwrite_cdl -include_fillers -masters {masters} {out}.top\n")
        rc, log = self.sh(["openroad", "-no_init", "-no_splash", "-exit", tcl], "write_cdl")
        if rc or not os.path.exists(out + ".top"):
            raise RuntimeError(f"write_cdl failed, see {log}")
        with open(out + ".top") as f, open(masters) as g:
            top, lib = bulk_pins(f.read(), g.read(), self_tied(os.path.join(self.platform, "lef", "nibbletree.lef")))
        with open(out, "w") as f:
            f.write(top + "\n" + lib + "\n")
        return out

    def lvs_stage(self):
        cdl = self.write_cdl()
        ok, why, log = kit_lvs(self.final("gds"), cdl, TOP, os.path.join(self.d, "lvs", "run"))
        return ok, f"{why} (kit run_lvs.py deep, netlist with fillers and taps, log {log})"

    def sim_stage(self, netlist=None, tag="sim"):
        """Icarus on the routed netlist (6_final.v) with our cells' Verilog models: all 65536 pairs vs a*b."""
        ok, summary = exhaustive(netlist or self.final("v"), os.path.join(self.views, "verilog", "nibbletree.v"),
                                 os.path.join(self.d, tag))
        return ok, summary

    def our_platform(self):
        """config.mk lines of a design on our platform: generated structure kept (no abc), wrapper cells kept,
        every sign-off corner's Liberty read by OpenROAD (CORNERS: repair_design then meets the max slew and
        capacitance limits at each corner, not at typ alone)."""
        return (f"export PLATFORM_DIR = {self.platform}\nexport SYNTH_ARGS = -noabc\n"
                f"export CORNERS = {' '.join(S.STA_CORNERS)}\n"
                f"export PRE_FLOORPLAN_TCL = {os.path.join(ROOT, 'demo', 'platform', 'keep_every_cell.tcl')}\n")

    def write_config(self, d, name, nick, verilog, extra, utilization=35, density=0.60):
        """DESIGN_CONFIG of a block: CORE_UTILIZATION (%) and PLACE_DENSITY as given (the demo's 35 / 0.60 by
        default; demo/dense_block.py passes tech/signoff.py's DENSE_UTILIZATION / DENSE_PLACE_DENSITY)."""
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "constraint.sdc"), "w") as f:
            f.write(S.sdc_text())
        cfg = os.path.join(d, "config.mk")
        with open(cfg, "w") as f:
            f.write(f"""export DESIGN_NAME = {name}
export DESIGN_NICKNAME = {nick}
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = {verilog}
export SDC_FILE = {d}/constraint.sdc
export CORE_UTILIZATION = {utilization}
export PLACE_DENSITY = {density:.2f}
export USE_FILL = 0
export NUM_CORES = {self.threads}
export OR_SEED = {ORFS_SEED}
export SKIP_CTS_REPAIR_TIMING = 1
""" + extra)
        return cfg

    def reference_stage(self):
        """Yosys `a*b` on the kit's own sg13g2 cells through the stock ORFS ihp-sg13g2 platform (same SDC)."""
        d = os.path.join(self.base, "reference")
        v = os.path.join(d, "mul8_ref.v")
        os.makedirs(d, exist_ok=True)
        with open(v, "w") as f:
            f.write("module mul8_ref (input [7:0] a, input [7:0] b, output [15:0] p);\n  assign p = a * b;\nendmodule\n")
        cfg = self.write_config(d, "mul8_ref", "mul8_ref", v, "")
        rc, log = self.orfs(cfg, os.path.join(d, "run"), "reference")
        ok = rc == 0 and os.path.exists(os.path.join(d, "run", "results", "ihp-sg13g2", "mul8_ref", "base",
                                                     "6_final.odb"))
        return ok, f"stock ORFS ihp-sg13g2, Yosys a*b: rc={rc}, see {log}"

    def sta(self, corner, netlist, spef, sdc, libs, d):
        """OpenSTA at one corner (demo/timing.py): worst path, power, the SDC, derates and limits it applied."""
        return timing.run(netlist, netlist_top(netlist), sdc, libs, d, spef=spef, power_activity=S.POWER_ACTIVITY,
                          env=self.env())

    def sta_stage(self):
        """The routed block at every sign-off corner, on ORFS's SPEF and 6_final.sdc; the stage fails when
        OpenSTA applied anything but tech/signoff.py: the SDC read back (ORFS's and the demo's own, which ORFS
        was given), the derates measured, the max slew/capacitance checks (no violator; slew limit = the
        Liberty's default_max_transition = signoff.MAX_TRANSITION, capacitance limit = the pin's Liberty
        max_capacitance), and the RC each corner was timed with (the kit's one OpenRCX rule set)."""
        out, bad = {}, []
        rc = self.corner_rc()
        for corner in S.STA_CORNERS:
            lib = os.path.join(self.platform, "lib", libviews.lib_name(corner))
            r = self.sta(corner, self.final("v"), self.final("spef"), self.final("sdc"), [lib],
                         os.path.join(self.d, "sta", corner))
            r["limits"] = limits = timing.applied_limits(r["checks"], timing.liberty_limits(lib))
            r["rc"] = rc
            out[corner] = r
            bad += [f"{corner}: {w}" for w in timing.sdc_mismatches(r["sdc"], r["ports"]) +
                    timing.derate_mismatches(r["derates"]) + r["checks"]["why"] + limits["why"]]
        own = self.sta("typ", self.final("v"), None, os.path.join(self.design, "constraint.sdc"),
                       [os.path.join(self.platform, "lib", libviews.lib_name("typ"))], os.path.join(self.d, "sta", "own_sdc"))
        with open(os.path.join(self.design, "constraint.sdc")) as f:
            written = f.read()
        bad += [f"demo SDC: {w}" for w in timing.sdc_mismatches(own["sdc"], own["ports"])]
        bad += [] if written == S.sdc_text() else ["demo SDC: the file is not signoff.sdc_text()"]
        bad += rc_mismatches(rc)
        self.result["sta_paths"] = out
        self.result["sta_own_sdc"] = dict(sdc=own["sdc"], ports=own["ports"], file_is_signoff=written == S.sdc_text())
        self.result["corner_rc"] = {c: dict(liberty=libviews.lib_name(c), spef=self.final("spef"), **rc)
                                    for c in S.STA_CORNERS}
        return not bad, ("critical path " + ", ".join(
            f"{c} {v['arrival']:.3f} ns ({v['start']} -> {v['end']}, {v['cells']} cells)" for c, v in out.items()) +
            f"; SDC, derates, max slew/cap (no violator), RC ({rc['rules_name']}) as tech/signoff.py"
            if not bad else "; ".join(bad[:6]) + (f" (+{len(bad) - 6} more)" if len(bad) > 6 else ""))

    def corner_rc(self):
        """The RC rule file ORFS extracted the SPEF with (its 6_report log: extract_parasitics -ext_model_file),
        whether it is byte-equal to the kit's, and how many RC models (DensityModel) it holds."""
        log = os.path.join(self.work, "logs", "ihp-sg13g2", self.nick, "base", "6_report.log")
        return rcx_used(log, KIT_RCX)

    def spice_stage(self):
        """ngspice of the OpenSTA critical path (extracted cells, SPEF nets, the SDC's output load on the end
        port) at signoff.PATH_SPICE_CORNERS (typ, slow, fast), each judged
        by timing.path_spice_verdict (signoff.PATH_SPICE_TOL of OpenSTA, either side)."""
        import celltable
        paths = self.result.get("sta_paths") or {}
        if not set(S.PATH_SPICE_CORNERS) <= set(paths):
            raise RuntimeError("no OpenSTA paths: run the sta stage first")
        out, ok = {}, True
        for corner in S.PATH_SPICE_CORNERS:
            with open(paths[corner]["report"]) as f:
                report = f.read()
            cells = sorted({s["cell"] for s in pathsim.stages(pathsim.parse_path(report)[0])})
            pex = self.pex(cells)
            rows = {c: celltable.get(c) for c in cells}
            lib = os.path.join(self.platform, "lib", libviews.lib_name(corner))
            t, arrival, _ = pathsim.simulate(report, self.final("spef"), lib, rows, pex, corner,
                                             os.path.join(self.d, "spice", corner), out_load=S.SDC["output_load"])
            good, err = timing.path_spice_verdict(t, arrival)
            out[corner] = dict(spice=round(t, 4), sta=arrival, error=round(err, 4), ok=good)
            ok &= good
        self.result["spice_paths"] = out
        return ok, ", ".join(f"{c}: SPICE {v['spice']:.3f} ns vs OpenSTA {v['sta']:.3f} ns ({100 * v['error']:+.1f} %)"
                             for c, v in out.items()) + f" (tolerance {100 * S.PATH_SPICE_TOL:.0f} %)"

    def pex(self, cells):
        """Magic R+C netlists of CELLS between taps (verification/pex) in the views folder; {cell: path}."""
        want = {c: os.path.join(self.views, "pex", c, c + "_pex.spice") for c in cells}
        todo = [c for c, p in want.items() if not os.path.exists(p)]
        if todo:
            rc, log = self.sh([sys.executable, os.path.join(ROOT, "verification", "pex", "run_pex.py"),
                               os.path.join(self.views, "arrays.gds"), *todo], "pex")
            if rc:
                raise RuntimeError(f"run_pex.py rc={rc}, see {log}")
        return want

    def mutations_stage(self):
        """Each check must be able to fail. (1) the routed netlist with one compressor instance's S and C
        outputs exchanged must fail the 65536-product check; (2) the same with two inputs exchanged (X4, CI),
        which all carry weight 1: recorded, and expected to still multiply correctly (the 4-2 identity
        S + 2 (C + CO) = X1 + X2 + X3 + X4 + CI is symmetric in the inputs); (3) the merged GDS with one
        routed via removed must fail LVS; (4) the merged GDS with two new Metal2 pairs in free spots of the
        block, one GRID inside the kit's Metal2 space (Mn.b) and one exactly at it: kit DRC must fail with one
        M2.b marker, at the first pair; (5) 6_final.sdc with its clock period damaged must be caught by the
        SDC comparison with tech/signoff.py (demo/timing.py)."""
        d = os.path.join(self.d, "mutations")
        os.makedirs(d, exist_ok=True)
        out, ok = {}, True
        for tag, pins in (("swap_S_C", ("S", "C")), ("swap_X4_CI", ("X4", "CI"))):
            v = os.path.join(d, tag + ".v")
            inst = swap_pins(self.final("v"), v, self.cell, pins)
            passed, summary = exhaustive(v, os.path.join(self.views, "verilog", "nibbletree.v"), os.path.join(d, tag))
            out[tag] = dict(instance=inst, products_ok=passed, summary=summary)
        ok &= not out["swap_S_C"]["products_ok"]
        gds = os.path.join(d, "via_removed.gds")
        x, y = remove_via(self.final("gds"), gds, TOP)
        lvs_ok, why, _ = kit_lvs(gds, self.write_cdl(), TOP, os.path.join(d, "lvs_via"))
        out["via_removed"] = dict(at_um=[x, y], lvs_ok=lvs_ok, summary=why)
        ok &= not lvs_ok
        out["metal2_gap"] = g = self.drc_gap_mutation(d)
        ok &= g["caught"] and g["inside_clean"]
        out["sdc_period"] = s = self.sdc_mutation(d)
        ok &= bool(s["mismatches"])
        self.result["mutation_results"] = out
        return ok, (f"S/C swapped in {out['swap_S_C']['instance']}: {'NOT caught' if out['swap_S_C']['products_ok'] else 'caught'}"
                    f" ({out['swap_S_C']['summary']}); X4/CI swapped: {out['swap_X4_CI']['summary']} (weight-1 inputs);"
                    f" via at ({x:.2f}, {y:.2f}) removed: LVS {'match, NOT caught' if lvs_ok else 'caught: ' + why};"
                    f" Metal2 gap {g['fail_gap']} (Mn.b {g['limit']}): kit DRC {g['summary']}, "
                    f"gap {g['pass_gap']}: {'clean' if g['inside_clean'] else 'NOT clean'};"
                    f" SDC period {s['period']}: {'caught: ' + s['mismatches'][0] if s['mismatches'] else 'NOT caught'}")

    def drc_gap_mutation(self, d):
        """(4) of mutations_stage -> dict(rule, limit, fail_gap, pass_gap, pairs, per, markers, caught, inside_clean)."""
        limit = kit_rule("Mn_b")
        fail_gap, pass_gap = round(limit - T.GRID, 6), limit
        gds = os.path.join(d, "metal2_gap.gds")
        pairs = metal2_gaps(self.final("gds"), gds, TOP, (fail_gap, pass_gap))
        run = os.path.join(d, "drc_gap")
        ok, n, per, log, summary = kit_drc(gds, TOP, run, threads=self.threads)
        marks = marker_boxes(run) or []
        at = lambda box, k: pairs[k][1].enlarged(T.GRID).contains(box.center())  # noqa: E731
        return dict(rule="M2.b", limit=limit, fail_gap=fail_gap, pass_gap=pass_gap, summary=summary, per=per, log=log,
                    pairs=[[g, [b.left, b.bottom, b.right, b.top]] for g, b in pairs],
                    markers=[[c, [b.left, b.bottom, b.right, b.top]] for c, b in marks],
                    caught=not ok and per == {"M2.b": 1} and all(at(b, 0) for _, b in marks),
                    inside_clean=not any(at(b, 1) for _, b in marks))

    def sdc_mutation(self, d, period=10.5):
        """(5) of mutations_stage: 6_final.sdc with its clock period set to PERIOD, read back by OpenSTA."""
        with open(self.final("sdc")) as f:
            text = f.read()
        bad = re.sub(r"(create_clock\b[^\n]*-period\s+)\S+", lambda m: m.group(1) + f"{period}", text)
        if bad == text:
            raise RuntimeError(f"{self.final('sdc')}: no create_clock -period to damage")
        sdc = os.path.join(d, "period.sdc")
        with open(sdc, "w") as f:
            f.write(bad)
        r = self.sta("typ", self.final("v"), None, sdc, [os.path.join(self.platform, "lib", libviews.lib_name("typ"))],
                     os.path.join(d, "sta_period"))
        return dict(period=period, clocks=r["sdc"]["clocks"], mismatches=timing.sdc_mismatches(r["sdc"], r["ports"]))

    def fit_stage(self):
        """Which topologies can be placed at all: each multiplier alone, plain OpenROAD on the LEF of every
        row (pending ones too), floorplan at 35 %, our tapcell.tcl (taps at the template's maximum pitch),
        global + detailed placement, check_placement, then the template deck's R5 (tap distance) on the placed
        block. A compressor wider than the gap between two taps of a row cannot be legalized between taps:
        tapcell.tcl pre-places it FIRM and puts a tap at each side. Needs no Liberty."""
        d = os.path.join(self.base, "fit")
        os.makedirs(d, exist_ok=True)
        env = dict(self.env(), NT_C42_PENDING="all")
        r = subprocess.run([sys.executable, os.path.join(ROOT, "cells", "build.py"), os.path.join(d, "gds")], env=env,
                           capture_output=True, text=True)
        r2 = r.returncode or subprocess.run([sys.executable, os.path.join(ROOT, "views", "lef", "make_lef.py"),
                                             os.path.join(d, "gds", "nibbletree.gds"), os.path.join(d, "all.lef")],
                                            env=env, capture_output=True, text=True).returncode
        if r2:
            raise RuntimeError("gds/lef of all rows failed")
        fits = {}
        for topo in sorted(G.COMPRESSORS):
            v = os.path.join(d, f"mul8_{topo}.v")
            subprocess.run([sys.executable, os.path.join(ROOT, "demo", "gen_multiplier.py"), "--compressor", topo,
                            "--name", "mul8", "-o", v], env=env, check=True, capture_output=True)
            tcl = os.path.join(d, f"fit_{topo}.tcl")
            with open(tcl, "w") as f:
                f.write(f"""read_lef {os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lef", "sg13g2_tech.lef")}
read_lef {os.path.join(d, "all.lef")}
read_verilog {v}
link_design mul8
initialize_floorplan -site NibbleSite -utilization 35 -core_space 10
source {os.path.join(ROOT, "demo", "platform", "make_tracks.tcl")}
source {os.path.join(ROOT, "demo", "platform", "tapcell.tcl")}
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_initial_place -density 0.6
detailed_placement
check_placement -verbose
puts "FIT: legal"
write_def {os.path.join(d, f"fit_{topo}.def")}
""")
            rc, log = self.sh(["openroad", "-no_init", "-no_splash", "-exit", tcl], f"fit_{topo}")
            with open(log) as f:
                text = f.read()
            m = re.search(r"Total Placement Failures:\s+(\d+)", text)
            fits[topo] = dict(legal=rc == 0 and "FIT: legal" in text, failures=int(m.group(1)) if m else 0,
                              width_um=cell_width(os.path.join(d, "all.lef"), G.COMPRESSORS[topo]))
            if fits[topo]["legal"]:
                gds = placed_gds(os.path.join(d, f"fit_{topo}.def"), os.path.join(d, "gds", "nibbletree.gds"),
                                 os.path.join(d, f"fit_{topo}.gds"), "mul8")
                r5, n, per = tap_distance(gds, "mul8", os.path.join(d, f"r5_{topo}"))
                fits[topo].update(r5=r5, r5_markers=n)
        self.result["fit_topologies"] = fits
        self.save()
        ok = fits[self.topo]["legal"] and fits[self.topo].get("r5", False)
        return ok, "placeable with taps at the maximum pitch (placement legal, R5): " + ", ".join(
            f"{t} ({v['width_um']:.2f} um) " + (("yes" if v["r5"] else f"NO R5, {v['r5_markers']} markers")
                                                if v["legal"] else f"NO, {v['failures']} unplaced")
            for t, v in fits.items())

    def mulonly_stage(self):
        """The multiplier alone through the same platform (the comparison's "ours" row: no wrapper cells)."""
        d = os.path.join(self.d, "mulonly")
        v = os.path.join(d, f"mul8_{self.topo}.v")
        os.makedirs(d, exist_ok=True)
        subprocess.run([sys.executable, os.path.join(ROOT, "demo", "gen_multiplier.py"), "--compressor", self.topo,
                        "--name", "mul8", "-o", v], env=self.env(), check=True, capture_output=True)
        cfg = self.write_config(d, "mul8", f"mul8_{self.topo}", v, self.our_platform())
        rc, log = self.orfs(cfg, os.path.join(d, "run"), "mulonly")
        res = os.path.join(d, "run", "results", "ihp-sg13g2", f"mul8_{self.topo}", "base")
        if rc or not os.path.exists(os.path.join(res, "6_final.odb")):
            return False, f"ORFS rc={rc}, see {log}"
        m = block_metrics(os.path.join(d, "run"), f"mul8_{self.topo}")
        bad = []
        for corner in S.STA_CORNERS:
            lib = os.path.join(self.platform, "lib", libviews.lib_name(corner))
            m[corner] = self.sta(corner, os.path.join(res, "6_final.v"), os.path.join(res, "6_final.spef"),
                                 os.path.join(res, "6_final.sdc"), [lib], os.path.join(d, "sta", corner))
            bad += [f"{corner}: {w}" for w in timing.sdc_mismatches(m[corner]["sdc"], m[corner]["ports"]) +
                    m[corner]["checks"]["why"]]
        m["power_vectors"] = pv = timing.vector_power(res, os.path.join(self.platform, "lib", libviews.lib_name("typ")),
                                                      os.path.join(self.views, "verilog", "nibbletree.v"),
                                                      os.path.join(d, "power_vectors"))
        if pv["annotated"] != pv["pins"]:
            bad.append(f"vector power: OpenSTA read {pv['annotated']} of the {pv['pins']} pins from the VCD")
        self.result["mulonly_metrics"] = m
        return not bad, f"{m['cells']} cells, {m['logic_area']:.0f} um^2, " + ", ".join(
            f"{c} {m[c]['arrival']:.3f} ns" for c in S.STA_CORNERS) + "; " + vector_power_line(pv, m["typ"]["power_w"]) \
            + ("; " + "; ".join(bad) if bad else "")

    def others_stage(self):
        """The comparison's other columns: the multiplier alone (views, platform, mulonly) with every other
        compressor of the library table, each in its own run_demo.py process (same build folder), two at a time."""
        sys.path.insert(0, os.path.join(ROOT, "cells"))
        import celltable
        lib = {c["name"] for c in celltable.CELLS}
        others = [t for t, cell in sorted(G.COMPRESSORS.items()) if cell in lib and t != self.topo]
        cmd = lambda t: [sys.executable, os.path.abspath(__file__), "--compressor", t, "--stages",  # noqa: E731
                         "views,platform,mulonly", "--threads", str(max(1, self.threads // 2)), "--out", self.base]
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(2) as ex:
            runs = list(ex.map(lambda t: (t, subprocess.run(cmd(t), cwd=ROOT, capture_output=True, text=True)), others))
        bad = [t for t, r in runs if r.returncode]
        os.makedirs(self.logs, exist_ok=True)
        for t, r in runs:
            with open(os.path.join(self.logs, f"others_{t}.log"), "w") as f:
                f.write(r.stdout + r.stderr)
        return not bad, (f"multiplier alone with {', '.join(others)}" if not bad else
                         f"failed: {', '.join(bad)} (logs {self.logs}/others_*.log)")

    def reference_sta(self):
        run = os.path.join(self.base, "reference", "run")
        res = os.path.join(run, "results", "ihp-sg13g2", "mul8_ref", "base")
        m = block_metrics(run, "mul8_ref")
        for corner in S.STA_CORNERS:
            lib = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib", libviews.lib_name(corner, "sg13g2_stdcell"))
            m[corner] = self.sta(corner, os.path.join(res, "6_final.v"), os.path.join(res, "6_final.spef"),
                                 os.path.join(res, "6_final.sdc"), [lib],
                                 os.path.join(self.base, "reference", "sta", corner))
        lib = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib", libviews.lib_name("typ", "sg13g2_stdcell"))
        m["power_vectors"] = timing.vector_power(res, lib, C.KIT_VERILOG,
                                                 os.path.join(self.base, "reference", "power_vectors"))
        if m["power_vectors"]["annotated"] != m["power_vectors"]["pins"]:
            raise RuntimeError(f"reference vector power: OpenSTA read {m['power_vectors']['annotated']} of the "
                               f"{m['power_vectors']['pins']} pins from the VCD")
        self.result["reference_metrics"] = m
        self.save()
        print(f"demo reference metrics: {vector_power_line(m['power_vectors'], m['typ']['power_w'])}", flush=True)
        return m

    def doc_stage(self):
        """docs/multiplier.md (+ docs/img/multiplier_<topo>.png) from the results of every routed topology."""
        import multiplier_doc
        ref = self.reference_sta()
        rows = {}
        for topo in sorted(G.COMPRESSORS):
            p = os.path.join(self.base, topo, "result.json")
            if os.path.exists(p):
                with open(p) as f:
                    r = json.load(f)
                if r.get("mulonly_metrics"):
                    r["cell_facts"] = cell_facts(os.path.join(self.base, topo, "platform", "lib",
                                                              libviews.lib_name("typ")), r["cell"])
                    rows[topo] = r
        png = os.path.join(ROOT, "docs", "img", f"multiplier_{self.topo}.png")
        shrink_png(os.path.join(self.work, "reports", "ihp-sg13g2", self.nick, "base", "final_routing.webp.png"), png)
        text = multiplier_doc.render(rows, ref, self.result, os.path.relpath(png, os.path.join(ROOT, "docs")),
                                     dict(stages=STAGES, threads=self.threads, build=os.path.dirname(self.base),
                                          kit_models=C.KIT_VERILOG, command=COMMAND))
        with open(os.path.join(ROOT, "docs", "multiplier.md"), "w") as f:
            f.write(text)
        return True, f"docs/multiplier.md ({len(rows)} topologies + reference)"

    def run(self, stages):
        ok_all = True
        try:
            for st in stages:
                t = time.time()
                try:
                    ok, summary = getattr(self, st + "_stage")()
                except Exception as e:  # noqa: BLE001 - the verdict line names the stage that broke
                    ok, summary = False, f"error: {e}"
                ok_all &= self.verdict(st, ok, summary, time.time() - t)
                if not ok and st in self.STOPPING:
                    break
        finally:
            if self.tmp:
                shutil.rmtree(self.tmp, ignore_errors=True)
        return ok_all


def vector_power_line(pv, propagated_w):
    """One line of the vector-based power (timing.vector_power) and the propagated estimate."""
    h = pv["halves_w"]
    return (f"power typ {pv['total'] * 1e3:.4f} mW from vectors ({pv['periods']} periods, seed {pv['seed']}, "
            f"activity {pv['activity']}; halves {h[0] * 1e3:.4f} / {h[1] * 1e3:.4f} mW, {100 * pv['halves_diff']:+.1f} %; "
            f"zero delay {pv['zero_delay_w'] * 1e3:.4f} mW; {pv['seconds']:.0f} s), propagated estimate "
            f"{propagated_w * 1e3:.4f} mW")


def cell_usage(def_path, gds, library):
    """({master: count} of the DEF's components, library cells never placed, masters or GDS cells that are
    not ours: not a library cell and not a router via (VIA_*) - a kit cell such as sg13g2_* among them)."""
    import klayout.db as db
    with open(def_path) as f:
        comp = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", f.read(), re.M | re.S).group(1)
    used = {}
    for m in re.finditer(r"^\s*-\s+\S+\s+(\S+)", comp, re.M):
        used[m.group(1)] = used.get(m.group(1), 0) + 1
    ly = db.Layout()
    ly.read(gds)
    top = {c.name for c in ly.each_cell() if c.is_top()}
    cells = {c.name for c in ly.each_cell()} - top
    ours = set(library)
    foreign = sorted((set(used) | {c for c in cells if not c.startswith("VIA_")}) - ours)
    return used, sorted(ours - set(used)), foreign


def placed_gds(def_path, lib_gds, out_gds, top):
    """A GDS of a placed DEF (components only, no routing): every component an instance of its cell from
    the library GDS (cells drawn at the origin, prBoundary = the LEF size), for the template deck's R5."""
    import klayout.db as db
    import template as T
    with open(def_path) as f:
        text = f.read()
    scale = 1.0 / int(re.search(r"^UNITS DISTANCE MICRONS (\d+)", text, re.M).group(1))
    comp = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S).group(1)
    ly = db.Layout()
    ly.read(lib_gds)
    pr = ly.layer(*T.LAYERS["prBoundary"])
    cell = ly.create_cell(top)
    for m in re.finditer(r"^\s*-\s+\S+\s+(\S+)[^;]*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)",
                         comp, re.M):
        master, x, y, orient = m.group(1), int(m.group(2)) * scale, int(m.group(3)) * scale, m.group(4)
        src = ly.cell(master)
        if src is None:
            raise RuntimeError(f"{master} not in {lib_gds}")
        b = src.dbbox_per_layer(pr)      # the prBoundary is the LEF size; the drawing reaches past it
        w, h = b.width(), b.height()
        rot, mirror, dx, dy = {"N": (0, False, 0, 0), "FS": (0, True, 0, h), "S": (180, False, w, h),
                               "FN": (180, True, w, 0)}[orient]
        t = db.DCplxTrans(1.0, rot, mirror, db.DVector(x + dx, y + dy))
        cell.insert(db.DCellInstArray(src.cell_index(), t))
    ly.write(out_gds)
    return out_gds


def tap_distance(gds, top, run_dir):
    """The template deck's rule R5 (every transistor within LU_MAX of a tie of its type) on a block GDS;
    (ok, n markers, {category: n})."""
    sys.path.insert(0, os.path.join(ROOT, "verification", "template"))
    import run_template as RT
    os.makedirs(run_dir, exist_ok=True)
    ok, n, per, rc = RT.run_deck(gds, top, "array", os.path.join(run_dir, "r5.lyrdb"))
    return ok, n, per


def block_metrics(run, nick):
    """Cell count and areas of a finished ORFS run (6_report.json; its stdcell figures leave the fill cells
    out), tap cells apart."""
    with open(os.path.join(run, "logs", "ihp-sg13g2", nick, "base", "6_report.json")) as f:
        d = json.load(f)
    k = "finish__design__instance__"
    fill, tap = d.get(k + "count__class:fill_cell", 0), d.get(k + "count__class:tap_cell", 0)
    return dict(cells=d[k + "count__stdcell"] - tap, taps=tap, fills=fill,
                logic_area=d[k + "area__stdcell"] - d.get(k + "area__class:tap_cell", 0),
                tap_area=d.get(k + "area__class:tap_cell", 0), core_area=d["finish__design__core__area"],
                buffers=d.get(k + "count__class:timing_repair_buffer", 0))


def shrink_png(src, out, px=800):
    from PIL import Image
    Image.open(src).convert("RGB").resize((px, px), Image.LANCZOS).quantize(colors=64).save(out, optimize=True)


def cell_width(lef, cell):
    with open(lef) as f:
        m = re.search(r"MACRO " + re.escape(cell) + r"\b.*?SIZE\s+(\S+)\s+BY", f.read(), re.S)
    return float(m.group(1))


def netlist_top(path):
    """The last module of a Verilog netlist (ORFS writes the top last; ours has a single module)."""
    with open(path) as f:
        return re.findall(r"^\s*module\s+(\w+)", f.read(), re.M)[-1]


def self_tied(lef):
    """Cells wider than a tap stretch carry ties of the tap primitive inside (cells/build.inner_tie_x): their
    well and substrate are VDD/VSS inside the cell, so they keep the rails as bulk (no VNW/VSUB pins)."""
    sys.path.insert(0, os.path.join(ROOT, "cells"))
    import build
    import celltable
    return {r["name"] for r in celltable.CELLS if r["kind"] in ("core", "tie")
            and build.inner_tie_x(cell_width(lef, r["name"]))}


def bulk_pins(top, lib, self_tied=()):
    """Our cells hold no well or substrate tie (except the wide ones, self_tied: those keep VDD/VSS as
    their bulk): their NWell and substrate reach VDD/VSS only through the tap cells of the row. The kit LVS in deep mode (the mode for blocks: flat mode makes every cell pin
    label a top-level port) extracts each cell as a circuit of its own, so a cell's pMOS bulk (NWell) and
    nMOS bulk (substrate) are pins of that circuit, joined to VDD/VSS at the block level through the taps.
    This writes that same structure on the schematic side: in every subckt with MOS devices, the nMOS
    bulk VSS becomes a pin VSUB and the pMOS bulk VDD a pin VNW, and every instance of such a cell in the
    block gets VDD VSS on them. Devices, sizes and signal connections are untouched; a cell whose well
    does not reach a tap then fails LVS."""
    with_bulk, out, cur = set(), [], None
    lines = re.sub(r"\n\+", " ", lib).splitlines()
    for ln in lines:
        w = ln.split()
        if w and w[0].upper() == ".SUBCKT":
            cur = [ln, []]
            continue
        if cur is not None:
            if w and w[0].upper() == ".ENDS":
                head, body = cur
                if head.split()[1] not in self_tied and any(b.split()[0][0].upper() == "M" for b in body if b.split()):
                    with_bulk.add(head.split()[1])
                    head += " VNW VSUB"
                    body = [_bulk(b) for b in body]
                out += [head, *body, ln]
                cur = None
            else:
                cur[1].append(ln)
            continue
        out.append(ln)
    top_out = []
    for ln in re.sub(r"\n\+", " ", top).splitlines():
        w = ln.split()
        if w and w[0][0].upper() == "X" and w[-1] in with_bulk:
            ln = " ".join(w[:-1] + ["VDD", "VSS", w[-1]])
        top_out.append(ln)
    return "\n".join(top_out), "\n".join(out)


def _bulk(line):
    w = line.split()
    if not w or w[0][0].upper() != "M" or len(w) < 6:
        return line
    model = w[5].lower()
    if "nmos" in model and w[4] == "VSS":
        w[4] = "VSUB"
    elif "pmos" in model and w[4] == "VDD":
        w[4] = "VNW"
    else:
        raise ValueError(f"unexpected bulk in {line!r}")
    return " ".join(w)


def kit_lvs(gds, cdl, top, run_dir):
    """Kit run_lvs.py of GDS against CDL in deep mode (flat mode turns every cell pin label into a top-level
    port), strict top ports. Verdict from the lvsdb cross-reference and the runner's
    'Congratulations! Netlists match.' line, never from the exit code."""
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "lvs.log")
    C.run([C.KIT_PY, C.KIT_LVS, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--run_mode=deep"], log)
    dbs = [f for f in os.listdir(run_dir) if f.endswith(".lvsdb")]
    ok, why = verdict_from_lvsdb(os.path.join(run_dir, dbs[0])) if dbs else (False, "no lvsdb written")
    with open(log, errors="replace") as f:
        text = f.read()
    if ok and "Congratulations! Netlists match." not in text:
        ok, why = False, "circuits pair up but the runner says the netlists don't match"
    return ok, why, log


def exhaustive(netlist, models, d):
    """Compile demo/tb_mul.v with NETLIST (top nibble_demo) and MODELS, run it; ok only when the bench prints
    '65536 passed, 0 failed'. Mismatches (the first 20) are in the returned summary and the log."""
    os.makedirs(d, exist_ok=True)
    exe, log = os.path.join(d, "tb.vvp"), os.path.join(d, "iverilog.log")
    rc = C.run(["iverilog", "-g2012", f"-DTOP={TOP}", "-o", exe, os.path.join(ROOT, "demo", "tb_mul.v"), netlist,
                models], log)
    if rc:
        return False, f"iverilog rc={rc}, see {log}"
    log = os.path.join(d, "vvp.log")
    rc = C.run(["vvp", "-n", exe], log)
    with open(log) as f:
        text = f.read()
    m = re.search(r"(\d+) passed, (\d+) failed", text)
    if rc or not m:
        return False, f"vvp rc={rc}, no result line, see {log}"
    bad = [ln for ln in text.splitlines() if ln.startswith("MISMATCH")][:3]
    ok = m.group(1) == "65536" and m.group(2) == "0"
    return ok, f"{m.group(0)} of 65536 products" + ("" if ok else f"; {'; '.join(bad)}")


def swap_pins(netlist, out, cell, pins):
    """Copy NETLIST with the nets on PINS (two pin names) of the first CELL instance exchanged; returns the
    instance name. The pins must carry different nets."""
    with open(netlist) as f:
        text = f.read()
    m = re.search(r"^\s*" + re.escape(cell) + r"\s+(\S+)\s*\((.*?)\);", text, re.M | re.S)
    if not m:
        raise ValueError(f"no {cell} instance in {netlist}")
    body = m.group(2)
    conn = {p: re.search(r"\." + p + r"\s*\(([^()]*)\)", body) for p in pins}
    if any(v is None for v in conn.values()):
        raise ValueError(f"{m.group(1)}: pins {pins} not all connected")
    a, b = (conn[p].group(1) for p in pins)      # raw: an escaped name keeps its closing space
    if a.strip() == b.strip():
        raise ValueError(f"{m.group(1)}: {pins} carry the same net {a}")
    new = re.sub(r"\.(" + "|".join(pins) + r")\s*\(([^()]*)\)",
                 lambda k: f".{k.group(1)}({b if k.group(1) == pins[0] else a})", body)
    with open(out, "w") as f:
        f.write(text[:m.start(2)] + new + text[m.end(2):])
    return m.group(1)


def rcx_used(log, kit_rules):
    """The RC an ORFS run extracted its SPEF with, from its 6_report log (OpenRCX RCX-0435 names the rule file,
    RCX-0431 the model index): dict(rules, rules_name, kit_equal (byte-equal to KIT_RULES), models (the
    file's DensityModel count), model_index, rc: 'nominal' when the file holds one model)."""
    text = ""
    if os.path.exists(log):
        with open(log, errors="replace") as f:
            text = f.read()
    m = re.search(r"RCX-0435\] Reading extraction model file (\S+)", text)
    k = re.search(r"RCX-0431\] Defined process_corner \S+ with ext_model_index (\d+)", text)
    rules = m.group(1) if m else None
    models = None
    if rules and os.path.exists(rules):
        with open(rules, errors="replace") as f:
            models = len(re.findall(r"^DensityModel\s+\d+", f.read(), re.M))
    return dict(rules=rules, rules_name=os.path.basename(rules) if rules else None, log=log, kit_rules=kit_rules,
                kit_equal=bool(rules and os.path.exists(rules) and filecmp.cmp(rules, kit_rules, shallow=False)),
                models=models, model_index=int(k.group(1)) if k else None,
                rc="nominal" if models == 1 else (f"model {k.group(1)} of {models}" if k and models else None))


def rc_mismatches(rc, spec=S):
    """What in rcx_used's reading differs from the spec's corner-RC pairing ([] when it matches): the kit's one
    rule set (spec.RCX_RULES, byte-equal), one RC model in it, every STA corner paired with that RC."""
    if not rc["rules"]:
        return [f"no OpenRCX rule file in {rc['log']}"]
    bad = []
    if rc["rules_name"] != spec.RCX_RULES:
        bad.append(f"SPEF extracted with {rc['rules_name']}, spec {spec.RCX_RULES}")
    if not rc["kit_equal"]:
        bad.append(f"{rc['rules']} differs from the kit's {rc['kit_rules']}")
    if set(spec.CORNER_RC) != set(spec.STA_CORNERS):
        bad.append(f"CORNER_RC pairs {sorted(spec.CORNER_RC)}, STA corners {list(spec.STA_CORNERS)}")
    wrong = {c: v for c, v in spec.CORNER_RC.items() if v != rc["rc"]}
    if wrong:
        bad.append(f"corners {wrong} paired with an RC the SPEF is not ({rc['rc']}, {rc['models']} models in the rules)")
    if rc["model_index"] is None or rc["models"] is None or rc["model_index"] >= rc["models"]:
        bad.append(f"model index {rc['model_index']} of {rc['models']} models")
    return bad


def cell_facts(lib, cell):
    """Area (um^2) and input pin capacitances (fF) of CELL in the Liberty LIB (for the doc's reading)."""
    import libparse
    g = next(c for c in libparse.read(lib).sub("cell") if c.args[0] == cell)
    caps = [float(p.attrs["capacitance"]) * 1e3 for p in g.sub("pin")
            if libparse.unquote(p.attrs.get("direction")) == "input"]
    return dict(area=float(g.attrs["area"]), cin_min=min(caps), cin_max=max(caps))


def metal2_gaps(gds, out, top, gaps, w=0.30, length=1.0, clear=1.0):
    """Copy GDS with, for each gap of GAPS, two new Metal2 bars (W x LENGTH um, narrower than the wide-metal
    rules' 0.39 um) side by side GAP um apart, in a spot of TOP with no Metal2 within CLEAR um (the free spot
    nearest the centre; pairs kept CLEAR apart). Edges on the 5 nm grid. Returns [(gap, DBox of the pair)]."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    t = ly.cell(top)
    li = ly.layer(*T.LAYERS["Metal2"])
    um = lambda v: int(round(v / ly.dbu))  # noqa: E731
    taken = db.Region(t.begin_shapes_rec(li)).merged()
    c = t.bbox().center()
    placed = []
    for gap in gaps:
        fw, fh = um(2 * w + gap), um(length)
        free = db.Region(t.bbox()) - taken.sized(um(clear))
        spots = free.sized(-(fw // 2 + 1), -(fh // 2 + 1), 2)  # centres where the pair fits
        if spots.is_empty():
            raise ValueError(f"{gds}: no free Metal2 spot for a {2 * w + gap:.3f} x {length} um pair")
        inside = spots.interacting(db.Region(db.Box(c.x, c.y, c.x + 1, c.y + 1))).count()
        p = c if inside else min((nearest_on(e, c) for poly in spots.each() for e in poly.each_edge()),
                                 key=lambda q: (q.distance(c), q.x, q.y))
        g = um(T.GRID)
        x0 = (p.x - fw // 2) // g * g + um(w)                  # right edge of the left bar, on the grid
        y0 = (p.y - fh // 2) // g * g
        bars = [db.Box(x0 - um(w), y0, x0, y0 + fh), db.Box(x0 + um(gap), y0, x0 + um(gap) + um(w), y0 + fh)]
        for b in bars:
            t.shapes(li).insert(b)
        pair = db.Box(bars[0].left, bars[0].bottom, bars[1].right, bars[1].top)
        taken += db.Region(pair)
        placed.append((gap, pair.to_dtype(ly.dbu)))
    ly.write(out)
    return placed


def nearest_on(edge, p):
    """The point of EDGE (klayout.db.Edge, integer units) nearest to P."""
    import klayout.db as db
    d = edge.d()
    n = d.sq_length()
    f = 0.0 if n == 0 else min(1.0, max(0.0, ((p.x - edge.p1.x) * d.x + (p.y - edge.p1.y) * d.y) / n))
    return db.Point(int(round(edge.p1.x + f * d.x)), int(round(edge.p1.y + f * d.y)))


def remove_via(gds, out, top, prefix="VIA_Via2_"):
    """Copy GDS with one signal via removed: the instance in TOP of a via cell named PREFIX* nearest to
    the centre of TOP (ORFS/KLayout merge names the router's Metal2-Metal3 vias VIA_Via2_*; the power
    grid's vias are the VIA_via<n>_<m>_<w>_... arrays), so it sits on an internal net, away from the
    port labels. Returns the removed via's position (um)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    t = ly.cell(top)
    c = t.dbbox().center()
    vias = sorted(((i.dcplx_trans.disp - c).length(), i.dcplx_trans.disp.x, i.dcplx_trans.disp.y, n, i)
                  for n, i in enumerate(t.each_inst()) if ly.cell(i.cell_index).name.startswith(prefix))
    if not vias:
        raise ValueError(f"{gds}: no {prefix}* instance in {top}")
    _, x, y, _, inst = vias[0]
    inst.delete()
    ly.write(out)
    return x, y


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--compressor", default=G.DEFAULT_COMPRESSOR, choices=sorted(G.COMPRESSORS))
    ap.add_argument("--stages", default=",".join(STAGES))
    ap.add_argument("--threads", type=int, default=int(os.environ.get("NT_DEMO_THREADS") or 3),
                    help="threads of ORFS, kit DRC/LVS and our pools (default NT_DEMO_THREADS, set by make test "
                         "from the cores, else 3)")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    global COMMAND
    COMMAND = C.command(__file__, argv)
    stages = a.stages.split(",")
    bad = [s for s in stages if s not in STAGES]
    if bad:
        ap.error(f"unknown stage(s) {bad}; known: {STAGES}")
    os.environ["NT_C42_PENDING"] = G.COMPRESSORS[a.compressor]   # the chosen pending row, for celltable
    for tool in ("openroad", "yosys", "iverilog", "sta", "klayout", "ngspice", "magic"):
        C.need_tool(tool)
    return 0 if Demo(a.compressor, a.threads, a.out).run(stages) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
