* tests/cases/gen/and2: static CMOS AND2 (NAND2 + inverter), X = A.B, sized as the kit's sg13g2_and2_1
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT and2 A B X VDD VSS
MP1 xi A VDD VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MP2 xi B VDD VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MN1 xi A n1 VSS sg13_lv_nmos W=0.64u L=0.13u ng=1 m=1
MN2 n1 B VSS VSS sg13_lv_nmos W=0.64u L=0.13u ng=1 m=1
MP3 X xi VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MN3 X xi VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
.ENDS
