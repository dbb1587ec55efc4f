# nt_c42p28r_1 (study cell: not green (see its row), not in the library)

Made by `python3 compressors/bench.py` at commit 28be3e0e47 + uncommitted changes, 2026-12-17 11:00 UTC; the change was demo/platform/tapcell.tcl, which the bench does not read (run 10:30-11:00 UTC with NT_JOBS=3, 30.8 min, on the layouts of 92e3120, unchanged since).

**FLAGGED: outputs not full swing at 1.2 V** (library thresholds 0.8/0.2 VDD; first failing sample slow: S=0.564 V want 0 at vector 00110). Not for use as a library cell.

Function: S = (X1 ^ X2 ^ X3 ^ X4) ^ CI, C = (X1 ^ X2 ^ X3 ^ X4) ? CI : X4, CO = (X1 ^ X2) ? X3 : X1. Topology: 28 T pass logic + restoring output inverters.

Why: nt_c42p28_1 with restoring output stages: each 2 T pass-mux node drives two inverters (restore, drive), 36 T; S already comes restored from the last XOR pair's feedback. Green at typ; RED at slow: the chained 6 T pairs (h3 from h1/h2, S from h3) regenerate in more than a hold of 2 ns once extracted (S 0.56 V for a 0, h3n stuck near 0.5 V), the same failure that made nt_c42xm3_1 and nt_c42x2_1 drop pass pairs at their later levels; giving this cell static later levels would make it one of those. Studied at schematic level with 3 fF on every internal node at slow: the 6 T pairs fail (S 0.04 V for a 1: the pair's latch holds the old state, nothing drives h1 low at X1 = X2 = 1 but its keeper); TG muxes on h/hn fix C and CO; 10 T pairs (the 6 T pair plus a series nMOS pull-down of the XOR and a series pMOS pull-up of the XNOR: every state driven, no inverter) pass all 1025 vectors at slow even with 6 fF (worst high 0.88 V), 48 T in all, but no piece order of those pieces routes in the six Metal1 channel tracks of one row (compressors/search.py, 6 x 400 s); other piece forms do: nt_c42p48_1.

![layout of nt_c42p28r_1](../img/cells/nt_c42p28r_1.png)

From `make compressors` (compressors/bench.py, extracted netlists; method and every other cell in [docs/compressors.md](../compressors.md)).

| quantity | typ (1.2 V 25 C) | slow (1.08 V 125 C) |
|---|---|---|
| transistors (CDL) | 36 | |
| area (um^2) | 145.15 | |
| worst delay, ps (path) | 1529 (X2->CO fall; 01101->00101; 198 steps with a problem) | 2856 (X1->C rise; 01101->11101; 85 steps with a problem) |
| average power at 1 MHz, uW | 51.836 | |
| outputs full swing | yes | **NO** |
| CO at CI toggles | 0 mV, independent | 1 mV, independent |
| chain of 8, every CO right and still at CI toggles | yes | |

Worst high / worst low level of every node at slow (VDD 1.08 V):

- S: 0.564 / 0.000 (not full swing)
- C: 1.077 / 0.000
- CO: 1.079 / 0.000
- nh1: 1.054 / 0.004
- nh1n: 1.080 / 0.000
- nh2: 1.080 / 0.004
- nh2n: 1.080 / 0.000
- nh3: 1.035 / 0.536 (not full swing)
- nh3n: 1.080 / 0.489 (not full swing)
- nmc: 0.622 / 0.221 (not full swing)
- nmcb: 1.080 / 0.075
- nmo: 0.612 / 0.158 (not full swing)
- nmob: 1.080 / 0.043
- nsn: 0.590 / 0.150 (not full swing)
