* c2: two inverters in series (a buffer), the composed test cell; written by hand, flat
.SUBCKT c2 a y VDD VSS
MN1 x a VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP1 x a VDD VDD sg13_lv_pmos W=0.90u L=0.13u ng=1 m=1
MN2 y x VSS VSS sg13_lv_nmos W=0.60u L=0.13u ng=1 m=1
MP2 y x VDD VDD sg13_lv_pmos W=0.90u L=0.13u ng=1 m=1
.ENDS
