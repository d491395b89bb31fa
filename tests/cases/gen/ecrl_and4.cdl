* tests/cases/gen/ecrl_and4: ECRL dual-rail AND4 (y = a.b.c.d): yb pulled down by four in series, y by four in parallel; 10 devices
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT ecrl_and4 a ab b bb c cb d db y yb PC VDD VSS
MP1 y yb PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 yb a n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 n1 b n2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 n2 c n3 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 n3 d VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN5 y ab VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN6 y bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN7 y cb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN8 y db VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
