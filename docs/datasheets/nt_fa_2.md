# nt_fa_2

Made by `python3 flow/datasheets.py` at commit 6f1e51e0c4, 2026-12-17 08:22 UTC.

Function: S = A ^ B ^ CI, CO = A & B | CI & (A | B). Kind: core, drive 2.

The kit has no single cell for this function; a netlist would use sg13g2_xor2_1 + sg13g2_xor2_1 + sg13g2_mux2_2 (area and transistors summed below; no timing comparison).

![layout of nt_fa_2](../img/cells/nt_fa_2.png)

![delay of nt_fa_2](img/nt_fa_2_delay.png)

Timing and energy of the default (unconditional, worst-state) arc of each pin pair at input slew 0.08 ns and output load 5 fF, from `views/lib/nibbletree_*.lib` and the kit's `sg13g2_stdcell_*.lib` (bilinear table interpolation). Delays and transitions in ps, energy in fJ per output transition (mean of rise and fall), capacitance in fF, leakage in nW.

Corners: typ = kit models cornerMOSlv.lib mos_tt, 1.20 V, 25 C; slow = kit models cornerMOSlv.lib mos_ss, 1.08 V, 125 C. Ours: a linear input ramp whose 20-80 % time is the slew; delays input 50 % to output 50 %, transitions 20-80 %; delay and transition of a pair = the worst over its sensitizing states (the default arc); internal energy = the mean over its states and both edges of the default internal_power group: the cell's VDD energy per input edge, leakage and the load charge of a rising output taken off, its part shared equally among the outputs that toggle with the edge (each output's own load increment to itself); leakage = the mean over every input state; C(pin) = the mean of rise and fall, each the mean over the states and grid slews at the smallest load (see Conventions).

| quantity | ours typ | kit typ | ours slow | kit slow |
|---|---|---|---|---|
| area (um^2) | 87.09 | 48.99 | 87.09 | 48.99 |
| transistors | 32 | 32 | 32 | 32 |
| leakage (nW) | 0.614 | - | 3.191 | - |
| C(A) (fF) | 21.99 | - | 21.09 | - |
| C(B) (fF) | 22.20 | - | 21.43 | - |
| C(CI) (fF) | 15.15 | - | 14.63 | - |
| A->S delay rise (ps) | 330.7 | - | 505.8 | - |
| A->S delay fall (ps) | 291.1 | - | 446.9 | - |
| A->S transition rise (ps) | 40.5 | - | 64.2 | - |
| A->S transition fall (ps) | 51.5 | - | 81.3 | - |
| A->S internal energy (fJ) | 20.7 | - | 16.5 | - |
| B->S delay rise (ps) | 324.8 | - | 496.8 | - |
| B->S delay fall (ps) | 299.0 | - | 458.0 | - |
| B->S transition rise (ps) | 40.6 | - | 64.5 | - |
| B->S transition fall (ps) | 51.5 | - | 81.2 | - |
| B->S internal energy (fJ) | 20.3 | - | 16.2 | - |
| CI->S delay rise (ps) | 314.4 | - | 478.1 | - |
| CI->S delay fall (ps) | 288.8 | - | 441.6 | - |
| CI->S transition rise (ps) | 41.0 | - | 65.0 | - |
| CI->S transition fall (ps) | 51.5 | - | 81.2 | - |
| CI->S internal energy (fJ) | 20.1 | - | 16.1 | - |
| A->CO delay rise (ps) | 160.0 | - | 242.6 | - |
| A->CO delay fall (ps) | 206.0 | - | 311.1 | - |
| A->CO transition rise (ps) | 37.1 | - | 58.5 | - |
| A->CO transition fall (ps) | 44.8 | - | 70.8 | - |
| A->CO internal energy (fJ) | 20.4 | - | 16.3 | - |
| B->CO delay rise (ps) | 159.7 | - | 241.4 | - |
| B->CO delay fall (ps) | 206.8 | - | 310.5 | - |
| B->CO transition rise (ps) | 38.3 | - | 60.6 | - |
| B->CO transition fall (ps) | 46.3 | - | 73.6 | - |
| B->CO internal energy (fJ) | 20.7 | - | 16.5 | - |
| CI->CO delay rise (ps) | 149.5 | - | 224.4 | - |
| CI->CO delay fall (ps) | 193.0 | - | 288.6 | - |
| CI->CO transition rise (ps) | 40.2 | - | 63.8 | - |
| CI->CO transition fall (ps) | 47.6 | - | 75.9 | - |
| CI->CO internal energy (fJ) | 20.8 | - | 16.5 | - |

**Conventions** ([docs/conventions.md](../conventions.md)). Input capacitance, ours: the charge into the pin over the full input edge / VDD (the switching output's Miller charge included), at the smallest table load, mean over every sensitizing state and slew. The kit's numbers are reproduced (0.90-1.06 x typ, 0.87-1.02 x slow on its own cells) by the charge between the input's 20 % and 50 % crossings / 0.3 VDD at 1 fF, which leaves out the Miller charge that flows after the input's 50 % point. Leakage, ours: the VDD supply's power alone (the gate leakage drawn through input pins at 1, supplied by the driver, is not counted); the kit's is reproduced (0.95 x typ, 0.99 x slow) by the power of every source, inputs included. Delays: the kit's input edge at a table slew is a predriver's (long tails), ours a linear ramp; on the kit's own sg13g2_inv_1 and sg13g2_nand2_1 that shape reproduces its tables within 2 %, our ramp misses them by up to 23 % (at slower slews).
