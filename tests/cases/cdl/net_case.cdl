* bad: net y is pin Y to SPICE, but would be a second net in the layout
.SUBCKT c A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MP1 y A VDD VDD sg13_lv_pmos W=0.6u L=0.13u
.ENDS
