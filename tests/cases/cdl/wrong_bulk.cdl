* bad for the generator: pmos bulk on a power-clock
.SUBCKT c A Y PC VDD VSS
MP1 Y A PC PC sg13_lv_pmos W=0.6u L=0.13u
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
.ENDS
