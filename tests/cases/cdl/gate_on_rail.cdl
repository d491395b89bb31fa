* bad for the generator: gate tied to a rail
.SUBCKT c A Y VDD VSS
MN1 Y VDD VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=0.6u L=0.13u
.ENDS
