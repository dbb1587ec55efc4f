"""The cell table: one row per library cell drives generation, views, tests and docs.

name      cell (= GDS cell = LEF MACRO = CDL subckt = Verilog module)
kind      core | tap | fill | tie
function  Verilog expression of each output (inputs by pin name)
inputs, outputs   signal pins, in CDL/Verilog port order (outputs first), then VDD VSS
drive     drive strength label
kit       nearest sg13g2_stdcell cell (for comparison tables), or None
recipe    'module.function' building the columns from primitives, with its keyword arguments
why       sizing reasoning, shown in the datasheet
pitch     device column pitch of the engine: "half" (pcells/gatematrix.build_half, docs/template.md section 8) or,
          without the key, the full pitch (one column per Metal2 track; the compressors keep it for now)
"""
CELLS = [
    dict(name="nt_inv_1", kind="core", pitch="half", function={"Y": "~A"}, inputs=["A"], outputs=["Y"], drive=1,
         kit="sg13g2_inv_1", recipe=("inverter", dict(a="A", y="Y", wn_="0.74u", wp_="1.12u")),
         why="wp/wn = 1.5: pMOS mobility about half of nMOS in SG13G2 lv; 1.5 balances rise/fall within ~15% at 1.2 V "
             "while keeping input capacitance near the kit inv_1 (0.74/1.12)."),
    dict(name="nt_xor2_1", kind="core", pitch="half", function={"X": "A ^ B"}, inputs=["A", "B"], outputs=["X"], drive=1,
         kit="sg13g2_xor2_1", recipe=("static_xor2", dict(a="A", b="B", y="X", wn_="0.74u", wp_="1.34u")),
         why="NOR2 + AOI21: two pMOS in series in each pull-up, so wp is at the row maximum 1.34 (1.8 x wn)."),
    # ---- inverters and buffers: every finger at the row maximum wn 0.96 / wp 1.34 ----------------
    dict(name="nt_inv_2", kind="core", pitch="half", function={"Y": "~A"}, inputs=["A"], outputs=["Y"], drive=2,
         kit="sg13g2_inv_2", recipe=("inverter", dict(a="A", y="Y", wn_="0.96u", wp_="1.34u", fingers=2)),
         why="Taller row: a finger can be 0.96/1.34 (kit row: 0.74/1.12), so 2 fingers give 1.92/2.68, 1.3x the kit "
             "inv_2 in the same two-finger footprint. wp/wn = 1.4 (row maximum): FO4 rise 13% slower than fall at "
             "1.2 V typ (balance would need ~1.75, i.e. a narrower nMOS; we keep the nMOS at the row maximum)."),
    dict(name="nt_inv_4", kind="core", pitch="half", function={"Y": "~A"}, inputs=["A"], outputs=["Y"], drive=4,
         kit="sg13g2_inv_4", recipe=("inverter", dict(a="A", y="Y", wn_="0.96u", wp_="1.34u", fingers=3)),
         why="3 fingers of 0.96/1.34 = 2.88/4.02 um: 97% of the kit inv_4 nMOS (2.96) and 90% of its pMOS (4.48) with "
             "one finger fewer (the taller row's wider fingers); wp/wn 1.4 as inv_2."),
    dict(name="nt_inv_8", kind="core", pitch="half", function={"Y": "~A"}, inputs=["A"], outputs=["Y"], drive=8,
         kit="sg13g2_inv_8", recipe=("inverter", dict(a="A", y="Y", wn_="0.96u", wp_="1.34u", fingers=6)),
         why="6 fingers of 0.96/1.34 = 5.76/8.04 um: 97%/90% of the kit inv_8 (5.92/8.96, 8 fingers) with 2 fingers "
             "fewer; wp/wn 1.4 as inv_2."),
    dict(name="nt_buf_2", kind="core", pitch="half", function={"X": "A"}, inputs=["A"], outputs=["X"], drive=2,
         kit="sg13g2_buf_2", recipe=("buffer", dict(a="A", y="X", wn1="0.96u", wp1="1.34u", wn2="0.96u", wp2="1.34u",
                                                    fingers=2, fingers1=1)),
         why="Output stage = nt_inv_2 (2 fingers 0.96/1.34); first stage 1 finger of the same width (stage effort 2), "
             "so both stages share one diffusion run (a width step would cost a diffusion break)."),
    dict(name="nt_buf_4", kind="core", pitch="half", function={"X": "A"}, inputs=["A"], outputs=["X"], drive=4,
         kit="sg13g2_buf_4", recipe=("buffer", dict(a="A", y="X", wn1="0.96u", wp1="1.34u", wn2="0.96u", wp2="1.34u",
                                                    fingers=3, fingers1=1)),
         why="Output stage = nt_inv_4 (3 fingers 0.96/1.34); first stage 1 finger (stage effort 3, near the FO4 optimum "
             "for two stages), one diffusion run."),
    dict(name="nt_buf_8", kind="core", pitch="half", function={"X": "A"}, inputs=["A"], outputs=["X"], drive=8,
         kit="sg13g2_buf_8", recipe=("buffer", dict(a="A", y="X", wn1="0.96u", wp1="1.34u", wn2="0.96u", wp2="1.34u",
                                                    fingers=6, fingers1=2)),
         why="Output stage = nt_inv_8 (6 fingers 0.96/1.34); first stage 2 fingers (stage effort 3), one diffusion run; "
             "input load 2 fingers (kit buf_8: 3 fingers of 0.74/1.12)."),
    # ---- simple gates ------------------------------------------------------------------------------
    dict(name="nt_nand2_1", kind="core", pitch="half", function={"Y": "~(A & B)"}, inputs=["A", "B"], outputs=["Y"], drive=1,
         kit="sg13g2_nand2_1", recipe=("nand2", dict(a="A", b="B", y="Y", wn_="0.96u", wp_="1.12u")),
         why="Two nMOS in series: wn at the row maximum 0.96 (stack 0.48 effective, 65% of inv_1; 1.48 would be "
             "needed for equal pull-down); each pMOS alone pulls up, so wp = inv_1's 1.12."),
    dict(name="nt_nor2_1", kind="core", pitch="half", function={"Y": "~(A | B)"}, inputs=["A", "B"], outputs=["Y"], drive=1,
         kit="sg13g2_nor2_1", recipe=("nor2", dict(a="A", b="B", y="Y", wn_="0.74u", wp_="1.34u")),
         why="Two pMOS in series: wp at the row maximum 1.34 (stack 0.67 effective, weak rise is the known cost of a "
             "NOR at 1.2 V); each nMOS alone pulls down, so wn = inv_1's 0.74."),
    dict(name="nt_and2_1", kind="core", pitch="half", function={"X": "A & B"}, inputs=["A", "B"], outputs=["X"], drive=1,
         kit="sg13g2_and2_1", recipe=("and2", dict(a="A", b="B", y="X", wn_="0.74u", wp_="1.12u", wn2="0.74u",
                                                  wp2="1.12u", shared_rail=True)),
         why="NAND2 + inverter; the NAND2 only drives the inverter's gate (~1.9 um of gate), so inv_1 sizes 0.74/1.12 "
             "suffice for it; output inverter = nt_inv_1. At the half pitch the NAND2 stands unmirrored so its rail "
             "column is the inverter's (one diffusion run, 7 columns, 5 sites); the widths stay: the row height, not "
             "the pitch, bounds a finger."),
    # ---- XOR / XNOR ------------------------------------------------------------------------------------
    dict(name="nt_xnor2_1", kind="core", pitch="half", function={"Y": "~(A ^ B)"}, inputs=["A", "B"], outputs=["Y"], drive=1,
         kit="sg13g2_xnor2_1", recipe=("static_xor2", dict(a="A", b="B", y="Y", wn_="0.96u", wp_="1.34u", xnor=True)),
         why="NAND2 + OAI21 (dual of nt_xor2_1): every pull-down and the OAI pull-up are two-high stacks, so both "
             "widths sit at the row maximum 0.96/1.34."),
    dict(name="nt_xor2_2", kind="core", pitch="half", function={"X": "A ^ B"}, inputs=["A", "B"], outputs=["X"], drive=2,
         kit="sg13g2_xor2_1", recipe=("xor2_drive", dict(a="A", b="B", y="X", wn_="0.96u", wp_="1.34u", wno="0.96u",
                                                        wpo="1.34u", fingers=2, xnor=False)),
         why="Static XNOR2 (0.96/1.34, two-high stacks) followed by a 2-finger 0.96/1.34 output inverter (= nt_inv_2): "
             "the drive no longer depends on a stack, and the load never reaches the complex gate."),
    dict(name="nt_xnor2_2", kind="core", pitch="half", function={"Y": "~(A ^ B)"}, inputs=["A", "B"], outputs=["Y"], drive=2,
         kit="sg13g2_xnor2_1", recipe=("xor2_drive", dict(a="A", b="B", y="Y", wn_="0.96u", wp_="1.34u", wno="0.96u",
                                                         wpo="1.34u", fingers=2, xnor=True)),
         why="Static XOR2 (NOR2 + AOI21, 0.96/1.34) followed by a 2-finger 0.96/1.34 output inverter (= nt_inv_2)."),
    # ---- MUX2 ---------------------------------------------------------------------------------------------
    dict(name="nt_mux2_1", kind="core", function={"X": "S ? A1 : A0"}, inputs=["A0", "A1", "S"], outputs=["X"],
         drive=1, kit="sg13g2_mux2_1",
         recipe=("mux2_pass", dict(a0="A0", a1="A1", s="S", y="X", wn_="0.74u", wp_="1.12u", wno="0.74u",
                                   wpo="1.12u", fingers=1)),
         why="Two transmission gates (0.74/1.12: full swing both ways), restored by an inverter and driven by an "
             "nt_inv_1-size output inverter, so X is buffered and non-inverting; S inverter 0.74/1.12."),
    dict(name="nt_mux2_2", kind="core", function={"X": "S ? A1 : A0"}, inputs=["A0", "A1", "S"], outputs=["X"],
         drive=2, kit="sg13g2_mux2_2",
         recipe=("mux2_pass", dict(a0="A0", a1="A1", s="S", y="X", wn_="0.74u", wp_="1.12u", wno="0.96u",
                                   wpo="1.34u", fingers=2)),
         why="nt_mux2_1 with the output inverter of nt_inv_2 (2 fingers 0.96/1.34); the width step costs one "
             "diffusion break."),
    # ---- adders ----------------------------------------------------------------------------------------------
    dict(name="nt_ha_1", kind="core", pitch="half", function={"S": "A ^ B", "CO": "A & B"}, inputs=["A", "B"], outputs=["S", "CO"],
         drive=1, kit=None,
         recipe=("half_adder", dict(a="A", b="B", s="S", co="CO", wn_="0.96u", wp_="1.34u", wno="0.96u", wpo="1.34u")),
         why="Static XNOR2 (NAND2 + OAI21) sharing its NAND2 node for the carry: 14 T instead of XOR2 + AND2 (16 T). "
             "Two-high stacks at the row maximum 0.96/1.34; both outputs through 0.96/1.34 inverters (one diffusion "
             "width throughout)."),
    dict(name="nt_fa_1", kind="core", pitch="half", function={"S": "A ^ B ^ CI", "CO": "A & B | CI & (A | B)"},
         inputs=["A", "B", "CI"], outputs=["S", "CO"], drive=1, kit=None,
         recipe=("fa_mirror28", dict(a="A", b="B", c="CI", s="S", co="CO", wn_="0.96u", wp_="1.34u", wno="0.96u",
                                     wpo="1.34u", fingers=1, jump_sn=True)),
         why="Static mirror adder, 28 T: the sum mirror has three-high stacks (A.B.CI), so all devices sit at the row "
             "maximum 0.96/1.34; the output inverters use the same width so the whole cell is one diffusion run. At the "
             "half pitch the S inverter's gate is an alias of sN joined by a jump on the rail column before it, so sN's "
             "contacts (right beside coN's gate) take a wire of their own: 17 sites."),
    dict(name="nt_fa_2", kind="core", pitch="half", function={"S": "A ^ B ^ CI", "CO": "A & B | CI & (A | B)"},
         inputs=["A", "B", "CI"], outputs=["S", "CO"], drive=2, kit=None,
         recipe=("fa_mirror28", dict(a="A", b="B", c="CI", s="S", co="CO", wn_="0.96u", wp_="1.34u", wno="0.96u",
                                     wpo="1.34u", fingers=2, jump_sn=True)),
         why="nt_fa_1 with 2-finger output inverters (= nt_inv_2), 32 T."),
    dict(name="nt_fapass_1", kind="core", function={"S": "A ^ B ^ CI", "CO": "A & B | CI & (A | B)"},
         inputs=["A", "B", "CI"], outputs=["S", "CO"], drive=1, kit=None,
         recipe=("fa_pass24", dict(a="A", b="B", ci="CI", s="S", co="CO", wn_="0.96u", wp_="1.34u", wno="0.96u",
                                   wpo="1.34u", fingers=1)),
         why="Pass-logic adder with TG muxes, 24 T: X1 = A^B from a TG (B while A = 0) and a B inverter powered from "
             "A / !A, inverters for !X1 and !CI, a TG sum mux S2N = X1 ? CI : !CI and a TG carry mux M = X1 ? CI : A, "
             "restoring inverters. No feedback keepers (the former 6 T pass pairs, 22 T, left S2N at VDD - Vtn while "
             "only a keeper pulled S2 down: a slow S fall whose transition shrank with load): every node is driven "
             "through a conducting TG or a full-swing device, so S swings rail to rail and its delay and transition "
             "grow with the load. The TGs and pass devices carry the signal through up to two devices and the !X1 "
             "inverter also drives four TG gates, so every device sits at the row maximum 0.96/1.34, as do the "
             "output inverters (one width, no diffusion breaks for width steps)."),
    dict(name="nt_fapass_2", kind="core", function={"S": "A ^ B ^ CI", "CO": "A & B | CI & (A | B)"},
         inputs=["A", "B", "CI"], outputs=["S", "CO"], drive=2, kit=None,
         recipe=("fa_pass24", dict(a="A", b="B", ci="CI", s="S", co="CO", wn_="0.96u", wp_="1.34u", wno="0.96u",
                                   wpo="1.34u", fingers=2)),
         why="nt_fapass_1 with 2-finger output inverters (= nt_inv_2), 28 T."),
    # ---- ties --------------------------------------------------------------------------------------------------
    dict(name="nt_tiehi", kind="tie", pitch="half", function={"L_HI": "1"}, inputs=[], outputs=["L_HI"], drive=0, kit="sg13g2_tiehi",
         recipe=("tie", dict(level="hi", y="L_HI", wn_="0.3u", wp_="1.12u")),
         why="Diode-connected minimum nMOS (0.30) holds the gate node low; the 1.12 pMOS (kit tiehi: 1.155) drives "
             "L_HI, so no gate ever sees VDD directly."),
    dict(name="nt_tielo", kind="tie", pitch="half", function={"L_LO": "0"}, inputs=[], outputs=["L_LO"], drive=0, kit="sg13g2_tielo",
         recipe=("tie", dict(level="lo", y="L_LO", wn_="0.74u", wp_="0.3u")),
         why="Diode-connected minimum pMOS (0.30) holds the gate node high; the 0.74 nMOS (kit tielo: 0.88) drives "
             "L_LO, so no gate ever sees VSS directly."),
    dict(name="nt_tap", kind="tap", function={}, inputs=[], outputs=[], drive=0, kit=None, recipe=None,
         why="NWell tie under VDD, substrate tie under VSS; stands every <= TAP_PITCH_MAX (LU.a/LU.b)."),
    dict(name="nt_fill_1", kind="fill", function={}, inputs=[], outputs=[], drive=0, kit="sg13g2_fill_1",
         recipe=None, sites=1, why="rails, NWell and pSD only: keeps wells and implants continuous."),
    dict(name="nt_fill_2", kind="fill", function={}, inputs=[], outputs=[], drive=0, kit="sg13g2_fill_2",
         recipe=None, sites=2, why="two sites of nt_fill_1."),
    dict(name="nt_fill_4", kind="fill", function={}, inputs=[], outputs=[], drive=0, kit="sg13g2_fill_4",
         recipe=None, sites=4, why="four sites of nt_fill_1."),
]

# the 4-2 compressors keep their rows beside their recipes (compressors/rows.py)
import os as _os, sys as _sys  # noqa: E401,E402
_sys.path.insert(0, _os.path.join(_os.path.dirname(_os.path.abspath(__file__)), "..", "compressors"))
from rows import READY as _C42  # noqa: E402   (rows whose cells are green in every check)
CELLS += _C42

BY_NAME = {c["name"]: c for c in CELLS}


def get(name):
    if name not in BY_NAME:
        raise KeyError(f"unknown cell name {name!r}; known cells: {', '.join(sorted(BY_NAME))}")
    return BY_NAME[name]


def ports(name):
    """The cell's port order: outputs, inputs, VDD, VSS (CDL .subckt line, LEF, Verilog, every netlist that
    instantiates the cell by position)."""
    r = get(name)
    return list(r["outputs"]) + list(r["inputs"]) + ["VDD", "VSS"]
