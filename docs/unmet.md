# Figures not yet met

The ONE list of what the library does not meet yet. `make test` prints it after the test suite, and
`make release` refuses while it holds a row. Nothing else is skipped: every other check passes or
fails. A row leaves this list only when the check it names passes; tests/test_unmet.py re-measures
the rows it can (the Liberty sizes) so that a stale number is caught.

| figure | goal | measured | where measured | why |
|---|---|---|---|---|
| nt_c42p28_1 (the 28 T pass-logic compressor as published): output swing | every output >= 0.8 VDD for a 1 and <= 0.2 VDD for a 0, at typ and slow | C 0.773 V for a 1 at typ (0.64 VDD, vector 00101); S 0.558 V for a 0 at slow (0.52 VDD, vector 00110) | docs/compressors.md (`make compressors`, extracted netlist) | its 2 T pass muxes pass VDD - Vtn / abs(Vtp) levels and the published form has no restoring stage; kept out of the library as the measured reference |
| nt_c42p28r_1 (p28 + restoring inverters): slow corner | every library check green at slow | S 0.564 V for a 0 at slow (0.52 VDD, vector 00110); internal nsn 0.59 / 0.15 V | docs/compressors.md (`make compressors`) | its chained 6 T pass pairs degrade the level before the restoring inverter; not in the library |
| nt_c42p48_1 (the 28 T form made full swing, 48 T): Liberty | a Liberty view whose delay and transition grow with the load (tests/test_liberty_table.py) | X3->CO fall transition at 1.5 ns input slew 1.492 -> 1.461 ns from 0.5 to 80 fF; 54 non-increasing steps over the CO arcs, up to 2-4 % | characterization/monotone.py on its extracted netlist (typ, slow) | C and CO are TG muxes straight from the inputs, as the no-inverter form asks; green in DRC, LVS, template, pex and sim, but no Liberty, so not offered to the placer |
| nt_c42x2_1 (the review's 2-XOR-level form): its non-full-swing gates | the published 4 T XOR/XNOR and 2 T muxes, passing every library check at slow | fail the slow corner even as a schematic (session 4 study; no committed report) | not measured in a committed report | the library cell restores those gates (pass pairs with feedback, static second level, restored muxes): 62 T instead of the published form |
| Liberty file size | each corner file <= 1 MB (the project's size check for committed views) | typ 3.21 MB, slow 3.20 MB, fast 3.21 MB | views/lib/*.lib (tests/test_unmet.py re-measures) | each 4-2 compressor has 144 conditional `when` arcs per corner; merging states whose tables agree is issue 12 |
| Liberty internal power on the routed multiplier | OpenSTA report_power fed the ngspice run's own toggles within 20 % of ngspice (tech/signoff.py BLOCK_POWER_TOL; routed mul8 with cfa, typ, 0.2 toggles per input per 10 ns) | +30.1 %: 0.2799 vs 0.2151 mW (20 periods, seed 12; +33.5 % over 40 periods); internal 0.195 mW against the 0.130 mW ngspice leaves after the switching (x1.50) | verification/libcheck/block_power.py (tests/test_block_figures.py) | the Liberty writer counted a multi-output cell's internal energy once per toggling output, so OpenSTA adds it for each (issue 12); the re-characterized Liberty splits it among them (its typ file as written at 03:47 on 2026-12-17, before its commit, reads 0.967 x on the same toggles): the row leaves with that commit, when the test passes |
| docs/multiplier.md power typ (mW) | within 35 % of ngspice of the routed multiplier at the doc's activity (tech/signoff.py DOC_POWER_TOL) | 1.416 mW = 6.58 x ngspice's 0.2151 mW (20 periods, seed 12; 5.39 x the 0.2628 mW of 40 periods) | verification/libcheck/block_power.py (tests/test_block_figures.py) | the figure is OpenSTA's report_power with the input activity propagated: the probabilistic propagation adds transition densities through the XOR-rich compressors, where the real signals of the same activity do not (OpenSTA with the VCD of the same vectors: 0.89 x zero delay, 1.10 x the models' delays, 1.30 x the SPICE toggles before the Liberty fix); the doc's power wants OpenSTA read_vcd of a fixed-seed sequence (block_power.py) |
