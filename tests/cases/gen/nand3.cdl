* tests/cases/gen/nand3: static CMOS NAND3, Y = !(A.B.C), sized as the kit's sg13g2_nand3_1
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT nand3 A B C Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MP2 Y B VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MP3 Y C VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MN1 Y A n1 VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN2 n1 B n2 VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN3 n2 C VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
.ENDS
