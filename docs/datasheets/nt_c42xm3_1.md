# nt_c42xm3_1

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: S = (X1 ^ X2 ^ X3 ^ X4) ^ CI, C = (X1 ^ X2 ^ X3 ^ X4) ? CI : X4, CO = (X1 ^ X2) ? X3 : X1. Kind: core, drive 1.

The kit has no single cell for this function; a netlist would use sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_mux2_1 + sg13g2_mux2_1 (area and transistors summed below; no timing comparison).

Output levels (extracted, all 32 vectors, [docs/compressors.md](../compressors.md)): full swing typ / slow: yes / yes.

![layout of nt_c42xm3_1](../img/cells/nt_c42xm3_1.png)

![delay of nt_c42xm3_1](img/nt_c42xm3_1_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 217.73 | 94.35 | 217.73 | 94.35 |
| transistors | 60 | 64 | 60 | 64 |
| leakage (nW) | 1.269 | - | 7.358 | - |
| C(X1) (fF) | 25.16 | - | 24.87 | - |
| C(X2) (fF) | 9.64 | - | 9.29 | - |
| C(X3) (fF) | 23.67 | - | 23.24 | - |
| C(X4) (fF) | 24.35 | - | 24.28 | - |
| C(CI) (fF) | 22.50 | - | 22.23 | - |
| X1->S delay rise (ps) | 609.8 | - | 946.2 | - |
| X1->S delay fall (ps) | 562.2 | - | 874.9 | - |
| X1->S transition rise (ps) | 89.7 | - | 138.0 | - |
| X1->S transition fall (ps) | 77.3 | - | 121.2 | - |
| X1->S internal energy (fJ) | 52.7 | - | 42.0 | - |
| X2->S delay rise (ps) | 606.1 | - | 939.4 | - |
| X2->S delay fall (ps) | 564.1 | - | 876.7 | - |
| X2->S transition rise (ps) | 89.7 | - | 138.1 | - |
| X2->S transition fall (ps) | 77.3 | - | 121.3 | - |
| X2->S internal energy (fJ) | 47.8 | - | 38.1 | - |
| X3->S delay rise (ps) | 531.8 | - | 822.2 | - |
| X3->S delay fall (ps) | 493.1 | - | 764.4 | - |
| X3->S transition rise (ps) | 89.0 | - | 137.3 | - |
| X3->S transition fall (ps) | 77.2 | - | 121.2 | - |
| X3->S internal energy (fJ) | 39.5 | - | 31.6 | - |
| X4->S delay rise (ps) | 545.4 | - | 843.6 | - |
| X4->S delay fall (ps) | 503.7 | - | 781.7 | - |
| X4->S transition rise (ps) | 88.0 | - | 135.6 | - |
| X4->S transition fall (ps) | 77.8 | - | 122.3 | - |
| X4->S internal energy (fJ) | 51.6 | - | 41.3 | - |
| CI->S delay rise (ps) | 121.8 | - | 178.3 | - |
| CI->S delay fall (ps) | 127.5 | - | 187.8 | - |
| CI->S transition rise (ps) | 78.7 | - | 121.8 | - |
| CI->S transition fall (ps) | 51.4 | - | 79.5 | - |
| CI->S internal energy (fJ) | 9.9 | - | 8.2 | - |
| X1->C delay rise (ps) | 647.6 | - | 1006.6 | - |
| X1->C delay fall (ps) | 623.0 | - | 969.1 | - |
| X1->C transition rise (ps) | 31.6 | - | 49.0 | - |
| X1->C transition fall (ps) | 26.0 | - | 41.7 | - |
| X1->C internal energy (fJ) | 40.2 | - | 32.1 | - |
| X2->C delay rise (ps) | 645.0 | - | 1001.7 | - |
| X2->C delay fall (ps) | 620.5 | - | 964.1 | - |
| X2->C transition rise (ps) | 31.5 | - | 49.1 | - |
| X2->C transition fall (ps) | 26.0 | - | 41.7 | - |
| X2->C internal energy (fJ) | 36.9 | - | 29.5 | - |
| X3->C delay rise (ps) | 575.7 | - | 891.6 | - |
| X3->C delay fall (ps) | 541.4 | - | 839.3 | - |
| X3->C transition rise (ps) | 31.5 | - | 49.2 | - |
| X3->C transition fall (ps) | 26.0 | - | 41.7 | - |
| X3->C internal energy (fJ) | 30.9 | - | 24.8 | - |
| X4->C delay rise (ps) | 467.8 | - | 723.7 | - |
| X4->C delay fall (ps) | 470.1 | - | 735.8 | - |
| X4->C transition rise (ps) | 31.3 | - | 49.0 | - |
| X4->C transition fall (ps) | 25.2 | - | 40.5 | - |
| X4->C internal energy (fJ) | 34.2 | - | 27.4 | - |
| CI->C delay rise (ps) | 122.9 | - | 179.2 | - |
| CI->C delay fall (ps) | 122.0 | - | 177.3 | - |
| CI->C transition rise (ps) | 31.1 | - | 48.4 | - |
| CI->C transition fall (ps) | 25.1 | - | 40.4 | - |
| CI->C internal energy (fJ) | 7.8 | - | 6.4 | - |
| X1->CO delay rise (ps) | 285.9 | - | 446.2 | - |
| X1->CO delay fall (ps) | 331.2 | - | 515.6 | - |
| X1->CO transition rise (ps) | 32.4 | - | 50.5 | - |
| X1->CO transition fall (ps) | 26.4 | - | 42.3 | - |
| X1->CO internal energy (fJ) | 37.7 | - | 30.1 | - |
| X2->CO delay rise (ps) | 394.5 | - | 606.7 | - |
| X2->CO delay fall (ps) | 337.5 | - | 517.9 | - |
| X2->CO transition rise (ps) | 32.5 | - | 50.6 | - |
| X2->CO transition fall (ps) | 27.0 | - | 43.2 | - |
| X2->CO internal energy (fJ) | 37.1 | - | 29.6 | - |
| X3->CO delay rise (ps) | 121.2 | - | 175.6 | - |
| X3->CO delay fall (ps) | 121.9 | - | 176.2 | - |
| X3->CO transition rise (ps) | 32.3 | - | 50.2 | - |
| X3->CO transition fall (ps) | 26.4 | - | 42.4 | - |
| X3->CO internal energy (fJ) | 29.7 | - | 23.8 | - |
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
