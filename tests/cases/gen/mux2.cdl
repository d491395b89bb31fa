* tests/cases/gen/mux2: static CMOS MUX2 (X = S ? A1 : A0; inverter on S, a 2x2 stack pair, an output inverter), 12 devices as the kit's sg13g2_mux2_1
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT mux2 A0 A1 S X VDD VSS
MP0 sb S VDD VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MN0 sb S VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MP1 p1 A0 VDD VDD sg13_lv_pmos W=1.00u L=0.13u ng=1 m=1
MP2 xi sb p1 VDD sg13_lv_pmos W=1.00u L=0.13u ng=1 m=1
MP3 p2 A1 VDD VDD sg13_lv_pmos W=1.00u L=0.13u ng=1 m=1
MP4 xi S p2 VDD sg13_lv_pmos W=1.00u L=0.13u ng=1 m=1
MN1 n1 A0 VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN2 xi S n1 VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN3 n2 A1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN4 xi sb n2 VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MP5 X xi VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MN5 X xi VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
.ENDS
