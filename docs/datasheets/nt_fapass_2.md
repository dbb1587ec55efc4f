# nt_fapass_2

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: S = A ^ B ^ CI, CO = A & B | CI & (A | B). Kind: core, drive 2.

The kit has no single cell for this function; a netlist would use sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_mux2_2 (area and transistors summed below; no timing comparison).

![layout of nt_fapass_2](../img/cells/nt_fapass_2.png)

![delay of nt_fapass_2](img/nt_fapass_2_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 94.35 | 48.99 | 94.35 | 48.99 |
| transistors | 28 | 32 | 28 | 32 |
| leakage (nW) | 0.599 | - | 4.232 | - |
| C(A) (fF) | 33.70 | - | 33.36 | - |
| C(B) (fF) | 17.02 | - | 16.85 | - |
| C(CI) (fF) | 33.27 | - | 32.88 | - |
| A->S delay rise (ps) | 305.4 | - | 473.8 | - |
| A->S delay fall (ps) | 291.8 | - | 453.8 | - |
| A->S transition rise (ps) | 36.0 | - | 56.1 | - |
| A->S transition fall (ps) | 39.9 | - | 64.3 | - |
| A->S internal energy (fJ) | 28.7 | - | 22.8 | - |
| B->S delay rise (ps) | 275.5 | - | 425.5 | - |
| B->S delay fall (ps) | 260.4 | - | 405.5 | - |
| B->S transition rise (ps) | 36.0 | - | 56.1 | - |
| B->S transition fall (ps) | 39.9 | - | 64.4 | - |
| B->S internal energy (fJ) | 18.5 | - | 15.0 | - |
| CI->S delay rise (ps) | 142.4 | - | 213.0 | - |
| CI->S delay fall (ps) | 169.0 | - | 252.6 | - |
| CI->S transition rise (ps) | 34.1 | - | 53.5 | - |
| CI->S transition fall (ps) | 40.3 | - | 63.6 | - |
| CI->S internal energy (fJ) | 17.3 | - | 14.1 | - |
| A->CO delay rise (ps) | 297.0 | - | 460.3 | - |
| A->CO delay fall (ps) | 270.3 | - | 416.2 | - |
| A->CO transition rise (ps) | 43.1 | - | 59.3 | - |
| A->CO transition fall (ps) | 23.2 | - | 36.6 | - |
| A->CO internal energy (fJ) | 20.9 | - | 16.9 | - |
| B->CO delay rise (ps) | 267.0 | - | 411.9 | - |
| B->CO delay fall (ps) | 244.4 | - | 367.3 | - |
| B->CO transition rise (ps) | 24.5 | - | 38.1 | - |
| B->CO transition fall (ps) | 23.4 | - | 36.8 | - |
| B->CO internal energy (fJ) | 17.4 | - | 13.9 | - |
| CI->CO delay rise (ps) | 132.1 | - | 193.5 | - |
| CI->CO delay fall (ps) | 134.3 | - | 196.1 | - |
| CI->CO transition rise (ps) | 24.5 | - | 37.8 | - |
| CI->CO transition fall (ps) | 23.3 | - | 36.7 | - |
| CI->CO internal energy (fJ) | 12.2 | - | 9.9 | - |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews).
