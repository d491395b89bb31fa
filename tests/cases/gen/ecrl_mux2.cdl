* tests/cases/gen/ecrl_mux2: ECRL dual-rail MUX2 (y = s ? a : b): y pulled down by s.ab or sb.bb, yb by s.a or sb.b; 10 devices
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT ecrl_mux2 a ab b bb s sb y yb PC VDD VSS
MP1 y yb PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MP2 yb y PC VDD sg13_lv_pmos W=0.60u L=0.13u ng=1 m=1
MN1 y s n1 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN2 n1 ab VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN3 y sb n2 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN4 n2 bb VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN5 yb s n3 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN6 n3 a VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN7 yb sb n4 VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MN8 n4 b VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
.ENDS
