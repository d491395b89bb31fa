* tests/cases/gen/ecrl_and3: ECRL dual-rail AND3/NAND3 (y = a.b.c, yb its complement): cross-coupled pmos loads from PC, yb pulled down by a-b-c in series, y by ab, bb, cb in parallel; 8 devices
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT ecrl_and3 a ab b bb c cb y yb PC VDD VSS
MP1 y yb PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 yb a n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 n1 b n2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 n2 c VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 y ab VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN5 y bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN6 y cb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
