* nt_c42x2_1 -- 4-2 compressor, X1+X2+X3+X4+CI = S + 2(C + CO), CO independent of CI, drive 1.
* Hand-written reference netlist (not extracted).
* Topology: the 2-XOR-level form of "Analysis and Design of High Speed 4-2 Compressor in CMOS Technology for High
* Speed Multipliers" (section 3, equations (2)-(4)) as compressors/logic.two_xor_level reads them:
* level 1 two 6 T pass XOR/XNOR pairs h = X1^X2, k = X3^X4 (pass levels, restored by their feedback pair;
* that paper's 4 T XORs without feedback (section 3, Fig. 10) fail at the slow corner), level 2 a static XOR2 x = h^k and xn = !x;
* S = !(x ? CI : !CI), C = !(x ? !CI : !(X3.X4)), CO = !((X3+X4) ? !(X1+X2) : !(X1.X2)) by TG muxes (pass
* outputs) restored by the output inverters; NAND2/NOR2 for the Cout terms, inverters for !CI and X3+X4;
* 62 transistors.
.SUBCKT nt_c42x2_1 S C CO X1 X2 X3 X4 CI VDD VSS
* level 1: h = X1 ^ X2 (pMOS pass), hn = !(X1 ^ X2) (nMOS pass), restoring pair
MP11 X2 X1 h VDD sg13_lv_pmos w=1.34u l=0.13u
MP12 h X2 X1 VDD sg13_lv_pmos w=1.34u l=0.13u
MN11 X2 X1 hn VSS sg13_lv_nmos w=0.96u l=0.13u
MN12 hn X2 X1 VSS sg13_lv_nmos w=0.96u l=0.13u
MN13 h hn VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP13 hn h VDD VDD sg13_lv_pmos w=1.34u l=0.13u
* level 1: k = X3 ^ X4 (pMOS pass), kn = !(X3 ^ X4) (nMOS pass), restoring pair
MP21 X4 X3 k VDD sg13_lv_pmos w=1.34u l=0.13u
MP22 k X4 X3 VDD sg13_lv_pmos w=1.34u l=0.13u
MN21 X4 X3 kn VSS sg13_lv_nmos w=0.96u l=0.13u
MN22 kn X4 X3 VSS sg13_lv_nmos w=0.96u l=0.13u
MN23 k kn VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP23 kn k VDD VDD sg13_lv_pmos w=1.34u l=0.13u
* level 2 (x = X1^X2^X3^X4, the node H3 of "Low Power CMOS Pass Logic 4-2 Compressor for High-Speed
* Multiplication", section IV): NOR2 x_n = !(h + k), AOI21 x = !(h.k + x_n)
MN31 x_n h VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MN32 x_n k VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP31 x_s1 h VDD VDD sg13_lv_pmos w=1.34u l=0.13u
MP32 x_n k x_s1 VDD sg13_lv_pmos w=1.34u l=0.13u
MN33 x x_n VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MN34 x k x_s2 VSS sg13_lv_nmos w=0.96u l=0.13u
MN35 x_s2 h VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP33 x x_n x_k VDD sg13_lv_pmos w=1.34u l=0.13u
MP34 x_k k VDD VDD sg13_lv_pmos w=1.34u l=0.13u
MP35 x_k h VDD VDD sg13_lv_pmos w=1.34u l=0.13u
* xn = !x
MN40 xn x VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP40 xn x VDD VDD sg13_lv_pmos w=1.34u l=0.13u
* !CI
MN50 cin CI VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP50 cin CI VDD VDD sg13_lv_pmos w=1.34u l=0.13u
* Cout terms: a34n = !(X3.X4), a12n = !(X1.X2), o12n = !(X1+X2), o34n = !(X3+X4), o34 = X3+X4
MN51 a34n X3 a1 VSS sg13_lv_nmos w=0.96u l=0.13u
MN52 a1 X4 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP51 a34n X3 VDD VDD sg13_lv_pmos w=1.34u l=0.13u
MP52 a34n X4 VDD VDD sg13_lv_pmos w=1.34u l=0.13u
MN53 a12n X1 a2 VSS sg13_lv_nmos w=0.96u l=0.13u
MN54 a2 X2 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP53 a12n X1 VDD VDD sg13_lv_pmos w=1.34u l=0.13u
MP54 a12n X2 VDD VDD sg13_lv_pmos w=1.34u l=0.13u
MN55 o12n X1 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MN56 o12n X2 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP55 o12n X1 o1 VDD sg13_lv_pmos w=1.34u l=0.13u
MP56 o1 X2 VDD VDD sg13_lv_pmos w=1.34u l=0.13u
MN57 o34n X3 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MN58 o34n X4 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP57 o34n X3 o2 VDD sg13_lv_pmos w=1.34u l=0.13u
MP58 o2 X4 VDD VDD sg13_lv_pmos w=1.34u l=0.13u
MN59 o34 o34n VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP59 o34 o34n VDD VDD sg13_lv_pmos w=1.34u l=0.13u
* S mux: ms = !CI when x = 0, CI when x = 1; S = !ms
MN61 cin xn ms VSS sg13_lv_nmos w=0.96u l=0.13u
MP61 cin x ms VDD sg13_lv_pmos w=1.34u l=0.13u
MN62 ms x CI VSS sg13_lv_nmos w=0.96u l=0.13u
MP62 ms xn CI VDD sg13_lv_pmos w=1.34u l=0.13u
MN63 S ms VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP63 S ms VDD VDD sg13_lv_pmos w=1.34u l=0.13u
* C mux: mc = !(X3.X4) when x = 0, !CI when x = 1; C = !mc
MN71 a34n xn mc VSS sg13_lv_nmos w=0.96u l=0.13u
MP71 a34n x mc VDD sg13_lv_pmos w=1.34u l=0.13u
MN72 mc x cin VSS sg13_lv_nmos w=0.96u l=0.13u
MP72 mc xn cin VDD sg13_lv_pmos w=1.34u l=0.13u
MN73 C mc VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP73 C mc VDD VDD sg13_lv_pmos w=1.34u l=0.13u
* CO mux: mo = !(X1.X2) when X3+X4 = 0, !(X1+X2) when X3+X4 = 1; CO = !mo
MN81 a12n o34n mo VSS sg13_lv_nmos w=0.96u l=0.13u
MP81 a12n o34 mo VDD sg13_lv_pmos w=1.34u l=0.13u
MN82 mo o34 o12n VSS sg13_lv_nmos w=0.96u l=0.13u
MP82 mo o34n o12n VDD sg13_lv_pmos w=1.34u l=0.13u
MN83 CO mo VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP83 CO mo VDD VDD sg13_lv_pmos w=1.34u l=0.13u
.ENDS
