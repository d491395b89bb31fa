* senrec CMOS buffer, drive 1 (template cell): two inverters, the second sized like inv.
.SUBCKT buf A Y VDD VSS
MN1 x A VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP1 x A VDD VDD sg13_lv_pmos W=0.90u L=0.13u ng=1 m=1
MN2 Y x VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MP2 Y x VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
.ENDS
