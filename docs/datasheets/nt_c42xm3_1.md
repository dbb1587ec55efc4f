# nt_c42xm3_1

Function: S = (X1 ^ X2 ^ X3 ^ X4) ^ CI, C = (X1 ^ X2 ^ X3 ^ X4) ? CI : X4, CO = (X1 ^ X2) ? X3 : X1. Kind: core, drive 1.

The kit has no single cell for this function; a netlist would use sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_mux2_1 + sg13g2_mux2_1 (area and transistors summed below; no timing comparison).

Output levels (extracted, all 32 vectors, [docs/compressors.md](../compressors.md)): full swing typ / slow: yes / yes.

![layout of nt_c42xm3_1](../img/cells/nt_c42xm3_1.png)

![delay of nt_c42xm3_1](img/nt_c42xm3_1_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 217.73 | 94.35 | 217.73 | 94.35 |
| transistors | 60 | 64 | 60 | 64 |
| leakage (nW) | 1.269 | - | 7.358 | - |
| C(X1) (fF) | 25.17 | - | 24.91 | - |
| C(X2) (fF) | 9.62 | - | 9.26 | - |
| C(X3) (fF) | 23.22 | - | 22.79 | - |
| C(X4) (fF) | 24.92 | - | 24.63 | - |
| C(CI) (fF) | 22.50 | - | 22.23 | - |
| X1->S delay rise (ps) | 609.8 | - | 946.2 | - |
| X1->S delay fall (ps) | 562.2 | - | 874.9 | - |
| X1->S transition rise (ps) | 89.7 | - | 138.0 | - |
| X1->S transition fall (ps) | 77.3 | - | 121.2 | - |
| X1->S internal energy (fJ) | 91.4 | - | 72.9 | - |
| X2->S delay rise (ps) | 606.1 | - | 939.4 | - |
| X2->S delay fall (ps) | 564.1 | - | 876.7 | - |
| X2->S transition rise (ps) | 89.7 | - | 138.1 | - |
| X2->S transition fall (ps) | 77.3 | - | 121.3 | - |
| X2->S internal energy (fJ) | 84.6 | - | 67.4 | - |
| X3->S delay rise (ps) | 531.8 | - | 822.2 | - |
| X3->S delay fall (ps) | 493.1 | - | 764.4 | - |
| X3->S transition rise (ps) | 89.0 | - | 137.3 | - |
| X3->S transition fall (ps) | 77.2 | - | 121.2 | - |
| X3->S internal energy (fJ) | 69.6 | - | 55.7 | - |
| X4->S delay rise (ps) | 545.4 | - | 843.6 | - |
| X4->S delay fall (ps) | 503.7 | - | 781.7 | - |
| X4->S transition rise (ps) | 88.0 | - | 135.6 | - |
| X4->S transition fall (ps) | 77.8 | - | 122.3 | - |
| X4->S internal energy (fJ) | 68.5 | - | 54.9 | - |
| CI->S delay rise (ps) | 121.8 | - | 178.3 | - |
| CI->S delay fall (ps) | 127.5 | - | 187.8 | - |
| CI->S transition rise (ps) | 78.7 | - | 121.8 | - |
| CI->S transition fall (ps) | 51.4 | - | 79.5 | - |
| CI->S internal energy (fJ) | 13.7 | - | 11.2 | - |
| X1->C delay rise (ps) | 647.6 | - | 1006.6 | - |
| X1->C delay fall (ps) | 623.0 | - | 969.1 | - |
| X1->C transition rise (ps) | 31.6 | - | 49.0 | - |
| X1->C transition fall (ps) | 26.0 | - | 41.7 | - |
| X1->C internal energy (fJ) | 96.1 | - | 76.7 | - |
| X2->C delay rise (ps) | 645.0 | - | 1001.7 | - |
| X2->C delay fall (ps) | 620.5 | - | 964.1 | - |
| X2->C transition rise (ps) | 31.5 | - | 49.1 | - |
| X2->C transition fall (ps) | 26.0 | - | 41.7 | - |
| X2->C internal energy (fJ) | 89.3 | - | 71.2 | - |
| X3->C delay rise (ps) | 575.7 | - | 891.6 | - |
| X3->C delay fall (ps) | 541.4 | - | 839.3 | - |
| X3->C transition rise (ps) | 31.5 | - | 49.2 | - |
| X3->C transition fall (ps) | 26.0 | - | 41.7 | - |
| X3->C internal energy (fJ) | 74.3 | - | 59.5 | - |
| X4->C delay rise (ps) | 467.8 | - | 723.7 | - |
| X4->C delay fall (ps) | 470.1 | - | 735.8 | - |
| X4->C transition rise (ps) | 31.3 | - | 49.0 | - |
| X4->C transition fall (ps) | 25.2 | - | 40.5 | - |
| X4->C internal energy (fJ) | 68.2 | - | 54.5 | - |
| CI->C delay rise (ps) | 122.9 | - | 179.2 | - |
| CI->C delay fall (ps) | 122.0 | - | 177.3 | - |
| CI->C transition rise (ps) | 31.1 | - | 48.4 | - |
| CI->C transition fall (ps) | 25.1 | - | 40.4 | - |
| CI->C internal energy (fJ) | 15.4 | - | 12.6 | - |
| X1->CO delay rise (ps) | 285.9 | - | 446.2 | - |
| X1->CO delay fall (ps) | 331.2 | - | 515.6 | - |
| X1->CO transition rise (ps) | 32.4 | - | 50.5 | - |
| X1->CO transition fall (ps) | 26.4 | - | 42.3 | - |
| X1->CO internal energy (fJ) | 91.2 | - | 72.7 | - |
| X2->CO delay rise (ps) | 394.5 | - | 606.7 | - |
| X2->CO delay fall (ps) | 337.5 | - | 517.9 | - |
| X2->CO transition rise (ps) | 32.5 | - | 50.6 | - |
| X2->CO transition fall (ps) | 27.0 | - | 43.2 | - |
| X2->CO internal energy (fJ) | 89.7 | - | 71.5 | - |
| X3->CO delay rise (ps) | 121.2 | - | 175.6 | - |
| X3->CO delay fall (ps) | 121.9 | - | 176.2 | - |
| X3->CO transition rise (ps) | 32.3 | - | 50.2 | - |
| X3->CO transition fall (ps) | 26.4 | - | 42.4 | - |
| X3->CO internal energy (fJ) | 71.8 | - | 57.5 | - |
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
