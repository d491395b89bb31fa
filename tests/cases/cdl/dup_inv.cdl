.SUBCKT inv A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
.ENDS
