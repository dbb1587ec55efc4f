# nt_fapass_1

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: S = A ^ B ^ CI, CO = A & B | CI & (A | B). Kind: core, drive 1.

The kit has no single cell for this function; a netlist would use sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_mux2_1 (area and transistors summed below; no timing comparison).

![layout of nt_fapass_1](../img/cells/nt_fapass_1.png)

![delay of nt_fapass_1](img/nt_fapass_1_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 87.09 | 47.17 | 87.09 | 47.17 |
| transistors | 24 | 32 | 24 | 32 |
| leakage (nW) | 0.458 | - | 3.478 | - |
| C(A) (fF) | 30.26 | - | 29.93 | - |
| C(B) (fF) | 17.13 | - | 16.95 | - |
| C(CI) (fF) | 28.15 | - | 27.92 | - |
| A->S delay rise (ps) | 292.3 | - | 453.3 | - |
| A->S delay fall (ps) | 266.0 | - | 410.4 | - |
| A->S transition rise (ps) | 39.8 | - | 61.9 | - |
| A->S transition fall (ps) | 39.2 | - | 62.4 | - |
| A->S internal energy (fJ) | 23.2 | - | 18.3 | - |
| B->S delay rise (ps) | 267.1 | - | 412.3 | - |
| B->S delay fall (ps) | 240.8 | - | 360.2 | - |
| B->S transition rise (ps) | 39.8 | - | 61.9 | - |
| B->S transition fall (ps) | 39.2 | - | 59.7 | - |
| B->S internal energy (fJ) | 14.4 | - | 11.6 | - |
| CI->S delay rise (ps) | 134.7 | - | 200.4 | - |
| CI->S delay fall (ps) | 154.7 | - | 231.1 | - |
| CI->S transition rise (ps) | 38.5 | - | 60.1 | - |
| CI->S transition fall (ps) | 39.0 | - | 62.1 | - |
| CI->S internal energy (fJ) | 13.1 | - | 10.7 | - |
| A->CO delay rise (ps) | 285.9 | - | 443.8 | - |
| A->CO delay fall (ps) | 256.1 | - | 395.1 | - |
| A->CO transition rise (ps) | 40.2 | - | 73.4 | - |
| A->CO transition fall (ps) | 25.4 | - | 40.8 | - |
| A->CO internal energy (fJ) | 16.2 | - | 13.1 | - |
| B->CO delay rise (ps) | 260.6 | - | 402.7 | - |
| B->CO delay fall (ps) | 236.4 | - | 355.6 | - |
| B->CO transition rise (ps) | 31.1 | - | 48.5 | - |
| B->CO transition fall (ps) | 25.4 | - | 40.8 | - |
| B->CO internal energy (fJ) | 13.1 | - | 10.6 | - |
| CI->CO delay rise (ps) | 128.6 | - | 187.8 | - |
| CI->CO delay fall (ps) | 127.9 | - | 187.0 | - |
| CI->CO transition rise (ps) | 31.0 | - | 48.2 | - |
| CI->CO transition fall (ps) | 25.4 | - | 40.8 | - |
| CI->CO internal energy (fJ) | 9.3 | - | 7.6 | - |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews).
