# nt_nor2_1

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: Y = ~(A | B). Kind: core, drive 1.

Nearest kit cell: **sg13g2_nor2_1** (sg13g2_stdcell).

![layout of nt_nor2_1](../img/cells/nt_nor2_1.png)

![delay of nt_nor2_1](img/nt_nor2_1_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 9.68 | 7.26 | 9.68 | 7.26 |
| transistors | 4 | 4 | 4 | 4 |
| leakage (nW) | 0.062 | 0.083 | 0.467 | 0.409 |
| leakage, kit-like (nW) | 0.087 | 0.083 | 0.471 | 0.409 |
| C(A) (fF) | 4.90 | 3.04 | 4.69 | 2.84 |
| C(A), kit-like (fF) | 3.96 | 3.04 | 3.66 | 2.84 |
| C(B) (fF) | 4.77 | 2.92 | 4.55 | 2.76 |
| C(B), kit-like (fF) | 4.09 | 2.92 | 3.77 | 2.76 |
| A->Y delay rise (ps) | 78.3 | 85.0 | 108.0 | 122.8 |
| A->Y delay fall (ps) | 58.8 | 57.9 | 76.3 | 79.4 |
| A->Y transition rise (ps) | 61.7 | 65.5 | 90.1 | 96.2 |
| A->Y transition fall (ps) | 32.4 | 38.1 | 43.4 | 52.5 |
| A->Y internal energy (fJ) | 2.8 | 3.0 | 2.4 | 2.5 |
| B->Y delay rise (ps) | 83.4 | 78.8 | 118.4 | 112.7 |
| B->Y delay fall (ps) | 63.7 | 51.4 | 82.9 | 71.3 |
| B->Y transition rise (ps) | 59.7 | 70.6 | 90.0 | 100.9 |
| B->Y transition fall (ps) | 35.4 | 34.7 | 49.6 | 48.1 |
| B->Y internal energy (fJ) | 4.1 | 1.9 | 3.4 | 1.6 |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews). On the kit's own sg13g2_nor2_1 (typ / slow) our method reads 1.18 / 1.20 x its C(A), 1.28 / 1.29 x its C(B), 0.65 / 0.98 x its leakage; the 'kit-like' rows above apply the kit-like method to this cell, beside the kit's Liberty.
