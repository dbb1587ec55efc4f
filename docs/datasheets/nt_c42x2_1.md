# nt_c42x2_1

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: S = (X1 ^ X2 ^ X3 ^ X4) ? ~CI : CI, C = (X1 ^ X2 ^ X3 ^ X4) ? CI : (X3 & X4), CO = (X3 | X4) ? (X1 | X2) : (X1 & X2). Kind: core, drive 1.

The kit has no single cell for this function; a netlist would use sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_mux2_1 + sg13g2_mux2_1 (area and transistors summed below; no timing comparison).

Output levels (extracted, all 32 vectors, [docs/compressors.md](../compressors.md)): full swing typ / slow: yes / yes.

![layout of nt_c42x2_1](../img/cells/nt_c42x2_1.png)

![delay of nt_c42x2_1](img/nt_c42x2_1_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 222.57 | 94.35 | 222.57 | 94.35 |
| transistors | 62 | 64 | 62 | 64 |
| leakage (nW) | 1.240 | - | 8.140 | - |
| C(X1) (fF) | 34.42 | - | 32.00 | - |
| C(X2) (fF) | 35.02 | - | 32.41 | - |
| C(X3) (fF) | 33.26 | - | 30.91 | - |
| C(X4) (fF) | 33.92 | - | 31.48 | - |
| C(CI) (fF) | 16.96 | - | 16.74 | - |
| X1->S delay rise (ps) | 716.8 | - | 1252.7 | - |
| X1->S delay fall (ps) | 729.8 | - | 1264.8 | - |
| X1->S transition rise (ps) | 39.4 | - | 61.5 | - |
| X1->S transition fall (ps) | 36.5 | - | 58.8 | - |
| X1->S internal energy (fJ) | 37.3 | - | 29.7 | - |
| X2->S delay rise (ps) | 719.5 | - | 1255.1 | - |
| X2->S delay fall (ps) | 732.0 | - | 1266.9 | - |
| X2->S transition rise (ps) | 39.4 | - | 61.5 | - |
| X2->S transition fall (ps) | 36.6 | - | 58.7 | - |
| X2->S internal energy (fJ) | 38.0 | - | 30.2 | - |
| X3->S delay rise (ps) | 640.8 | - | 1118.8 | - |
| X3->S delay fall (ps) | 653.6 | - | 1133.6 | - |
| X3->S transition rise (ps) | 39.2 | - | 61.1 | - |
| X3->S transition fall (ps) | 36.6 | - | 58.8 | - |
| X3->S internal energy (fJ) | 47.9 | - | 38.1 | - |
| X4->S delay rise (ps) | 641.8 | - | 1119.8 | - |
| X4->S delay fall (ps) | 654.7 | - | 1134.9 | - |
| X4->S transition rise (ps) | 39.2 | - | 61.1 | - |
| X4->S transition fall (ps) | 36.5 | - | 58.7 | - |
| X4->S internal energy (fJ) | 48.6 | - | 38.7 | - |
| CI->S delay rise (ps) | 138.1 | - | 206.0 | - |
| CI->S delay fall (ps) | 158.4 | - | 237.4 | - |
| CI->S transition rise (ps) | 39.0 | - | 60.8 | - |
| CI->S transition fall (ps) | 39.6 | - | 62.8 | - |
| CI->S internal energy (fJ) | 14.5 | - | 12.0 | - |
| X1->C delay rise (ps) | 736.5 | - | 1288.3 | - |
| X1->C delay fall (ps) | 696.9 | - | 1217.9 | - |
| X1->C transition rise (ps) | 48.5 | - | 76.8 | - |
| X1->C transition fall (ps) | 41.4 | - | 66.6 | - |
| X1->C internal energy (fJ) | 29.3 | - | 23.4 | - |
| X2->C delay rise (ps) | 739.1 | - | 1290.9 | - |
| X2->C delay fall (ps) | 699.1 | - | 1220.0 | - |
| X2->C transition rise (ps) | 48.5 | - | 76.7 | - |
| X2->C transition fall (ps) | 41.4 | - | 66.6 | - |
| X2->C internal energy (fJ) | 29.8 | - | 23.8 | - |
| X3->C delay rise (ps) | 661.0 | - | 1154.6 | - |
| X3->C delay fall (ps) | 587.3 | - | 1055.2 | - |
| X3->C transition rise (ps) | 48.5 | - | 76.8 | - |
| X3->C transition fall (ps) | 42.6 | - | 69.2 | - |
| X3->C internal energy (fJ) | 33.6 | - | 26.8 | - |
| X4->C delay rise (ps) | 662.0 | - | 1155.6 | - |
| X4->C delay fall (ps) | 587.7 | - | 1055.7 | - |
| X4->C transition rise (ps) | 48.5 | - | 76.8 | - |
| X4->C transition fall (ps) | 43.1 | - | 71.1 | - |
| X4->C internal energy (fJ) | 34.1 | - | 27.2 | - |
| CI->C delay rise (ps) | 148.9 | - | 224.6 | - |
| CI->C delay fall (ps) | 172.4 | - | 261.2 | - |
| CI->C transition rise (ps) | 41.0 | - | 64.4 | - |
| CI->C transition fall (ps) | 42.5 | - | 68.0 | - |
| CI->C internal energy (fJ) | 11.2 | - | 9.2 | - |
| X1->CO delay rise (ps) | 188.2 | - | 293.2 | - |
| X1->CO delay fall (ps) | 241.7 | - | 376.8 | - |
| X1->CO transition rise (ps) | 48.0 | - | 75.8 | - |
| X1->CO transition fall (ps) | 54.8 | - | 87.2 | - |
| X1->CO internal energy (fJ) | 30.7 | - | 24.4 | - |
| X2->CO delay rise (ps) | 191.8 | - | 306.0 | - |
| X2->CO delay fall (ps) | 248.9 | - | 390.3 | - |
| X2->CO transition rise (ps) | 46.7 | - | 75.8 | - |
| X2->CO transition fall (ps) | 54.8 | - | 87.2 | - |
| X2->CO internal energy (fJ) | 31.1 | - | 24.8 | - |
| X3->CO delay rise (ps) | 206.6 | - | 313.9 | - |
| X3->CO delay fall (ps) | 300.4 | - | 462.9 | - |
| X3->CO transition rise (ps) | 39.5 | - | 61.9 | - |
| X3->CO transition fall (ps) | 39.5 | - | 63.5 | - |
| X3->CO internal energy (fJ) | 36.0 | - | 28.6 | - |
| X4->CO delay rise (ps) | 212.3 | - | 323.1 | - |
| X4->CO delay fall (ps) | 307.7 | - | 476.5 | - |
| X4->CO transition rise (ps) | 39.5 | - | 61.9 | - |
| X4->CO transition fall (ps) | 39.5 | - | 63.5 | - |
| X4->CO internal energy (fJ) | 36.4 | - | 29.0 | - |
| CI->CO delay rise (ps) | - | - | - | - |
| CI->CO delay fall (ps) | - | - | - | - |
| CI->CO transition rise (ps) | - | - | - | - |
| CI->CO transition fall (ps) | - | - | - | - |
| CI->CO internal energy (fJ) | - | - | - | - |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews).
