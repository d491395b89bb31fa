* pinv: a CMOS inverter, the part of the composed test cell c2
.SUBCKT pinv a y VDD VSS
MN y a VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP y a VDD VDD sg13_lv_pmos W=0.90u L=0.13u ng=1 m=1
.ENDS
