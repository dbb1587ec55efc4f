# nt_fa_1

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: S = A ^ B ^ CI, CO = A & B | CI & (A | B). Kind: core, drive 1.

The kit has no single cell for this function; a netlist would use sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_mux2_1 (area and transistors summed below; no timing comparison).

![layout of nt_fa_1](../img/cells/nt_fa_1.png)

![delay of nt_fa_1](img/nt_fa_1_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 41.13 | 47.17 | 41.13 | 47.17 |
| transistors | 28 | 32 | 28 | 32 |
| leakage (nW) | 0.463 | - | 2.436 | - |
| C(A) (fF) | 19.60 | - | 18.70 | - |
| C(B) (fF) | 19.60 | - | 18.84 | - |
| C(CI) (fF) | 13.61 | - | 13.08 | - |
| A->S delay rise (ps) | 259.4 | - | 392.2 | - |
| A->S delay fall (ps) | 230.5 | - | 349.1 | - |
| A->S transition rise (ps) | 40.5 | - | 63.5 | - |
| A->S transition fall (ps) | 44.4 | - | 70.1 | - |
| A->S internal energy (fJ) | 14.0 | - | 11.1 | - |
| B->S delay rise (ps) | 258.0 | - | 392.6 | - |
| B->S delay fall (ps) | 238.5 | - | 361.7 | - |
| B->S transition rise (ps) | 40.7 | - | 63.9 | - |
| B->S transition fall (ps) | 44.4 | - | 70.1 | - |
| B->S internal energy (fJ) | 13.6 | - | 10.9 | - |
| CI->S delay rise (ps) | 245.5 | - | 369.0 | - |
| CI->S delay fall (ps) | 228.4 | - | 344.6 | - |
| CI->S transition rise (ps) | 40.1 | - | 64.3 | - |
| CI->S transition fall (ps) | 44.5 | - | 70.2 | - |
| CI->S internal energy (fJ) | 13.5 | - | 10.8 | - |
| A->CO delay rise (ps) | 143.0 | - | 214.1 | - |
| A->CO delay fall (ps) | 178.4 | - | 266.6 | - |
| A->CO transition rise (ps) | 39.9 | - | 62.1 | - |
| A->CO transition fall (ps) | 42.9 | - | 67.6 | - |
| A->CO internal energy (fJ) | 13.8 | - | 11.0 | - |
| B->CO delay rise (ps) | 146.2 | - | 217.6 | - |
| B->CO delay fall (ps) | 181.7 | - | 270.2 | - |
| B->CO transition rise (ps) | 40.4 | - | 62.8 | - |
| B->CO transition fall (ps) | 44.3 | - | 70.1 | - |
| B->CO internal energy (fJ) | 14.2 | - | 11.3 | - |
| CI->CO delay rise (ps) | 135.3 | - | 199.2 | - |
| CI->CO delay fall (ps) | 167.6 | - | 247.5 | - |
| CI->CO transition rise (ps) | 41.3 | - | 64.2 | - |
| CI->CO transition fall (ps) | 45.1 | - | 71.4 | - |
| CI->CO internal energy (fJ) | 14.1 | - | 11.2 | - |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews).
