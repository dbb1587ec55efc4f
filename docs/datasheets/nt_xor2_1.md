# nt_xor2_1

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: X = A ^ B. Kind: core, drive 1.

Nearest kit cell: **sg13g2_xor2_1** (sg13g2_stdcell).

![layout of nt_xor2_1](../img/cells/nt_xor2_1.png)

![delay of nt_xor2_1](img/nt_xor2_1_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 19.35 | 14.52 | 19.35 | 14.52 |
| transistors | 10 | 10 | 10 | 10 |
| leakage (nW) | 0.167 | 0.185 | 1.043 | 0.862 |
| leakage, kit-like (nW) | 0.211 | 0.185 | 1.051 | 0.862 |
| C(A) (fF) | 9.04 | 5.75 | 8.63 | 5.31 |
| C(A), kit-like (fF) | 8.56 | 5.75 | 8.00 | 5.32 |
| C(B) (fF) | 8.28 | 5.14 | 7.96 | 4.84 |
| C(B), kit-like (fF) | 7.83 | 5.14 | 7.38 | 4.84 |
| A->X delay rise (ps) | 120.8 | 105.4 | 173.7 | 151.9 |
| A->X delay fall (ps) | 129.4 | 85.2 | 192.1 | 123.6 |
| A->X transition rise (ps) | 70.5 | 73.1 | 107.6 | 108.3 |
| A->X transition fall (ps) | 61.8 | 55.6 | 100.0 | 84.9 |
| A->X internal energy (fJ) | 8.3 | 7.6 | 6.7 | 6.1 |
| B->X delay rise (ps) | 119.5 | 95.6 | 172.7 | 139.2 |
| B->X delay fall (ps) | 123.7 | 80.9 | 180.8 | 115.5 |
| B->X transition rise (ps) | 70.2 | 66.2 | 107.6 | 98.7 |
| B->X transition fall (ps) | 62.4 | 59.9 | 99.9 | 88.6 |
| B->X internal energy (fJ) | 7.6 | 7.2 | 6.2 | 5.8 |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews). On the kit's own sg13g2_xor2_1 (typ / slow) our method reads 1.01 / 1.02 x its C(A), 1.01 / 1.02 x its C(B), 0.75 / 0.98 x its leakage; the 'kit-like' rows above apply the kit-like method to this cell, beside the kit's Liberty.
