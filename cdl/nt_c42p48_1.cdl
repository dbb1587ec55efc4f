* nt_c42p48_1 -- 4-2 compressor, X1+X2+X3+X4+CI = S + 2(C + CO), CO independent of CI, drive 1.
* Hand-written reference netlist (not extracted).
* Topology: the 28 T pass-logic form (nt_c42p28_1) made full swing without inverters: four 10 T XOR/XNOR
* pairs (the 6 T pair plus a series nMOS pull-down of the XOR and a series pMOS pull-up of the XNOR) and two
* TG muxes CO = h1 ? X3 : X1, C = h3 ? CI : X4 selected by the pairs' true/complement outputs; 48 transistors.
.SUBCKT nt_c42p48_1 S C CO X1 X2 X3 X4 CI VDD VSS
* pair 1: h1 = X1 ^ X2, h1n = !(X1 ^ X2) (pMOS pass XOR, nMOS pass XNOR, weak keepers, series stacks)
MP11 X2 X1 h1 VDD sg13_lv_pmos w=1.34u l=0.13u
MP12 h1 X2 X1 VDD sg13_lv_pmos w=1.34u l=0.13u
MN11 X2 X1 h1n VSS sg13_lv_nmos w=0.96u l=0.13u
MN12 h1n X2 X1 VSS sg13_lv_nmos w=0.96u l=0.13u
MN13 h1 h1n VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MP13 h1n h1 VDD VDD sg13_lv_pmos w=0.48u l=0.13u
MN14 h1 X2 s1n VSS sg13_lv_nmos w=0.96u l=0.13u
MN15 s1n X1 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP14 h1n X1 s1p VDD sg13_lv_pmos w=1.34u l=0.13u
MP15 s1p X2 VDD VDD sg13_lv_pmos w=1.34u l=0.13u
* pair 2: h2 = X3 ^ X4, h2n (pMOS pass XOR, nMOS pass XNOR, weak keepers, series stacks)
MP21 X4 X3 h2 VDD sg13_lv_pmos w=1.34u l=0.13u
MP22 h2 X4 X3 VDD sg13_lv_pmos w=1.34u l=0.13u
MN21 X4 X3 h2n VSS sg13_lv_nmos w=0.96u l=0.13u
MN22 h2n X4 X3 VSS sg13_lv_nmos w=0.96u l=0.13u
MN23 h2 h2n VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MP23 h2n h2 VDD VDD sg13_lv_pmos w=0.48u l=0.13u
MN24 h2 X4 s2n VSS sg13_lv_nmos w=0.96u l=0.13u
MN25 s2n X3 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP24 h2n X3 s2p VDD sg13_lv_pmos w=1.34u l=0.13u
MP25 s2p X4 VDD VDD sg13_lv_pmos w=1.34u l=0.13u
* pair 3: h3 = h1 ^ h2, h3n (pMOS pass XOR, nMOS pass XNOR, weak keepers, series stacks)
MP31 h2 h1 h3 VDD sg13_lv_pmos w=1.34u l=0.13u
MP32 h3 h2 h1 VDD sg13_lv_pmos w=1.34u l=0.13u
MN31 h2 h1 h3n VSS sg13_lv_nmos w=0.96u l=0.13u
MN32 h3n h2 h1 VSS sg13_lv_nmos w=0.96u l=0.13u
MN33 h3 h3n VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MP33 h3n h3 VDD VDD sg13_lv_pmos w=0.48u l=0.13u
MN34 h3 h2 s3n VSS sg13_lv_nmos w=0.96u l=0.13u
MN35 s3n h1 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP34 h3n h1 s3p VDD sg13_lv_pmos w=1.34u l=0.13u
MP35 s3p h2 VDD VDD sg13_lv_pmos w=1.34u l=0.13u
* pair 4: S = h3 ^ CI, sn = !S (pMOS pass XOR, nMOS pass XNOR, weak keepers, series stacks)
MP41 CI h3 S VDD sg13_lv_pmos w=1.34u l=0.13u
MP42 S CI h3 VDD sg13_lv_pmos w=1.34u l=0.13u
MN41 CI h3 sn VSS sg13_lv_nmos w=0.96u l=0.13u
MN42 sn CI h3 VSS sg13_lv_nmos w=0.96u l=0.13u
MN43 S sn VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MP43 sn S VDD VDD sg13_lv_pmos w=0.48u l=0.13u
MN44 S CI s4n VSS sg13_lv_nmos w=0.96u l=0.13u
MN45 s4n h3 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP44 sn h3 s4p VDD sg13_lv_pmos w=1.34u l=0.13u
MP45 s4p CI VDD VDD sg13_lv_pmos w=1.34u l=0.13u
* CO mux: X1 when h1 = 0 (nMOS g=h1n, pMOS g=h1), X3 when h1 = 1 (nMOS g=h1, pMOS g=h1n)
MN51 X1 h1n CO VSS sg13_lv_nmos w=0.96u l=0.13u
MP51 X1 h1 CO VDD sg13_lv_pmos w=1.34u l=0.13u
MN52 X3 h1 CO VSS sg13_lv_nmos w=0.96u l=0.13u
MP52 X3 h1n CO VDD sg13_lv_pmos w=1.34u l=0.13u
* C mux: X4 when h3 = 0, CI when h3 = 1
MN61 X4 h3n C VSS sg13_lv_nmos w=0.96u l=0.13u
MP61 X4 h3 C VDD sg13_lv_pmos w=1.34u l=0.13u
MN62 CI h3 C VSS sg13_lv_nmos w=0.96u l=0.13u
MP62 CI h3n C VDD sg13_lv_pmos w=1.34u l=0.13u
.ENDS
