* bad: pins A and a are one pin to SPICE
.SUBCKT c A a Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MP1 Y a VDD VDD sg13_lv_pmos W=0.6u L=0.13u
.ENDS
