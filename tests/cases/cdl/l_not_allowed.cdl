* bad: gate length off the allowed set
.SUBCKT c A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.20u
.ENDS
