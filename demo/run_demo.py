"""The demonstrator: generate the multiplier + every-cell wrapper, build our ORFS platform outside the
repository, place and route with OpenROAD-flow-scripts, then sign off the merged GDS (kit DRC
--no_density, kit LVS with fillers and taps), simulate the routed netlist on all 65536 products in
Icarus, and time it with OpenSTA on the SPEF at typ and slow.

usage: python3 demo/run_demo.py [--compressor TOPO] [--stages a,b,..] [--threads 3]
stages (in order): fit views platform orfs drc lvs sim sta spice mutations mulonly others reference doc;
results in build/demo/<topo>/ (`others`: mulonly of every other library compressor, for the comparison),
one verdict line per stage, times in build/demo/<topo>/result.json.
"""
import argparse
import json
import re
import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path[:0] = [os.path.join(ROOT, "flow"), os.path.join(ROOT, "demo")]
sys.path[:0] = [os.path.join(ROOT, "verification", "drc"), os.path.join(ROOT, "verification", "lvs")]
import common as C  # noqa: E402
import gen_multiplier as G  # noqa: E402
import libviews  # noqa: E402
import pathsim  # noqa: E402
from run_drc import count_markers  # noqa: E402
from run_lvs import verdict_from_lvsdb  # noqa: E402

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
IN_SLEW = 0.08          # ns, input transition at every input port (OpenSTA and the path SPICE ramp)
ACTIVITY = 0.2          # toggles per input per cycle of the 10 ns virtual clock (100 MHz) for report_power
SPICE_TOL = 0.10        # issue 6: extracted SPICE of the critical path within 10 % of OpenSTA
STAGES = ["fit", "views", "platform", "orfs", "drc", "lvs", "sim", "sta", "spice", "mutations", "mulonly", "others",
          "reference", "doc"]
TOP = "nibble_demo"
SDC = ("# combinational block: a virtual clock times input -> output paths\n"
       "set clk_period 10.0\ncreate_clock -name vclk -period $clk_period\n"
       "set_input_delay 0 -clock vclk [all_inputs]\nset_output_delay 0 -clock vclk [all_outputs]\n")


class Demo:
    def __init__(self, topo, threads, out=None):
        self.topo, self.threads = topo, threads
        self.cell = G.COMPRESSORS[topo]
        self.base = os.path.abspath(out or os.path.join(C.BUILD, "demo"))
        self.d = os.path.join(self.base, topo)
        self.views = os.path.join(self.base, "views_" + topo)
        self.platform = os.path.join(self.d, "platform")
        self.design = os.path.join(self.d, "design")
        self.work = os.path.join(self.d, "run")
        self.nick = f"{TOP}_{topo}"
        self.res = os.path.join(self.work, "results", "ihp-sg13g2", self.nick, "base")
        self.logs = os.path.join(self.d, "logs")
        self.result_path = os.path.join(self.d, "result.json")
        self.result = {}
        os.makedirs(self.d, exist_ok=True)
        if os.path.exists(self.result_path):
            with open(self.result_path) as f:
                self.result = json.load(f)
        self.result.update(compressor=topo, cell=self.cell)

    # ---------------------------------------------------------------- helpers
    def env(self):
        return dict(os.environ, FLOW_HOME=FLOW_HOME, NT_C42_PENDING=self.cell, NT_BUILD=self.views,
                    OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive", TMPDIR="/tmp")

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
        ok, n, per, log = kit_drc(self.final("gds"), TOP, os.path.join(self.d, "drc"))
        return ok, ("0 errors" if ok else f"{n} errors {per}") + f" (kit run_drc.py --no_density, log {log})"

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
        """config.mk lines of a design on our platform: generated structure kept (no abc), wrapper cells kept."""
        return (f"export PLATFORM_DIR = {self.platform}\nexport SYNTH_ARGS = -noabc\n"
                f"export PRE_FLOORPLAN_TCL = {os.path.join(ROOT, 'demo', 'platform', 'keep_every_cell.tcl')}\n")

    def write_config(self, d, name, nick, verilog, extra):
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "constraint.sdc"), "w") as f:
            f.write(SDC)
        cfg = os.path.join(d, "config.mk")
        with open(cfg, "w") as f:
            f.write(f"""export DESIGN_NAME = {name}
export DESIGN_NICKNAME = {nick}
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = {verilog}
export SDC_FILE = {d}/constraint.sdc
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export USE_FILL = 0
export NUM_CORES = {self.threads}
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

    def sta(self, corner, netlist, spef, sdc, libs, d, power=True):
        """OpenSTA at one corner: worst path (text report), arrival, area-independent power. -> dict"""
        os.makedirs(d, exist_ok=True)
        rpt = os.path.join(d, "path.rpt")
        tcl = os.path.join(d, "sta.tcl")
        with open(tcl, "w") as f:
            f.write("".join(f"read_liberty {lib}\n" for lib in libs))
            f.write(f"read_verilog {netlist}\nlink_design {netlist_top(netlist)}\nread_sdc {sdc}\n"
                    f"read_spef {spef}\nset_input_transition {IN_SLEW} [all_inputs]\n"
                    f"report_checks -path_delay max -fields {{slew cap input_pins nets}} -digits 5 > {rpt}\n"
                    f"set_power_activity -input -activity {ACTIVITY}\n"
                    f"report_power -digits 6 > {d}/power.rpt\n")
        rc, log = self.sh(["sta", "-no_init", "-no_splash", "-exit", tcl], f"sta_{os.path.basename(d)}")
        if rc or not os.path.exists(rpt):
            raise RuntimeError(f"sta rc={rc}, see {log}")
        with open(rpt) as f:
            report = f.read()
        pts, arrival = pathsim.parse_path(report)
        power = None
        with open(os.path.join(d, "power.rpt")) as f:
            m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", f.read(), re.M)
            if m:
                power = float(m.group(4))
        return dict(arrival=arrival, start=pts[0]["pin"], end=pts[-1]["pin"], report=rpt, power_w=power,
                    cells=len(pathsim.stages(pts)))

    def sta_stage(self):
        out = {}
        for corner in ("typ", "slow"):
            lib = os.path.join(self.platform, "lib", libviews.lib_name(corner))
            out[corner] = self.sta(corner, self.final("v"), self.final("spef"), self.final("sdc"), [lib],
                                   os.path.join(self.d, "sta", corner))
        self.result["sta_paths"] = out
        return True, "critical path " + ", ".join(f"{c} {v['arrival']:.3f} ns ({v['start']} -> {v['end']}, "
                                                  f"{v['cells']} cells)" for c, v in out.items())

    def spice_stage(self):
        """ngspice of the OpenSTA critical path (extracted cells, SPEF nets) at typ and slow, within SPICE_TOL."""
        import celltable
        paths = self.result.get("sta_paths") or {}
        if set(paths) != {"typ", "slow"}:
            raise RuntimeError("no OpenSTA paths: run the sta stage first")
        out, ok = {}, True
        for corner, p in paths.items():
            with open(p["report"]) as f:
                report = f.read()
            cells = sorted({s["cell"] for s in pathsim.stages(pathsim.parse_path(report)[0])})
            pex = self.pex(cells)
            rows = {c: celltable.get(c) for c in cells}
            lib = os.path.join(self.platform, "lib", libviews.lib_name(corner))
            t, arrival, _ = pathsim.simulate(report, self.final("spef"), lib, rows, pex, corner,
                                             os.path.join(self.d, "spice", corner))
            err = (t - arrival) / arrival
            out[corner] = dict(spice=round(t, 4), sta=arrival, error=round(err, 4))
            ok &= abs(err) <= SPICE_TOL
        self.result["spice_paths"] = out
        return ok, ", ".join(f"{c}: SPICE {v['spice']:.3f} ns vs OpenSTA {v['sta']:.3f} ns ({100 * v['error']:+.1f} %)"
                             for c, v in out.items()) + f" (tolerance {100 * SPICE_TOL:.0f} %)"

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
        routed via removed must fail LVS."""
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
        self.result["mutation_results"] = out
        return ok, (f"S/C swapped in {out['swap_S_C']['instance']}: {'NOT caught' if out['swap_S_C']['products_ok'] else 'caught'}"
                    f" ({out['swap_S_C']['summary']}); X4/CI swapped: {out['swap_X4_CI']['summary']} (weight-1 inputs);"
                    f" via at ({x:.2f}, {y:.2f}) removed: LVS {'match, NOT caught' if lvs_ok else 'caught: ' + why}")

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
        for corner in ("typ", "slow"):
            lib = os.path.join(self.platform, "lib", libviews.lib_name(corner))
            m[corner] = self.sta(corner, os.path.join(res, "6_final.v"), os.path.join(res, "6_final.spef"),
                                 os.path.join(res, "6_final.sdc"), [lib], os.path.join(d, "sta", corner))
        self.result["mulonly_metrics"] = m
        return True, f"{m['cells']} cells, {m['logic_area']:.0f} um^2, typ {m['typ']['arrival']:.3f} ns, " \
                     f"slow {m['slow']['arrival']:.3f} ns"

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
        for corner in ("typ", "slow"):
            lib = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib",
                               f"sg13g2_stdcell_{libviews.lib_name(corner).split('_', 1)[1]}")
            m[corner] = self.sta(corner, os.path.join(res, "6_final.v"), os.path.join(res, "6_final.spef"),
                                 os.path.join(res, "6_final.sdc"), [lib],
                                 os.path.join(self.base, "reference", "sta", corner))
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
                    rows[topo] = r
        png = os.path.join(ROOT, "docs", "img", f"multiplier_{self.topo}.png")
        shrink_png(os.path.join(self.work, "reports", "ihp-sg13g2", self.nick, "base", "final_routing.webp.png"), png)
        text = multiplier_doc.render(rows, ref, self.result, os.path.relpath(png, os.path.join(ROOT, "docs")),
                                     dict(in_slew=IN_SLEW, activity=ACTIVITY, period=10.0, tol=SPICE_TOL, stages=STAGES,
                                          threads=self.threads))
        with open(os.path.join(ROOT, "docs", "multiplier.md"), "w") as f:
            f.write(text)
        return True, f"docs/multiplier.md ({len(rows)} topologies + reference)"

    def run(self, stages):
        ok_all = True
        for st in stages:
            t = time.time()
            try:
                ok, summary = getattr(self, st + "_stage")()
            except Exception as e:  # noqa: BLE001 - the verdict line names the stage that broke
                ok, summary = False, f"error: {e}"
            ok_all &= self.verdict(st, ok, summary, time.time() - t)
            if not ok and st in ("fit", "views", "platform", "orfs"):
                break
        return ok_all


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


def kit_drc(gds, top, run_dir):
    """Kit run_drc.py --no_density on GDS; verdict = exit code 0 and no marker in the lyrdb."""
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "drc.log")
    rc = C.run([C.KIT_PY, C.KIT_DRC, f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density"],
               log)
    n, per = count_markers(run_dir)
    return rc == 0 and n == 0, n, per, log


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
    ap.add_argument("--threads", type=int, default=3)
    ap.add_argument("--out")
    a = ap.parse_args(argv)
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
