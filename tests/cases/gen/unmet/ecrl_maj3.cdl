* tests/cases/gen/unmet/ecrl_maj3 (not run by make gen: tests/cases/gen/expect.txt says why): ECRL dual-rail majority (y = a.b + c.(a+b)): 12 devices
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT ecrl_maj3 a ab b bb c cb y yb PC VDD VSS
MP1 y yb PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 yb a n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 n1 b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 yb c n2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 n2 a VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN5 n2 b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN6 y ab n3 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN7 n3 bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN8 y cb n4 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN9 n4 ab VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN10 n4 bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
