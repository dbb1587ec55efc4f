# nt_nand2_1

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: Y = ~(A & B). Kind: core, drive 1.

Nearest kit cell: **sg13g2_nand2_1** (sg13g2_stdcell).

![layout of nt_nand2_1](../img/cells/nt_nand2_1.png)

![delay of nt_nand2_1](img/nt_nand2_1_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 9.68 | 7.26 | 9.68 | 7.26 |
| transistors | 4 | 4 | 4 | 4 |
| leakage (nW) | 0.063 | 0.081 | 0.338 | 0.316 |
| leakage, kit-like (nW) | 0.088 | 0.081 | 0.343 | 0.316 |
| C(A) (fF) | 5.14 | 2.89 | 4.93 | 2.72 |
| C(A), kit-like (fF) | 4.17 | 2.89 | 3.85 | 2.72 |
| C(B) (fF) | 4.92 | 2.98 | 4.70 | 2.79 |
| C(B), kit-like (fF) | 4.22 | 2.98 | 3.88 | 2.79 |
| A->Y delay rise (ps) | 64.0 | 53.7 | 82.9 | 74.2 |
| A->Y delay fall (ps) | 65.4 | 67.5 | 87.9 | 96.8 |
| A->Y transition rise (ps) | 41.9 | 42.7 | 56.0 | 56.9 |
| A->Y transition fall (ps) | 42.1 | 51.4 | 60.7 | 76.0 |
| A->Y internal energy (fJ) | 3.1 | 2.0 | 2.6 | 1.6 |
| B->Y delay rise (ps) | 69.1 | 60.6 | 90.0 | 82.3 |
| B->Y delay fall (ps) | 69.2 | 72.8 | 96.1 | 105.9 |
| B->Y transition rise (ps) | 45.2 | 45.5 | 62.3 | 60.8 |
| B->Y transition fall (ps) | 39.1 | 46.9 | 59.5 | 71.4 |
| B->Y internal energy (fJ) | 4.2 | 2.9 | 3.4 | 2.4 |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews). On the kit's own sg13g2_nand2_1 (typ / slow) our method reads 1.30 / 1.30 x its C(A), 1.23 / 1.24 x its C(B), 0.72 / 0.98 x its leakage; the 'kit-like' rows above apply the kit-like method to this cell, beside the kit's Liberty.
