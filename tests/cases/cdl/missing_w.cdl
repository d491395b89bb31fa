* bad: no width
.SUBCKT c A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos L=0.13u
.ENDS
