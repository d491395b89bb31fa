* bad: the first device's name taken again by the last of four, after a continuation line
.SUBCKT c A Y VDD VSS
MN1 Y A n1 VSS sg13_lv_nmos W=0.6u L=0.13u
MN2 n1 A VSS VSS sg13_lv_nmos
+ W=0.6u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=0.6u L=0.13u
MN1 Y A VDD VDD sg13_lv_pmos W=0.6u L=0.13u
.ENDS
