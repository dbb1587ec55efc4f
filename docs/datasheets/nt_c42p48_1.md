# nt_c42p48_1 (study cell: green in every library check, not in the library table (no Liberty: see its row))

Made by `python3 compressors/bench.py` at commit 28be3e0e47 + uncommitted changes, 2026-12-17 11:00 UTC; the change was demo/platform/tapcell.tcl, which the bench does not read (run 10:30-11:00 UTC with NT_JOBS=3, 30.8 min, on the layouts of 92e3120, unchanged since).

Outputs full swing at typ and slow (every node below).

Function: S = (X1 ^ X2 ^ X3 ^ X4) ^ CI, C = (X1 ^ X2 ^ X3 ^ X4) ? CI : X4, CO = (X1 ^ X2) ? X3 : X1. Topology: pass logic, no inverters, full swing (10 T pairs, TG muxes).

Why: The 28 T pass-logic form kept without inverters but made full swing, 48 T: each 6 T XOR/XNOR pair gets a series nMOS (A, B) pulling the XOR low and a series pMOS (A, B) pulling the XNOR high (10 T pairs: every state driven, where the 6 T pair leaves one state to its keeper, whose latch holds the old state at the slow corner once extracted: nt_c42p28r_1), and the two 2 T pass muxes become TG muxes selected by the pairs' H/HN (the 2 T muxes pass weak levels: nt_c42p28_1). Keepers weak (0.48/0.48): at full size they fight every transition and the extracted cell failed at slow (S 0.68 V for a 1 after a glitch of pair 4). Schematic study at slow with junction areas and extra load on every node: 10 T at pairs 1, 2 only fails; four 10 T pairs with weak keepers pass with 12 fF per node. Layout: the series stacks put Y and YN at opposite ends over rails (no level order), the pairs' outputs ride two non-gate aliases over their pass and series pieces, each mux's second TG is split into its nMOS and pMOS device (its split gate would need H under HN, the keepers need HN under H). 87 columns, 42.24 um: a tie inside (cells/build.inner_tie_x).

![layout of nt_c42p48_1](../img/cells/nt_c42p48_1.png)

From `make compressors` (compressors/bench.py, extracted netlists; method and every other cell in [docs/compressors.md](../compressors.md)).

| quantity | typ (1.2 V 25 C) | slow (1.08 V 125 C) |
|---|---|---|
| transistors (CDL) | 48 | |
| area (um^2) | 212.89 | |
| worst delay, ps (path) | 788 (X4->S rise; 00000->00010) | 1231 (X2->S rise; 01010->00010) |
| average power at 1 MHz, uW | 0.025 | |
| outputs full swing | yes | yes |
| CO at CI toggles | 3 mV, independent | 3 mV, independent |
| chain of 8, every CO right and still at CI toggles | yes | |

Worst high / worst low level of every node at slow (VDD 1.08 V):

- S: 1.079 / 0.000
- C: 1.080 / 0.000
- CO: 1.080 / 0.000
- nh1: 1.078 / 0.001
- nh1n: 1.080 / 0.000
- nh2: 1.079 / 0.001
- nh2n: 1.080 / 0.000
- nh3: 1.077 / 0.000
- nh3n: 1.080 / 0.001
- nsn: 1.080 / 0.000
