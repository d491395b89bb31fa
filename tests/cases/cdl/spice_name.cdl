* a device named X1_MN1 beside an instance X1 holding MN1: both would be written XX1_MN1 by senrec spice
.SUBCKT half A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
.ENDS
.SUBCKT c A Y VDD VSS
X1 A Y VDD VSS half
X1_MN1 Y A VDD VDD sg13_lv_pmos W=0.6u L=0.13u
.ENDS
