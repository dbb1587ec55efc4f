# nt_mux2_2

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: X = S ? A1 : A0. Kind: core, drive 2.

Nearest kit cell: **sg13g2_mux2_2** (sg13g2_stdcell).

![layout of nt_mux2_2](../img/cells/nt_mux2_2.png)

![delay of nt_mux2_2](img/nt_mux2_2_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 45.97 | 19.96 | 45.97 | 19.96 |
| transistors | 12 | 12 | 12 | 12 |
| leakage (nW) | 0.252 | 0.309 | 1.603 | 1.363 |
| leakage, kit-like (nW) | 0.332 | 0.309 | 1.851 | 1.363 |
| C(A0) (fF) | 12.78 | 2.77 | 12.74 | 2.60 |
| C(A0), kit-like (fF) | 9.91 | 2.77 | 9.25 | 2.60 |
| C(A1) (fF) | 12.81 | 2.88 | 12.77 | 2.70 |
| C(A1), kit-like (fF) | 9.87 | 2.88 | 9.21 | 2.70 |
| C(S) (fF) | 9.78 | 5.04 | 9.48 | 4.63 |
| C(S), kit-like (fF) | 9.10 | 5.04 | 8.68 | 4.63 |
| A0->X delay rise (ps) | 129.9 | 126.5 | 189.3 | 183.0 |
| A0->X delay fall (ps) | 132.8 | 151.2 | 193.0 | 217.5 |
| A0->X transition rise (ps) | 26.0 | 31.3 | 40.7 | 47.6 |
| A0->X transition fall (ps) | 25.0 | 40.4 | 39.3 | 62.4 |
| A0->X internal energy (fJ) | 14.3 | 12.4 | 11.5 | 9.4 |
| A1->X delay rise (ps) | 131.8 | 120.2 | 192.8 | 183.1 |
| A1->X delay fall (ps) | 130.5 | 151.0 | 188.6 | 217.3 |
| A1->X transition rise (ps) | 26.1 | 34.9 | 40.7 | 47.4 |
| A1->X transition fall (ps) | 25.0 | 40.4 | 39.2 | 62.6 |
| A1->X internal energy (fJ) | 14.3 | 12.4 | 11.4 | 9.4 |
| S->X delay rise (ps) | 166.6 | 126.6 | 248.0 | 186.7 |
| S->X delay fall (ps) | 173.8 | 161.0 | 256.9 | 235.5 |
| S->X transition rise (ps) | 26.0 | 30.6 | 40.7 | 47.1 |
| S->X transition fall (ps) | 24.9 | 35.2 | 39.2 | 55.0 |
| S->X internal energy (fJ) | 19.4 | 12.6 | 15.6 | 10.4 |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews). On the kit's own sg13g2_mux2_2 (typ / slow) our method reads 1.27 / 1.29 x its C(A0), 1.22 / 1.24 x its C(A1), 1.14 / 1.17 x its C(S), 0.82 / 0.99 x its leakage; the 'kit-like' rows above apply the kit-like method to this cell, beside the kit's Liberty.
