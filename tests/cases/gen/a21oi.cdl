* tests/cases/gen/a21oi: static CMOS AOI21, Y = !(A1.A2 + B1), sized as the kit's sg13g2_a21oi_1
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT a21oi A1 A2 B1 Y VDD VSS
MN1 Y A1 n1 VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN2 n1 A2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN3 Y B1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MP1 p1 A1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MP2 p1 A2 VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MP3 Y B1 p1 VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
.ENDS
