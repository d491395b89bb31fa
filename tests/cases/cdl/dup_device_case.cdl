* bad: mn1 is MN1 to SPICE, which ignores the case of names
.SUBCKT c A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
mn1 Y A VDD VDD sg13_lv_pmos W=0.6u L=0.13u
.ENDS
