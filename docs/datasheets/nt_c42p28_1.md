# nt_c42p28_1 (study cell: not green (see its row), not in the library)

Made by `python3 compressors/bench.py` at commit 28be3e0e47 + uncommitted changes, 2026-12-17 11:00 UTC; the change was demo/platform/tapcell.tcl, which the bench does not read (run 10:30-11:00 UTC with NT_JOBS=3, 30.8 min, on the layouts of 92e3120, unchanged since).

**FLAGGED: outputs not full swing at 1.2 V** (library thresholds 0.8/0.2 VDD; first failing sample typ: C=0.773 V want 1 at vector 00101, slow: S=0.558 V want 0 at vector 00110). Not for use as a library cell.

Function: S = (X1 ^ X2 ^ X3 ^ X4) ^ CI, C = (X1 ^ X2 ^ X3 ^ X4) ? CI : X4, CO = (X1 ^ X2) ? X3 : X1. Topology: 28 T pass logic, no inverters.

Why: The 28 T compressor of Low Power CMOS Pass Logic 4-2 Compressor for High-Speed Multiplication (section IV, Fig. 6) as published: four 6 T XOR/XNOR pairs and two 2 T pass muxes without inverters. FLAGGED, not for the library: CO and C come through a single nMOS (weak high) or pMOS (weak low) and miss the library's 0.8/0.2 VDD levels at 1.2 V already (C 0.77 V for a 1 at typ); at slow the chained pairs (pair 3 fed by pairs 1, 2, pair 4 by pair 3) regenerate too slowly and S reads wrong (docs/compressors.md). nt_c42p28r_1 is the restored variant.

![layout of nt_c42p28_1](../img/cells/nt_c42p28_1.png)

From `make compressors` (compressors/bench.py, extracted netlists; method and every other cell in [docs/compressors.md](../compressors.md)).

| quantity | typ (1.2 V 25 C) | slow (1.08 V 125 C) |
|---|---|---|
| transistors (CDL) | 28 | |
| area (um^2) | 116.12 | |
| worst delay, ps (path) | 832 (X2->S rise; 01111->00111; 196 steps with a problem) | 2378 (X1->S fall; 01011->11011; 80 steps with a problem) |
| average power at 1 MHz, uW | 23.865 (retry rshunt=1e12; plain run: (exit 1: Timestep too small; time = 1.70088e-05)) | |
| outputs full swing | **NO** | **NO** |
| CO at CI toggles | 28 mV, independent | 34 mV, independent |
| chain of 8, every CO right and still at CI toggles | yes (retry rshunt=1e12; plain run: (exit 1)) | |

Worst high / worst low level of every node at slow (VDD 1.08 V):

- S: 0.558 / 0.000 (not full swing)
- C: 0.598 / 0.305 (not full swing)
- CO: 0.660 / 0.131 (not full swing)
- nh1: 1.061 / 0.004
- nh1n: 1.080 / 0.000
- nh2: 1.080 / 0.004
- nh2n: 1.080 / 0.000
- nh3: 1.047 / 0.530 (not full swing)
- nh3n: 0.587 / 0.400 (not full swing)
- nsn: 0.593 / 0.168 (not full swing)
