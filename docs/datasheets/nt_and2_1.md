# nt_and2_1

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: X = A & B. Kind: core, drive 1.

Nearest kit cell: **sg13g2_and2_1** (sg13g2_stdcell).

![layout of nt_and2_1](../img/cells/nt_and2_1.png)

![delay of nt_and2_1](img/nt_and2_1_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 12.10 | 9.07 | 12.10 | 9.07 |
| transistors | 6 | 6 | 6 | 6 |
| leakage (nW) | 0.128 | 0.138 | 0.699 | 0.635 |
| leakage, kit-like (nW) | 0.147 | 0.138 | 0.703 | 0.635 |
| C(A) (fF) | 4.49 | 2.54 | 4.30 | 2.38 |
| C(A), kit-like (fF) | 3.70 | 2.54 | 3.44 | 2.38 |
| C(B) (fF) | 4.47 | 2.54 | 4.27 | 2.37 |
| C(B), kit-like (fF) | 3.88 | 2.54 | 3.59 | 2.37 |
| A->X delay rise (ps) | 107.1 | 104.1 | 154.6 | 151.1 |
| A->X delay fall (ps) | 91.9 | 93.0 | 128.3 | 131.4 |
| A->X transition rise (ps) | 36.9 | 36.0 | 57.2 | 54.6 |
| A->X transition fall (ps) | 27.9 | 28.2 | 44.8 | 43.9 |
| A->X internal energy (fJ) | 7.5 | 5.9 | 6.1 | 4.8 |
| B->X delay rise (ps) | 111.5 | 107.6 | 163.9 | 158.4 |
| B->X delay fall (ps) | 97.1 | 100.0 | 135.5 | 140.3 |
| B->X transition rise (ps) | 36.7 | 35.4 | 57.2 | 54.1 |
| B->X transition fall (ps) | 28.3 | 28.4 | 45.5 | 44.4 |
| B->X internal energy (fJ) | 8.4 | 6.7 | 6.8 | 5.4 |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews). On the kit's own sg13g2_and2_1 (typ / slow) our method reads 1.18 / 1.19 x its C(A), 1.15 / 1.17 x its C(B), 0.84 / 0.99 x its leakage; the 'kit-like' rows above apply the kit-like method to this cell, beside the kit's Liberty.
