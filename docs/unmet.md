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
