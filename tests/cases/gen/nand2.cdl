* tests/cases/gen/nand2: static CMOS NAND2, Y = !(A.B), sized as the kit's sg13g2_nand2_1 (pmos 1.12u, nmos 0.74u)
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT nand2 A B Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MP2 Y B VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MN1 Y A n1 VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN2 n1 B VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
.ENDS
