* tests/cases/gen/ecrl_xor2n: ECRL dual-rail XOR2 in its plain 10-device form (y = a^b; not the balanced library form of cells/ecrl_xor2): y pulled down when a.b or ab.bb, yb when a.bb or ab.b; 10 devices
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT ecrl_xor2n a ab b bb y yb PC VDD VSS
MP1 y yb PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 y a n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 n1 b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 y ab n2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 n2 bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN5 yb a n3 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN6 n3 bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN7 yb ab n4 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN8 n4 b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
