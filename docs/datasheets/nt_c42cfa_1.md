# nt_c42cfa_1

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: S = X1 ^ X2 ^ X3 ^ X4 ^ CI, C = ((X1 ^ X2 ^ X3) & X4) | (CI & ((X1 ^ X2 ^ X3) ^ X4)), CO = (X1 & X2) | (X3 & (X1 ^ X2)). Kind: core, drive 1.

The kit has no single cell for this function; a netlist would use sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_mux2_1 + sg13g2_mux2_1 (area and transistors summed below; no timing comparison).

Output levels (extracted, all 32 vectors, [docs/compressors.md](../compressors.md)): full swing typ / slow: yes / yes.

![layout of nt_c42cfa_1](../img/cells/nt_c42cfa_1.png)

![delay of nt_c42cfa_1](img/nt_c42cfa_1_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 154.83 | 94.35 | 154.83 | 94.35 |
| transistors | 56 | 64 | 56 | 64 |
| leakage (nW) | 0.994 | - | 4.885 | - |
| C(X1) (fF) | 21.98 | - | 21.08 | - |
| C(X2) (fF) | 22.16 | - | 21.40 | - |
| C(X3) (fF) | 15.24 | - | 14.71 | - |
| C(X4) (fF) | 20.50 | - | 19.74 | - |
| C(CI) (fF) | 15.06 | - | 14.54 | - |
| X1->S delay rise (ps) | 575.5 | - | 899.2 | - |
| X1->S delay fall (ps) | 579.2 | - | 902.6 | - |
| X1->S transition rise (ps) | 44.8 | - | 70.2 | - |
| X1->S transition fall (ps) | 48.0 | - | 76.4 | - |
| X1->S internal energy (fJ) | 32.6 | - | 25.9 | - |
| X2->S delay rise (ps) | 581.5 | - | 906.6 | - |
| X2->S delay fall (ps) | 574.8 | - | 895.5 | - |
| X2->S transition rise (ps) | 44.8 | - | 70.1 | - |
| X2->S transition fall (ps) | 48.0 | - | 76.5 | - |
| X2->S internal energy (fJ) | 32.3 | - | 25.7 | - |
| X3->S delay rise (ps) | 573.0 | - | 892.1 | - |
| X3->S delay fall (ps) | 560.0 | - | 873.3 | - |
| X3->S transition rise (ps) | 44.7 | - | 70.3 | - |
| X3->S transition fall (ps) | 47.9 | - | 76.4 | - |
| X3->S internal energy (fJ) | 32.1 | - | 25.5 | - |
| X4->S delay rise (ps) | 284.1 | - | 436.3 | - |
| X4->S delay fall (ps) | 264.1 | - | 406.0 | - |
| X4->S transition rise (ps) | 43.0 | - | 68.2 | - |
| X4->S transition fall (ps) | 47.9 | - | 76.4 | - |
| X4->S internal energy (fJ) | 15.3 | - | 12.4 | - |
| CI->S delay rise (ps) | 273.6 | - | 417.5 | - |
| CI->S delay fall (ps) | 253.6 | - | 389.1 | - |
| CI->S transition rise (ps) | 42.9 | - | 69.1 | - |
| CI->S transition fall (ps) | 47.9 | - | 76.5 | - |
| CI->S internal energy (fJ) | 15.1 | - | 12.2 | - |
| X1->C delay rise (ps) | 478.6 | - | 745.7 | - |
| X1->C delay fall (ps) | 484.5 | - | 756.5 | - |
| X1->C transition rise (ps) | 43.4 | - | 68.1 | - |
| X1->C transition fall (ps) | 47.2 | - | 75.1 | - |
| X1->C internal energy (fJ) | 27.6 | - | 22.0 | - |
| X2->C delay rise (ps) | 473.1 | - | 737.6 | - |
| X2->C delay fall (ps) | 490.8 | - | 764.1 | - |
| X2->C transition rise (ps) | 43.4 | - | 68.2 | - |
| X2->C transition fall (ps) | 47.1 | - | 74.9 | - |
| X2->C internal energy (fJ) | 27.5 | - | 21.9 | - |
| X3->C delay rise (ps) | 463.1 | - | 719.4 | - |
| X3->C delay fall (ps) | 480.3 | - | 747.3 | - |
| X3->C transition rise (ps) | 43.4 | - | 68.2 | - |
| X3->C transition fall (ps) | 47.1 | - | 75.1 | - |
| X3->C internal energy (fJ) | 27.3 | - | 21.8 | - |
| X4->C delay rise (ps) | 162.0 | - | 243.9 | - |
| X4->C delay fall (ps) | 200.5 | - | 302.6 | - |
| X4->C transition rise (ps) | 44.4 | - | 70.0 | - |
| X4->C transition fall (ps) | 48.2 | - | 76.9 | - |
| X4->C internal energy (fJ) | 15.8 | - | 12.7 | - |
| CI->C delay rise (ps) | 151.0 | - | 226.7 | - |
| CI->C delay fall (ps) | 186.4 | - | 280.2 | - |
| CI->C transition rise (ps) | 46.1 | - | 72.7 | - |
| CI->C transition fall (ps) | 49.1 | - | 78.6 | - |
| CI->C internal energy (fJ) | 15.9 | - | 12.8 | - |
| X1->CO delay rise (ps) | 155.0 | - | 234.7 | - |
| X1->CO delay fall (ps) | 193.7 | - | 293.5 | - |
| X1->CO transition rise (ps) | 41.8 | - | 65.8 | - |
| X1->CO transition fall (ps) | 45.7 | - | 72.7 | - |
| X1->CO internal energy (fJ) | 27.6 | - | 21.9 | - |
| X2->CO delay rise (ps) | 157.8 | - | 233.3 | - |
| X2->CO delay fall (ps) | 194.1 | - | 292.2 | - |
| X2->CO transition rise (ps) | 43.3 | - | 68.2 | - |
| X2->CO transition fall (ps) | 46.9 | - | 76.4 | - |
| X2->CO internal energy (fJ) | 27.8 | - | 22.1 | - |
| X3->CO delay rise (ps) | 146.7 | - | 219.4 | - |
| X3->CO delay fall (ps) | 180.2 | - | 270.2 | - |
| X3->CO transition rise (ps) | 44.9 | - | 70.9 | - |
| X3->CO transition fall (ps) | 47.8 | - | 76.3 | - |
| X3->CO internal energy (fJ) | 27.8 | - | 22.1 | - |
| X4->CO delay rise (ps) | - | - | - | - |
| X4->CO delay fall (ps) | - | - | - | - |
| X4->CO transition rise (ps) | - | - | - | - |
| X4->CO transition fall (ps) | - | - | - | - |
| X4->CO internal energy (fJ) | - | - | - | - |
| CI->CO delay rise (ps) | - | - | - | - |
| CI->CO delay fall (ps) | - | - | - | - |
| CI->CO transition rise (ps) | - | - | - | - |
| CI->CO transition fall (ps) | - | - | - | - |
| CI->CO internal energy (fJ) | - | - | - | - |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews).
