* bad: the pmos named as the nmos (device names are unique in a subckt)
.SUBCKT c A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MN1 Y A VDD VDD sg13_lv_pmos W=0.6u L=0.13u
.ENDS
