"""Datasheets: one Markdown page per cell (docs/datasheets/<cell>.md) with its layout picture and a
delay plot, beside the nearest sg13g2_stdcell cell, from the committed Liberty files and the kit's.

usage: python3 flow/datasheets.py [OUTDIR]        (`make datasheets`; default docs/datasheets)
  layout pictures: docs/img/cells/<cell>.png (docs/make_pictures.py, run by `make datasheets`)
  delay plots:     OUTDIR/img/<cell>_delay.png (matplotlib, Agg)

Per page, ours beside the kit cell (cell table 'kit'; the adders have none: the kit cells a netlist
would use instead are named, area and transistors only), typical and slow corner:
area (Liberty area), transistors (our hand CDL / kit CDL device lines), input pin capacitance
(Liberty `capacitance`), leakage (cell_leakage_power), and per input->output pair of the default
(unconditional, worst-state) timing arc: cell_rise, cell_fall, rise_transition, fall_transition and
the internal energy (mean of rise_power and fall_power of the default internal_power group) at the
stated input slew SLEW and output load LOAD, interpolated bilinearly in the tables as a timer does.
Every page ends with a Conventions paragraph (how our input capacitance and leakage are measured and how
the kit's read) quoting docs/conventions.md (`make conventions`): the factor our method reads on the kit
cell, and 'kit-like' rows (the variant that reproduces the kit's numbers, applied to our cell) beside the kit's.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [HERE, os.path.join(ROOT, "characterization")]
import common as C  # noqa: E402
import libparse  # noqa: E402
import spice  # noqa: E402
import celltable  # noqa: E402
import compare_kit  # noqa: E402
import rows  # noqa: E402   compressors/rows.py (on sys.path through celltable): every compressor row, in the table or not

SLEW, LOAD = 0.08, 0.005          # ns, pF: the stated condition (as the Verilog specify delays)
CORNERS = ("typ", "slow")
PLOT_SLEW = SLEW
OURS = {c: os.path.join(ROOT, "views", "lib", f"nibbletree_{spice.CORNERS[c]['libname']}.lib") for c in CORNERS}
KIT = {c: os.path.join(C.KIT_LIB_DIR, f"sg13g2_stdcell_{spice.CORNERS[c]['libname']}.lib") for c in CORNERS}
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class Lib:
    """A parsed Liberty with the lookups of a datasheet."""

    def __init__(self, path):
        self.lib = libparse.read(C.need_file(path, "Liberty"))
        self.tmpl = libparse.templates(self.lib)
        self.names = {g.args[0] for g in self.lib.sub("cell")}

    def cell(self, name):
        return self.lib.one("cell", name) if name in self.names else None

    def default_group(self, cell, kind, out, inp):
        """The unconditional timing/internal_power group of out related to inp, or None."""
        pins = cell.sub("pin", out)
        if not pins:
            return None
        gs = [g for g in pins[0].sub(kind)
              if libparse.unquote(g.attrs.get("related_pin")) == inp and "when" not in g.attrs]
        return gs[0] if len(gs) == 1 else None

    def at(self, group, q, slew, load):
        return libparse.Table(group.one(q), self.tmpl)(slew, load)

    def arc(self, cell, out, inp, slew=SLEW, load=LOAD):
        """{quantity: value} of the default arc at (slew, load); energy in pJ; None without the arc."""
        t = self.default_group(cell, "timing", out, inp)
        if t is None:
            return None
        r = {q: self.at(t, q, slew, load) for q in TIMING}
        p = self.default_group(cell, "internal_power", out, inp)
        if p is not None:
            r["energy"] = (self.at(p, "rise_power", slew, load) + self.at(p, "fall_power", slew, load)) / 2
        return r

    @staticmethod
    def pin_cap(cell, pin):
        p = cell.sub("pin", pin)
        return float(p[0].attrs["capacitance"]) if p and "capacitance" in p[0].attrs else None


def fmt(x, scale=1.0, digits=1):
    return "-" if x is None else f"{x * scale:.{digits}f}"


def pairs(row):
    return [(i, o) for o in row["outputs"] for i in row["inputs"]]


def kit_names(row):
    """(single kit cell or None, kit cells named for area/transistors)."""
    comp = compare_kit.KIT_COMPOSITES.get(row["name"])
    if comp:
        return None, comp
    return row.get("kit"), ([row["kit"]] if row.get("kit") else [])


def plot(row, ours, kit, kit_cell, png):
    """Delay (worst of cell_rise/cell_fall of the default arc) vs output load at PLOT_SLEW, one panel
    per output, typ solid / slow dashed, kit in grey."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    outs = row["outputs"]
    fig, axes = plt.subplots(1, len(outs), figsize=(3.4 * len(outs) + 0.6, 2.9), dpi=90, squeeze=False)
    for ax, o in zip(axes[0], outs):
        for corner, style in zip(CORNERS, ("-", "--")):
            for k, i in enumerate(row["inputs"]):
                oc = ours[corner].cell(row["name"])
                t = ours[corner].default_group(oc, "timing", o, i)
                if t is None:
                    continue
                loads = libparse.Table(t.one("cell_rise"), ours[corner].tmpl).index_2
                ys = [max(ours[corner].at(t, q, PLOT_SLEW, x) for q in ("cell_rise", "cell_fall")) for x in loads]
                ax.plot([x * 1e3 for x in loads], [y * 1e3 for y in ys], style, color=f"C{k}", marker=".",
                        label=f"{i}->{o} {corner}")
                kc = kit[corner].cell(kit_cell) if kit_cell else None
                kt = kit[corner].default_group(kc, "timing", o, i) if kc is not None else None
                if kt is not None:
                    ys = [max(kit[corner].at(kt, q, PLOT_SLEW, x) for q in ("cell_rise", "cell_fall")) for x in loads]
                    ax.plot([x * 1e3 for x in loads], [y * 1e3 for y in ys], style, color="0.6",
                            label=f"kit {i}->{o} {corner}" if k == 0 else None)
        ax.set_xscale("log")
        ax.set_xlabel("output load (fF)")
        ax.set_ylabel(f"delay (ps), slew {PLOT_SLEW} ns")
        ax.set_title(f"{row['name']} -> {o}", fontsize=9)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


COMPRESSORS_DOC = os.path.join(ROOT, "docs", "compressors.md")
CONVENTIONS_DOC = os.path.join(ROOT, "docs", "conventions.md")


def conventions_rows(row):
    """{corner: {quantity: row of docs/conventions.md}} for a cell with a single kit cell, None for other cells.
    Such a cell missing from the report is an error: its capacitance and leakage would be compared across
    methods without the factor."""
    kit_cell, _ = kit_names(row)
    if not kit_cell or row["kind"] not in ("core", "tie"):
        return None
    import conventions
    doc = conventions.read_doc(CONVENTIONS_DOC)
    out = {}
    for c in CORNERS:
        got = {q: r for (cell, q), r in doc.get(c, {}).items() if cell == row["name"]}
        want = [f"C({i})" for i in row["inputs"]] + ["leakage"]
        if sorted(got) != sorted(want):
            raise SystemExit(f"datasheets: {row['name']} has rows {sorted(got)} at {c} in "
                             f"{os.path.relpath(CONVENTIONS_DOC, ROOT)}, want {want} (run make conventions)")
        out[c] = got
    return out


def conventions_spans():
    """{'C' | 'leakage': 'lo-hi x typ, lo-hi x slow'}: how close the kit-like variant comes to the kit's Liberty
    on the kit's own cells (every row of docs/conventions.md; tie cells, which have no inputs, left out);
    'stimulus': (worst miss with the predriver shape, with our linear ramp, the kit cells) from its stimulus table."""
    import conventions
    doc = conventions.read_doc(CONVENTIONS_DOC)
    out = {}
    st = doc["stimulus"]
    if not st:
        raise SystemExit(f"datasheets: no stimulus table in {os.path.relpath(CONVENTIONS_DOC, ROOT)} (run make conventions)")
    out["stimulus"] = (f"{max(r['shaped'] for r in st) * 100:.0f} %", f"{max(r['linear'] for r in st) * 100:.0f} %",
                       " and ".join(sorted({r['cell'] for r in st})))
    for kind in ("C", "leakage"):
        parts = []
        for c in CORNERS:
            xs = [r["kitlike_over_kit"] for (cell, q), r in doc.get(c, {}).items()
                  if (q == "leakage") == (kind == "leakage") and r["kit_cell"] not in ("sg13g2_tiehi", "sg13g2_tielo")]
            if not xs:
                raise SystemExit(f"datasheets: no {kind} rows at {c} in {os.path.relpath(CONVENTIONS_DOC, ROOT)} "
                                 "(run make conventions)")
            lo, hi = f"{min(xs):.2f}", f"{max(xs):.2f}"
            parts.append(f"{lo if lo == hi else lo + '-' + hi} x {c}")
        out[kind] = ", ".join(parts)
    return out


def conventions_paragraph(row, conv, spans):
    """The Conventions paragraph of a page: our methods, the kit's beside them (how closely the kit-like variant
    reproduces the kit's Liberty: `spans`, from conventions_spans) and, with `conv` (conventions_rows), the
    factors measured on this cell's kit cell."""
    L = ["**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into "
         "the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest "
         "table load, mean over every sensitizing state and slew. The kit's numbers are reproduced "
         f"({spans['C']} on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD "
         "at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone "
         "(the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is "
         f"reproduced ({spans['leakage']}) by the power of every source, inputs included. Delays: the kit's input "
         "edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own "
         f"{spans['stimulus'][2]} that shape reproduces its tables within {spans['stimulus'][0]}, our ramp misses "
         f"them by up to {spans['stimulus'][1]} (at slower slews)."]
    if conv:
        kc = next(iter(conv[CORNERS[0]].values()))["kit_cell"]
        fac = ", ".join(f"{' / '.join(format(conv[c][q]['ours_over_kit'], '.2f') for c in CORNERS)} x its "
                        f"{'leakage' if q == 'leakage' else q}" for q in conv[CORNERS[0]])
        L.append(f"On the kit's own {kc} ({' / '.join(CORNERS)}) our method reads {fac}; the 'kit-like' rows "
                 "above apply the kit-like method to this cell, beside the kit's Liberty.")
    return " ".join(L)


def compressor_swing(name):
    """'yes / yes' (typ / slow) from the summary of docs/compressors.md (`make compressors`, which measures the
    levels on the extracted netlist) for a compressor; None for other cells. A compressor of the library
    table missing there is an error: its datasheet must say whether its outputs swing fully."""
    if name not in {r["name"] for r in rows.ROWS}:
        return None
    head = None
    for line in open(C.need_file(COMPRESSORS_DOC, "compressor bench report")):
        cols = [x.strip() for x in line.strip().strip("|").split("|")]
        if line.startswith("| cell |") and head is None:
            head = cols
        elif head and cols[0] == name:
            return cols[head.index("outputs full swing (typ / slow)")].replace("**", "").replace(" (flagged)", "")
    raise SystemExit(f"datasheets: {name} has no row in {os.path.relpath(COMPRESSORS_DOC, ROOT)} (run make compressors)")


def page(row, ours, kit, areas, trans, outdir, prov=None):
    """The page of one cell; prov: the run's provenance line (default: common.provenance of this script)."""
    name = row["name"]
    prov = prov or C.provenance(C.command(__file__), outputs=[os.path.join(outdir, name + ".md")])
    kit_cell, kit_list = kit_names(row)
    fn = ", ".join(f"{o} = {f}" for o, f in row["function"].items()) or "-"
    L = [f"# {name}", "", prov, "", f"Function: {fn}. Kind: {row['kind']}, drive {row.get('drive') or '-'}.", ""]
    if kit_cell:
        L.append(f"Nearest kit cell: **{kit_cell}** (sg13g2_stdcell).")
    elif kit_list:
        L.append(f"The kit has no single cell for this function; a netlist would use {' + '.join(kit_list)} "
                 "(area and transistors summed below; no timing comparison).")
    else:
        L.append("No kit counterpart.")
    swing = compressor_swing(name)
    if swing:
        L += ["", f"Output levels (extracted, all 32 vectors, [docs/compressors.md](../compressors.md)): full swing "
                  f"typ / slow: {swing}" + (" **FLAGGED: not full swing**" if "NO" in swing else "") + "."]
    L += ["", f"![layout of {name}](../img/cells/{name}.png)", ""]
    if row["kind"] in ("core",):
        L += [f"![delay of {name}](img/{name}_delay.png)", ""]
    L += [f"Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew "
          f"{SLEW} ns and output load {LOAD * 1e3:g} fF, from `views/lib/nibbletree_*.lib` and the kit's "
          f"`sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ "
          f"per output transition (mean of rise and fall), capacitance in fF, leakage in nW.", "",
          "Corners: " + "; ".join(f"{c} = kit models cornerMOSlv.lib {spice.CORNERS[c]['lib']}, "
                                  f"{spice.CORNERS[c]['vdd']:.2f} V, {spice.CORNERS[c]['temp']} C" for c in CORNERS) +
          ". Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, "
          "transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the "
          "default arc); internal energy = the mean over its states and both edges of the default internal_power "
          "group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, "
          "its part shared equally among the outputs that toggle with the edge (each output's own load increment "
          "to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the "
          "mean over the states and grid slews at the smallest load (see Conventions).", ""]
    head = "| quantity | ours typ | kit typ | ours slow | kit slow |"
    L += [head, "|---|---|---|---|---|"]
    oc = {c: ours[c].cell(name) for c in CORNERS}
    kc = {c: (kit[c].cell(kit_cell) if kit_cell else None) for c in CORNERS}
    n_ours = C.cdl_transistors(os.path.join(C.CDL_DIR, name + ".cdl"))
    ka = sum(areas[k][0] * areas[k][1] for k in kit_list) if kit_list else None
    kn = sum(trans[k][0] for k in kit_list) if kit_list else None
    oa = float(oc["typ"].attrs["area"])
    L.append(f"| area (um^2) | {oa:.2f} | {fmt(ka, 1, 2)} | {oa:.2f} | {fmt(ka, 1, 2)} |")
    L.append(f"| transistors | {n_ours} | {fmt(kn, 1, 0)} | {n_ours} | {fmt(kn, 1, 0)} |")

    def row_of(label, f, scale, digits):
        vals = []
        for c in CORNERS:
            vals.append(fmt(f(ours[c], oc[c]), scale, digits))
            vals.append(fmt(f(kit[c], kc[c]) if kc[c] is not None else None, scale, digits))
        L.append(f"| {label} | " + " | ".join(vals) + " |")

    conv, spans = conventions_rows(row), conventions_spans()

    def kit_method_row(label, q, scale, digits):
        """ours = the kit-like method on our cell (docs/conventions.md), kit = the kit's Liberty."""
        vals = []
        for c in CORNERS:
            r = conv[c][q]
            vals += [fmt(r["kitlike_ours"], scale, digits), fmt(r["kit"], scale, digits)]
        L.append(f"| {label} | " + " | ".join(vals) + " |")

    if row["kind"] in ("core", "tie"):
        row_of("leakage (nW)", lambda lib, c: float(c.attrs["cell_leakage_power"]), 1e-3, 3)
        if conv:
            kit_method_row("leakage, kit-like (nW)", "leakage", 1e-3, 3)
    for i in row["inputs"]:
        row_of(f"C({i}) (fF)", lambda lib, c, i=i: Lib.pin_cap(c, i), 1e3, 2)
        if conv:
            kit_method_row(f"C({i}), kit-like (fF)", f"C({i})", 1, 2)
    if row["kind"] == "core":
        for i, o in pairs(row):
            for q, label in (("cell_rise", "delay rise"), ("cell_fall", "delay fall"),
                             ("rise_transition", "transition rise"), ("fall_transition", "transition fall"),
                             ("energy", "internal energy")):
                def val(lib, c, i=i, o=o, q=q):
                    a = lib.arc(c, o, i)
                    return a.get(q) if a else None
                row_of(f"{i}->{o} {label} ({'fJ' if q == 'energy' else 'ps'})", val, 1e3, 1)
        plot(row, ours, kit, kit_cell, os.path.join(outdir, "img", f"{name}_delay.png"))
    L += ["", conventions_paragraph(row, conv, spans), ""]
    with open(os.path.join(outdir, name + ".md"), "w") as f:
        f.write("\n".join(L))


def main(argv):
    outdir = argv[1] if len(argv) > 1 else os.path.join(ROOT, "docs", "datasheets")
    os.makedirs(os.path.join(outdir, "img"), exist_ok=True)
    ours = {c: Lib(OURS[c]) for c in CORNERS}
    kit = {c: Lib(KIT[c]) for c in CORNERS}
    areas, trans = compare_kit.kit_areas(), compare_kit.kit_transistors()
    outputs = [os.path.join(outdir, "README.md")]
    for row in celltable.CELLS:
        outputs += [os.path.join(outdir, row["name"] + ".md"), os.path.join(outdir, "img", row["name"] + "_delay.png")]
    prov = C.provenance(C.command(__file__, argv[1:]), outputs=outputs)
    index = ["# Datasheets", "", prov, "", "Generated by `make datasheets` (flow/datasheets.py) from the committed Liberty "
             f"files; conditions: input slew {SLEW} ns, output load {LOAD * 1e3:g} fF, typical "
             f"({spice.CORNERS['typ']['vdd']:g} V, {spice.CORNERS['typ']['temp']} C) and slow "
             f"({spice.CORNERS['slow']['vdd']:g} V, {spice.CORNERS['slow']['temp']} C) corners.", "", "| cell | function | nearest kit cell |", "|---|---|---|"]
    for row in celltable.CELLS:
        page(row, ours, kit, areas, trans, outdir, prov)
        kc, kl = kit_names(row)
        index.append(f"| [{row['name']}]({row['name']}.md) | "
                     f"{', '.join(f'{o} = {f}' for o, f in row['function'].items()).replace('|', chr(92) + '|') or '-'} | "
                     f"{kc or (' + '.join(kl) + ' (composite)' if kl else '-')} |")
        print(f"datasheet {row['name']:16s} -> {os.path.relpath(os.path.join(outdir, row['name'] + '.md'), ROOT)}",
              flush=True)
    study = [r for r in rows.ROWS if r["name"] not in {c["name"] for c in celltable.CELLS}
             and os.path.exists(os.path.join(outdir, r["name"] + ".md"))]
    if study:
        index += ["", "Study cells outside the library table (no Liberty; pages written by `make compressors` from its "
                  "extracted-netlist bench):", "", "| cell | function |", "|---|---|"]
        index += [f"| [{r['name']}]({r['name']}.md) | "
                  f"{', '.join(f'{o} = {f}' for o, f in r['function'].items()).replace('|', chr(92) + '|')} |"
                  for r in study]
    index.append("")
    with open(os.path.join(outdir, "README.md"), "w") as f:
        f.write("\n".join(index))
    print(f"datasheets: {len(celltable.CELLS)} pages -> {os.path.relpath(outdir, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
