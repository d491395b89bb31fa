* tests/cases/gen/ecrl_ao21: ECRL dual-rail AO21 (y = a.b + c): yb pulled down by a-b in series or c, y by (ab or bb) then cb; 8 devices
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT ecrl_ao21 a ab b bb c cb y yb PC VDD VSS
MP1 y yb PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 yb a n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 n1 b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 yb c VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 y ab n2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN5 y bb n2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN6 n2 cb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
