# nt_mux2_1

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: X = S ? A1 : A0. Kind: core, drive 1.

Nearest kit cell: **sg13g2_mux2_1** (sg13g2_stdcell).

![layout of nt_mux2_1](../img/cells/nt_mux2_1.png)

![delay of nt_mux2_1](img/nt_mux2_1_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 38.71 | 18.14 | 38.71 | 18.14 |
| transistors | 10 | 12 | 10 | 12 |
| leakage (nW) | 0.162 | 0.246 | 1.153 | 1.057 |
| leakage, kit-like (nW) | 0.242 | 0.246 | 1.400 | 1.057 |
| C(A0) (fF) | 12.54 | 2.78 | 12.50 | 2.59 |
| C(A0), kit-like (fF) | 9.76 | 2.78 | 9.12 | 2.59 |
| C(A1) (fF) | 12.32 | 2.88 | 12.28 | 2.70 |
| C(A1), kit-like (fF) | 9.52 | 2.88 | 8.89 | 2.70 |
| C(S) (fF) | 8.57 | 5.05 | 8.28 | 4.64 |
| C(S), kit-like (fF) | 7.89 | 5.05 | 7.47 | 4.64 |
| A0->X delay rise (ps) | 120.4 | 117.7 | 173.9 | 171.2 |
| A0->X delay fall (ps) | 120.7 | 135.5 | 175.8 | 197.2 |
| A0->X transition rise (ps) | 33.8 | 37.2 | 52.7 | 56.9 |
| A0->X transition fall (ps) | 28.6 | 42.0 | 46.4 | 66.0 |
| A0->X internal energy (fJ) | 7.7 | 8.6 | 6.3 | 6.5 |
| A1->X delay rise (ps) | 122.2 | 113.2 | 177.3 | 171.4 |
| A1->X delay fall (ps) | 118.5 | 135.4 | 171.6 | 197.2 |
| A1->X transition rise (ps) | 33.8 | 41.5 | 52.7 | 56.6 |
| A1->X transition fall (ps) | 28.5 | 42.1 | 46.4 | 66.2 |
| A1->X internal energy (fJ) | 7.7 | 8.6 | 6.3 | 6.5 |
| S->X delay rise (ps) | 157.7 | 118.9 | 233.6 | 175.7 |
| S->X delay fall (ps) | 162.6 | 144.0 | 241.1 | 211.9 |
| S->X transition rise (ps) | 33.7 | 36.6 | 52.7 | 56.4 |
| S->X transition fall (ps) | 28.5 | 35.5 | 46.4 | 56.4 |
| S->X internal energy (fJ) | 13.0 | 8.9 | 10.6 | 7.5 |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews). On the kit's own sg13g2_mux2_1 (typ / slow) our method reads 1.27 / 1.29 x its C(A0), 1.22 / 1.24 x its C(A1), 1.14 / 1.17 x its C(S), 0.79 / 0.98 x its leakage; the 'kit-like' rows above apply the kit-like method to this cell, beside the kit's Liberty.
