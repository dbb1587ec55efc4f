# nt_ha_1

Made by `python3 flow/datasheets.py` at commit aebbc2c4a6 + uncommitted changes, 2026-12-17 11:02 UTC.

Function: S = A ^ B, CO = A & B. Kind: core, drive 1.

The kit has no single cell for this function; a netlist would use sg13g2_xor2_1 + sg13g2_and2_1 (area and transistors summed below; no timing comparison).

![layout of nt_ha_1](../img/cells/nt_ha_1.png)

![delay of nt_ha_1](img/nt_ha_1_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 26.61 | 23.59 | 26.61 | 23.59 |
| transistors | 14 | 16 | 14 | 16 |
| leakage (nW) | 0.354 | - | 1.976 | - |
| C(A) (fF) | 9.88 | - | 9.43 | - |
| C(B) (fF) | 8.90 | - | 8.54 | - |
| A->S delay rise (ps) | 175.6 | - | 258.2 | - |
| A->S delay fall (ps) | 172.0 | - | 260.4 | - |
| A->S transition rise (ps) | 36.6 | - | 56.8 | - |
| A->S transition fall (ps) | 35.4 | - | 56.0 | - |
| A->S internal energy (fJ) | 12.8 | - | 10.3 | - |
| B->S delay rise (ps) | 176.5 | - | 259.7 | - |
| B->S delay fall (ps) | 167.7 | - | 251.6 | - |
| B->S transition rise (ps) | 37.0 | - | 57.1 | - |
| B->S transition fall (ps) | 35.4 | - | 56.0 | - |
| B->S internal energy (fJ) | 12.4 | - | 9.9 | - |
| A->CO delay rise (ps) | 131.2 | - | 195.7 | - |
| A->CO delay fall (ps) | 114.7 | - | 162.1 | - |
| A->CO transition rise (ps) | 40.4 | - | 63.1 | - |
| A->CO transition fall (ps) | 29.4 | - | 46.6 | - |
| A->CO internal energy (fJ) | 12.6 | - | 10.1 | - |
| B->CO delay rise (ps) | 127.2 | - | 186.9 | - |
| B->CO delay fall (ps) | 109.5 | - | 154.5 | - |
| B->CO transition rise (ps) | 40.5 | - | 63.1 | - |
| B->CO transition fall (ps) | 28.4 | - | 45.1 | - |
| B->CO internal energy (fJ) | 12.7 | - | 10.2 | - |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews).
