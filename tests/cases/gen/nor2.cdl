* tests/cases/gen/nor2: static CMOS NOR2, Y = !(A+B), sized as the kit's sg13g2_nor2_1
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT nor2 A B Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN2 Y B VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MP1 Y A p1 VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MP2 p1 B VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
.ENDS
