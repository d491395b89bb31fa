* tests/cases/gen/ecrl_or2: ECRL dual-rail OR2/NOR2 (y = a+b): y pulled down by ab-bb in series, yb by a, b in parallel; 6 devices
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT ecrl_or2 a ab b bb y yb PC VDD VSS
MP1 y yb PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 y ab n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 n1 bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 yb a VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 yb b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
