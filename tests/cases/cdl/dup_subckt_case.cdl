* bad: C is c to SPICE
.SUBCKT c A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
.ENDS
.SUBCKT C A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
.ENDS
