* bad: an instance and an X-line device of one name
.SUBCKT half A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=0.6u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=0.6u L=0.13u
.ENDS
.SUBCKT c A Y VDD VSS
X1 A m VDD VSS half
x1 Y m VSS VSS sg13_lv_nmos W=0.6u L=0.13u
.ENDS
