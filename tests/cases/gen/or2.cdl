* tests/cases/gen/or2: static CMOS OR2 (NOR2 + inverter), X = A+B, sized as the kit's sg13g2_or2_1
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT or2 A B X VDD VSS
MN1 xi A VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MN2 xi B VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MP1 xi A p1 VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MP2 p1 B VDD VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MP3 X xi VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MN3 X xi VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
.ENDS
