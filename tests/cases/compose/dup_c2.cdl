* bad: c2 with its second nmos given the first's name (device names are unique in a subckt)
.SUBCKT c2 a y VDD VSS
MN1 x a VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP1 x a VDD VDD sg13_lv_pmos W=0.90u L=0.13u ng=1 m=1
MN1 y x VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP2 y x VDD VDD sg13_lv_pmos W=0.90u L=0.13u ng=1 m=1
.ENDS
