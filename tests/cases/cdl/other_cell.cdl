* defines d and e but not c
.SUBCKT d A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
.ENDS
.SUBCKT e A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
.ENDS
