* bad: width below the kit minimum
.SUBCKT c A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.10u L=0.13u
.ENDS
