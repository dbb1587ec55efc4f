"""Cell-table rows of the 4-2 compressors (appended to cells/celltable.CELLS). Recipes in
compressors/recipes.py, registered into pcells.primitives.PRIMITIVES by name (importing recipes
here does the registration whenever celltable reads these rows).

Functions follow compressors/logic.py exactly, topology by topology; CO never references CI."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import recipes  # noqa: E402,F401  (registers the recipes)

PINS = dict(inputs=["X1", "X2", "X3", "X4", "CI"], outputs=["S", "C", "CO"])
W = dict(wn_="0.96u", wp_="1.34u", wno="0.96u", wpo="1.34u")
S1 = "(X1 ^ X2 ^ X3)"

ROWS = [
    dict(name="nt_c42cfa_1", kind="core", drive=1, kit=None, **PINS,
         function={"S": "X1 ^ X2 ^ X3 ^ X4 ^ CI",
                   "C": f"({S1} & X4) | (CI & ({S1} ^ X4))",
                   "CO": "(X1 & X2) | (X3 & (X1 ^ X2))"},
         recipe=("c42cfa", dict(W)),
         why="Two nt_fa_1 mirror adders (fa_mirror28, 56 T) cascaded: FA1(X1, X2, X3) -> s1, CO; FA2(s1, X4, CI) -> "
             "S, C. Same sizing as nt_fa_1 (three-high stacks at the row maximum 0.96/1.34, one diffusion width). "
             "63 columns = 30.72 um: wider than a tap stretch (TAP_PITCH_MAX 29.76 less the tap), so a tie of the "
             "tap primitive stands inside (cells/build.inner_tie_x)."),
]

H3 = "(X1 ^ X2 ^ X3 ^ X4)"
ROWS += [
    dict(name="nt_c42xm3_1", kind="core", drive=1, kit=None, **PINS,
         function={"S": f"{H3} ^ CI", "C": f"{H3} ? CI : X4", "CO": "(X1 ^ X2) ? X3 : X1"},
         recipe=("c42xm3", dict(W)),
         why="Three levels of static XOR2 (NOR2 + AOI21, 10 T, full swing at every level: the 6 T pass pairs of the "
             "first version regenerated too slowly at the slow corner once extracted, > 2 ns at the third level), two "
             "inverters for the mux selects, TG muxes CO = H1 ? X3 : X1 and C = H3 ? CI : X4 restored and buffered by two "
             "inverters each (the TGs never see the output load), 60 T. Every device at the row maximum 0.96/1.34 "
             "(three-level XOR chain). 43.20 um: wider than a tap stretch, so a tie of the tap primitive stands inside "
             "(cells/build.inner_tie_x)."),
    dict(name="nt_c42x2_1", kind="core", drive=1, kit=None, **PINS,
         function={"S": f"{H3} ? ~CI : CI", "C": f"{H3} ? CI : (X3 & X4)",
                   "CO": "(X3 | X4) ? (X1 | X2) : (X1 & X2)"},
         recipe=("c42x2", dict(W)),
         why="Two XOR levels: 6 T pass XOR/XNOR pairs H = X1^X2, K = X3^X4 (pass levels restored by their feedback), "
             "a static XOR2 X = H^K and its inverter XN; TG muxes for S, C and CO with the data inverted and every output "
             "restored by an inverter (62 T); all devices at the row maximum 0.96/1.34. The 4 T XORs of the review "
             "(Analysis and Design of High Speed 4-2 Compressor in CMOS Technology for High Speed Multipliers, section 3, "
             "Fig. 10) without feedback (non-full-swing at both levels, our first version, 54 T) fail at typ and at slow even as "
             "a schematic (docs/x2_published.md: 19 and 73 of 1025 vectors; the published 44 T gates 921 and 946), so level 1 keeps pass levels with feedback and level 2 is full swing. 44 um: a tie inside."),
    dict(name="nt_c42p28_1", kind="core", drive=1, kit=None, **PINS,
         function={"S": f"{H3} ^ CI", "C": f"{H3} ? CI : X4", "CO": "(X1 ^ X2) ? X3 : X1"},
         recipe=("c42p28", dict(wn_="0.96u", wp_="1.34u")),
         why="The 28 T compressor of Low Power CMOS Pass Logic 4-2 Compressor for High-Speed Multiplication (section "
             "IV, Fig. 6) as published: four 6 T XOR/XNOR pairs and two 2 T pass muxes without "
             "inverters. FLAGGED, not for the library: CO and C come through a single nMOS (weak high) or pMOS (weak low) "
             "and miss the library's 0.8/0.2 VDD levels at 1.2 V already (C 0.77 V for a 1 at typ); at slow the chained "
             "pairs (pair 3 fed by pairs 1, 2, pair 4 by pair 3) regenerate too slowly and S reads wrong (docs/compressors.md). "
             "nt_c42p28r_1 is the restored variant."),
    dict(name="nt_c42p28r_1", kind="core", drive=1, kit=None, **PINS,
         function={"S": f"{H3} ^ CI", "C": f"{H3} ? CI : X4", "CO": "(X1 ^ X2) ? X3 : X1"},
         recipe=("c42p28r", dict(W)),
         why="nt_c42p28_1 with restoring output stages: each 2 T pass-mux node drives two inverters (restore, drive), "
             "36 T; S already comes restored from the last XOR pair's feedback. Green at typ; RED at slow: the chained 6 T "
             "pairs (h3 from h1/h2, S from h3) regenerate in more than a hold of 2 ns once extracted (S 0.56 V for a 0, "
             "h3n stuck near 0.5 V), the same failure that made nt_c42xm3_1 and nt_c42x2_1 drop pass pairs at their later "
             "levels; giving this cell static later levels would make it one of those. Studied at schematic level with 3 fF on "
             "every internal node at slow: the 6 T pairs fail (S 0.04 V for a 1: the pair's latch holds the "
             "old state, nothing drives h1 low at X1 = X2 = 1 but its keeper); TG muxes on h/hn fix C and CO; 10 T "
             "pairs (the 6 T pair plus a series nMOS pull-down of the XOR and a series pMOS pull-up of the XNOR: every "
             "state driven, no inverter) pass all 1025 vectors at slow even with 6 fF (worst high 0.88 V), 48 T in all, "
             "but no piece order of those pieces routes in the six Metal1 channel tracks of one row (compressors/search.py, 6 x 400 s); "
             "other piece forms do: nt_c42p48_1."),
]

ROWS += [
    dict(name="nt_c42p48_1", kind="core", drive=1, kit=None, **PINS,
         function={"S": f"{H3} ^ CI", "C": f"{H3} ? CI : X4", "CO": "(X1 ^ X2) ? X3 : X1"},
         recipe=("c42p48", dict(wn_="0.96u", wp_="1.34u", wnk="0.48u", wpk="0.48u")),
         why="The 28 T pass-logic form kept without inverters but made full swing, 48 T: each 6 T XOR/XNOR pair gets a "
             "series nMOS (A, B) pulling the XOR low and a series pMOS (A, B) pulling the XNOR high (10 T pairs: every "
             "state driven, where the 6 T pair leaves one state to its keeper, whose latch holds the old state at the slow "
             "corner once extracted: nt_c42p28r_1), and the two 2 T pass muxes become TG muxes selected by the pairs' "
             "H/HN (the 2 T muxes pass weak levels: nt_c42p28_1). Keepers weak (0.48/0.48): at full size they fight every "
             "transition and the extracted cell failed at slow (S 0.68 V for a 1 after a glitch of pair 4). Schematic study "
             "at slow with junction areas and extra load on every node: 10 T at pairs 1, 2 only fails; four 10 T pairs with "
             "weak keepers pass with 12 fF per node. Layout: the series stacks put Y and YN at opposite ends over rails "
             "(no level order), the pairs' outputs ride two non-gate aliases over their pass and series pieces, each mux's "
             "second TG is split into its nMOS and pMOS device (its split gate would need H under HN, the keepers need HN "
             "under H). 87 columns, 42.24 um: a tie inside (cells/build.inner_tie_x)."),
]


# Rows enter the library (cells/celltable.CELLS) only once the cell is green in every check of
# `make checks` (drc, lvs, template, kitxor, pex, sim typ and slow) and has its views (Liberty typ/slow/fast,
# LEF, Verilog, datasheet). Green and in the library: cfa, xm3, x2 (characterized together, ~94 min on 7
# workers for the three). nt_c42p48_1 is green in every check but not in the table: its CO and C are TG muxes
# straight from the inputs (no inverter, as the form asks), and their output transition at slow input slews falls as
# the load grows. Measured with characterization/monotone.py on its extracted netlist (typ, loads
# 0.5..80 fF): X3->CO fall_transition at 1.5 ns input slew 1.492 1.491 1.488 1.484 1.476 1.464 1.461 ns, X1->CO
# fall 0.344 0.341 0.336 0.331 then up, 54 non-increasing steps over the CO arcs: steady and up to 2-4 %, so
# physical (the input ramp passes through the TG, whose resistance changes over the swing), not simulator noise
# as first thought: a 10x finer largest step (5 ps instead of spice.TSTEP 50 ps) gives the same X3->CO row within
# 0.4 ps. The Liberty check (delay and transition grow with the
# load) rejects such tables, so the cell is not offered to the placer.
# PENDING keeps the others buildable by name for the work in progress (see each
# row's 'why' and docs/compressors.md).
GREEN_NAMES = ["nt_c42cfa_1", "nt_c42xm3_1", "nt_c42x2_1", "nt_c42p48_1"]
READY_NAMES = ["nt_c42cfa_1", "nt_c42xm3_1", "nt_c42x2_1"]
# Work-in-progress runs of the real checks on pending cells (the compressor bench, the mutation tests
# of tests/test_compressors.py, single stages by hand): NT_C42_PENDING=all (or a comma list of names)
# in the environment adds those rows to the table for that process only; unset, the library is unchanged.
_WIP = os.environ.get("NT_C42_PENDING", "")
_WIP = {r["name"] for r in ROWS} if _WIP == "all" else set(filter(None, _WIP.split(",")))
READY = [r for r in ROWS if r["name"] in READY_NAMES or r["name"] in _WIP]
PENDING = [r for r in ROWS if r["name"] not in READY_NAMES]
