* tests/cases/gen/xor2: static CMOS XOR2 (NOR2 xi = !(A+B), then X = !(xi + A.B)), 10 devices as the kit's sg13g2_xor2_1
* A generator test cell (specification §6): routed from this CDL and a generator input holding only its
* pin order (and power-clock phase); laid out, DRC- and LVS-checked by the kit's decks (make gen).
.SUBCKT xor2 A B X VDD VSS
MP1 p1 A VDD VDD sg13_lv_pmos W=1.00u L=0.13u ng=1 m=1
MP2 xi B p1 VDD sg13_lv_pmos W=1.00u L=0.13u ng=1 m=1
MN1 xi A VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MN2 xi B VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MP3 p2 A VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MP4 p2 B VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MP5 X xi p2 VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MN3 X xi VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN4 X A n1 VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN5 n1 B VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
.ENDS
