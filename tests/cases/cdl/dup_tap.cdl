* bad: two taps of one name
.SUBCKT c A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=0.6u L=0.13u
R1 VSS VSS ptap1
R1 VDD VDD ntap1
.ENDS
